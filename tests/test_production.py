"""Tests of the production trim through the pins."""

import numpy as np
import pytest

from twinloop import production
from twinloop.measure import MeasureError
from twinloop.production import Read

STEP_S = 50e-12


def data_wave(levels_at):
    """Data pin at 0 or 1.2 V, from a function of time that returns the logic level."""
    t = np.arange(0, production.READ_S + 1e-9, STEP_S)
    return t, 1.2 * np.array([levels_at(moment) for moment in t], dtype=float)


def test_locked_loop_turns_at_the_flip():
    t, data = data_wave(lambda moment: 1 if moment < production.DWELL_S + 2e-9 else 0)
    assert production.classify(t, data, 0.6).kind == "locked"


def test_slow_beat_holding_data_still_for_50_ns_reads_unlocked():
    # edges every 50 ns, the longest still stretch that a beat near the lock-range edge gives
    t, data = data_wave(lambda moment: int(moment // 50e-9) % 2)
    result = production.classify(t, data, 0.6)
    assert result.kind == "beat"
    assert result.half_period_s == pytest.approx(50e-9, rel=1e-3)


def test_beat_with_one_edge_in_the_dwell_reads_unlocked():
    # a 90 ns half period puts one edge in the dwell and one at the flip, which looks like a turn
    t, data = data_wave(lambda moment: int((moment + 40e-9) // 90e-9) % 2)
    assert not production.classify(t, data, 0.6).locked


def test_absent_carrier_reads_silent():
    t, data = data_wave(lambda moment: 1)
    assert production.classify(t, data, 0.6).kind == "silent"


def test_fast_beat_gives_its_half_period():
    t, data = data_wave(lambda moment: int(moment // 7e-9) % 2)
    assert production.classify(t, data, 0.6).half_period_s == pytest.approx(7e-9, rel=0.01)


def test_garbled_or_short_read_fails():
    t, data = data_wave(lambda moment: 1)
    with pytest.raises(MeasureError):
        production.classify(t, np.where(t > 50e-9, np.nan, data), 0.6)
    with pytest.raises(MeasureError):
        production.classify(t[: t.size // 2], data[: t.size // 2], 0.6)
    with pytest.raises(MeasureError):
        production.classify(t, data[:-1], 0.6)


def test_band_choice_in_both_orders():
    for middles in ({10: 2.50e9, 14: 2.44e9}, {14: 2.44e9, 10: 2.50e9}):
        code, step = production.choose_band(middles, centre_less_middle_hz=0.0)
        assert code == 13
        assert step == pytest.approx(15e6)
    code, _ = production.choose_band({10: 2.50e9, 14: 2.44e9}, centre_less_middle_hz=-30e6)
    assert code == 11


def test_band_choice_rejects_a_rising_range():
    with pytest.raises(MeasureError):
        production.choose_band({10: 2.44e9, 14: 2.50e9})
    with pytest.raises(MeasureError):
        production.choose_band({10: 2.44e9})


def slip_half_period(distance, width, side, points=2001):
    """Time for 180 degrees of slip when the VCO sweeps a lock range width wide once a half turn."""
    phase = np.linspace(0, np.pi, points)
    swing = width * np.abs(np.cos(phase)) if side > 0 else width * (1 - np.abs(np.cos(phase)))
    integrand = 1 / (2 * np.pi * (distance + swing))
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(phase)))


class FakeMacro:
    """Lock range falling 14 MHz a band step, 320 MHz wide, and a balance trip that moves with the band."""

    def __init__(self):
        self.reads = 0

    def range_of(self, band):
        middle = 2.68e9 - 14e6 * band
        return middle - 160e6, middle + 160e6

    def read_data(self, band, balance):
        self.reads += 1
        return int(balance >= 9 + band // 8)

    def read_band(self, band, balance, carrier):
        self.reads += 1
        bottom, top = self.range_of(band)
        if bottom <= carrier <= top:
            return Read("locked")
        if carrier > top:
            return Read("beat", slip_half_period(carrier - top, top - bottom, +1))
        return Read("beat", slip_half_period(bottom - carrier, top - bottom, -1))


def test_edges_of_a_known_range():
    macro = FakeMacro()
    bottom, top = macro.range_of(16)
    low, high = production.edges_at(lambda code, carrier: macro.read_band(code, 0, carrier), 16)
    resolution = production.EDGE_OFFSET_HZ / 2 ** production.EDGE_READS
    assert low == pytest.approx(bottom, abs=resolution)
    assert high == pytest.approx(top, abs=resolution)


def test_edges_with_a_beat_that_overstates_the_distance():
    # a beat twice as fast as the slip model gives must still end on the read edge
    macro = FakeMacro()
    fast = lambda code, carrier: (lambda read: Read(read.kind, read.half_period_s / 2))(macro.read_band(code, 0, carrier))
    bottom, top = macro.range_of(16)
    low, high = production.edges_at(fast, 16)
    resolution = production.EDGE_OFFSET_HZ / 2 ** production.EDGE_READS
    assert low == pytest.approx(bottom, abs=resolution)
    assert high == pytest.approx(top, abs=resolution)


def test_edge_of_a_loop_that_follows_every_carrier_fails():
    with pytest.raises(MeasureError):
        production.edge(lambda code, carrier: Read("locked"), 16, +1, 2.45e9)


def test_procedure_on_a_known_macro(monkeypatch):
    monkeypatch.setattr(production, "CENTRE_LESS_MIDDLE_HZ", 0.0)
    macro = FakeMacro()
    result = production.production_trim(macro.read_data, macro.read_band)
    # the middle reaches 2.45 GHz at band 16.4
    assert result["band"] == 16
    assert result["step_hz"] == pytest.approx(14e6, rel=0.1)
    assert result["first_balance"] == 11
    assert result["balance"] == 11
    assert macro.reads <= 2 * 7 + production.SCAN_READS + 2 + 4 * (production.EDGE_TRIES + production.EDGE_READS)


def test_procedure_with_a_window_above_the_middle(monkeypatch):
    # a window centre 21 MHz above the range's middle moves the choice by 1.5 steps, from 16.4 to 17.9
    monkeypatch.setattr(production, "CENTRE_LESS_MIDDLE_HZ", 21e6)
    macro = FakeMacro()
    assert production.production_trim(macro.read_data, macro.read_band)["band"] == 18


def test_procedure_scans_to_a_locking_code(monkeypatch):
    monkeypatch.setattr(production, "CENTRE_LESS_MIDDLE_HZ", 0.0)
    macro = FakeMacro()
    # a narrow range that reaches 2.45 GHz only near band 28
    macro.range_of = lambda band: (2.45e9 + 14e6 * (28 - band) - 40e6, 2.45e9 + 14e6 * (28 - band) + 40e6)
    result = production.production_trim(macro.read_data, macro.read_band)
    assert result["band"] == 28
    assert result["scanned"][-1] > production.START_CODE


def test_procedure_without_carrier_fails():
    macro = FakeMacro()
    with pytest.raises(MeasureError):
        production.production_trim(macro.read_data, lambda band, balance, carrier: Read("silent"))


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 25
"""


def test_mismatch_header_of_a_sample():
    from twinloop.trim_search import mismatch_header

    text = mismatch_header(HEADER, 23)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".option seed=23 method=gear" in text


def test_mismatch_header_rejects_a_garbled_header():
    from twinloop.spice import SimError
    from twinloop.trim_search import mismatch_header

    with pytest.raises(SimError):
        mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 3)
    with pytest.raises(SimError):
        mismatch_header(HEADER.replace("cap_typ", "cap_typ_mismatch"), 3)


def test_second_code_on_the_other_side():
    # a range that stops locking six codes up must be measured six codes down instead
    macro = FakeMacro()
    plain = macro.read_band
    macro.read_band = lambda band, balance, carrier: Read("beat", 2e-9) if band > 19 else plain(band, balance, carrier)
    result = production.production_trim(macro.read_data, macro.read_band)
    assert sorted(result["ranges"]) == [10, 16]
