"""Tests of the power-up measurements, the bench's carrier and bits, and its report."""

import json

import numpy as np
import pytest

from twinloop import bench_powerup, blocks, measure, powerup, powerup_report
from twinloop.measure import MeasureError


def tank(up_s, stop=400e-9, step=5e-12, peak=0.6, hz=2.45e9):
    """A tank voltage whose amplitude rises linearly to peak at up_s and then holds."""
    t = np.arange(0, stop, step)
    amplitude = peak * np.clip(t / up_s, 0, 1)
    return t, amplitude * np.sin(2 * np.pi * hz * t)


@pytest.mark.parametrize("up_s", [100e-9, 200e-9])
def test_amplitude_up_of_a_known_ramp(up_s):
    t, diff = tank(up_s)
    moment, final = powerup.amplitude_up(t, diff)
    assert final == pytest.approx(0.6, rel=0.01)
    assert moment == pytest.approx(0.9 * up_s, abs=3e-9)


def test_amplitude_up_fails_without_oscillation():
    t, diff = tank(100e-9, peak=0.01)
    with pytest.raises(MeasureError, match="never started"):
        powerup.amplitude_up(t, diff)


def test_amplitude_up_fails_on_a_short_or_garbled_run():
    t, diff = tank(10e-9, stop=50e-9)
    with pytest.raises(MeasureError):
        powerup.amplitude_up(t, diff)
    with pytest.raises(MeasureError):
        powerup.amplitude_up(t, diff[:-3])


def test_mean_between_reads_only_its_interval():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 50e-9, 0.1, 0.3)
    assert powerup.mean_between(t, v, 60e-9, 90e-9) == pytest.approx(0.3)
    assert powerup.mean_between(t, v, 10e-9, 40e-9) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        powerup.mean_between(t, v, 90e-9, 60e-9)
    with pytest.raises(MeasureError):
        powerup.mean_between(t, v, 200e-9, 300e-9)


def test_bit_flips_at_each_change_only():
    assert powerup.bit_flips([1, 1, 0, 0, 1, 0], 0.0, 100e-9) == pytest.approx([200e-9, 400e-9, 500e-9])
    assert powerup.bit_flips([0, 1], 1e-6, 100e-9) == pytest.approx([1e-6, 1.1e-6])


def test_first_bit_time_after_the_last_wrong_bit():
    sent = [1, 0, 1, 1, 0]
    samples = np.array([[0] * 5, [1] * 5, [1] * 5, [1] * 5, [0] * 5])
    assert powerup.first_bit_time(samples, sent, 0.2e-6, 100e-9) == pytest.approx(0.4e-6)
    inverse = 1 - samples
    assert powerup.first_bit_time(inverse, sent, 0.2e-6, 100e-9) == pytest.approx(0.4e-6)
    last_wrong = samples.copy()
    last_wrong[-1] = [1, 0, 1, 0, 1]
    assert powerup.first_bit_time(last_wrong, sent, 0.2e-6, 100e-9) is None


def test_acquisition_ignores_blanked_kicks():
    times = np.arange(0, 1e-6, 0.4e-9)
    phase = np.where(times < 300e-9, -60.0, 30.0)
    flips = [600e-9, 800e-9]
    for flip in flips:
        phase = np.where((times > flip) & (times < flip + 30e-9), 75.0, phase)
    blanks = powerup.flip_blanks(flips, 40e-9)
    settled, final = measure.acquisition(times, phase, (0.94e-6, 1e-6), blanks=blanks)
    assert final == pytest.approx(30.0)
    assert settled == pytest.approx(300e-9, abs=2e-9)
    unblanked, _ = measure.acquisition(times, phase, (0.94e-6, 1e-6))
    assert unblanked == pytest.approx(830e-9, abs=2e-9)


def test_carrier_sign_arrives_then_flips():
    points = bench_powerup.carrier_sign([700e-9], arrive_s=600e-9).split()
    pairs = list(zip(map(float, points[::2]), map(float, points[1::2])))
    assert pairs[:3] == [(0.0, 0.0), (600e-9, 0.0), (601e-9, 1.0)]
    assert pairs[3:] == [(pytest.approx(699.5e-9), 1.0), (pytest.approx(700.5e-9), -1.0)]
    assert bench_powerup.carrier_sign([]).split() == ["0", "1"]


