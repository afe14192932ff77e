"""The list of known failing test cases."""

import os

PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "known_misses")


def listed():
    names = {}
    with open(PATH) as handle:
        for line in handle:
            line = line.strip()
            if line and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                names[name] = reason.strip()
    return names
