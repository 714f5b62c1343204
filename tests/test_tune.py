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


def test_start_tune_on_a_line_takes_one_read():
    print("a linear f(tune) 20 % above the nominal gain, target 10 MHz above the known read")
    read, calls = counted(lambda tune: 2.3e9 + 840e6 * tune)
    known = (0.2, 2.3e9 + 840e6 * 0.2, 0.31)
    tune, frequency, amplitude = blocks.start_tune(read, known, 2.478e9)
    assert tune == pytest.approx(0.178e9 / 840e6, abs=1e-6)
    assert frequency == pytest.approx(2.478e9, abs=1e3)
    assert amplitude == 0.3
    assert calls == [pytest.approx(0.2 + 10e6 / 700e6)]


@pytest.mark.parametrize("offset", [-10e6, 10e6])
def test_start_tune_on_a_bent_curve_lands_within_a_megahertz(offset):
    print(f"a bent f(tune), target {offset / 1e6:+.0f} MHz from the known read")

    def curve(tune):
        return 2.3e9 + 1200e6 * tune - 900e6 * tune ** 2

    read, _ = counted(curve)
    known = (0.18, curve(0.18), 0.31)
    tune, frequency, _ = blocks.start_tune(read, known, curve(0.18) + offset)
    assert curve(tune) == pytest.approx(curve(0.18) + offset, abs=1e6)
    assert frequency == pytest.approx(curve(0.18) + offset, abs=1e3)
    assert (tune > 0.18) == (offset > 0)


def test_start_tune_refuses_a_falling_curve():
    print("a VCO whose frequency falls as the tune rises")
    read, _ = counted(lambda tune: 2.5e9 - 700e6 * tune)
    with pytest.raises(MeasureError):
        blocks.start_tune(read, (0.2, 2.5e9 - 700e6 * 0.2, 0.3), 2.45e9)
