"""Configurations written for runs outside CI, from the project's own."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "imagquad.toml"


class ConfigError(Exception):
    pass


def cells_part():
    """The project configuration's text ahead of its benches (include, library and cells), with
    absolute paths, so that a configuration written elsewhere simulates the same netlists."""
    text = CONFIG.read_text().partition("\n[[bench]]")[0]
    if "[library]" not in text:
        raise ConfigError(f"no [library] table ahead of the benches in {CONFIG.relative_to(ROOT)}")
    text = re.sub(r'"(spice|layout|build)/', lambda match: f'"{ROOT}/{match.group(1)}/', text)
    return text.replace('include = "signoff/', f'include = "{ROOT}/signoff/').rstrip()


def bench_table(name, deck, post=None, minutes=40):
    lines = ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    if post:
        lines.append(f'post = "{post}"')
    return lines + [f"minutes = {minutes}"]
