#!/usr/bin/env python3
"""Trim logic flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
THREADS = 2
DERATED = ("cell_delay", "net_delay")


class ReportError(Exception):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def tool_environment(folder):
    """Yosys keeps its history under XDG_STATE_HOME and OpenROAD's picture step wants XDG_RUNTIME_DIR,
    so every such folder is moved into the run's own."""
    home = Path(folder) / "home"
    (home / "runtime").mkdir(mode=0o700, parents=True, exist_ok=True)
    folders = {f"XDG_{kind}_HOME": str(home / kind.lower()) for kind in ("STATE", "CONFIG", "CACHE", "DATA")}
    return os.environ | folders | {"XDG_RUNTIME_DIR": str(home / "runtime")}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# routed violations

DRC_DETAIL = re.compile(r"\t(srcs:.*|comment:.*)")
DRC_BOX = re.compile(r"\tbbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")


def count_drc(text):
    """Entries of the detailed router's DRC report, each closed by its box."""
    count, open_entry = 0, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: ") and line[16:].strip():
            if open_entry:
                raise ReportError(f"DRC report line {number}: the entry before has no box")
            count, open_entry = count + 1, True
        elif DRC_BOX.fullmatch(line) and open_entry:
            open_entry = False
        elif not (DRC_DETAIL.fullmatch(line) and open_entry):
            raise ReportError(f"DRC report line {number} not understood: {line[:80]!r}")
    if open_entry:
        raise ReportError("DRC report ends inside an entry")
    return count


ANTENNA_LINES = [
    re.compile(r"  Pin:\s+\S+ \(\S+\)"),
    re.compile(r"    Layer: \S+"),
    re.compile(r"      (Partial|Cumulative) area ratio:\s+-?[\d.]+"),
    re.compile(r"      Required ratio:\s+-?[\d.]+ \([\w ]+\) ?(\(VIOLATED\))?"),
]


def count_antenna(text):
    """Nets of check_antennas' report with at least one violated ratio."""
    nets, net = set(), None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Net: ") and len(line.split()) == 2:
            net = line.split()[1]
        elif not line.strip():
            continue
        elif net is None or not any(pattern.fullmatch(line) for pattern in ANTENNA_LINES):
            raise ReportError(f"antenna report line {number} not understood: {line[:80]!r}")
        elif line.endswith("(VIOLATED)"):
            nets.add(net)
    return len(nets)


def routed_violations(reports, logs):
    """DRC entries plus antenna nets after detailed routing, checked against the flow's own metrics."""
    drc = count_drc(read(Path(reports) / "5_route_drc.rpt"))
    antenna = count_antenna(read(Path(reports) / "drt_antennas.log"))
    try:
        metrics = json.loads(read(Path(logs) / "5_2_route.json"))
        counted = (metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"routing metrics unreadable: {error}") from None
    if counted != (drc, antenna):
        raise ReportError(f"reports give {drc} DRC and {antenna} antenna violations, metrics {counted[0]} and {counted[1]}")
    return drc + antenna


# timing run

def derate_pct(text):
    """Least derate in percent on cell and net delays, early and late, from write_sdc's set_timing_derate lines.

    A delay kind that no line covers gets no derate and counts as 0.
    """
    text = re.sub(r"\\\n", " ", text)
    factors = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds, paths, edges, sides, value, objects = set(), set(), set(), set(), None, ""
        for position, word in enumerate(words[1:], 1):
            if word in ("-cell_delay", "-net_delay", "-cell_check"):
                kinds.add(word[1:])
            elif word in ("-clock", "-data"):
                paths.add(word[1:])
            elif word in ("-rise", "-fall"):
                edges.add(word[1:])
            elif word in ("-early", "-late"):
                sides.add(word[1:])
            elif re.fullmatch(r"\d+(\.\d*)?", word):
                value = float(word)
                objects = " ".join(words[position + 1:])
                break
            else:
                raise ReportError(f"derate line {number} not understood: {line[:80]!r}")
        if value is None or len(sides) != 1 or (objects and not objects.startswith("[")):
            raise ReportError(f"derate line {number} not understood: {line[:80]!r}")
        for kind in kinds or set(DERATED):
            for path in paths or {"clock", "data"}:
                for edge in edges or {"rise", "fall"}:
                    factors.setdefault((kind, path, edge, *sides), []).append(value)
    least = math.inf
    for kind in DERATED:
        for path in ("clock", "data"):
            for edge in ("rise", "fall"):
                early = factors.get((kind, path, edge, "early"), [1.0])
                late = factors.get((kind, path, edge, "late"), [1.0])
                least = min(least, *((1.0 - value) * 100 for value in early), *((value - 1.0) * 100 for value in late))
    return round(least, 4)


def worst_slack(text, side):
    """The slack of report_worst_slack -max or -min, in ns."""
    found = re.fullmatch(rf"\s*worst slack {side} (-?\d+(\.\d+)?)\s*", text)
    if not found:
        raise ReportError(f"worst {side} slack report not understood: {text.strip()[:80]!r}")
    return float(found[1])


