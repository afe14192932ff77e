#!/usr/bin/env python3
"""Figures of the system bench from its waveform file."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

COLUMNS = ["vi", "vq", "vcm", "en", "done", "fail", "code0", "code1", "code2", "code3", "code4", "code5", "idd"]
SETTLE_AFTER_DONE = 50e-6
SETTLED_SPAN = 100e-6
FIRST_COUNT_PERIODS = 16


def code_at(wave, when, half):
    index = int(np.searchsorted(wave["time"], when))
    if index >= wave["time"].size:
        raise waves.MeasureError("the run ends before the code can be read")
    return sum((wave[f"code{bit}"][index] > half) << bit for bit in range(6))


def first_count(wave, t_enable, half):
    """Frequency of vi over the 16 periods that end at the first code change, the count of code 32.

    The logic may still hold its disabled code for a clock or two after en rises, so the count
    starts where the code first reads 32 after enable and ends at its first change after that."""
    time = wave["time"]
    codes = sum((wave[f"code{bit}"] > half).astype(int) << bit for bit in range(6))
    at_32 = np.nonzero((time > t_enable) & (codes == 32))[0]
    if at_32.size == 0:
        raise waves.MeasureError("the code never reads 32 after enable")
    changed = np.nonzero((time > time[at_32[0]]) & (codes != 32))[0]
    if changed.size == 0:
        raise waves.MeasureError("the code never leaves 32 after enable")
    t_change = float(time[changed[0]])
    part = waves.window(wave, t_enable, t_change)
    edges = waves.crossings(part["time"], part["vi"], float(np.mean(part["vcm"])))
    if edges.size < FIRST_COUNT_PERIODS + 1:
        raise waves.MeasureError("fewer than 16 periods of vi before the first code change")
    return FIRST_COUNT_PERIODS / float(edges[-1] - edges[-1 - FIRST_COUNT_PERIODS])


def measure(wave, vdd):
    """Return the figures as (name, value) pairs, in print order."""
    half = vdd / 2
    time, figures = wave["time"], []

    # enable, trim and its result
    t_enable = waves.first_rise(time, wave["en"], half)
    if t_enable is None:
        raise waves.MeasureError("en never rises")
    t_done = waves.first_rise(time, wave["done"], half, after=t_enable)
    if t_done is None:
        raise waves.MeasureError("done never rises after enable")
    code = code_at(wave, t_done + 2e-6, half)
    failed = int(wave["fail"][np.searchsorted(time, t_done + 2e-6)] > half)
    figures += [("trim_code", code), ("trim_fail", failed), ("f_first_count_khz", first_count(wave, t_enable, half) / 1e3)]
    if not failed and 1 <= code <= 62:
        figures.append(("trim_done_us", (t_done - t_enable) * 1e6))
    else:
        print(f"trim ended with code {code} and fail {failed}: no trim_done_us", file=sys.stderr)

    # steady state after trim
    falls = waves.crossings(time, wave["en"], half, rising=False)
    falls = falls[falls > t_done]
    if falls.size == 0:
        raise waves.MeasureError("en never falls after done")
    t_disable = float(falls[0])
    steady = waves.window(wave, t_done + SETTLE_AFTER_DONE, t_disable - 5e-6)
    freq, first, last = waves.frequency(steady["time"], steady["vi"])
    whole = waves.window(steady, first, last)
    vi_amp, vi_phase = waves.harmonics(whole["time"], whole["vi"], freq)
    vq_amp, vq_phase = waves.harmonics(whole["time"], whole["vq"], freq)
    figures += [
        ("freq_khz", freq / 1e3),
        ("phase_deg", waves.lag_degrees(vi_phase[0], vq_phase[0])),
        ("amp_mv", vi_amp[0] * 1e3),
        ("vq_amp_mv", vq_amp[0] * 1e3),
        ("thd_pct", waves.thd_percent(vi_amp)),
        ("h2_mv", vi_amp[1] * 1e3),
        ("h3_mv", vi_amp[2] * 1e3),
        ("idd_ua", float(np.mean(whole["idd"])) * 1e6),
    ]

    # start-ups: first enable and re-enable
    t_again = waves.first_rise(time, wave["en"], half, after=t_disable)
    if t_again is None:
        raise waves.MeasureError("en never rises again after the disable")
    centre = float(np.mean(steady["vcm"]))
    first_start = waves.window(wave, t_enable, t_disable)
    ends, amplitudes = waves.cycle_amplitudes(first_start["time"], first_start["vi"], centre)
    _, first_overshoot, _ = waves.settling(ends, amplitudes, t_enable, t_done + SETTLE_AFTER_DONE)
    restart = waves.window(wave, t_again, time[-1])
    ends, amplitudes = waves.cycle_amplitudes(restart["time"], restart["vi"], centre)
    t90, again_overshoot, _ = waves.settling(ends, amplitudes, t_again, time[-1] - SETTLED_SPAN)
    figures += [
        ("t90_us", t90 * 1e6),
        ("env_overshoot_pct", max(first_overshoot, again_overshoot)),
    ]
    return figures


def main():
    waves.post_main("system", COLUMNS, measure, "en")


if __name__ == "__main__":
    main()
