"""Tests of the wrdata reader."""

import pytest

from twinloop import waves
from twinloop.waves import WaveError


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = waves.read(path, ["v(a)"])
    assert list(columns["v(b)"]) == [2.0, 4.0, 6.0]
    assert columns["time"][-1] == pytest.approx(2e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        waves.read(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(WaveError):
        waves.read(write(tmp_path, " time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n"))
    with pytest.raises(WaveError):
        waves.read(write(tmp_path, " time v(a)\n 0 1\n 1e-9 2 7\n 2e-9 3\n"))
    with pytest.raises(WaveError):
        waves.read(write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n"), ["v(c)"])
    with pytest.raises(WaveError):
        waves.read(write(tmp_path, " time v(a)\n"))


def test_repeated_time_keeps_the_later_sample(tmp_path):
    columns = waves.read(write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n 1e-9 5\n 2e-9 3\n"))
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [1.0, 5.0, 3.0]