def clean_setup(text):
    """check_setup -verbose writes nothing for a design whose every path is constrained."""
    if text.strip():
        raise ReportError(f"check_setup: {text.strip().splitlines()[0][:120]}")


TIMING_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose > {folder}/check_setup.rpt
write_sdc {folder}/applied.sdc
report_worst_slack -max -digits 4 > {folder}/setup.rpt
report_worst_slack -min -digits 4 > {folder}/hold.rpt
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > {folder}/paths.rpt
report_parasitic_annotation -report_unannotated > {folder}/annotation.rpt
"""


def timing(corner, liberty, settings, results, folder):
    """One OpenSTA session with this corner's Liberty alone; returns the folder's reports as figures."""
    folder.mkdir(parents=True)
    script = folder / "sta.tcl"
    script.write_text(TIMING_SCRIPT.format(liberty=liberty, results=results, design=settings["DESIGN_NAME"],
                                           sdc=settings["SDC_FILE"], folder=folder))
    with open(folder / "sta.log", "w") as log:
        done = subprocess.run([settings["OPENSTA_EXE"], "-no_init", "-no_splash", "-exit", str(script)],
                              stdout=log, stderr=subprocess.STDOUT, cwd=folder, env=tool_environment(folder))
    if done.returncode:
        raise ReportError(f"OpenSTA at {corner} exited with {done.returncode}; see {folder}/sta.log")
    clean_setup(read(folder / "check_setup.rpt"))
    return {
        "derate": derate_pct(read(folder / "applied.sdc")),
        "setup": worst_slack(read(folder / "setup.rpt"), "max"),
        "hold": worst_slack(read(folder / "hold.rpt"), "min"),
    }


def least_derate(figures):
    """The derate that holds at every corner."""
    return min(found["derate"] for found in figures.values())


# flow

def make(work, targets, log):
    command = ["make", "--no-print-directory", f"--file={os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              env=tool_environment(work)).returncode


def flow_settings(work):
    """The variables that the flow itself resolves, so that timing reads the same files."""
    names = ["DESIGN_NAME", "PLATFORM", "FLOW_VARIANT", "SDC_FILE", "CORNERS", "OPENSTA_EXE"]
    log = work / "settings.log"
    if make(work, [f"print-{name}" for name in names], log):
        raise ReportError(f"the flow's settings could not be read; see {log}")
    settings = dict(re.findall(r"(?m)^(\w+): (.*)$", read(log)))
    corners = settings.get("CORNERS", "").split()
    names += [f"{corner.upper()}_LIB_FILES" for corner in corners]
    if make(work, [f"print-{name}" for name in names], log):
        raise ReportError(f"the flow's settings could not be read; see {log}")
    settings = dict(re.findall(r"(?m)^(\w+): (.*)$", read(log)))
    missing = [name for name in names if not settings.get(name, "").strip()]
    if missing or sorted(corners) != ["fast", "slow"]:
        raise ReportError(f"the flow gives no {', '.join(missing) or 'slow and fast CORNERS'}")
    return settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    work = parser.parse_args().work
    if not work:
        sys.exit("flow: no work folder given and SIGNOFF_DIR unset")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME unset")
    work = Path(work).resolve()
    orfs, timing_folder = work / "orfs", work / "timing"

    # clear earlier runs
    for folder in (orfs, timing_folder):
        shutil.rmtree(folder, ignore_errors=True)
    orfs.mkdir(parents=True)

    # read the flow's own settings
    try:
        settings = flow_settings(orfs)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    stage = Path(settings["PLATFORM"]) / settings["DESIGN_NAME"] / settings["FLOW_VARIANT"]
    logs, reports, results = orfs / "logs" / stage, orfs / "reports" / stage, orfs / "results" / stage

    # run synthesis to routed extraction
    say(f"synthesis to routed extraction with {THREADS} threads, log in {work}/flow.log")
    if make(orfs, [str(logs / "6_report.log")], work / "flow.log"):
        tail = read(work / "flow.log").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"flow: the flow stopped; see {work}/flow.log")

    failed = []

    # count routed violations
    say("reading the routing reports")
    try:
        print(f"violations = {routed_violations(reports, logs)}", flush=True)
    except ReportError as error:
        failed.append(f"violations: {error}")

    # time each corner alone
    figures = {}
    for corner in ("slow", "fast"):
        say(f"timing the routed design at {corner}")
        try:
            figures[corner] = timing(corner, settings[f"{corner.upper()}_LIB_FILES"], settings, results,
                                     timing_folder / corner)
        except ReportError as error:
            failed.append(f"{corner}: {error}")
    if len(figures) == 2:
        print(f"derate_pct = {least_derate(figures):g}", flush=True)
    for corner, found in figures.items():
        print(f"setup_slack_{corner}_ns = {found['setup']:g}", flush=True)
        print(f"hold_slack_{corner}_ns = {found['hold']:g}", flush=True)

    for failure in failed:
        print(f"flow: {failure}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
