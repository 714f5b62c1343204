"""Tests of the trim searches."""

import pytest

from twinloop import trim


def line(code):
    return 2.60e9 - 10e6 * code


def test_band_code_finds_nearest():
    code, reads = trim.band_code(line, 2.45e9)
    assert code == 15
    assert len(reads) <= 7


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
