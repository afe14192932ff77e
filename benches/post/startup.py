#!/usr/bin/env python3
"""Figures of the start-up bench: the envelope's overshoot over the amplitude loop's own target."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

COLUMNS = ["vi", "vcm", "vamp", "vaml", "run"]

# An envelope that ends more than this fraction under the target may still rise past it, so the
# record is too short to judge. One that ends over the target must have peaked before the end.
END_BAND = 0.05
# cycles averaged at the end of the record
END_CYCLES = 5
# A peak more than PEAK_SETTLED above the target must come at least PEAK_TAIL before the record
# ends, or a larger one could follow.
PEAK_TAIL = 50e-6
PEAK_SETTLED = 0.02


def measure(wave, vdd):
    """Return the figures as (name, value) pairs, in print order.

    The loop holds the peak-to-peak of vi at vamp - vaml, so half of it is the target of each
    cycle's half peak-to-peak. Reading against the target, not against the record's end, keeps a
    still-rising envelope from reading as settled."""
    time = wave["time"]
    t_run = waves.first_rise(time, wave["run"], vdd / 2)
    if t_run is None:
        raise waves.MeasureError("run never rises")
    after = waves.window(wave, t_run, time[-1])
    target = 0.5 * float(np.mean(after["vamp"] - after["vaml"]))
    if target <= 0:
        raise waves.MeasureError("vamp is not above vaml")
    ends, amplitudes = waves.cycle_amplitudes(after["time"], after["vi"], float(np.mean(after["vcm"])))
    if ends.size < END_CYCLES + 2:
        raise waves.MeasureError("too few cycles after run")
    end_error = float(np.mean(amplitudes[-END_CYCLES:])) / target - 1.0
    if end_error < -END_BAND:
        raise waves.MeasureError(
            f"the envelope ends {100 * end_error:+.1f}% from the loop's target, so the record is too short to judge")
    peak = int(np.argmax(amplitudes))
    if amplitudes[peak] > (1 + PEAK_SETTLED) * target and ends[peak] > ends[-1] - PEAK_TAIL:
        raise waves.MeasureError("the envelope still rises above the loop's target at the end of the record")
    low = int(np.argmin(amplitudes))
    return [
        ("target_mv", 1e3 * target),
        ("peak_mv", 1e3 * float(amplitudes[peak])),
        ("peak_us", 1e6 * float(ends[peak] - t_run)),
        ("low_mv", 1e3 * float(amplitudes[low])),
        ("end_error_pct", 100.0 * end_error),
        ("startup_overshoot_pct", max(0.0, 100.0 * (float(amplitudes[peak]) / target - 1.0))),
    ]


def main():
    waves.post_main("startup", COLUMNS, measure, "run")


if __name__ == "__main__":
    main()
