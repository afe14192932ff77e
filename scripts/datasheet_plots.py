#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import waves  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SYSTEM_COLUMNS = ["vi", "vq", "vcm", "en", "done", "code0", "code1", "code2", "code3", "code4", "code5"]


class PlotError(Exception):
    pass


def crossing_table(text, section):
    """Read one bench's table of doc/crossings.md as {figure: {crossing: value or None}}."""
    lines = text.splitlines()
    try:
        start = lines.index(f"## {section}")
    except ValueError:
        raise PlotError(f"crossings: no section {section}") from None
    block = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            block.append(line)
    if len(block) < 3 or not set(block[1].replace("|", "")) <= set("-"):
        raise PlotError(f"crossings: section {section} holds no table")
    names = [cell.strip() for cell in block[0].strip("|").split("|")][1:]
    table = {}
    for line in block[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names) + 1:
            raise PlotError(f"crossings: a row of {len(cells)} cells in {section}: {line}")
        values = {}
        for name, cell in zip(names, cells[1:]):
            if cell in ("failed", "-"):
                values[name] = None
                continue
            try:
                values[name] = float(cell)
            except ValueError:
                raise PlotError(f"crossings: {cell!r} is no number in {section}") from None
        table[cells[0]] = values
    return table


def values_csv(path):
    """Read signoff's values.csv as {(row, where): value}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            return {(line["row"], line["where"]): float(line["value"]) for line in reader}
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None


def model_curve(path):
    """Read the model bench's f(code) table as arrays of code and kHz."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        codes = np.array([int(row["code"]) for row in rows])
        freq = np.array([float(row["frequency_khz"]) for row in rows])
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if codes.size != 64 or np.any(codes != np.arange(64)):
        raise PlotError(f"{path}: not the 64 codes in order")
    return codes, freq


