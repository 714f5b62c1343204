"""Tests of the boundary level measurements."""

import numpy as np
import pytest

from twinloop import levels
from twinloop.measure import MeasureError


def test_dc_and_swing_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 2.45e9 * t)
    dc, swing = levels.dc_and_swing(t, v, 5e-9)
    assert dc == pytest.approx(0.6, abs=2e-3)
    assert swing == pytest.approx(0.3, rel=1e-3)


def test_mean_is_weighted_by_time():
    # a short high step sampled densely must not dominate the mean
    t = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 10e-9, 90)])
    v = np.where(t < 1e-9, 1.0, 0.0)
    dc, _ = levels.dc_and_swing(t, v, 0.0)
    assert dc == pytest.approx(0.105, abs=0.01)


def test_differential_swing_is_half_the_difference():
    t = np.linspace(0, 40e-9, 40001)
    slow = 0.2 * np.sin(2 * np.pi * 50e6 * t)
    positive = 0.8 + slow / 2 + 0.05 * np.sin(2 * np.pi * 4.9e9 * t)
    negative = 0.8 - slow / 2 + 0.05 * np.sin(2 * np.pi * 4.9e9 * t)
    assert levels.differential_swing(t, positive, negative, 0.0) == pytest.approx(0.1, rel=0.03)


def wave_with(tank_p, tank_n):
    t = np.linspace(0, 80e-9, 8001)
    carrier = np.sin(2 * np.pi * 2.45e9 * t)
    wave = {"time": t}
    for group in levels.NODES.values():
        for name in group:
            wave[name] = 0.5 + 0.01 * carrier
    wave["v(xdemod.tp)"] = 0.6 + tank_p * carrier
    wave["v(xdemod.tn)"] = 0.6 - tank_n * carrier
    return wave


def test_tank_swing_picks_each_worst_in_both_orders():
    for first, second in ((0.2, 0.3), (0.3, 0.2)):
        result = levels.figures(wave_with(first, second))
        assert result["tank_swing_min_v"] == pytest.approx(0.2, rel=0.01)
        assert result["tank_swing_max_v"] == pytest.approx(0.3, rel=0.01)


def test_garbled_or_short_input_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        levels.dc_and_swing(t, np.full(100, np.nan), 0.0)
    with pytest.raises(MeasureError):
        levels.dc_and_swing(t, np.ones(99), 0.0)
    with pytest.raises(MeasureError):
        levels.dc_and_swing(t, np.ones(100), 9.95e-9)
    wave = wave_with(0.3, 0.3)
    del wave["v(xdemod.ct)"]
    with pytest.raises(KeyError):
        levels.figures(wave)
