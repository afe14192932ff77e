#!/usr/bin/env python3
"""The system bench over the ten fast mismatch samples, outside CI.

Runs `signoff sim` on the project's configuration with the system bench at the fast corner and ten
samples (the same fixed seeds as the rows over the slow samples), reads each run's figures from its
post.log, and writes them as the last section of doc/crossings.md, in place of the old one.
"""

import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "fast_samples"
HEADING = "## System bench over the ten fast mismatch samples"
SAMPLES = 10
FIGURES = ["trim_code", "trim_done_us", "freq_khz", "amp_mv", "phase_deg", "thd_pct", "h2_mv", "h3_mv",
           "t90_us", "env_overshoot_pct", "idd_ua"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class SampleError(Exception):
    pass


def read_figures(post_log):
    """{figure: value} from a post.log of `name = value` lines; other lines are ignored."""
    if not post_log.exists():
        raise SampleError(f"no {post_log}")
    found = {}
    for line in post_log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SampleError(f"{post_log}: {line.strip()!r} is not a number") from error
    if not found:
        raise SampleError(f"{post_log}: no figures")
    return found


def split_section(text):
    """(the text before the fast-sample section, the section from HEADING to the end, or "")."""
    head, marker, tail = text.partition("\n" + HEADING + "\n")
    return (head, HEADING + "\n" + tail) if marker else (text, "")


def replace_section(text, section):
    """text with its fast-sample section (HEADING to the end) replaced by section, or added."""
    return split_section(text)[0].rstrip("\n") + "\n\n" + section.rstrip("\n") + "\n"


def section(runs, revision, stamp):
    names = [figure for figure in FIGURES if any(figure in values for values in runs.values() if values)]
    lines = [HEADING, "",
             f"Written by `make fast-samples` (scripts/fast_samples.py) on {stamp} at revision {revision}: the "
             f"system bench at the fast corner, once without mismatch and over samples 1 to {SAMPLES} (the seeds "
             "of the rows over the slow samples), on the netlists that signoff/imagquad.toml lists. No row of "
             "CI reads these runs. A run that gave no figures is marked failed.", "",
             "| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for run, values in runs.items():
        if values is None:
            lines.append(f"| {run} | " + " | ".join("failed" for _ in names) + " |")
        else:
            lines.append(f"| {run} | " + " | ".join(f"{values[n]:.4g}" if n in values else "-" for n in names) + " |")
    sampled = [values for run, values in runs.items() if run != "fast" and values and "thd_pct" in values]
    if sampled:
        thd = [values["thd_pct"] for values in sampled]
        lines += ["", f"THD over the {len(sampled)} samples that gave figures: {min(thd):.3g} to {max(thd):.3g}%."]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: fast_samples.py OUTPUT.md [-j CORES]")
    output = pathlib.Path(sys.argv[1])
    cores = int(sys.argv[sys.argv.index("-j") + 1]) if "-j" in sys.argv else 8
    if not output.exists():
        sys.exit(f"fast_samples: no {output}; `make crossings` writes it first")
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    command = ["signoff", "sim", "signoff/imagquad.toml", "system", "--corner", "fast", "--samples", str(SAMPLES),
               "-j", str(cores), "--out", str(FOLDER / "out")]
    print("fast_samples: " + " ".join(command), flush=True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "sim.log").write_text(result.stdout + result.stderr)
    runs = {}
    for run in ["fast"] + [f"fast_sample_{n}" for n in range(1, SAMPLES + 1)]:
        try:
            runs[run] = read_figures(FOLDER / "out" / "spec" / "system" / run / "post.log")
        except SampleError as error:
            print(f"fast_samples: {error}")
            runs[run] = None
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = section(runs, revision, stamp)
    output.write_text(replace_section(output.read_text(), text))
    print(text)
    failed = [run for run, values in runs.items() if values is None]
    print(f"fast_samples: {len(runs) - len(failed)} runs gave figures, {len(failed)} failed "
          f"(signoff sim exit {result.returncode})")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
