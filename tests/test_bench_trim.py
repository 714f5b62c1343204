"""Tests of the trim bench's pin sources and measure reading."""

import re

import pytest

from twinloop import bench_trim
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
