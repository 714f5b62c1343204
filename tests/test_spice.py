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


def test_spice_numbers_with_their_suffixes():
    from twinloop.spice import value
    print("scale suffixes and a garbled number")
    assert value("12f") == pytest.approx(12e-15)
    assert value("1.5p") == pytest.approx(1.5e-12)
    assert value("3.8e-14") == pytest.approx(3.8e-14)
    assert value("2meg") == pytest.approx(2e6)
    assert value("4u") == pytest.approx(4e-6)
    with pytest.raises(SimError):
        value("ten")


def test_run_bench_exit_status(capsys):
    from twinloop.measure import MeasureError
    from twinloop.spice import run_bench
    print("a bench that passes, one whose simulation fails, one with an extra error type, and a bug")

    def fine():
        return 0

    def broken():
        raise MeasureError("no crossing")

    class Special(Exception):
        pass

    def special():
        raise Special("odd")

    with pytest.raises(SystemExit) as done:
        run_bench(fine, "test bench")
    assert done.value.code == 0
    with pytest.raises(SystemExit) as done:
        run_bench(broken, "test bench")
    assert done.value.code == 1 and "test bench failed: no crossing" in capsys.readouterr().err
    with pytest.raises(SystemExit) as done:
        run_bench(special, "test bench", also=(Special,))
    assert done.value.code == 1
    with pytest.raises(Special):
        run_bench(special, "test bench")
