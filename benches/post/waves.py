"""Waveform measurements for the imagquad benches."""

import math
import os
import sys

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


def whole_cycles(time, value, centre, least):
    """Each whole cycle between rising crossings of centre, as its start, end, times and values.

    A cycle with fewer than least samples fails.
    """
    edges = crossings(time, value, centre)
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"a cycle with fewer than {least} samples")
        yield start, stop, time[inside], value[inside]


def cycle_amplitudes(time, value, centre):
    """Half the peak-to-peak of each whole cycle between rising crossings of centre, with the cycle's end time."""
    ends, amplitudes = [], []
    for _, stop, _, part in whole_cycles(time, value, centre, 4):
        ends.append(stop)
        amplitudes.append(0.5 * float(part.max() - part.min()))
    return np.array(ends), np.array(amplitudes)


def settling(ends, amplitudes, start, settled_from):
    """t90 after start and the envelope's overshoot over its settled value, from cycle amplitudes.

    t90 is where the envelope reaches 90% of its settled value to stay: a dip below 90% after a
    first rise counts, so the end of the last cycle under 90% sets it."""
    after = ends > start
    if not np.any(ends >= settled_from):
        raise MeasureError("no cycle in the settled span")
    settled = float(np.mean(amplitudes[ends >= settled_from]))
    low = np.nonzero(after & (amplitudes < 0.9 * settled))[0]
    reached = np.nonzero(after)[0] if low.size == 0 else np.arange(low[-1] + 1, amplitudes.size)
    if reached.size == 0:
        raise MeasureError("the envelope never reaches 90% of its settled value")
    t90 = float(ends[reached[0]] - start)
    peak = float(amplitudes[after].max())
    overshoot = max(0.0, 100.0 * (peak - settled) / settled)
    return t90, overshoot, settled


def cycle_fundamentals(time, value, centre):
    """Fundamental amplitude of each whole cycle between rising crossings of centre, with the cycle's start and end.

    Each cycle is fitted with a constant, a cosine and a sine at its own frequency, so a slow
    drift of the envelope and the harmonics move the reading less than a peak-to-peak would.
    """
    starts, ends, amplitudes = [], [], []
    for start, stop, part_time, part in whole_cycles(time, value, centre, 8):
        amplitude, _ = harmonics(part_time, part, 1.0 / (stop - start), count=1)
        starts.append(start)
        ends.append(stop)
        amplitudes.append(float(amplitude[0]))
    if not starts:
        raise MeasureError("fewer than two rising crossings")
    return np.array(starts), np.array(ends), np.array(amplitudes)


def type2_swing(zeta):
    """Opposite swing, as a fraction of the kick, of a type-2 loop's recovery from a kick.

    The envelope integrates the net conductance and the amplitude loop is proportional and
    integral, so after a kick e0 of the envelope (the loop's integral state unchanged) the error
    is the derivative of the loop's impulse response: with poles p1 and p2 of
    s^2 + 2 zeta wn s + wn^2, e(t) / e0 = (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2). It crosses
    zero once, at any damping, and this returns the largest excursion past zero.
    """
    if zeta <= 0:
        raise MeasureError("no positive damping")
    if abs(zeta - 1.0) < 1e-6:
        zeta = 1.0 + 1e-6
    root = np.sqrt(complex(zeta**2 - 1.0))
    p1, p2 = -zeta + root, -zeta - root
    slow = min(abs(p1.real), abs(p2.real))
    time = np.linspace(0.0, 12.0 / slow + 4.0 * math.pi, 40001)
    error = ((p1 * np.exp(p1 * time) - p2 * np.exp(p2 * time)) / (p1 - p2)).real
    return float(-error.min())


def damping_from_swing(swing):
    """Damping of the type-2 amplitude loop whose recovery swings back by that fraction of its kick."""
    if swing <= type2_swing(20.0):
        raise MeasureError("the envelope does not swing past its settled value, as a type-2 loop must")
    if swing >= type2_swing(0.01):
        raise MeasureError("the envelope's swing does not decay")
    low, high = 0.01, 20.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if type2_swing(middle) > swing:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def type2_margin(zeta):
    """Phase margin in degrees of the type-2 loop wn^2 (1 + 2 zeta s / wn) / s^2."""
    if zeta <= 0:
        raise MeasureError("no positive damping")
    cross = math.sqrt(2 * zeta**2 + math.sqrt(4 * zeta**4 + 1))
    return math.degrees(math.atan(2 * zeta * cross))


