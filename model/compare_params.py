#!/usr/bin/env python3
"""Compare the model's committed parameters with the ones that a model bench run just wrote.

Usage: compare_params.py COMMITTED_FOLDER RUN_FOLDER. Both folders hold jamrel_model_params.svh
and jamrel_model_squarer.svh. Every number must agree within a part in 10^5, which the six
digits of the generated files resolve; a missing file, name or value is a failure."""

import pathlib
import re
import sys

FILES = ["jamrel_model_params.svh", "jamrel_model_squarer.svh"]
TOLERANCE = 1e-5
PARAMETER = re.compile(r"^\s*localparam\s+(?:real|integer)\s+(\w+)\s*=\s*(\S+?)\s*;\s*$")
POINT = re.compile(r"^\s*(\d+)\s*:\s*return\s+(\S+?)\s*;\s*$")


class ParamsError(Exception):
    """A file is missing or holds a line that cannot be read."""


def values(path):
    """Every parameter and squarer table point of one generated file, by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        for pattern, prefix in ((PARAMETER, ""), (POINT, "squarer_point ")):
            match = pattern.match(line)
            if match:
                try:
                    found[prefix + match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise ParamsError(f"{path}: {line.strip()} is not a number") from error
                break
        else:
            if "localparam" in line or "return" in line and "default" not in line:
                raise ParamsError(f"{path}: cannot read {line.strip()}")
    if not found:
        raise ParamsError(f"{path} holds no parameters")
    return found


def differences(committed, generated, tolerance=TOLERANCE):
    """Names whose values differ, or that one side lacks, with both values."""
    found = []
    for name in sorted(set(committed) | set(generated)):
        old, new = committed.get(name), generated.get(name)
        if old is None or new is None or abs(old - new) > tolerance * max(abs(old), abs(new)):
            found.append((name, old, new))
    return found


def main(committed_folder, run_folder):
    failed = False
    for name in FILES:
        changed = differences(values(pathlib.Path(committed_folder) / name), values(pathlib.Path(run_folder) / name))
        for parameter, old, new in changed:
            print(f"{name}: {parameter} committed {old}, generated {new}")
        failed = failed or bool(changed)
        print(f"{name}: {'differs' if changed else 'agrees'}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare_params.py COMMITTED_FOLDER RUN_FOLDER")
    try:
        sys.exit(main(*sys.argv[1:]))
    except ParamsError as error:
        sys.exit(f"compare_params: {error}")
