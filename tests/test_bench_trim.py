"""Tests of the trim bench's pin sources and measure reading."""

import re

import pytest

from twinloop import bench_trim, trim
from twinloop.spice import SimError


def levels(sources, pin):
    found = re.search(rf"^vbal{pin} bal{pin} 0 pwl\((.*)\)$", sources, re.M)
    values = [float(word) for word in found.group(1).split()]
    return values[0::2], values[1::2]


def test_pin_sources_step_through_the_codes():
    codes = [0, 5, -5]
    sources = bench_trim.pin_sources(codes, bench_trim.holds(codes, 6e-9))
    times, lsb = levels(sources, 0)
    assert times == pytest.approx([0, 6e-9, 6.05e-9, 10e-9, 10.05e-9])
    assert lsb == pytest.approx([0, 0, 1.2, 1.2, 1.2])
    assert levels(sources, 1)[1] == pytest.approx([0, 0, 0, 0, 0])
    assert levels(sources, 2)[1] == pytest.approx([0, 0, 1.2, 1.2, 1.2])
    assert levels(sources, 6)[1] == pytest.approx([0, 0, 0, 0, 1.2])


def test_pin_sources_at_the_corner_supply():
    codes = [-1, 1]
    sources = bench_trim.pin_sources(codes, bench_trim.holds(codes, 6e-9), 1.08)
    assert levels(sources, 0)[1] == pytest.approx([1.08, 1.08, 1.08])
    assert levels(sources, 6)[1] == pytest.approx([1.08, 1.08, 0])


def test_crosses_sign_only_at_the_sign_pin():
    assert bench_trim.crosses_sign(-1, 0)
    assert bench_trim.crosses_sign(0, -1)
    assert bench_trim.crosses_sign(-15, 0)
    assert not bench_trim.crosses_sign(0, 1)
    assert not bench_trim.crosses_sign(-3, -2)
    assert not bench_trim.crosses_sign(15, 16)


def test_holds_wait_longer_across_the_sign_change():
    times = bench_trim.holds([-2, -1, 0, 1], 14e-9, 8e-9, 16e-9)
    assert times == pytest.approx([14e-9, 8e-9, 16e-9, 8e-9])
    times = bench_trim.holds([1, 0, -1], 14e-9, 8e-9, 16e-9)
    assert times == pytest.approx([14e-9, 8e-9, 16e-9])
    assert bench_trim.holds([-2, -1, 0], 14e-9, 8e-9) == pytest.approx([14e-9, 8e-9, 8e-9])


def test_settled_codes_of_the_sweep():
    times = bench_trim.holds(bench_trim.SWEEP, bench_trim.START_HOLD_S)
    settled = bench_trim.settled_codes(bench_trim.SWEEP, times)
    assert settled == [-63, -62, -47, -31, -15, 1, 16, 32, 48, 63]


def test_settled_codes_after_jumps_in_both_directions():
    codes = [-5, -4, 6, 7, 6, 5]
    times = [10e-9, 4e-9, 4e-9, 4e-9, 4e-9, 4e-9]
    assert bench_trim.settled_codes(codes, times) == [-5, -4, 7]
    times = [4e-9] * 6
    assert bench_trim.settled_codes(codes, times) == [-4, 7]


def test_settled_codes_across_the_sign_change():
    codes = [-2, -1, 0, 1]
    assert bench_trim.settled_codes(codes, bench_trim.holds(codes, 14e-9, 8e-9)) == [-2, -1, 1]
    assert bench_trim.settled_codes(codes, bench_trim.holds(codes, 14e-9, 8e-9, 16e-9)) == [-2, -1, 0, 1]


@pytest.mark.parametrize("codes, times", [([], []), ([0, 1], [4e-9]), ([0], [4e-9, 4e-9])])
def test_settled_codes_garbled_fails(codes, times):
    with pytest.raises(ValueError):
        bench_trim.settled_codes(codes, times)


def test_pin_sources_reject_a_code_outside_the_range():
    with pytest.raises(ValueError):
        bench_trim.pin_sources([0, 64], [4e-9, 4e-9])


