"""Waveform measurements for the imagquad benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform does not hold what the measurement needs."""


def column_name(header):
    """The plain node name of an ngspice vector name: v(xdut.vcm) is vcm."""
    name = header.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rpartition(".")[2]


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    names = [column_name(name) for name in header]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, names.index(name.lower())] for name in ["time", *columns]}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_rise(time, value, level, after=-math.inf):
    times = crossings(time, value, level)
    times = times[times > after]
    return float(times[0]) if times.size else None


def window(wave, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return {name: column[keep] for name, column in wave.items()}


def frequency(time, value):
    """Mean frequency from the rising crossings of the waveform's mean, and the span of whole periods."""
    edges = crossings(time, value, float(np.mean(value)))
    if edges.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0]), float(edges[0]), float(edges[-1])


def harmonics(time, value, freq, count=9):
    """Least-squares amplitudes and phases of the first harmonics at a known frequency.

    The fit runs over the whole span given, so the span should hold whole periods.
    Phase is that of a cosine: value = sum a_k cos(k w t + phi_k).
    """
    if time.size < 4 * count + 2:
        raise MeasureError("too few samples for the harmonic fit")
    omega = 2 * math.pi * freq
    basis = [np.ones_like(time)]
    for order in range(1, count + 1):
        basis += [np.cos(order * omega * time), np.sin(order * omega * time)]
    coeffs, *_ = np.linalg.lstsq(np.column_stack(basis), value, rcond=None)
    cosine, sine = coeffs[1::2], coeffs[2::2]
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def lag_degrees(phase_lead, phase_lag):
    """How far the second phasor lags the first, in degrees within (-180, 180]."""
    lag = math.degrees(phase_lead - phase_lag)
    lag = (lag + 180.0) % 360.0 - 180.0
    return 180.0 if lag == -180.0 else lag


def thd_percent(amplitudes):
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def cycle_amplitudes(time, value, centre):
    """Half the peak-to-peak of each whole cycle between rising crossings of centre, with the cycle's end time."""
    edges = crossings(time, value, centre)
    ends, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a cycle with fewer than four samples")
        part = value[inside]
        ends.append(stop)
        amplitudes.append(0.5 * float(part.max() - part.min()))
    return np.array(ends), np.array(amplitudes)


def settling(ends, amplitudes, start, settled_from):
    """t90 after start and the envelope's overshoot over its settled value, from cycle amplitudes."""
    after = ends > start
    if not np.any(ends >= settled_from):
        raise MeasureError("no cycle in the settled span")
    settled = float(np.mean(amplitudes[ends >= settled_from]))
    reached = np.nonzero(after & (amplitudes >= 0.9 * settled))[0]
    if reached.size == 0:
        raise MeasureError("the envelope never reaches 90% of its settled value")
    t90 = float(ends[reached[0]] - start)
    peak = float(amplitudes[after].max())
    overshoot = max(0.0, 100.0 * (peak - settled) / settled)
    return t90, overshoot, settled
