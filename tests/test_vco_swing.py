"""Tests of the tank swing measurement."""

import numpy as np
import pytest

from twinloop.measure import MeasureError
from twinloop.post_vco_start import larger_swing, side_swing


def tank(final=0.30, start=0.05, rise=5e-9, stop=60e-9, step=4e-12, centre=0.46):
    t = np.arange(0, stop, step)
    amplitude = final - (final - start) * np.exp(-t / rise)
    phase = 2 * np.pi * 2.45e9 * t
    return t, centre + amplitude * np.sin(phase), centre - amplitude * np.sin(phase)


def test_known_sine():
    t, positive, _ = tank()
    assert side_swing(t, positive) == pytest.approx(0.30, rel=0.01)


def test_one_side_not_differential_or_peak_to_peak():
    t, positive, negative = tank(final=0.15)
    value = side_swing(t, positive)
    assert value == pytest.approx(0.15, rel=0.02)
    assert abs(value - 0.30) > 0.1
    assert abs(value - 0.075) > 0.05


def test_takes_the_final_swing_not_the_start():
    t, positive, _ = tank(final=0.30, start=0.6, rise=4e-9)
    assert side_swing(t, positive) == pytest.approx(0.30, rel=0.01)


def test_larger_side_in_both_orders():
    t, positive, _ = tank(final=0.30)
    _, small, _ = tank(final=0.25)
    assert larger_swing(t, positive, small) == pytest.approx(0.30, rel=0.01)
    assert larger_swing(t, small, positive) == pytest.approx(0.30, rel=0.01)


def test_garbled_or_dead_tank_fails():
    t, positive, _ = tank()
    broken = positive.copy()
    broken[-100] = np.nan
    with pytest.raises(MeasureError):
        side_swing(t, broken)
    with pytest.raises(MeasureError):
        side_swing(t[::-1], positive)
    with pytest.raises(MeasureError):
        side_swing(t, np.full_like(t, 0.46))
    with pytest.raises(MeasureError):
        side_swing(t[:10], positive[:10])