def save(plt, figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def codes_of(wave, half):
    return sum((wave[f"code{bit}"] > half).astype(int) << bit for bit in range(6))


def plot_frequency(plt, run, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    values = values_csv(run / "spec" / "values.csv")
    for corner in CORNERS:
        codes, freq = model_curve(run / "spec" / "model" / corner / "frequency.csv")
        axes.plot(codes, freq, color=COLOURS[corner], label=f"{corner}, model")
        points = [values.get((row, corner)) for row in ("dac_reach_low", "untrimmed_freq", "dac_reach_high")]
        if None in points:
            raise PlotError(f"values.csv lacks the range deck's figures at {corner}")
        axes.plot([0, 32, 63], points, "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axes.axhspan(98, 102, color="0.85", label="98 to 102 kHz")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (kHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, output)


def plot_waveforms(plt, wave, half, output):
    time = wave["time"]
    t_done = waves.first_rise(time, wave["done"], half)
    if t_done is None:
        raise PlotError("system.dat: done never rises")
    falls = waves.crossings(time, wave["en"], half, rising=False)
    falls = falls[falls > t_done]
    if falls.size == 0:
        raise PlotError("system.dat: en never falls after done")
    steady = waves.window(wave, t_done + 50e-6, float(falls[0]) - 5e-6)
    freq, first, last = waves.frequency(steady["time"], steady["vi"])
    whole = waves.window(steady, first, last)
    centre = float(np.mean(whole["vcm"]))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2))
    shown = waves.window(whole, first, first + 3 / freq)
    upper.plot((shown["time"] - first) * 1e6, (shown["vi"] - centre) * 1e3, label="vi")
    upper.plot((shown["time"] - first) * 1e6, (shown["vq"] - centre) * 1e3, label="vq")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("about vcm (mV)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)

    amplitudes, _ = waves.harmonics(whole["time"], whole["vi"], freq, count=9)
    orders = np.arange(1, amplitudes.size + 1)
    level = 20 * np.log10(np.maximum(amplitudes / amplitudes[0], 1e-9))
    lower.bar(orders, level - level.min() + 5, bottom=level.min() - 5, width=0.5)
    lower.set_xticks(orders)
    lower.set_xlabel("harmonic of vi")
    lower.set_ylabel("dBc")
    lower.grid(True, alpha=0.3)
    save(plt, figure, output)


def plot_startup(plt, wave, half, output):
    time = wave["time"]
    t_enable = waves.first_rise(time, wave["en"], half)
    t_done = waves.first_rise(time, wave["done"], half, after=t_enable)
    if t_enable is None or t_done is None:
        raise PlotError("system.dat: en or done never rises")
    falls = waves.crossings(time, wave["en"], half, rising=False)
    falls = falls[falls > t_done]
    stop = float(falls[0]) if falls.size else float(time[-1])
    part = waves.window(wave, t_enable, stop)
    centre = float(np.mean(part["vcm"][part["time"] > t_done]))
    ends, amplitudes = waves.cycle_amplitudes(part["time"], part["vi"], centre)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot((ends - t_enable) * 1e6, amplitudes * 1e3, color="tab:blue")
    axes.set_xlabel("time after en (us)")
    axes.set_ylabel("vi amplitude (mV)", color="tab:blue")
    axes.axvline((t_done - t_enable) * 1e6, color="0.5", linestyle="--")
    axes.grid(True, alpha=0.3)
    second = axes.twinx()
    second.step((part["time"] - t_enable) * 1e6, codes_of(part, half), where="post", color="tab:orange")
    second.set_ylabel("code", color="tab:orange")
    second.set_ylim(0, 64)
    save(plt, figure, output)


def plot_amplitude_thd(plt, run, crossings_text, output):
    values = values_csv(run / "spec" / "values.csv")
    table = crossing_table(crossings_text, "system")
    names, amplitude, thd = [], [], []
    for corner in CORNERS:
        names.append(corner)
        amplitude.append(values.get(("amplitude", corner)))
        thd.append(values.get(("thd", corner)))
    for crossing, value in table["amp_mv"].items():
        names.append(crossing)
        amplitude.append(value)
        thd.append(table["thd_pct"][crossing])
    if None in amplitude[:3] or None in thd[:3]:
        raise PlotError("values.csv lacks the amplitude or THD at a corner")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    places = np.arange(len(names))
    shown = [index for index, value in enumerate(amplitude) if value is not None]
    upper.plot(places[shown], [amplitude[index] for index in shown], "o")
    upper.axhline(85, color="0.5", linestyle="--")
    upper.axhline(115, color="0.5", linestyle="--")
    upper.set_ylabel("amplitude (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(places[shown], [thd[index] for index in shown], "o", color="tab:red")
    lower.axhline(2, color="0.5", linestyle="--")
    lower.set_ylabel("THD (%)")
    lower.set_xticks(places)
    lower.set_xticklabels(names, rotation=40, ha="right", fontsize=7)
    lower.grid(True, alpha=0.3)
    save(plt, figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "imagquad"),
                        help="a signoff run folder of signoff/imagquad.toml")
    parser.add_argument("--crossings", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = pathlib.Path(arguments.run)
    output = pathlib.Path(arguments.out)
    try:
        print("plots: frequency against code", flush=True)
        plot_frequency(plt, run, output / "freq_vs_code.png")

        print("plots: waveforms and start-up at tt", flush=True)
        dat = run / "spec" / "system" / "tt" / "system.dat"
        wave = waves.read_table(dat, SYSTEM_COLUMNS)
        half = 0.9
        plot_waveforms(plt, wave, half, output / "waveforms_tt.png")
        plot_startup(plt, wave, half, output / "startup_trim_tt.png")

        print("plots: amplitude and THD over corners and crossings", flush=True)
        crossings_text = pathlib.Path(arguments.crossings).read_text()
        plot_amplitude_thd(plt, run, crossings_text, output / "amplitude_thd.png")
    except (PlotError, waves.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
    print("plots: done", flush=True)


if __name__ == "__main__":
    main()
