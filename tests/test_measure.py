"""Tests of the waveform measurements."""

import numpy as np
import pytest

from twinloop import measure
from twinloop.measure import MeasureError


def tone(frequency, phase_deg=0.0, stop=20e-9, step=5e-12):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))


def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0])
    assert measure.crossings(t, v, 0.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.0, "fall") == pytest.approx([2.75])


def test_frequency_of_known_tone():
    t, v = tone(2.45e9)
    assert measure.frequency(t, v) == pytest.approx(2.45e9, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.ones_like(t))


def test_garbled_waveform_fails():
    t, v = tone(1e9)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, v)
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], v)


def test_carrier_phase_sign_and_value():
    fc = 2.45e9
    for offset in (30.0, 150.0):
        t, v = tone(fc, offset)
        phase = measure.carrier_phase(measure.crossings(t, v), fc)
        assert phase == pytest.approx(np.full(phase.shape, offset), abs=0.5)


def test_carrier_phase_is_modulo_half_turn():
    fc = 1e9
    t, v = tone(fc, 200.0)
    phase = measure.carrier_phase(measure.crossings(t, v), fc)
    assert phase == pytest.approx(np.full(phase.shape, 20.0), abs=0.5)


def test_acquisition_of_a_phase_step():
    # phase 60 degrees off until 50 ns, then at 10 degrees
    times = np.arange(0, 200e-9, 0.4e-9)
    phase = np.where(times < 50e-9, 70.0, 10.0)
    settled, final = measure.acquisition(times, phase, (150e-9, 200e-9))
    assert final == pytest.approx(10.0)
    assert settled == pytest.approx(50e-9, abs=0.5e-9)


def test_acquisition_interpolates_below_a_period():
    times = np.arange(0, 100e-9, 0.4e-9)
    phase = np.clip(90.0 - 1e9 * times, 0.0, None)
    settled, _ = measure.acquisition(times, phase, (95e-9, 100e-9))
    assert settled == pytest.approx(70e-9, abs=0.05e-9)


def test_acquisition_across_the_fold():
    times = np.arange(0, 100e-9, 0.4e-9)
    phase = np.where(times < 30e-9, 100.0, 178.0)
    settled, final = measure.acquisition(times, phase, (60e-9, 100e-9))
    assert settled == pytest.approx(30e-9, abs=0.5e-9)
    assert measure.wrap(final - 178.0) == pytest.approx(0.0, abs=1e-6)


def test_a_drifting_vco_never_acquires():
    # 10 MHz off turns the phase 3.6 degrees a nanosecond
    times = np.arange(0, 500e-9, 0.4e-9)
    phase = np.mod(3.6e9 * times, 180.0)
    with pytest.raises(MeasureError):
        measure.acquisition(times, phase, (300e-9, 500e-9))
    settled, _ = measure.acquisition(times, phase, (460e-9, 500e-9))
    assert settled is None


def test_a_beat_that_ends_near_its_mean_never_acquires():
    # 20 ns of beat in the final window, then the last crossings near the beat's mean
    times = np.arange(0, 500e-9, 0.4e-9)
    phase = np.full(times.shape, 50.0)
    beat = (times >= 460e-9) & (times < 480e-9)
    phase[beat] = np.mod(50.0 + 3.6e9 * (times[beat] - 460e-9), 180.0)
    settled, _ = measure.acquisition(times, phase, (460e-9, 500e-9))
    assert settled is None
    settled, _ = measure.acquisition(times, phase, (485e-9, 500e-9))
    assert settled == pytest.approx(480e-9, abs=0.5e-9)


def test_acquisition_leaves_out_blanks():
    times = np.arange(0, 100e-9, 0.4e-9)
    phase = np.full(times.shape, 40.0)
    phase[(times > 60e-9) & (times < 62e-9)] = 120.0
    settled, _ = measure.acquisition(times, phase, (80e-9, 100e-9), blanks=[(60e-9, 65e-9)])
    assert settled == pytest.approx(0.0)
    settled, _ = measure.acquisition(times, phase, (80e-9, 100e-9))
    assert settled == pytest.approx(62e-9, abs=0.5e-9)


def test_kick_picks_the_larger_flip_in_either_order():
    times = np.arange(0, 100e-9, 0.4e-9)
    for first, second in ((12.0, 30.0), (30.0, 12.0)):
        phase = np.full(times.shape, 50.0)
        phase[(times >= 20e-9) & (times < 22e-9)] += first
        phase[(times >= 60e-9) & (times < 62e-9)] -= second
        assert measure.kick(times, phase, [20e-9, 60e-9]) == pytest.approx(30.0)


