"""Tests of the drawn core's simulation netlist"""

import pytest

from twinloop.merge import merge, schematic_instances
from twinloop.spice import SimError

LEAF = """.subckt pair a b g vss
XM1 a g s vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XM2 b g s vss sg13_lv_nmos w=2u l=0.5u m=1
XM3 b g s vss sg13_lv_nmos w=2u l=0.5u m=1
.ends
"""
CORE = """.subckt core p q bias vss
x1 p q bias vss pair
.ends
"""


def extracted(lines):
    return ".subckt core p q bias vss\n" + "\n".join(lines) + "\n.ends core\n"


def counts(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "pair.spice").write_text(LEAF)
    return schematic_instances([tmp_path / "core.spice", tmp_path / "pair.spice"])


def unit(name, drain, source="x1_s", width="2u"):
    return f"{name} {drain} bias {source} vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w={width} l=0.5u"


def test_units_gather_into_the_schematic_instances(tmp_path):
    print("four units of XM1, two each of XM2 and XM3, one dummy")
    lines = [unit(f"X{index}", "p") for index in range(4)] + [unit(f"Y{index}", "q", "x1_s") for index in range(4)]
    lines += ["X9 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u", "C1 p vss 5f"]
    text, figures = merge(extracted(lines), counts(tmp_path))
    assert figures == {"dropped": 1, "devices": 3, "unmatched": 0}
    devices = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(devices) == 3
    assert sum(line.endswith("m=4") for line in devices) == 1
    assert sum(line.endswith("m=2") for line in devices) == 2
    assert "Cx0 p vss 5e-15" in text


def test_shorted_dummy_resistor_is_dropped(tmp_path):
    print("a dummy resistor with both ends on vss, and a resistor that carries current")
    lines = [unit(f"X{index}", "p") for index in range(4)]
    lines += ["X7 vss vss vss rppd l=15.73u w=2u", "X8 p q vss rppd l=4u w=1u"]
    text, figures = merge(extracted(lines), counts(tmp_path))
    assert figures["dropped"] == 1
    assert "X8 p q vss rppd l=4u w=1u" in text
    assert "X7 " not in text


def test_source_and_drain_swapped_still_gather(tmp_path):
    print("a unit drawn with source and drain exchanged")
    lines = [unit("X0", "p"), "X1 x1_s bias p vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u"]
    lines += [unit("X2", "p"), unit("X3", "p")]
    text, figures = merge(extracted(lines), counts(tmp_path))
    assert figures["devices"] == 1 and figures["unmatched"] == 0
    device = [line for line in text.splitlines() if "sg13_lv_nmos" in line][0]
    assert "ad=1.5e-12" in device and device.endswith("m=4")


def test_unit_with_no_schematic_instance_stays_as_drawn(tmp_path):
    print("a unit on terminals that the schematic lacks")
    text, figures = merge(extracted([unit("X0", "bias")]), counts(tmp_path))
    assert figures == {"dropped": 0, "devices": 0, "unmatched": 1}
    assert unit("X0", "bias") in text


def test_garbled_input_fails(tmp_path):
    print("garbled and missing input")
    with pytest.raises(SimError):
        merge(".subckt other a\n.ends\n", counts(tmp_path))
    with pytest.raises(SimError):
        merge(extracted(["X0 p bias x1_s vss sg13_lv_nmos l=0.5u"]), counts(tmp_path))
    with pytest.raises(SimError):
        merge(extracted(["V1 p 0 1"]), counts(tmp_path))
    with pytest.raises(SimError):
        schematic_instances([])


def test_floating_net_becomes_series_capacitance():
    from twinloop.merge import capacitor_network
    print("resistor body joined to a and b by 2 fF each, to vss by 4 fF")
    lines = [line.split() for line in ("Rfloat0 body 0 1e15", "C1 body a 2f", "C2 b body 2e-15", "C3 body vss 4f",
                                       "C4 a b 1f")]
    network = {tuple(line.split()[1:3]): float(line.split()[3]) for line in capacitor_network(lines)}
    assert network[("a", "b")] == pytest.approx(1e-15 + 0.5e-15)
    assert network[("a", "vss")] == pytest.approx(1e-15)
    assert network[("b", "vss")] == pytest.approx(1e-15)
    assert not any("body" in pair for pair in network)


def test_tiny_capacitors_dropped_and_garbled_fails():
    from twinloop.merge import capacitor_network
    print("a 0.005 fF capacitor, and a capacitor with no value")
    assert capacitor_network([["C1", "a", "b", "5e-18"], ["C2", "a", "vss", "3f"]]) == ["Cx0 a vss 3e-15"]
    with pytest.raises(SimError):
        capacitor_network([["C1", "a", "b"]])
