"""Reading of ngspice wrdata tables."""
import re

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled or lacks a signal."""


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform file {path}: {error.strerror}") from error

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds nan or inf")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    signals = {name: data[:, column] for column, name in enumerate(names)}
    return signals


def signal(signals, name):
    """Return one signal, failing clearly where the bench did not write it."""
    try:
        return signals[name]
    except KeyError:
        raise WaveformError(f"signal '{name}' is not in the waveform file") from None
