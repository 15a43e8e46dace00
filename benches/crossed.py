#!/usr/bin/env python3
"""Write a configuration that runs the blocks' short benches at the crossed corners.

The rows, cells and benches are those of the macro's two configurations. Rows held to
named corners, swept with `at`, or judged over samples are left out, because they were
set for the locked corners."""

import pathlib
import sys
import tomllib

SOURCES = ["signoff/jamrel.toml", "signoff/jamrel_review.toml"]

CORNERS = [
    {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_cold_high", "process": "ff", "vdd": 1.98, "temp": 0, "res": "low", "cap": "low"},
    {"name": "tt_rc_high", "process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    {"name": "tt_rc_low", "process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"},
]


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    raise ValueError(f"cannot write {item!r}")


def table(name, entries):
    return "\n".join([f"[[{name}]]"] + [f"{key} = {value(item)}" for key, item in entries.items()]) + "\n"


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        with open(config["include"], "rb") as handle:
            config.setdefault("spec", [])[:0] = tomllib.load(handle).get("spec", [])
    return config


def main(output):
    configs = [load(path) for path in SOURCES]
    cells, benches, rows = {}, {}, []
    for config in configs:
        for cell in config.get("cell", []):
            cells.setdefault(cell["name"], cell)
        for bench in config.get("bench", []):
            benches.setdefault(bench["name"], bench)
        rows += [row for row in config.get("spec", []) if not {"corners", "at", "samples"} & row.keys()]

    text = ['kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "block benches at the crossed corners"\n',
            '[spice]\noptions = "reltol=1e-4"\n']
    text += [table("corner", corner) for corner in CORNERS]
    text += [table("cell", cell) for cell in cells.values()]
    text += [table("bench", bench) for bench in benches.values()]
    text += [table("spec", row) for row in rows]
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(output).write_text("# written by benches/crossed.py\n" + "\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossed.py OUT.toml")
    main(sys.argv[1])
