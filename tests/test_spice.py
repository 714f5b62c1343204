"""Tests of the command benches' deck assembly"""

import pytest

from twinloop.spice import UPPER, Bench, SimError


def make_bench(tmp_path, netlist_text):
    # write a corner header and a netlist as signoff would
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.2"}
    return Bench(environ)


def test_schematic_leaves_take_every_upper_level(tmp_path):
    print("leaf netlists only")
    bench = make_bench(tmp_path, ".subckt gilbert a b\n.ends\n.subckt cmp u l\n.ends\n")
    assert bench.upper() == UPPER


def test_drawn_core_drops_its_schematic(tmp_path):
    print("extracted core in the netlist")
    bench = make_bench(tmp_path, ".subckt bias a\n.ends\n.SUBCKT core rfp rfn\n.ends\n")
    assert "cells/core.spice" not in bench.upper()
    assert "cells/demod.spice" in bench.upper()
    assert len(bench.upper()) == len(UPPER) - 1


def test_missing_netlist_fails(tmp_path):
    print("netlist absent")
    bench = make_bench(tmp_path, None)
    with pytest.raises(SimError):
        bench.upper()


def test_probe_names_follow_the_netlist(tmp_path):
    print("probe names, schematic and extracted core")
    schematic = make_bench(tmp_path, ".subckt cmp u l\n.ends\n")
    assert schematic.node("xcore.xcmp.da") == "xcore.xcmp.da"
    extracted = make_bench(tmp_path, ".subckt core rfp rfn\n.ends\n")
    assert extracted.node("xcore.xcmp.da") == "xcore.xcmp_da"
    assert extracted.node("xcore.u") == "xcore.u"
    with pytest.raises(SimError):
        extracted.node("xdemod.tp")


def test_leaf_included_only_where_the_core_hides_it(tmp_path):
    print("gilbert load for the VCO reads")
    schematic = make_bench(tmp_path, ".subckt gilbert rfp rfn\n.ends\n")
    assert schematic.leaf("gilbert") == ""
    extracted = make_bench(tmp_path, ".subckt core rfp rfn\n.ends\n")
    assert extracted.leaf("gilbert").startswith(".include") and "gilbert.spice" in extracted.leaf("gilbert")
    with pytest.raises(SimError):
        extracted.leaf("nosuchcell")


def test_wiring_sums_the_core_capacitors_of_a_net(tmp_path):
    print("extracted LO wiring")
    netlist = (".subckt core loup loln vss\nX0 loup a vss vss sg13_lv_nmos w=1u l=1u\nCw0 loup vss 10f\n"
               "C1 loln loup 2.5e-15\nC2 a vss 1p\n.ends\n")
    bench = make_bench(tmp_path, netlist)
    assert bench.wiring(["loup"]) == pytest.approx(12.5e-15)
    assert bench.wiring(["loln"]) == pytest.approx(2.5e-15)
    assert bench.wiring(["loup", "loln"]) == pytest.approx(10e-15)
    assert make_bench(tmp_path, ".subckt gilbert a\nC1 a 0 5f\n.ends\n").wiring(["a"]) == 0.0


def test_wiring_refuses_a_garbled_value(tmp_path):
    print("garbled capacitor")
    bench = make_bench(tmp_path, ".subckt core loup vss\nC1 loup vss ten\n.ends\n")
    with pytest.raises(SimError):
        bench.wiring(["loup"])
