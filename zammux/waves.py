"""ngspice wrdata tables and frame sampling"""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    if any(len(words) != len(names) for words in lines[1:]):
        raise MeasureError(f"{path}: rows do not have {len(names)} columns")
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = dict(zip(names, rows.T))
    if np.any(np.diff(table[names[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} among {sorted(table)}") from None


def falling_edges(time, signal, level):
    """Times at which the signal falls through the level, linearly interpolated."""
    above = signal >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe(table, names, level, strobe_name="valid", slot_names=("slot0", "slot1")):
    """Samples of the named signals at each falling edge of the strobe, with the slot's channel."""
    if not table:
        raise MeasureError("an empty table")
    time = table[next(iter(table))]
    edges = falling_edges(time, column(table, strobe_name), level)
    if len(edges) == 0:
        raise MeasureError(f"{strobe_name} never falls through {level:g} V")
    bits = [np.interp(edges, time, column(table, name)) > level for name in slot_names]
    channels = 1 + sum(bit.astype(int) << position for position, bit in enumerate(bits))
    values = {name: np.interp(edges, time, column(table, name)) for name in names}
    return edges, channels, values
