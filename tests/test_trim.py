"""Tests of the trim searches."""

import math

import pytest

from twinloop import trim


def line(code):
    return 2.60e9 - 10e6 * code


def bank(code):
    return 1 / (2 * math.pi * math.sqrt(6e-9 * (0.62e-12 + 8e-15 * code)))


def test_band_code_finds_nearest():
    code, reads = trim.band_code(line, 2.45e9)
    assert code == 15
    assert len(reads) <= 7


def test_band_code_from_four_reads_of_an_even_bank():
    print("a bank of equal capacitor steps: two fit reads, the predicted code and one neighbour")
    for target in (2.30e9, 2.45e9, 2.52e9):
        code, reads = trim.band_code(bank, target)
        assert code == min(range(32), key=lambda value: abs(bank(value) - target))
        assert len(reads) <= 4


@pytest.mark.parametrize("bow", [-0.3, 0.0, 0.3])
def test_band_code_matches_a_full_scan_on_a_bent_bank(bow):
    print(f"a bank whose steps grow or shrink by {bow:+.0%} across the range")

    def bent(code):
        return bank(code * (1 + bow * code / 31))

    for target in [2.20e9 + index * 10e6 for index in range(45)]:
        code, _ = trim.band_code(bent, target)
        assert code == min(range(32), key=lambda value: abs(bent(value) - target))


def test_band_code_refuses_a_rising_or_garbled_bank():
    print("a bank whose frequency rises with the code, and a read that is not a number")
    with pytest.raises(trim.TrimError):
        trim.band_code(lambda code: 2.3e9 + 5e6 * code, 2.45e9)
    with pytest.raises(trim.TrimError):
        trim.band_code(lambda code: float("nan") if code == 8 else line(code), 2.45e9)


def test_band_code_at_the_ends():
    assert trim.band_code(line, 3.0e9)[0] == 0
    assert trim.band_code(line, 2.0e9)[0] == 31


def test_band_code_between_steps():
    code, _ = trim.band_code(line, 2.444e9)
    assert code == 16