def test_bits_known_pattern_and_polarity():
    period = 100e-9
    sent = np.array([1, 0, 1, 1, 0])
    t = np.arange(0, 5 * period, 1e-9)
    level = sent[np.minimum((t // period).astype(int), 4)]
    samples = measure.sample_bits(t, 1.2 * level, 0.6, 0.0, period, 5)
    assert measure.bit_errors(samples, sent) == 0
    assert measure.bit_errors(1 - samples, sent) == 0
    assert measure.bit_errors(samples, np.array([1, 0, 0, 1, 0])) == 1


def test_bits_a_wrong_sample_counts():
    period = 100e-9
    sent = np.array([1, 1, 1])
    t = np.arange(0, 3 * period, 1e-9)
    v = np.full(t.shape, 1.2)
    v[(t > 155e-9) & (t < 165e-9)] = 0.0
    samples = measure.sample_bits(t, v, 0.6, 0.0, period, 3, points=(0.3, 0.45, 0.6, 0.75, 0.9))
    assert measure.bit_errors(samples, sent) == 1


def test_bits_late_data_shifts_by_one():
    period = 100e-9
    sent = np.array([1, 0, 0, 1, 1, 0])
    t = np.arange(0, 6 * period, 1e-9)
    late = sent[np.clip(((t - period) // period).astype(int), 0, 5)]
    samples = measure.sample_bits(t, late, 0.5, 0.0, period, 6)
    assert measure.bit_errors(samples, sent) == 3


def test_bits_outside_the_wave_fail():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.sample_bits(t, np.zeros_like(t), 0.5, 0.0, 100e-9, 2)


def test_first_good_bit():
    sent = np.array([1, 0, 1, 1])
    samples = np.array([[0, 0], [0, 0], [1, 1], [1, 1]])
    assert measure.first_good_bit(samples, sent) == 1
    assert measure.first_good_bit(1 - samples, sent) == 1
    assert measure.first_good_bit(np.array([[1, 1], [0, 0], [1, 1], [0, 0]]), sent) == 3
    assert measure.first_good_bit(np.array([[1, 1], [0, 0], [1, 1], [1, 0]]), sent) is None


def test_power_known_value_and_sign():
    t = np.linspace(0, 1e-6, 101)
    volts = np.full(t.shape, 1.2)
    amps = np.full(t.shape, 10e-3)
    assert measure.power_mw(t, volts, amps, 0, 1e-6) == pytest.approx(12.0)
    with pytest.raises(MeasureError):
        measure.power_mw(t, volts, -amps, 0, 1e-6)


def test_band_cover_in_both_orders():
    cold, hot = (2410e6, 2570e6), (2330e6, 2490e6)
    assert measure.band_cover({-20: cold, 85: hot}) == (2410e6, 2490e6)
    assert measure.band_cover({85: hot, -20: cold}) == (2410e6, 2490e6)
    with pytest.raises(MeasureError):
        measure.band_cover({})
    with pytest.raises(MeasureError):
        measure.band_cover({25: (2500e6, 2400e6)})


def test_settle_time():
    t = np.linspace(0, 1e-6, 1001)
    v = 1.0 - np.exp(-t / 50e-9)
    settled = measure.settle_time(t, v, 0.0, 0.05)
    assert settled == pytest.approx(50e-9 * np.log(1 / 0.05), rel=0.02)
    with pytest.raises(MeasureError):
        measure.settle_time(t, 1.0 + 0.5 * np.sin(2 * np.pi * t / 1e-7), 0.0)
    v[500] = np.inf
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 0.0)


def test_lock_window_of_a_clipped_cosine():
    phase = np.linspace(0, 4 * np.pi, 4001)
    amplitude, offset = 0.5, 0.45
    upper = np.clip(offset + amplitude * np.cos(phase + 0.4), 0.03, 0.76)
    lower = np.clip(offset - amplitude * np.cos(phase + 0.4), 0.03, 0.76)
    low_end, high_end, found_amplitude, found_offset = measure.lock_window(phase, upper, lower)
    assert found_amplitude == pytest.approx(0.5, rel=0.01)
    assert found_offset == pytest.approx(0.45, abs=0.01)
    assert low_end == pytest.approx(0.45 - 0.35, abs=0.005)
    assert high_end == pytest.approx(0.45 - 0.15, abs=0.005)
    swapped = measure.lock_window(phase, lower, upper)
    assert swapped[0] == pytest.approx(low_end, abs=1e-6)
    upper = 0.6 + 0.2 * np.cos(phase)
    lower = 0.6 - 0.2 * np.cos(phase)
    assert measure.lock_window(phase, upper, lower)[2] == pytest.approx(0.2, rel=1e-3)
    high_clip = measure.lock_window(phase, np.clip(0.45 + 0.6 * np.cos(phase), 0.03, 0.9),
                                    np.clip(0.45 - 0.6 * np.cos(phase), 0.03, 0.9))
    assert high_clip[2] == pytest.approx(0.6, rel=0.02)


def test_lock_window_needs_a_full_turn():
    phase = np.linspace(0, 1.0, 500)
    with pytest.raises(MeasureError):
        measure.lock_window(phase, 0.45 + 0.2 * np.cos(phase), 0.45 - 0.2 * np.cos(phase))
    phase = np.linspace(0, 7.0, 500)
    with pytest.raises(MeasureError):
        measure.lock_window(phase, np.full(500, 0.4), np.full(500, 0.4))


def test_smooth_removes_a_ripple():
    t = np.arange(0, 20e-9, 1e-12)
    v = 1.0 + 0.2 * np.sin(2 * np.pi * 4.9e9 * t)
    flat = measure.smooth(t, v, 1 / 4.9e9)
    assert np.max(np.abs(flat[1000:-1000] - 1.0)) < 0.01


@pytest.mark.parametrize("peak", [0.7, 4.0])
def test_characteristic_peak_of_a_loaded_cosine(peak):
    phase = np.linspace(0, 2.2 * np.pi, 5000)
    upper = 0.45 + 0.5 * np.cos(phase - peak)
    lower = 0.45 - 0.5 * np.cos(phase - peak)
    # the lower branch lags where it drives the tune node, which must not move the zero crossings much
    loaded = np.where(lower < upper, lower + 0.05 * np.abs(np.cos(phase - peak)), lower)
    assert measure.characteristic_peak(phase, upper, loaded) == pytest.approx(peak, abs=0.02)
    assert measure.characteristic_peak(phase, lower, upper) == pytest.approx(np.mod(peak + np.pi, 2 * np.pi),
                                                                             abs=0.02)


def test_characteristic_peak_needs_both_crossings():
    phase = np.linspace(0, 1.0, 100)
    with pytest.raises(MeasureError):
        measure.characteristic_peak(phase, 0.5 + 0.1 * phase, 0.4 + 0 * phase)


def flip_response(flips, shapes, before=40.0, after=40.0, stop=None):
    """Phase at each carrier crossing: before until the first flip, then after plus each flip's response."""
    stop = stop if stop is not None else flips[-1] + 100e-9
    times = np.arange(0, stop, 1 / 2.45e9)
    phase = np.where(times < flips[0], before, after)
    for flip, shape in zip(flips, shapes):
        later = times >= flip
        phase = phase + np.where(later, shape(np.where(later, times - flip, 0.0)), 0.0)
    return times, np.mod(phase, 180.0)


def damped(peak, zeta, natural_hz=100e6):
    omega = 2 * np.pi * natural_hz
    decay, ringing = zeta * omega, omega * np.sqrt(1 - zeta ** 2)
    return lambda t: peak * np.exp(-decay * t) * np.sin(ringing * t)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("peak", [18.0, -25.0])
def test_ring_ratio_of_a_damped_sinusoid(zeta, peak):
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    times, phase = flip_response([200e-9], [damped(peak, zeta)], before=175.0, after=170.0)
    assert measure.ring_ratio(times, phase, [200e-9]) == pytest.approx(expected, rel=0.03)


def test_ring_ratio_picks_the_worse_flip_in_either_order():
    light, heavy = 0.25, 0.6
    for first, second in ((light, heavy), (heavy, light)):
        times, phase = flip_response([200e-9, 300e-9], [damped(20.0, first), damped(-12.0, second)])
        expected = np.exp(-np.pi * light / np.sqrt(1 - light ** 2))
        assert measure.ring_ratio(times, phase, [200e-9, 300e-9]) == pytest.approx(expected, rel=0.03)


def test_ring_ratio_without_an_opposite_extremum():
    tau = 3e-9
    times, phase = flip_response([100e-9], [lambda t: 15.0 * np.e * (t / tau) * np.exp(-t / tau)])
    assert measure.ring_ratio(times, phase, [100e-9]) == 0.0


def test_ring_ratio_judges_from_the_settled_value():
    # the lock point moves by 4 degrees at the flip, which must not read as ringing
    times, phase = flip_response([100e-9], [lambda t: 16.0 * np.exp(-t / 3e-9) + 4.0])
    assert measure.ring_ratio(times, phase, [100e-9]) == pytest.approx(0.0, abs=1e-9)


def test_ring_ratio_of_missing_or_garbled_input_fails():
    times, phase = flip_response([200e-9], [damped(18.0, 0.4)])
    with pytest.raises(MeasureError):
        measure.ring_ratio(times, phase, [])
    with pytest.raises(MeasureError):
        measure.ring_ratio(times, phase, [times[-1] - 20e-9])
    with pytest.raises(MeasureError):
        measure.ring_ratio(times[:-1], phase, [200e-9])
    broken = phase.copy()
    broken[600] = np.nan
    with pytest.raises(MeasureError):
        measure.ring_ratio(times, broken, [200e-9])
    with pytest.raises(MeasureError):
        measure.ring_ratio(times, np.full(times.shape, 40.0), [200e-9])
    with pytest.raises(MeasureError):
        measure.ring_ratio(times[:0], phase[:0], [200e-9])
