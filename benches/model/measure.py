"""Frequency and step measurements of the model bench"""

import numpy as np

from fit import BadInput, read_table


def rising_crossings(time, value, level=0.0):
    """Times at which the value rises through the level, interpolated between samples."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_in(edges, start, stop, least=3):
    """Mean frequency over the whole periods between rising edges inside start to stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise BadInput(f"only {max(len(inside) - 1, 0)} periods between {start:.6g} and {stop:.6g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def largest_step(frequencies):
    """Largest |f(k+1)/f(k) - 1| in percent and the code k where it falls."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2 or np.any(frequencies <= 0):
        raise BadInput("steps need two or more positive frequencies")
    steps = np.abs(frequencies[1:] / frequencies[:-1] - 1) * 100
    code = int(np.argmax(steps))
    return float(steps[code]), code


def read_edges(path, codes=64, envelope=False):
    """Rising edge times of sq for each code from the model testbench, in seconds, and with
    envelope the model's amplitude at each edge."""
    try:
        with open(path) as handle:
            last = handle.read().rstrip().splitlines()[-1:]
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None
    if last != ["# end"]:
        raise BadInput(f"{path}: the model run did not reach its end")
    table = read_table(path, 3)
    code = table[:, 0]
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() >= codes:
        raise BadInput(f"{path}: a code lies outside 0 to {codes - 1}")
    if envelope:
        return {k: (table[code == k, 1] * 1e-9, table[code == k, 2]) for k in range(codes)}
    return {k: np.sort(table[code == k, 1]) * 1e-9 for k in range(codes)}


def amplitude_in(time, value, start, stop):
    """Mean over the whole periods between start and stop of half each period's peak-to-peak swing."""
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise BadInput(f"no whole period between {start:.6g} and {stop:.6g} s")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        period = value[(time >= first) & (time < last)]
        if len(period) < 10:
            raise BadInput(f"fewer than 10 samples in the period at {first:.6g} s")
        swings.append((period.max() - period.min()) / 2)
    return float(np.mean(swings))


def read_waves(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise BadInput(f"{path}: no time column")
    table = read_table(path, len(header), header=True)
    if len(table) < 100:
        raise BadInput(f"{path}: only {len(table)} time points")
    columns = {}
    for name in ("time", *names):
        if name not in header:
            raise BadInput(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name)]
    if np.any(np.diff(columns["time"]) <= 0):
        raise BadInput(f"{path}: time does not rise")
    return columns
