"""Waveform files written by ngspice's wrdata."""

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a sample is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice with the same time; keep the later sample
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    columns = {name: table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise WaveError(f"{path}: no column {name}")
    return columns
