#!/usr/bin/env python3
"""Figures of the amplitude step bench: the kick's size, the swing of the recovery past the
settled amplitude, and the damping and phase margin of the type-2 loop that swings so."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

COLUMNS = ["vi", "vcm", "kick"]
REFERENCE_SPAN = 200e-6


def measure(wave, vdd):
    """Return the figures as (name, value) pairs, in print order."""
    kick = waves.first_rise(wave["time"], wave["kick"], vdd / 2, after=wave["time"][0] + 100e-6)
    if kick is None:
        raise waves.MeasureError("the kick never steps")
    centre = float(np.mean(waves.window(wave, kick - REFERENCE_SPAN, kick)["vcm"]))
    starts, ends, amplitudes = waves.cycle_fundamentals(wave["time"], wave["vi"], centre)
    size, ratio = waves.recovery(starts, ends, amplitudes, kick, REFERENCE_SPAN)
    zeta = waves.damping_from_swing(ratio)
    return [
        ("kick_pct", 100.0 * size),
        ("swing_ratio", ratio),
        ("damping", zeta),
        ("pm_deg", waves.type2_margin(zeta)),
    ]


def main():
    waves.post_main("amp_step", COLUMNS, measure, "kick")


if __name__ == "__main__":
    main()
