"""Tests of the device stress check."""

import numpy as np
import pytest

from twinloop import stress
from twinloop.measure import MeasureError

NETLIST = """
.subckt osc a b tail vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 a inner cap_cmim w=5u l=5u m=1
XW1 a vss cparasitic C=10f
.ends
"""
LINE = "xdut p n t supply 0 osc"


def columns(inner):
    t = np.linspace(0, 1, 5)
    return {"v(p)": 0.6 + 0.5 * np.sin(6 * t), "v(n)": 0.6 - 0.5 * np.sin(6 * t), "v(t)": np.full(5, 0.6),
            "v(supply)": np.full(5, 1.2), "v(xdut.inner)": inner}


def test_finds_the_worst_pair_in_either_order():
    value, device, pair = stress.largest(NETLIST, "osc", LINE, columns(np.full(5, -0.9)))
    assert device == "XC1" and value == pytest.approx(0.6 + 0.5 * np.max(np.sin(6 * np.linspace(0, 1, 5))) + 0.9)
    value, device, _ = stress.largest(NETLIST, "osc", LINE, columns(np.full(5, 0.6)))
    assert device == "XM1"
    assert value == pytest.approx(0.6 + 0.5 * np.max(np.sin(6 * np.linspace(0, 1, 5))))


def test_missing_waveform_fails():
    waves = columns(np.zeros(5))
    del waves["v(xdut.inner)"]
    with pytest.raises(MeasureError):
        stress.largest(NETLIST, "osc", LINE, waves)


def test_unknown_device_fails():
    with pytest.raises(MeasureError):
        stress.largest(NETLIST.replace("cap_cmim", "mystery"), "osc", LINE, columns(np.zeros(5)))
