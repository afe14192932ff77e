"""Model parameters from block runs"""

import math

import numpy as np


class BadInput(Exception):
    pass


# Readers

def read_table(path, columns, rows=None, header=False):
    """Rows of numbers from an ngspice wrdata file (or any whitespace table), strictly."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if (header and number == 1) or not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise BadInput(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}:{number}: a value is not finite")
        table.append(values)
    if not table:
        raise BadInput(f"{path}: no rows")
    if rows is not None and len(table) != rows:
        raise BadInput(f"{path}: {len(table)} rows, expected {rows}")
    return np.array(table)


def read_sweep(path, negate=False):
    """Voltage and current of a DC sweep written by wrdata, its voltage checked to rise."""
    table = read_table(path, 2)
    voltage, current = table[:, 0], table[:, 1]
    if len(voltage) < 11 or np.any(np.diff(voltage) <= 0):
        raise BadInput(f"{path}: the sweep is not a rising voltage of at least 11 points")
    return voltage, (-current if negate else current)


# Transconductance

def small_signal_gm(voltage, current, span=0.03):
    """Slope at zero input, from a cubic fitted over plus and minus span."""
    inside = np.abs(voltage) <= span + 1e-12
    if inside.sum() < 5:
        raise BadInput("fewer than 5 points near zero input")
    coefficients = np.polyfit(voltage[inside], current[inside], 3)
    return float(coefficients[-2])


def describing_gm(voltage, current, amplitude, points=720):
    """Fundamental of the output current over the input amplitude, for a sine of that amplitude."""
    if not 0 < amplitude <= min(-voltage[0], voltage[-1]):
        raise BadInput(f"amplitude {amplitude} V lies outside the sweep")
    angle = (np.arange(points) + 0.5) * 2 * math.pi / points
    output = np.interp(amplitude * np.cos(angle), voltage, current)
    return float(2 * np.mean(output * np.cos(angle)) / amplitude)


def cubic(g1, gm_large, amplitude):
    """g3 of i = g1 v + g3 v^3 whose describing function at the amplitude is gm_large."""
    return (gm_large - g1) / (0.75 * amplitude ** 2)


# Node admittances

def two_port(frequency, y11, y12, y21, y22):
    """Capacitances, transconductances and the growth conductance at vi from the admittances
    between vi (port 1) and vq (port 2), each the current into the node per volt on a node."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    y11, y12, y21, y22 = (np.asarray(y, dtype=complex) + np.zeros_like(omega) for y in (y11, y12, y21, y22))
    c11, c12, c21, c22 = (np.imag(y) / omega for y in (y11, y12, y21, y22))
    g11, g12, g21, g22 = (np.real(y) for y in (y11, y12, y21, y22))
    product = c11 * c22 - c12 * c21
    if np.any(product <= 0) or np.any(c11 <= 0):
        raise BadInput("the node capacitances are not positive")
    damping = g11 * c22 + g22 * c11 - g12 * c21 - g21 * c12
    return {
        "c1": c11,
        "c2": product / c11,
        "gm_forward": -g21,
        "gm_feedback": g12,
        "growth": -c11 * damping / product,
        "frequency": np.sqrt(np.maximum(g11 * g22 - g12 * g21, 0) / product) / (2 * math.pi),
    }


def at_frequency(frequencies, values, frequency):
    """A quantity sampled over frequency, read at one frequency by a quadratic through the samples."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BadInput(f"{frequency:.0f} Hz lies outside the AC sweep")
    degree = min(2, len(frequencies) - 1)
    return float(np.polyval(np.polyfit(frequencies, values, degree), frequency))


# Parameter file

NAMES = ("vcm_v", "amp_v", "c1_f", "c2_f", "gx_s", "gl_preset_s", "gl_max_s",
         "loop_kp_s_v", "loop_ki_s_vs", "hysteresis_v")


def write_parameters(path, names, rows, notes=()):
    """The model's parameter file: one 'name value' line each, then a 'dac' line a code."""
    missing = [name for name in NAMES if name not in names]
    if missing:
        raise BadInput(f"parameters missing: {', '.join(missing)}")
    if len(rows) != 64 or sorted(row[0] for row in rows) != list(range(64)):
        raise BadInput("the dac table must hold codes 0 to 63 once each")
    if any(len(row) != 7 or not all(math.isfinite(value) for value in row) for row in rows):
        raise BadInput("each dac row must hold the code and six finite numbers")
    lines = [f"# {note}" for note in notes]
    lines += [f"{name} {names[name]:.9g}" for name in NAMES]
    lines += ["# dac CODE I_A G1F G3F G1S G3S GX_S"]
    lines += [f"dac {code} " + " ".join(f"{value:.9g}" for value in values) for code, *values in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
