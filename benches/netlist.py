"""SPICE subcircuits, the devices on their nets, and copies with nets split for injection."""


class NetlistError(Exception):
    """The netlist cannot give what a bench needs from it."""


class Cell:
    def __init__(self, name, pins, body):
        self.name = name
        self.pins = pins
        self.body = body


FILTER = "jamrel_filter"
FILTER_PINS = "vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm1 vcm2".split()


def check_filter(text):
    """Refuse a netlist whose filter cell is missing or has other pins than the benches drive."""
    cells = cells_of(text)
    if FILTER not in cells:
        raise NetlistError(f"the netlist has no subcircuit {FILTER}")
    pins = [pin.lower() for pin in cells[FILTER].pins]
    if pins != FILTER_PINS:
        raise NetlistError(f"{FILTER} has pins {' '.join(pins)}, the bench expects {' '.join(FILTER_PINS)}")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cells_of(text):
    """Subcircuits by lower-case name."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current.name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            pins = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1], pins, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            cells[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] not in "*.;"


def transistor(words):
    """Drain, gate, source and bulk of a MOSFET line (an M line, or a kit fet called as a
    subcircuit), else None."""
    if words[0][0] in "mM" and len(words) >= 6:
        return words[1:5]
    if words[0][0] in "xX" and len(words) >= 6 and "fet" in words[5].lower() and "=" not in "".join(words[1:6]):
        return words[1:5]
    return None


def instance(words):
    """Nodes and subcircuit name of an X line."""
    if words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def nets_of(cell):
    found = set(pin.lower() for pin in cell.pins)
    for line in cell.body:
        if not is_element(line):
            continue
        words = line.split()
        nodes = instance(words)
        if nodes:
            found.update(node.lower() for node in nodes[0])
        else:
            found.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def find_instance(cell, name):
    for index, line in enumerate(cell.body):
        words = line.split()
        if is_element(line) and words[0].lower() == name.lower() and instance(words):
            return index
    return None


# Devices in the flattened hierarchy

class Device:
    def __init__(self, path, model, nodes, params=()):
        self.path = path
        self.model = model
        self.drain, self.gate, self.source, self.bulk = nodes
        self.params = list(params)

    def terminal(self, net):
        """'drain' or 'source' for the channel terminal on net, else None."""
        if self.drain == net:
            return "drain"
        if self.source == net:
            return "source"
        return None


def devices(text, cell):
    """Every transistor under cell, named by its instance path as ngspice flattens it
    (xstage1.xmixer.xswitch_0p), its nets named as seen from cell (xstage1.gate_p, s1p)."""
    cells = cells_of(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    found = []

    def walk(current, prefix, mapping):
        for line in current.body:
            if not is_element(line):
                continue
            words = line.split()

            def outer(net):
                net = net.lower()
                if net in mapping:
                    return mapping[net]
                if net in ("0", "gnd"):
                    return "0"
                return prefix + net

            nodes = transistor(words)
            if nodes:
                found.append(Device(prefix + words[0].lower(), words[5].lower(), [outer(node) for node in nodes], words[6:]))
                continue
            called = instance(words)
            if called and called[1].lower() in cells:
                child = cells[called[1].lower()]
                if len(child.pins) != len(called[0]):
                    raise NetlistError(f"{words[0]} gives {len(called[0])} nodes to {child.name}, which has {len(child.pins)} pins")
                inner = {pin.lower(): outer(node) for pin, node in zip(child.pins, called[0])}
                walk(child, prefix + words[0].lower() + ".", inner)

    top = cells[cell.lower()]
    walk(top, "", {pin.lower(): pin.lower() for pin in top.pins})
    return found


# Split nets

def _split_line(line, net, new):
    """The line with net on a transistor's gate moved to new, where the transistor's channel
    is not on net itself (so the diode that drives the net stays on it)."""
    words = line.split()
    nodes = transistor(words)
    if not nodes:
        return line, False
    drain, gate, source, _ = (node.lower() for node in nodes)
    if gate != net or drain == net or source == net:
        return line, False
    words[2] = new
    return " ".join(words), True


class Split:
    """One net to break: the gates that it drives go to a new net, and both are brought out."""

    def __init__(self, key, path, net):
        self.key = key
        self.path = tuple(path)
        self.net = net


def split_copy(text, cell, splits, suffix="loops"):
    """text with copies of cell and of the subcircuits on the way to each split.

    A split's path of instance names (xstage2, xservo) is followed through the subcircuits
    while they exist, and what is left of it becomes the prefix of a flattened net name
    (xstage2_xservo_mirror), as Magic writes them, so schematic and extraction both serve.

    The copy of cell is named cell_suffix and has two more pins for each split, in order: the
    gates that the net drove (the load side) and the net itself (the driving side)."""
    cells = cells_of(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    made = {}
    counts = {}
    copies = []

    def copy(name, wanted):
        """wanted: (path, net) pairs. Returns the copy's name."""
        signature = (name.lower(), tuple(wanted))
        if signature in made:
            return made[signature]
        original = cells[name.lower()]
        body = list(original.body)
        existing = nets_of(original)
        extra = []
        by_instance = {}
        for index, (path, net) in enumerate(wanted):
            if path and find_instance(original, path[0]) is not None:
                by_instance.setdefault(path[0].lower(), []).append((index, path[1:], net))
                extra.append(None)
                continue
            local = "_".join(path + (net,)).lower()
            if local not in existing:
                raise NetlistError(f"{original.name} has no net {local}")
            if local in (pin.lower() for pin in original.pins):
                raise NetlistError(f"{local} is a pin of {original.name}, not a net inside it")
            load = f"{suffix}_{index}_load"
            if load in existing:
                raise NetlistError(f"{original.name} already has a net {load}")
            moved = 0
            for line_index, line in enumerate(body):
                if is_element(line):
                    body[line_index], changed = _split_line(line, local, load)
                    moved += changed
            if not moved:
                raise NetlistError(f"no gate in {original.name} is driven by {local}")
            extra.append((load, local))

        for name_of_instance, items in by_instance.items():
            index = find_instance(original, name_of_instance)
            words = body[index].split()
            nodes, child = instance(words)
            child_copy = copy(child, [(path, net) for _, path, net in items])
            pins = []
            for position, _, _ in items:
                load, drive = f"{suffix}_{position}_load", f"{suffix}_{position}_drive"
                for new in (load, drive):
                    if new in existing:
                        raise NetlistError(f"{original.name} already has a net {new}")
                pins += [load, drive]
                extra[position] = (load, drive)
            plain = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            body[index] = " ".join([words[0]] + plain[:-1] + pins + [child_copy] + params)

        counts[name.lower()] = counts.get(name.lower(), 0) + 1
        copied = f"{original.name}_{suffix}" + (str(counts[name.lower()]) if counts[name.lower()] > 1 else "")
        made[signature] = copied
        header = [".subckt", copied] + original.pins + [net for pair in extra for net in pair]
        copies.append("\n".join([" ".join(header)] + body + [f".ends {copied}"]))
        return copied

    top = copy(cell, [(split.path, split.net) for split in splits])
    return text.rstrip("\n") + "\n\n" + "\n\n".join(copies) + "\n", top


def nodesets(text):
    """.nodeset lines from the node voltages that ngspice's wrnodev writes as .ic lines."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0].lower() != ".ic" or words[2] != "=" or not (
                words[1].lower().startswith("v(") and words[1].endswith(")")):
            raise NetlistError(f"unreadable node voltage: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise NetlistError(f"unreadable node voltage: {line}") from None
        lines.append(f".nodeset {words[1]}={value:.9g}")
    if not lines:
        raise NetlistError("the operating point gave no node voltages")
    return "\n".join(lines) + "\n"
