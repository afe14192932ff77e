#!/usr/bin/env python3
"""Crossings outside CI"""

import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import project_config  # noqa: E402
import fast_samples  # noqa: E402

FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "crossings.toml"

# name, process, vdd, temp, res and cap, what it crosses
CROSSINGS = [
    ("slow_cold", "ss", 1.62, 0, "high", "slow and cold, the slow corner"),
    ("fast_hot_low", "ff", 1.62, 70, "low", "fast and hot at low supply"),
    ("slow_hot_low", "ss", 1.62, 70, "high", "slow and hot at low supply, high R and C"),
    ("fast_cold_high", "ff", 1.98, 0, "low", "fast and cold at high supply, low R and C"),
    ("ss_low_rc_cold", "ss", 1.62, 0, "low", "slow transistors against low R and C, cold"),
    ("ss_low_rc_hot", "ss", 1.62, 70, "low", "slow transistors against low R and C, hot"),
    ("ff_high_rc_cold", "ff", 1.98, 0, "high", "fast transistors against high R and C, cold"),
    ("ff_high_rc_hot", "ff", 1.98, 70, "high", "fast transistors against high R and C, hot"),
]
RESULT_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


class CrossingError(Exception):
    pass


def write_config(benches):
    """The project's cells and benches with the crossings as corners."""
    project = tomllib.loads(project_config.CONFIG.read_text())
    known = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in benches if name not in known]
    if missing:
        raise CrossingError(f"no bench {', '.join(missing)} in signoff/imagquad.toml")
    lines = [project_config.cells_part()]
    for name, process, vdd, temp, rc, _ in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{rc}"', f'cap = "{rc}"']
    for name in benches:
        bench = known[name]
        lines += project_config.bench_table(name, ROOT / bench["deck"], bench.get("post"), bench.get("minutes", 40))
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def simulate(benches, cores):
    """Run every bench at every crossing and return {(bench, crossing): {figure: value}}."""
    corners = ",".join(name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corners, "--samples", "0",
               "-j", str(cores), "--out", str(FOLDER / "out")]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "sim.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match and match.group(1) in benches:
            pairs = (item.split("=", 1) for item in match.group(3).split(", "))
            found[(match.group(1), match.group(2))] = {name: float(value) for name, value in pairs}
    return found, result.returncode


def report(benches, found, revision, netlist):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Crossings",
             "",
             f"Written by `make crossings` (scripts/crossings.py) on {stamp} at revision {revision}. Each bench "
             "ran once, with no mismatch, at each crossing of the specification's ranges below, on the "
             f"netlists that signoff/imagquad.toml lists ({netlist}). The rows of the configuration that "
             "these benches feed are judged by `signoff sim` at each crossing, in its own table below the "
             "figures. A run that gave no figures is marked failed.",
             "",
             "| crossing | process | vdd (V) | temp (C) | R and C | what it crosses |",
             "|---|---|---|---|---|---|"]
    for name, process, vdd, temp, rc, what in CROSSINGS:
        lines.append(f"| {name} | {process} | {vdd} | {temp} | {rc} | {what} |")
    for bench in benches:
        names = []
        for crossing, *_ in CROSSINGS:
            for figure in found.get((bench, crossing), {}):
                if figure not in names:
                    names.append(figure)
        lines += ["", f"## {bench}", "", "| figure | " + " | ".join(c for c, *_ in CROSSINGS) + " |",
                  "|---|" + "---|" * len(CROSSINGS)]
        if not names:
            lines.append("| (no figures) | " + " | ".join("failed" for _ in CROSSINGS) + " |")
            continue
        for figure in names:
            cells = []
            for crossing, *_ in CROSSINGS:
                values = found.get((bench, crossing))
                if values is None:
                    cells.append("failed")
                elif figure not in values:
                    cells.append("-")
                else:
                    cells.append(f"{values[figure]:.4g}")
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    failed = [(bench, crossing) for bench in benches for crossing, *_ in CROSSINGS if (bench, crossing) not in found]
    table = FOLDER / "out" / "spec" / "table.md"
    lines += ["", "## Rows at the crossings", "",
              "The table of `signoff sim` over the crossings, as it wrote it (a row's Where names the crossing "
              "of its worst figure).", ""]
    lines += table.read_text().splitlines() if table.exists() else ["No table was written: the rows were not judged."]
    lines += ["", "## Failed runs", ""]
    if not failed:
        lines.append("Every run gave figures.")
    for bench, crossing in failed:
        lines.append(f"- {bench} at {crossing}: no figures (see build/crossings/sim.log)")
    return lines, failed


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: crossings.py OUTPUT.md BENCH... [-j CORES]")
    arguments = sys.argv[2:]
    cores = 8
    if "-j" in arguments:
        index = arguments.index("-j")
        cores = int(arguments[index + 1])
        del arguments[index:index + 2]
    output, benches = pathlib.Path(sys.argv[1]), arguments
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    netlist = "the drawn core as extracted" if "layout" in project_config.cells_part() else "schematics"
    try:
        write_config(benches)
    except (CrossingError, project_config.ConfigError) as error:
        sys.exit(f"crossings: {error}")
    found, code = simulate(benches, cores)
    lines, failed = report(benches, found, revision, netlist)
    text = "\n".join(lines) + "\n"
    # keep the section that `make fast-samples` writes at the end
    kept = fast_samples.split_section(output.read_text())[1] if output.exists() else ""
    if kept:
        text = fast_samples.replace_section(text, kept)
    output.write_text(text)
    print("\n".join(lines))
    print(f"crossings: {len(found)} runs gave figures, {len(failed)} failed (signoff sim exit {code})")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
