#!/usr/bin/env python3
"""Run the project's Python unit tests and print the closing count."""

import os
import sys
import unittest

import misses

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)


def main():
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=os.path.dirname(HERE))
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    known = misses.listed()
    broken = [test.id().rpartition(".")[2] for test, _ in result.failures + result.errors]
    listed = [name for name in broken if name in known]
    for name in listed:
        print(f"listed miss: {name} ({known[name]})")
    bad = len(broken) - len(listed)
    print(f"unit: {result.testsRun - len(broken)} passed, {bad} failed")
    if result.testsRun == 0:
        sys.exit("unit: no test ran")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