def test_sent_bits_lead_with_ones_then_the_pattern():
    bits = bench_powerup.sent_bits(0.5e-6, 1.0e-6)
    assert bits[:3] == [1, 1, 1]
    assert bits[3:] == blocks.pattern_bits()[:5]
    longer = bench_powerup.sent_bits(0.8e-6, 2.6e-6)
    assert len(longer) == 24
    assert longer[6:22] == blocks.pattern_bits()
    assert longer[22:] == blocks.pattern_bits()[:2]


@pytest.mark.parametrize("temp, other", [(25.0, 85.0), (-20.0, 85.0), (85.0, -20.0)])
def test_other_end_of_the_range(temp, other):
    assert bench_powerup.other_end(temp) == other


def test_cases_from_the_environment():
    class Corner:
        temp = -20.0
    present = bench_powerup.cases(Corner, {"POWERUP_CARRIER_MHZ": "2450"})
    assert present == (2.45e9, None, [-20.0, 85.0], 0.5e-6, 1.0e-6)
    arriving = bench_powerup.cases(Corner, {"POWERUP_CARRIER_MHZ": "2400", "POWERUP_ARRIVE_NS": "600"})
    assert arriving[:3] == (2.4e9, pytest.approx(600e-9), [-20.0])
    assert arriving[3] == pytest.approx(0.8e-6)
    with pytest.raises(ValueError):
        bench_powerup.cases(Corner, {})
    with pytest.raises(ValueError):
        bench_powerup.cases(Corner, {"POWERUP_CARRIER_MHZ": "fast"})


def record(corner="tt", temp=25.0, arrive=None, **figures):
    base = {"amplitude_up_ns": 160.0, "tune_at_up_v": 0.4, "vco_at_up_mhz": 2600.0, "lock_ns": 300.0,
            "first_bit_ns": 400.0, "bit_errors": 0, "bits_counted": 5}
    base.update(figures)
    return {"corner": corner, "temp": temp, "vdd": 1.2, "carrier_mhz": 2450.0, "arrive_ns": arrive, "band": 16,
            "figures": {key: value for key, value in base.items() if value is not None}}


def test_report_misses():
    assert powerup_report.misses(record()) == []
    assert powerup_report.misses(record(lock_ns=None)) == ["no lock"]
    assert powerup_report.misses(record(lock_ns=450.0)) == ["lock after 400 ns"]
    assert powerup_report.misses(record(corner="ss_cold", lock_ns=450.0)) == []
    assert powerup_report.misses(record(bit_errors=2)) == ["bit errors"]
    assert powerup_report.misses(record(first_bit_ns=1100.0)) == ["first bit after 1000 ns"]
    assert powerup_report.misses(record(arrive=600.0, first_bit_ns=1100.0, lock_ns=700.0)) == []


def test_report_reads_records_and_fails_on_garbage(tmp_path):
    good = tmp_path / "present_2450" / "tt"
    good.mkdir(parents=True)
    (good / "powerup.json").write_text(json.dumps([record(), record(temp=85.0, lock_ns=None)]))
    lost = tmp_path / "present_2400" / "tt"
    lost.mkdir(parents=True)
    (lost / "command.log").write_text("running powerup_t25\nngspice failed\n")
    found = powerup_report.records([good, lost])
    assert [case["bench"] for case in found] == ["present_2450", "present_2450", "present_2400"]
    assert "ngspice failed" in found[2]["failed"]
    assert powerup_report.row(found[1]).endswith("missed: no lock |")
    assert powerup_report.row(found[0]).endswith("| met |")
    garbled = tmp_path / "present_2500" / "tt"
    garbled.mkdir(parents=True)
    (garbled / "powerup.json").write_text("{not json")
    with pytest.raises(SystemExit):
        powerup_report.records([garbled])