LOG = """ul_0                =  2.529601e-02 from=  3.233450e-09 to=  4.000603e-09
stage_0             = -8.200199e-03 from=  3.233450e-09 to=  4.000603e-09
ul_10               =  4.5e-02 from=  1e-09 to=  2e-09
"""


def test_measured_reads_the_value_before_its_span():
    assert bench_trim.measured(LOG, "ul_0") == pytest.approx(2.529601e-02)
    assert bench_trim.measured(LOG, "stage_0") == pytest.approx(-8.200199e-03)
    assert bench_trim.measured(LOG, "ul_10") == pytest.approx(4.5e-02)


@pytest.mark.parametrize("name", ["ul_1", "data_0"])
def test_measured_missing_fails(name):
    with pytest.raises(SimError):
        bench_trim.measured(LOG, name)


def test_measured_garbled_fails():
    with pytest.raises(SimError):
        bench_trim.measured("ul_0 = nan from= 1e-09 to= 2e-09\n", "ul_0")
    with pytest.raises(SimError):
        bench_trim.measured(LOG + LOG, "ul_0")


# First-stage reads of a drawn-core sample whose bracket reads missed the trip: the reads after the jumps
# to 0, 15, 31, 47 and 63 lag the step
LAGGING = {
    -63: (-48.54e-3, -27.50e-3), -48: (-30.19e-3, -21.61e-3), -47: (-29.19e-3, -20.72e-3),
    -32: (-10.32e-3, -14.43e-3), -31: (-9.06e-3, -13.00e-3), -16: (10.03e-3, -6.52e-3),
    -15: (11.31e-3, -5.83e-3), 0: (30.90e-3, 7.76e-3), 15: (50.00e-3, 7.70e-3),
    16: (51.14e-3, 10.56e-3), 31: (69.95e-3, 15.37e-3), 32: (70.92e-3, 18.03e-3),
    47: (89.42e-3, 22.42e-3), 48: (90.37e-3, 25.38e-3), 63: (108.56e-3, 28.98e-3),
}


def test_settled_reads_place_the_bracket_read():
    steady = [-47, -31, -15, 16, 32, 48]
    settled = {code: LAGGING[code] for code in steady}
    assert trim.predicted_code(LAGGING) == -9
    assert trim.predicted_code(settled) == -4


def probe_bench(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.2"}
    return bench_trim.Bench(environ)


def test_exposed_core_adds_u_and_l_as_ports(tmp_path):
    bench = probe_bench(tmp_path, ".subckt core rfp rfn\n+ vdd vss\nr1 u x 1k\nr2 l vss 1k\n.ends\n"
                                  ".subckt other a\n.ends\n")
    text = bench_trim.exposed_core(bench)
    assert text.splitlines()[0] == ".subckt core_probe rfp rfn  vdd vss u l"
    assert text.count(".ends") == 1 and "other" not in text


def test_exposed_core_without_u_fails(tmp_path):
    bench = probe_bench(tmp_path, ".subckt core rfp rfn\nr1 uu x 1k\nr2 l vss 1k\n.ends\n")
    with pytest.raises(SimError):
        bench_trim.exposed_core(bench)


def test_bracket_codes_fill_the_gaps_between_unsettled_codes():
    # codes 15 and 16 were settled, so 14 and 17 are wanted and 15 and 16 are read again between them
    assert bench_trim.bracket_codes(15, {15: 0, 16: 0, 18: 0}) == [14, 15, 16, 17]
    assert bench_trim.bracket_codes(15, {}) == [14, 15, 16, 17]
    assert bench_trim.bracket_codes(15, {14: 0, 15: 0}) == [16, 17]


def test_bracket_codes_stay_in_range_and_may_be_empty():
    assert bench_trim.bracket_codes(62, {}) == [61, 62, 63]
    assert bench_trim.bracket_codes(-63, {}) == [-63, -62, -61]
    assert bench_trim.bracket_codes(5, {4: 0, 5: 0, 6: 0, 7: 0}) == []


def test_bracket_codes_read_contiguously_so_that_they_settle():
    codes = bench_trim.bracket_codes(15, {15: 0, 16: 0})
    times = bench_trim.holds(codes, 14e-9, 8e-9, 16e-9)
    assert bench_trim.settled_codes(codes, times) == codes
