#!/usr/bin/env python3
"""Run the trim logic testbench in Icarus and judge its closing count."""

import re
import subprocess
import sys

import misses


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_logic.py TESTBENCH.vvp")
    done = subprocess.run(["vvp", "-n", sys.argv[1]], capture_output=True, text=True)
    print(done.stdout, end="")
    counts = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    if done.returncode != 0 or len(counts) != 1:
        print(done.stderr, end="", file=sys.stderr)
        sys.exit("logic: the testbench did not finish with one closing count")
    passed, failed = map(int, counts[0])
    known = misses.listed()
    broken = re.findall(r"(?m)^FAIL: (.*?) \(", done.stdout)
    listed = [name for name in broken if name.replace(" ", "_") in known]
    for name in listed:
        print(f"listed miss: {name} ({known[name.replace(' ', '_')]})")
    if len(broken) != failed:
        sys.exit("logic: the failure lines do not match the closing count")
    print(f"logic: {passed} passed, {failed - len(listed)} failed")
    sys.exit(1 if failed - len(listed) or not passed else 0)


if __name__ == "__main__":
    main()
