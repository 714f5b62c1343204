"""Tune search of the VCO reads."""

import pytest

from twinloop import blocks
from twinloop.measure import MeasureError


def counted(curve):
    """Read function on a synthetic f(tune) that counts its calls."""
    calls = []

    def read(tune):
        calls.append(tune)
        return curve(tune), 0.3, 0.6
    return read, calls


def test_linear_curve_is_met_in_three_reads():
    read, calls = counted(lambda tune: 2.3e9 + 700e6 * tune)
    tune, frequency, amplitude, centre = blocks.find_tune(read, 2.46e9)
    assert tune == pytest.approx(0.16e9 / 700e6, abs=1e-6)
    assert frequency == pytest.approx(2.46e9, abs=1e3)
    assert (amplitude, centre) == (0.3, 0.6)
    assert len(calls) == 3


def test_bent_curve_is_met_within_a_megahertz():
    for target in (2.38e9, 2.52e9):
        read, calls = counted(lambda tune: 2.3e9 + 1200e6 * tune - 900e6 * tune ** 2)
        tune, frequency, _, _ = blocks.find_tune(read, target)
        assert frequency == pytest.approx(target, abs=1e6)
        assert len(calls) <= 5


def test_target_beyond_the_range_stops_at_the_end():
    read, calls = counted(lambda tune: 2.3e9 + 700e6 * tune)
    tune, frequency, _, _ = blocks.find_tune(read, 2.9e9, high=0.6)
    assert tune == pytest.approx(0.6)
    assert len(calls) == 3
    tune, _, _, _ = blocks.find_tune(read, 2.1e9, low=0.0)
    assert tune == pytest.approx(0.0)


def test_falling_frequency_fails():
    read, _ = counted(lambda tune: 2.6e9 - 700e6 * tune)
    with pytest.raises(MeasureError):
        blocks.find_tune(read, 2.45e9)
