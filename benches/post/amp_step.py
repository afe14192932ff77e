#!/usr/bin/env python3
"""Figures of the amplitude step bench: the kick's size, the swing of the recovery past the
settled amplitude, and the damping and phase margin of the type-2 loop that swings so."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

COLUMNS = ["vi", "vcm", "kick"]


def measure(wave, vdd):
    """Return the figures as (name, value) pairs, in print order."""
    return waves.kick_figures(wave, vdd / 2, wave["time"][0] + 100e-6)


def main():
    waves.post_main("amp_step", COLUMNS, measure, "kick")


if __name__ == "__main__":
    main()
