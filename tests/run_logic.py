#!/usr/bin/env python3
"""Run the trim logic testbenches in Icarus and judge their figures."""

import argparse
import re
import subprocess
import sys

import misses


class BenchError(Exception):
    """A testbench output that cannot be judged."""


def figure(text, name):
    """The one whole number printed as 'name = N'."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines in the output, one expected")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name}: cannot read '{value}'")
    return int(value)


def failed_checks(text):
    """Names of the failed checks, which must agree with the printed failures."""
    count = figure(text, "failures")
    if figure(text, "checks") == 0:
        raise BenchError("checks: the testbench ran no check")
    lines = re.findall(r"(?m)^FAIL: .*$", text)
    names = re.findall(r"(?m)^FAIL: (.+?) \(.*\)$", text)
    if len(names) != len(lines):
        raise BenchError("a FAIL line has no detail in parentheses")
    if len(names) != count:
        raise BenchError(f"failures: {count} printed, {len(names)} FAIL lines")
    return names


def key(name):
    """A check's name as tests/known_misses lists it."""
    return name.replace(" ", "_")


def judge(trim_text, reset_text, known):
    """Failed checks split into listed and unlisted misses, and the unknown output bits."""
    names = failed_checks(trim_text)
    unknown = figure(reset_text, "reset_unknown_outputs")
    listed = [name for name in names if key(name) in known]
    unlisted = [name for name in names if key(name) not in known]
    return listed, unlisted, unknown


def run(vvp):
    """Run one compiled testbench, print its lines as they come and return them."""
    print(f"logic: running {vvp}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", vvp], stdout=subprocess.PIPE, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    if process.returncode != 0:
        raise BenchError(f"{vvp}: vvp exited with {process.returncode}")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_bench", help="compiled testbench of the search against the model")
    parser.add_argument("reset_bench", help="compiled reset test")
    parser.add_argument("--figures", action="store_true",
                        help="print the figures for sign-off and fail only when one is missing")
    args = parser.parse_args()

    try:
        trim_text = run(args.trim_bench)
        reset_text = run(args.reset_bench)
        listed, unlisted, unknown = judge(trim_text, reset_text, misses.listed())
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

    known = misses.listed()
    for name in listed:
        print(f"listed miss: {name} ({known[key(name)]})")
    print(f"logic: {len(unlisted)} failed checks not listed, {len(listed)} listed, "
          f"{unknown} output bits unknown in the reset test")
    if args.figures:
        sys.exit(0)
    sys.exit(1 if unlisted or unknown else 0)


if __name__ == "__main__":
    main()