def test_sign_magnitude_pins():
    assert trim.sign_magnitude(0) == [0] * 7
    assert trim.sign_magnitude(5) == [1, 0, 1, 0, 0, 0, 0]
    assert trim.sign_magnitude(-5) == [1, 0, 1, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.sign_magnitude(64)


@pytest.mark.parametrize("trip", [-40, -1, 0, 1, 17, 63])
def test_balance_code_brackets_the_trip(trip):
    code, reads = trim.balance_code(lambda value: int(value >= trip))
    assert code == trip
    assert len(reads) <= 7


def line_reads(trip_code, step=1.3e-3, gain=0.35, codes=range(-63, 64)):
    """U - L and a first-stage output that crosses zero at a known fraction of a code."""
    return {code: (step * code, gain * step * (code - trip_code)) for code in codes}


def test_trimmed_code_residual_is_measured():
    reads = {4: (-3.0e-3, -0.9e-3), 5: (-1.0e-3, 0.1e-3), 9: (7.0e-3, 4.0e-3)}
    code, residual, trip = trim.trimmed_code(reads)
    assert trip == pytest.approx(-1.2e-3)
    assert code == 5
    assert residual == pytest.approx(0.2e-3)


def test_trimmed_code_picks_the_nearer_code_in_both_orders():
    low_nearer = {10: (2.0e-3, -0.2e-3), 11: (3.3e-3, 1.1e-3)}
    high_nearer = {10: (2.0e-3, -1.1e-3), 11: (3.3e-3, 0.2e-3)}
    for reads, expected in ((low_nearer, 10), (high_nearer, 11)):
        forward = trim.trimmed_code(reads)
        backward = trim.trimmed_code(dict(reversed(list(reads.items()))))
        assert forward == backward
        assert forward[0] == expected
    assert trim.trimmed_code(low_nearer)[1] == pytest.approx(-0.2e-3)
    assert trim.trimmed_code(high_nearer)[1] == pytest.approx(0.2e-3)


def test_trip_follows_the_first_stage_not_the_step():
    code, residual, trip = trim.trimmed_code(line_reads(-20.25))
    assert code == -20
    assert trip == pytest.approx(-20.25 * 1.3e-3)
    assert residual == pytest.approx(0.25 * 1.3e-3)


@pytest.mark.parametrize("reads", [
    {},
    {3: (1e-3, -1e-3), 5: (2e-3, 1e-3)},
    {3: (1e-3, 1e-3), 4: (2e-3, 2e-3)},
    {3: (1e-3, -1e-3), 4: (2e-3, float("nan"))},
    {3: (1e-3, -1e-3), 4: (2e-3,)},
    {3.5: (1e-3, -1e-3), 4: (2e-3, 1e-3)},
    {1: (0.0, -1e-3), 2: (1e-3, 1e-3), 3: (2e-3, -1e-3), 4: (3e-3, 1e-3)},
])
def test_trimmed_code_rejects_garbled_reads(reads):
    with pytest.raises(trim.TrimError):
        trim.trimmed_code(reads)


def test_several_crossings_name_the_codes_between_them():
    print("the first stage crosses at -7 to -6 and again at -5 to -4")
    reads = {-8: (-1.5e-3, -0.8e-3), -7: (-0.2e-3, -0.03e-3), -6: (1.2e-3, 0.7e-3), -5: (2.6e-3, -0.2e-3),
             -4: (3.8e-3, 2.5e-3), -3: (5.1e-3, 3.2e-3)}
    with pytest.raises(trim.SeveralCrossings) as caught:
        trim.trimmed_code(reads)
    assert caught.value.codes == [-7, -6, -5, -4]
    reads[-5] = (2.6e-3, 1.4e-3)
    code, residual, trip = trim.trimmed_code(reads)
    assert code == -7 and trip == pytest.approx(-0.2e-3 + 1.4e-3 * 0.03 / 0.73)


def test_predicted_code_interpolates_between_sparse_reads():
    sparse = {code: value for code, value in line_reads(22.6).items() if code in (-63, 0, 15, 16, 31, 63)}
    assert trim.predicted_code(sparse) == 22
    sparse = {code: value for code, value in line_reads(-40.2).items() if code in (-63, -48, -32, 0, 63)}
    assert trim.predicted_code(sparse) == -41


@pytest.mark.parametrize("trip_code", [70.0, -70.0])
def test_predicted_code_beyond_the_range(trip_code):
    with pytest.raises(trim.BeyondRange):
        trim.predicted_code(line_reads(trip_code, codes=(-63, 0, 63)))


def test_largest_step_in_both_orders():
    reads = {0: (0.0, 0.0), 1: (1.3e-3, 0.0), 15: (19.0e-3, 0.0), 16: (21.1e-3, 0.0)}
    assert trim.largest_step(reads, [(0, 1), (15, 16)]) == pytest.approx(2.1e-3)
    assert trim.largest_step(reads, [(15, 16), (0, 1)]) == pytest.approx(2.1e-3)
    with pytest.raises(trim.TrimError):
        trim.largest_step(reads, [(0, 1), (31, 32)])
    with pytest.raises(trim.TrimError):
        trim.largest_step(reads, [])


@pytest.mark.parametrize("trip_code, end", [(70.0, 63), (-75.0, -63)])
def test_end_trip_extrapolates_past_the_end(trip_code, end):
    reads = line_reads(trip_code, codes=(-63, -48, 0, 48, 63))
    code, residual, trip = trim.end_trip(reads)
    assert code == end
    assert trip == pytest.approx(trip_code * 1.3e-3)
    assert residual == pytest.approx((end - trip_code) * 1.3e-3)


def test_end_trip_refuses_a_trip_inside_the_range():
    with pytest.raises(trim.TrimError):
        trim.end_trip(line_reads(10.0, codes=(-63, -48, 0, 48, 63)))
    with pytest.raises(trim.TrimError):
        trim.end_trip(line_reads(70.0, codes=(-63, 0, 63)))


def stage_line(zero, codes, gain=0.6e-3):
    """Reads whose first stage rises by gain a code and crosses zero at the code zero."""
    return {code: (1.2e-3 * code, gain * (code - zero)) for code in codes}


@pytest.mark.parametrize("zero, expected", [(10.5, 10), (-7.25, -8), (1.9, 1)])
def test_extrapolated_code_beyond_the_reads(zero, expected):
    assert trim.extrapolated_code(stage_line(zero, range(-2, 3))) == expected


def test_extrapolated_code_follows_the_sign_of_the_offset():
    above = trim.extrapolated_code(stage_line(6.5, range(-2, 3)))
    below = trim.extrapolated_code(stage_line(-6.5, range(-2, 3)))
    assert (above, below) == (6, -7)


def test_extrapolated_code_follows_the_reads_nearest_the_trip():
    # The coarse reads 16 codes apart lag their jumps; the four adjacent reads place the trip
    reads = {-16: (-19.0e-3, 6.38e-3), 0: (3.13e-3, 16.01e-3), 16: (21.3e-3, 23.66e-3)}
    reads.update({code: (1.2e-3 * code, 0.6e-3 * (code + 21.7)) for code in range(-29, -25)})
    assert trim.extrapolated_code(reads) == -22


def test_extrapolated_code_leaves_out_a_read_that_falls():
    # An ff_hot sample's held reads: the data comparator turned during the read at code 23
    stage = {19: 0.171e-3, 20: 0.842e-3, 21: 1.589e-3, 22: 2.292e-3, 23: -1.276e-3}
    reads = {code: (1.2e-3 * code, value) for code, value in stage.items()}
    assert trim.extrapolated_code(reads) == 18
    # Mirrored, the read that falls out of the rise is the lowest code's, and only it is left out
    assert trim.extrapolated_code({-code: (-ul, -value) for code, (ul, value) in reads.items()}) == -19


def test_extrapolated_code_inside_the_reads_is_the_prediction():
    reads = stage_line(0.5, range(-2, 3))
    assert trim.extrapolated_code(reads) == trim.predicted_code(reads) == 0


def test_extrapolated_code_stays_in_range():
    assert trim.extrapolated_code(stage_line(200, range(60, 64))) == 62
    assert trim.extrapolated_code(stage_line(-200, range(-63, -59))) == -63


@pytest.mark.parametrize("reads", [
    {},
    {4: (1e-3, 2e-3)},
    {3: (1e-3, 2e-3), 4: (2e-3, 1e-3)},
    {3: (1e-3, 2e-3), 4: (2e-3, float("nan"))},
])
def test_extrapolated_code_rejects_garbled_reads(reads):
    with pytest.raises(trim.TrimError):
        trim.extrapolated_code(reads)


def test_rising_keeps_the_longest_run_that_never_falls():
    reads = {code: (0.0, value) for code, value in {1: 1e-3, 2: 5e-3, 3: 2e-3, 4: 3e-3}.items()}
    assert trim.rising(reads, sorted(reads)) == [1, 3, 4]
    reads[2] = (0.0, 1.5e-3)
    assert trim.rising(reads, sorted(reads)) == [1, 2, 3, 4]


def pin(**change):
    values = dict(ul_code0=-8e-3, ul_top=72e-3, ul_bottom=-88e-3, stage_trip=2e-3, pin_up=7e-3, pin_down=5e-3)
    values.update(change)
    return trim.PinReads(**values)


def test_pin_offsets_take_the_data_path_shift_and_the_code_steps():
    # the data path adds 4 mV (pin trip 6 mV, first stage 2 mV), codes +-63 add +80 and -80 mV
    offsets, pin_trip = trim.pin_offsets(pin(), -10e-3, 3e-3)
    assert pin_trip == pytest.approx(7e-3)
    assert offsets[0] == pytest.approx(-17e-3)
    assert offsets[63] == pytest.approx(63e-3)
    assert offsets[-63] == pytest.approx(-97e-3)


def test_pin_offsets_average_both_sweep_directions_in_either_order():
    one, trip_one = trim.pin_offsets(pin(pin_up=9e-3, pin_down=1e-3), 0.0, 0.0)
    two, trip_two = trim.pin_offsets(pin(pin_up=1e-3, pin_down=9e-3), 0.0, 0.0)
    assert trip_one == pytest.approx(3e-3) and trip_two == pytest.approx(3e-3)
    assert one == pytest.approx(two)


def test_pin_offsets_follow_the_sign_of_the_data_path_shift():
    # a data path that trips below the first stage raises every offset
    offsets, pin_trip = trim.pin_offsets(pin(pin_up=-4e-3, pin_down=-4e-3), 0.0, 0.0)
    assert pin_trip == pytest.approx(-6e-3)
    assert offsets[63] == pytest.approx(86e-3)


@pytest.mark.parametrize("change", [dict(ul_top=-90e-3), dict(ul_bottom=0.1), dict(pin_up=math.nan),
                                    dict(stage_trip=None), dict(pin_down="5e-3")])
def test_pin_offsets_reject_garbled_reads(change):
    with pytest.raises(trim.TrimError):
        trim.pin_offsets(pin(**change), 0.0, 0.0)


def test_pin_offsets_reject_a_garbled_anchor():
    with pytest.raises(trim.TrimError):
        trim.pin_offsets(pin(), math.inf, 0.0)
