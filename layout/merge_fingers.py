"""Merge the parallel fingers of an extracted netlist, for faster transient runs.

Magic writes every finger of a transistor as a device of its own, and every MIM unit of
the dummy ring too. A transient run evaluates each of them at every iteration, so the
chain and rejection benches took nearly twice their time on the schematic. This script
writes the same circuit with:

- the fingers of one transistor (same model, W, L, gate, bulk and the same two channel
  nets, in either orientation) as one instance with m and mult set to their count, and
  with the mean of their junction areas and perimeters, taken in one orientation;
- dummies dropped: a transistor whose four terminals are one net, and a MIM capacitor whose
  two plates are one net; neither carries a current or adds a charge to any other net;
- every other line kept as it is: resistors, MIM capacitors and every parasitic capacitor.

The kit's mismatch model scales each device's sigma by 1/sqrt(mult), which is what N
independent fingers in parallel give.

    python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice
"""

import sys

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(line):
    """(name, nodes, model, params) of a kit-device instance line."""
    fields = line.split()
    models = [i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"no single kit model in: {line}")
    at = models[0]
    params = {}
    for field in fields[at + 1:]:
        key, sep, value = field.partition("=")
        if not sep or not value:
            raise MergeError(f"unread parameter {field!r} in: {line}")
        params[key.lower()] = value
    return fields[0], fields[1:at], fields[at], params


def merge(text):
    lines = _logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("expected exactly one .subckt ... .ends")
    head, body, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]

    kept = []
    groups = {}
    order = []
    dropped = 0
    for line in body:
        if not line.strip() or line.startswith("*"):
            kept.append(line)
            continue
        kind = line[0].upper()
        if kind == "C":
            kept.append(line)
            continue
        if kind != "X":
            raise MergeError(f"unexpected element: {line}")
        name, nodes, model, params = _instance(line)
        if "fet" in model:
            if len(nodes) != 4:
                raise MergeError(f"a transistor without four nodes: {line}")
            for key in ("w", "l") + JUNCTION:
                if key not in params:
                    raise MergeError(f"a transistor without {key}: {line}")
            if "m" in params or "mult" in params or "nf" in params:
                raise MergeError(f"a transistor already multiplied: {line}")
            drain, gate, source, bulk = nodes
            if drain == gate == source == bulk:
                dropped += 1
                continue
            junction = {key: float(params[key]) for key in JUNCTION}
            first, second = sorted((drain, source))
            if (first, second) != (drain, source):
                junction = {"ad": junction["as"], "as": junction["ad"],
                            "pd": junction["ps"], "ps": junction["pd"]}
            key = (model, first, gate, second, bulk, params["w"], params["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(junction)
        elif "cap_mim" in model:
            if len(nodes) != 2:
                raise MergeError(f"a MIM capacitor without two nodes: {line}")
            if nodes[0] == nodes[1]:
                dropped += 1
                continue
            kept.append(line)
        else:
            kept.append(line)

    merged = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, w, l = key
        fingers = groups[key]
        count = len(fingers)
        mean = {k: sum(f[k] for f in fingers) / count for k in JUNCTION}
        merged.append(
            f"XF{index} {drain} {gate} {source} {bulk} {model} "
            f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
            f"w={w} l={l} m={count} mult={count}")
    note = (f"* fingers merged by layout/merge_fingers.py: {sum(len(g) for g in groups.values())} "
            f"transistors into {len(order)}, {dropped} dummies dropped")
    return "\n".join([note] + head + kept + merged + tail) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        out = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