# Largest drift of the envelope over the reference span, as a fraction of its value. A slow mode
# of the loop may still creep when the kick comes; its straight line is carried on through the
# recovery, which holds for a mode much slower than the recovery, and a larger drift fails.
SETTLED_DRIFT = 5e-3


def recovery(starts, ends, amplitudes, kick, reference_span):
    """Size of an envelope kick and the swing back past the settled value.

    The settled value is the straight line through the amplitudes of the whole cycles within
    reference_span before the kick, carried on after it; it must not drift by more than
    SETTLED_DRIFT over that span. The kick is the error of the first whole cycle after it: the peak detector
    samples once a period, so the loop has barely acted by then, and any pull-back already made
    reads as a smaller kick, a larger swing and so a lower margin. Returns the kick (a fraction of
    the settled value, with its sign), the largest excursion of the other sign after it, as a
    fraction of the kick (zero if there is none), and the end of the cycle where that excursion is.
    """
    before = (starts >= kick - reference_span) & (ends <= kick)
    if np.count_nonzero(before) < 3:
        raise MeasureError("fewer than three cycles before the kick")
    middle = 0.5 * (starts + ends)
    slope, settled = np.polyfit(middle[before] - kick, amplitudes[before], 1)
    if abs(slope) * reference_span > SETTLED_DRIFT * settled:
        raise MeasureError(
            f"the envelope drifts by {100 * slope * reference_span / settled:.2f}% over the span before the kick, "
            f"so it is not settled"
        )
    after = starts >= kick
    if np.count_nonzero(after) < 3:
        raise MeasureError("fewer than three cycles after the kick")
    error = amplitudes[after] / (settled + slope * (middle[after] - kick)) - 1.0
    kick_size = float(error[0])
    if kick_size == 0:
        raise MeasureError("the kick does not move the envelope")
    back = -np.sign(kick_size) * error[1:]
    swing = float(back.max())
    peak = float(ends[after][1 + int(np.argmax(back))])
    return kick_size, max(0.0, swing) / abs(kick_size), peak


# Span of settled cycles before a kick that gives the envelope's reference.
KICK_REFERENCE_SPAN = 200e-6

# The swing back must peak at least this long before the record ends, or a larger swing could follow.
KICK_TAIL = 100e-6


def kick_figures(wave, half, after):
    """Size of the first kick of the envelope after the given time, its swing back, and the damping
    and phase margin of the type-2 loop that swings so, as (name, value) pairs.

    The kick node steps up at the kick. Only the cycles from the reference span before it on are read.
    """
    time = wave["time"]
    kick = first_rise(time, wave["kick"], half, after=after)
    if kick is None:
        raise MeasureError("the kick never steps")
    reference = window(wave, kick - KICK_REFERENCE_SPAN, kick)
    if reference["time"].size == 0:
        raise MeasureError("no record before the kick")
    centre = float(np.mean(reference["vcm"]))
    part = window(wave, kick - KICK_REFERENCE_SPAN - 20e-6, time[-1])
    starts, ends, amplitudes = cycle_fundamentals(part["time"], part["vi"], centre)
    size, ratio, peak = recovery(starts, ends, amplitudes, kick, KICK_REFERENCE_SPAN)
    if peak > ends[-1] - KICK_TAIL:
        raise MeasureError("the record ends before the swing back has peaked")
    zeta = damping_from_swing(ratio)
    return [
        ("kick_pct", 100.0 * size),
        ("swing_ratio", ratio),
        ("damping", zeta),
        ("pm_deg", type2_margin(zeta)),
    ]


def post_main(bench, columns, measure, vdd_column):
    """Read the bench's waveform file (the first argument, or BENCH.dat in $SIGNOFF_DIR), measure
    it, and print its figures as 'name = value'; exit non-zero with the reason when it can't."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, f"{bench}.dat")
    try:
        wave = read_table(path, columns)
        vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(wave[vdd_column]))
        figures = measure(wave, vdd)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
