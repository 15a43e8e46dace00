# jamrel_filter layout: both N-path stages, drawn layer by layer with klayout.db
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Pin columns sit on a 1 um grid. Pins reaching a channel from below use the whole
# microns and pins from above the half microns, so their met2 drops never meet, and
# no two pins on one side share a column.
GRID = 1.0
TRACK_PITCH = 0.7
GATE_PAD = 0.33


def nm(value):
    return int(round(value / 0.005)) * 5


class Pen:
    """Draws into one cell through an offset and an optional flip about y = 0."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0, flip=False):
        self.layout, self.cell, self.dx, self.dy, self.flip = layout, cell, dx, dy, flip

    def moved(self, dx=0.0, dy=0.0, flip=False):
        sign = -1 if self.flip else 1
        return Pen(self.layout, self.cell, self.dx + dx, self.dy + sign * dy, self.flip != flip)

    def point(self, x, y):
        return self.dx + x, self.dy + (-y if self.flip else y)

    def rect(self, layer, x1, y1, x2, y2):
        (ax, ay), (bx, by) = self.point(x1, y1), self.point(x2, y2)
        box = db.Box(nm(min(ax, bx)), nm(min(ay, by)), nm(max(ax, bx)), nm(max(ay, by)))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def center(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        px, py = self.point(x, y)
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, nm(px), nm(py)))


# Vias with their pads

def mcon(pen, x, y):
    pen.center("li", x, y, 0.17, 0.17)
    pen.center("mcon", x, y, 0.17, 0.17)
    pen.center("met1", x, y, 0.23, 0.29)


def via1(pen, x, y):
    pen.center("via", x, y, 0.15, 0.15)
    pen.center("met1", x, y, 0.32, 0.26)
    pen.center("met2", x, y, 0.28, 0.32)


def via2(pen, x, y, pad=0.5):
    pen.center("via2", x, y, 0.2, 0.2)
    pen.center("met2", x, y, 0.28, 0.37)
    pen.center("met3", x, y, pad, pad)


def via3(pen, x, y, pad=0.5):
    pen.center("via3", x, y, 0.2, 0.2)
    pen.center("met3", x, y, pad, pad)
    pen.center("met4", x, y, pad, pad)


def column(x, parity):
    """The nearest pin column at or right of x."""
    base = parity * GRID / 2
    steps = -(-(x - base) // GRID)
    return round(base + steps * GRID, 3)


class Columns:
    """The pin columns taken on one side of the channels, in global x."""

    def __init__(self, parity):
        self.parity, self.used = parity, set()

    def take(self, x, low=None, high=None):
        """The free column nearest x inside low..high if there is one, else right of x."""
        if low is not None:
            inside = [c for c in (column(low, self.parity) + GRID * k for k in range(int((high - low) / GRID) + 1))
                      if round(c, 3) <= high and round(c, 3) not in self.used]
            if inside:
                found = round(min(inside, key=lambda c: (abs(c - x), c)), 3)
                self.used.add(found)
                return found
        found = column(x, self.parity)
        while found in self.used:
            found = round(found + GRID, 3)
        self.used.add(found)
        return found


class Pin:
    def __init__(self, net, x, y, layer="met2"):
        self.net, self.x, self.y, self.layer = net, x, y, layer


def pin_at(pen, net, x, y, layer="met2"):
    gx, gy = pen.point(x, y)
    return Pin(net, round(gx, 3), round(gy, 3), layer)


# Transistors

def mos_group(pen, x0, spec, columns):
    """A row of diffusion islands. Source and drain straps lie above the diffusion and gate
    straps below, one met1 strap per net, each with its pin in a free column over the row.
    In the pen's own frame the pins face +y."""
    w, l, kind = spec["w"], spec["l"], spec["kind"]
    islands, tap_net = spec["islands"], spec["tap"]
    devices = [island for island in islands if island != "tap"]
    each_gate = spec.get("each_gate", False)
    # A tuple in straps puts its nets on one strap row, for islands that do not overlap.
    region_rows = spec.get("straps") or [tap_net] + [net for gates, regions in devices for net in regions]
    region_rows = list(dict.fromkeys(row if isinstance(row, tuple) else (row,) for row in region_rows))
    gate_nets = [] if each_gate else list(dict.fromkeys(net for gates, regions in devices for net in gates))
    # Output straps keep an extra 0.6 um from their neighbours, which takes a few fF off
    # each output node.
    strap_y, y = {}, w + 0.45
    for index, row in enumerate(region_rows):
        apart = bool(set(row) & {"outp", "outn"})
        y += 0.6 * (apart and index > 0)
        strap_y.update({("region", net): y for net in row})
        y += 0.62 + 0.6 * apart
    # input gate straps 0.6 um further apart
    gate_y = -1.32
    for net in gate_nets:
        strap_y["gate", net] = gate_y
        gate_y -= 0.62 + 0.6 * (net in ("gate_p", "gate_n"))
    contacts = {net: [] for net in strap_y}
    pins = []

    # Taps bound every run of islands, and a run is cut before it passes 14 um, so no
    # diffusion lies more than 7 um from a tap (latch-up rules want 15 um).
    tap_height = max(w, 0.6)
    gap = spec.get("gap", 0.6)
    # diffusion between gates; wider where each gate takes its own via1
    space = spec.get("space", 0.28)
    implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")

    def tap(x):
        pen.rect("tap", x, 0, x + 0.41, tap_height)
        pen.rect(other, x - 0.13, -0.13, x + 0.54, tap_height + 0.13)
        tap_x = x + 0.205
        start = licon_column(pen, tap_x, 0, tap_height)
        contacts["region", tap_net].append(tap_x)
        pen.rect("li", tap_x - 0.085, start - 0.08, tap_x + 0.085, strap_y["region", tap_net] + 0.16)
        return x + 0.81

    def close(run_first, run_last):
        pen.rect(implant, run_first - 0.13, -0.13, run_last + 0.13, w + 0.13)
        if spec.get("lvt"):
            pen.rect("lvtn", run_first - 0.18, -0.18, run_last + 0.18, w + 0.18)

    x = tap(x0)
    run_first, run_last = x, None
    gate_centers = []
    for island in islands:
        if island == "tap":
            close(run_first, run_last)
            x = tap(run_last + 0.4)
            run_first, run_last = x, None
            continue
        gates, regions = island
        fingers = len(gates)
        width = 0.58 + fingers * l + (fingers - 1) * space
        if run_last is not None and x + width - run_first > 14.0:
            close(run_first, run_last)
            x = tap(run_last + 0.4)
            run_first = x
        pen.rect("diff", x, 0, x + width, w)
        centers = [x + 0.145] + [x + 0.29 + k * (l + space) + l + space / 2 for k in range(fingers - 1)] + [x + width - 0.145]
        for center, net in zip(centers, regions):
            start = licon_column(pen, center, 0, w)
            pen.rect("li", center - 0.085, start - 0.08, center + 0.085, strap_y["region", net] + 0.16)
            contacts["region", net].append(center)
        for k, net in enumerate(gates):
            gx = x + 0.29 + k * (l + space)
            center = gx + l / 2
            pad = max(l, GATE_PAD)
            pen.rect("poly", gx, -0.56, gx + l, w + 0.13)
            pen.rect("poly", center - pad / 2, -0.56, center + pad / 2, -0.23)
            pen.center("licon", center, -0.395, 0.17, 0.17)
            gate_centers.append(center)
            if each_gate:
                pen.rect("li", center - 0.085, -0.81, center + 0.085, -0.23)
                mcon(pen, center, -0.72)
                pen.rect("met1", center - 0.16, -0.95, center + 0.16, -0.58)
                via1(pen, center, -0.77)
                pins.append(pin_at(pen, net, center, -0.77))
            else:
                pen.rect("li", center - 0.085, strap_y["gate", net] - 0.16, center + 0.085, -0.23)
                contacts["gate", net].append(center)
        run_last = x + width
        x = run_last + gap
    close(run_first, run_last)
    last = tap(run_last + 0.4) - 0.4
    pen.rect("npc", min(gate_centers) - 0.19, -0.58, max(gate_centers) + 0.19, -0.21)
    if kind == "p":
        pen.rect("nwell", x0 - 0.3, -0.3, last + 0.3, tap_height + 0.3)

    # straps and their pins
    right = last
    extents = {}
    for key, y in strap_y.items():
        # output straps take their pin at the end nearest the mixer
        start = max(contacts[key]) if key[1] in ("outp", "outn") else min(contacts[key])
        column_x = columns.take(pen.dx + start, pen.dx + min(contacts[key]), pen.dx + max(contacts[key])) - pen.dx
        low, high = min(contacts[key] + [column_x]) - 0.16, max(contacts[key] + [column_x]) + 0.16
        for other, (a, b) in extents.get(y, {}).items():
            if low < b + 0.3 and a < high + 0.3:
                raise SystemExit(f"straps {key[1]} and {other} overlap on one row")
        extents.setdefault(y, {})[key[1]] = (low, high)
        pen.rect("met1", low, y - 0.16, high, y + 0.16)
        for cx in contacts[key]:
            mcon(pen, cx, y)
        via1(pen, column_x, y)
        pins.append(pin_at(pen, key[1], column_x, y))
        right = max(right, column_x + 0.3)
    top = max(strap_y.values()) + 0.16
    bottom = min(list(strap_y.values()) + [-0.95]) - 0.16
    return right, pins, (top, bottom)


def licon_column(pen, x, y0, height):
    count = max(1, int((height - 0.08 + 0.17 + 1e-9) // 0.34))
    start = nm(y0 + (height - (count * 0.34 - 0.17)) / 2) / 1000
    for k in range(count):
        pen.rect("licon", x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
    return start


# Poly resistors

HEAD = 2.3


def res_group(pen, x0, chains, columns):
    """res_high_po bars hanging down from y = 0, each chain of an even number of bars joined
    at alternate ends. Returns the right edge and the pins of the chain ends at the top."""
    pins, x, lowest = [], x0, 0.0
    pitch_of = {0.35: 1.0, 0.69: 2.0, 1.41: 2.0}
    bars = []
    for name, width, total, count, first, last, join_layer in chains:
        length = nm(total / count) / 1000
        pitch = pitch_of[width]
        own = []
        for k in range(count):
            cx = column(pen.dx + x + width / 2, columns.parity) - pen.dx if not own else own[-1] + pitch
            own.append(cx)
            bars.append((cx, width, length))
        x = own[-1] + pitch / 2
        chain_bars = list(zip(own, [length] * count))
        chain_pins = {0: first, count - 1: last}
        for k, (cx, _) in enumerate(chain_bars):
            if k in chain_pins:
                if round(pen.dx + cx, 3) in columns.used:
                    raise SystemExit(f"the pin of {name} lands on the taken column {pen.dx + cx}")
                columns.used.add(round(pen.dx + cx, 3))
                pins.append(pin_at(pen, chain_pins[k], cx, -0.6))
                via1(pen, cx, -0.6)
        # joins: bottoms of (0, 1), (2, 3), tops of (1, 2), (3, 4)
        for k in range(count - 1):
            a, b = chain_bars[k][0], chain_bars[k + 1][0]
            if k % 2 == 0:
                y = -(2 * HEAD + length) + 1.15
                if join_layer == "below":
                    # the join passes under the bars between, clear of their bottom pads
                    low = y - 1.75
                    pen.rect("met1", a - 0.115, low - 0.16, a + 0.115, y)
                    pen.rect("met1", b - 0.115, low - 0.16, b + 0.115, y)
                    pen.rect("met1", a - 0.115, low - 0.16, b + 0.115, low + 0.16)
                else:
                    pen.rect("met1", a - 0.115, y - 0.16, b + 0.115, y + 0.16)
            else:
                pen.rect("met1", a - 0.115, -1.31, b + 0.115, -0.99)
        lowest = min(lowest, -(2 * HEAD + length))
    for cx, width, length in bars:
        left = cx - width / 2
        bottom = -(2 * HEAD + length)
        pen.rect("poly", left, bottom, left + width, 0)
        pen.rect("polyres", left, bottom + HEAD, left + width, -HEAD)
        for head_top in (0.0, bottom + HEAD):
            slots = max(1, int((width - 0.16 + 0.17 + 1e-9) // 0.36))
            start = cx - (slots * 0.36 - 0.17) / 2
            for k in range(slots):
                pen.rect("licon", start + k * 0.36, head_top - 2.1, start + k * 0.36 + 0.19, head_top - 0.1)
            pen.rect("li", start, head_top - 2.18, start + slots * 0.36 - 0.17, head_top - 0.02)
            mcon(pen, cx, head_top - 1.15)
            pen.rect("met1", cx - 0.115, head_top - 1.31, cx + 0.115, head_top - 0.45)
    left = bars[0][0] - bars[0][1] / 2 - 0.2
    right = bars[-1][0] + bars[-1][1] / 2 + 0.2
    for layer in ("rpm", "psdm", "npc"):
        pen.rect(layer, left, lowest - 0.2, right, 0.2)
    return right, pins, lowest - 0.2


# MIM capacitors

def mim(pen, x, y, size_x, size_y, margins=(0.14, 0.14, 0.14, 0.14)):
    """capm with its met3 bottom plate (margins left, bottom, right, top) and met4 over
    a via3 grid. Returns nothing: the caller wires both plates."""
    left, bottom, right, top = margins
    pen.rect("met3", x - left, y - bottom, x + size_x + right, y + size_y + top)
    pen.rect("capm", x, y, x + size_x, y + size_y)
    pen.rect("met4", x, y, x + size_x, y + size_y)
    count_x = max(1, int((size_x - 0.6) // 1.0) + 1)
    count_y = max(1, int((size_y - 0.6) // 1.0) + 1)
    step_x = (size_x - 0.6) / max(1, count_x - 1) if count_x > 1 else 0
    step_y = (size_y - 0.6) / max(1, count_y - 1) if count_y > 1 else 0
    for i in range(count_x):
        for j in range(count_y):
            cx = x + 0.3 + i * step_x if count_x > 1 else x + size_x / 2
            cy = y + 0.3 + j * step_y if count_y > 1 else y + size_y / 2
            pen.center("via3", round(cx / 0.005) * 0.005, round(cy / 0.005) * 0.005, 0.2, 0.2)


# Channel of met3 tracks

class Channel:
    """One met3 track per net, packed by the left-edge rule, with met2 drops from each pin.
    Pins on met4 drop on met4 and land with a via3."""

    def __init__(self, y0):
        self.y0 = y0

    def route(self, pen, pins, through=(), reach=None, fixed=None, clear=()):
        """fixed puts a net on a given row; clear leaves a row empty over the span of a net."""
        reach, fixed = reach or {}, fixed or {}
        spans = {}
        for pin in pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        for net, (low, high) in reach.items():
            a, b = spans.get(net, (low, high))
            spans[net] = (min(a, low), max(b, high))
        rows = []
        track = {}

        def hold(row_index, span):
            while len(rows) <= row_index:
                rows.append([])
            rows[row_index].append(span)

        for net, row_index in fixed.items():
            if net in spans:
                hold(row_index, spans[net])
                track[net] = row_index
        for row_index, net in clear:
            if net in spans:
                low, high = spans[net]
                hold(row_index, (low - 1.0, high + 1.0))
        for net in sorted((net for net in spans if net not in track), key=lambda n: spans[n][0]):
            low, high = spans[net]
            index = 0
            while index < len(rows) and any(not (high + 1.0 < a or low - 1.0 > b) for a, b in rows[index]):
                index += 1
            hold(index, spans[net])
            track[net] = index
        self.rows = len(rows)
        self.x = spans
        self.y = {net: self.y0 + 0.5 + TRACK_PITCH * index for net, index in track.items()}

        drops = []
        for net, (low, high) in spans.items():
            y = self.y[net]
            pen.rect("met3", min(low - 0.25, high - 0.6), y - 0.17, high + 0.25, y + 0.17)
        for pin in pins:
            y = self.y[pin.net]
            layer = "met4" if pin.layer == "met4" else "met2"
            width = 0.3 if layer == "met4" else 0.28
            pen.rect(layer, pin.x - width / 2, min(pin.y, y), pin.x + width / 2, max(pin.y, y))
            (via3 if layer == "met4" else via2)(pen, pin.x, y, 0.34)
            drops.append((layer, pin.net, pin.x, min(pin.y, y), max(pin.y, y)))
        for layer, net, x, low, high in through:
            drops.append((layer, net, x, low, high))
        clashes = []
        for i, a in enumerate(drops):
            for b in drops[i + 1:]:
                if a[0] == b[0] and a[1] != b[1] and abs(a[2] - b[2]) < 0.5 and a[3] < b[4] + 0.5 and b[3] < a[4] + 0.5:
                    clashes.append((a, b))
        if clashes:
            raise SystemExit(f"channel at {self.y0}: drops clash: {clashes[:4]}")
        return self.y


# Stage netlist as device groups

def fingers(count, drain, gate, source):
    """One island of count fingers, sources at both ends when count is even."""
    regions = [source if k % 2 == 0 else drain for k in range(count + 1)]
    return [gate] * count, regions


NFET = {"kind": "n", "tap": "vss"}
PFET = {"kind": "p", "tap": "vdd"}


def input_pair():
    """Ten fingers a side in the order A BB AA BB AA BB AA BB AA BB A, which puts both
    centroids on the middle finger pair, with a shorted dummy at each end. The two inner
    taps sit at mirror positions so that they keep the row symmetric."""
    dummy = (["vss"], ["vss", "vss"])
    side_a = lambda count: fingers(count, "drain_p", "gate_p", "source_p")
    side_b = lambda count: fingers(count, "drain_n", "gate_n", "source_n")
    order = [dummy, side_a(1), side_b(2), side_a(2), "tap", side_b(2), side_a(2), side_b(2), side_a(2), side_b(2),
             "tap", side_a(2), side_b(2), side_a(1), dummy]
    return dict(NFET, lvt=True, w=0.6, l=0.35, islands=order, gap=0.45)


def bars(name, total, count, first, last, width=0.35, join="met1"):
    """A resistor drawn as count straight bars in series, from first to last."""
    return (name, width, total, count, first, last, join)


# Poly resistors hang below the spine.
RESISTORS = [
    ("res", [bars("bias_p", 360, 8, "gate_p", "gate_bias"),
             bars("bias_n", 360, 8, "gate_n", "gate_bias"),
             bars("input_drop", 200.1, 4, "ibias", "gate_bias")]),
    # degeneration: P and N bars interdigitated between shorted dummy pairs
    ("res", [bars("dummy", 20.5, 2, "vss", "vss", 1.41),
             bars("degen_p", 20.5, 2, "source_p", "vss", 1.41, "below"),
             bars("degen_n", 20.5, 2, "source_n", "vss", 1.41),
             bars("dummy", 20.5, 2, "vss", "vss", 1.41)]),
    ("res", [bars("load_drop", 600.2, 12, "ibias", "replica_gate"),
             bars("load_delay", 360, 8, "replica_gate", "load_gate"),
             bars("error_degen", 380.3, 8, "tail_sense", "tail_ref")]),
    ("res", [bars("input_replica_res", 52.7, 2, "input_replica_source", "vss"),
             bars("replica_res", 52.7, 2, "replica_source", "vss"),
             bars("load_sink_res", 52, 2, "load_sink_source", "vss", 0.69),
             bars("trim_res", 52, 2, "trim_source", "vss", 0.69)]),
    # Rcm mirrored about its sense end, so each output bar has the same neighbours
    ("res", [bars("sense_p", 360, 8, "outp", "sense"),
             bars("sense_n", 360, 8, "sense", "outn")]),
    # the servo's unit filter, integrator zero and gear degeneration
    ("res", [bars("unit_filter", 200, 4, "pbias", "unit_gate"),
             bars("zero", 420, 10, "integ", "hold"),
             bars("servo_degen", 1400, 28, "servo_tail_sense", "servo_tail_ref")]),
]

# Transistors sit above the spine in four rows, the first nearest to it. Where a group holds
# both outputs, outp and outn share the strap row nearest the diffusion. Both load rows keep
# their output strap beyond the vdd strap, away from the pbias poly. The servo's nets carry a
# servo_ prefix where the stage has a net of the same name.
TRANSISTOR_ROWS = [
    [("mos", input_pair()),
     ("mos", dict(NFET, lvt=True, w=0.6, l=0.35, islands=[
         fingers(1, "replica_mid", "replica_gate", "replica_source"),
         fingers(1, "input_replica_mid", "gate_bias", "input_replica_source"),
         fingers(2, "load_sink_mid", "load_gate", "load_sink_source"),
         fingers(2, "trim_mid", "integ", "trim_source")])),
     ("mos", dict(NFET, w=0.6, l=0.35, islands=[
         fingers(1, "replica_gate", "ibias", "replica_mid"),
         fingers(1, "gate_bias", "ibias", "input_replica_mid"),
         fingers(2, "pbias", "ibias", "load_sink_mid"),
         fingers(2, "gate_bias", "ibias", "trim_mid")])),
     # error amplifier's diodes and its mirror into cmfb
     ("mos", dict(NFET, w=0.5, l=2, islands=[
         fingers(1, "error_sense", "error_sense", "vss"),
         fingers(1, "error_ref", "error_ref", "vss"),
         fingers(2, "cmfb", "error_sense", "vss")])),
     # servo's loads, mirror and output
     ("mos", dict(NFET, w=3, l=2, islands=[
         fingers(2, "sense_drain", "sense_drain", "vss"),
         fingers(2, "mirror", "mirror", "vss"),
         fingers(2, "integ", "mirror", "vss")])),
     ("mos", dict(NFET, w=0.42, l=0.25, islands=[
         fingers(1, "pdb", "pd", "vss"),
         fingers(1, "ibias", "pd", "vss"),
         fingers(1, "error_sense", "pd", "vss"),
         fingers(1, "gate_bias", "pd", "vss"),
         fingers(1, "servo_tail_sense", "pd", "vss"),
         fingers(1, "mirror", "pd", "vss"),
         fingers(1, "sense_drain", "pd", "vss"),
         fingers(1, "integ", "pd", "vss")])),
     ("mos", dict(NFET, w=0.6, l=0.35, straps=[("outn", "outp"), ("drain_p", "drain_n"), "vss"], islands=[
         fingers(10, "outn", "ibias", "drain_p"),
         fingers(10, "outp", "ibias", "drain_n")])),
     ("mos", dict(NFET, w=0.42, l=0.25, straps=[("outp", "outn"), "vss"], islands=[
         fingers(1, "outp", "pd", "vss"),
         fingers(1, "outn", "pd", "vss")]))],
    [("mos", dict(PFET, w=0.42, l=0.25, islands=[
        fingers(1, "pdb", "pd", "vdd"),
        fingers(1, "pbias", "pdb", "vdd"),
        fingers(1, "cmfb", "pdb", "vdd"),
        fingers(1, "servo_tail_sense", "gear", "servo_tail_ref")])),
     ("mos", dict(PFET, w=0.5, l=0.5, islands=[fingers(2, "cmfb", "cmfb", "vdd")])),
     ("mos", dict(PFET, w=0.5, l=4, straps=["vdd", "outp"], islands=[fingers(5, "outp", "pbias", "vdd")] * 3)),
     ("mos", dict(PFET, w=0.5, l=0.5, straps=[("outp", "outn"), "vdd"], islands=[
         fingers(5, "outp", "cmfb", "vdd"),
         fingers(5, "outn", "cmfb", "vdd")]))],
    [("mos", dict(PFET, w=0.5, l=4, islands=[fingers(4, "pbias", "pbias", "vdd"),
                                              fingers(1, "tail_sense", "pbias", "vdd"),
                                              fingers(1, "tail_ref", "pbias", "vdd")])),
     ("mos", dict(PFET, w=0.5, l=4, straps=["vdd", "outn"], islands=[fingers(5, "outn", "pbias", "vdd")] * 3)),
     # 16/1 error pair as four 4 um fingers a side, common centroid
     ("mos", dict(PFET, lvt=True, w=4, l=1, islands=[
         fingers(2, "error_sense", "sense", "tail_sense"),
         fingers(2, "error_ref", "vcm", "tail_ref"),
         fingers(2, "error_ref", "vcm", "tail_ref"),
         fingers(2, "error_sense", "sense", "tail_sense")])),
     ("mos", dict(PFET, lvt=True, w=4, l=4, islands=[
         fingers(1, "sense_drain", "sense", "servo_tail_sense"),
         fingers(1, "mirror", "vcm", "servo_tail_ref")]))],
    # the servo's 0.55/20 current units, one island each, so taps stand between them
    [("mos", dict(PFET, w=0.55, l=20, islands=[
        fingers(1, "servo_tail_sense", "unit_gate", "vdd"),
        fingers(1, "servo_tail_ref", "unit_gate", "vdd"),
        fingers(1, "integ", "unit_gate", "vdd"),
        fingers(1, "integ", "unit_gate", "vdd"),
        fingers(1, "servo_tail_ref", "unit_gate", "vdd"),
        fingers(1, "servo_tail_sense", "unit_gate", "vdd")]))],
]

# Mixer
# Each island holds the two switches of one plate around their shared plate diffusion,
# outp on the left, outn on the right. The b half is the a half moved sideways with
# outp and outn swapped, so each phase line taps the middle of its two switches and
# every trunk has the same length. Each half keeps its own output straps, the nearer row
# for the output on its left, so outp and outn each get one strap on either row.
PLATES = ("a0", "b0", "a1", "b1")
PHASES = ("ph0", "ph1", "ph2", "ph3")
SWITCH = dict(NFET, lvt=True, w=2.5, l=0.15, each_gate=True, space=0.7, gap=0.6)
SWITCHES_A = dict(SWITCH, straps=["outp", "outn", "a0", "a1", "vss"], islands=[
    (["ph0", "ph2"], ["outp", "a0", "outn"]),
    (["ph1", "ph3"], ["outp", "a1", "outn"])])
SWITCHES_B = dict(SWITCH, straps=["outn", "outp", "b0", "b1", "vss"], islands=[
    (["ph0", "ph2"], ["outn", "b0", "outp"]),
    (["ph1", "ph3"], ["outn", "b1", "outp"])])
FLUSH = dict(NFET, lvt=True, w=0.42, l=0.15, each_gate=True, straps=["a0", "b0", "a1", "b1", "vss"],
             islands=[(["flush"], ["a0", "b0"]), (["flush"], ["a1", "b1"])])
PLATE_CLAMPS = dict(NFET, w=0.42, l=0.25, islands=[fingers(1, plate, "pd", "vss") for plate in PLATES])


def place_band(pen, x0, items, columns, gap=2.0, edges=None):
    """Items side by side from x0, each hanging from y = 0 away from the channel. edges, if
    given, collects each item's left and right x."""
    pins, x, depth = [], x0, 0.0
    for kind, spec in items:
        left = x
        if kind == "res":
            right, found, lowest = res_group(pen.moved(0, -0.4), x + 0.5, spec, columns)
            depth = min(depth, lowest - 0.4)
        else:
            probe = Pen(pen.layout, pen.layout.create_cell("probe"))
            _, _, (top, bottom) = mos_group(probe, 0, spec, Columns(columns.parity))
            pen.layout.delete_cell(probe.cell.cell_index())
            right, found, _ = mos_group(pen.moved(0, -top - 0.3), x, spec, columns)
            depth = min(depth, bottom - top - 0.3)
        pins += found
        if edges is not None:
            edges.append((left, right))
        x = right + gap
    return x, pins, depth


def place_rows(pen, x0, rows, columns):
    """Rows of items stacked away from the channel, the first row nearest to it."""
    pins, right, depth = [], x0, 0.0
    for items in rows:
        row_right, found, row_depth = place_band(pen.moved(0, depth - 0.6 if depth else 0.0), x0, items, columns)
        pins += found
        right = max(right, row_right)
        depth += row_depth - (0.6 if depth else 0.0)
    return right, pins, depth


# Path capacitor array

UNIT = 14.0
RING = 3.0


# Top and bottom plate of each unit, upper row first. C0 and C1 each take two units a row,
# two each way round, in columns that put both centroids at the array's centre. Moving a
# unit two columns swaps its plates, which is what the b half of the switches does too.
ARRAY = [
    [("a0", "b0"), ("a1", "b1"), ("b0", "a0"), ("b1", "a1")],
    [("b1", "a1"), ("b0", "a0"), ("a1", "b1"), ("a0", "b0")],
]


def path_array(pen):
    """Eight 14 um units in two rows as ARRAY sets them, inside a ring of shorted dummy
    strips tied to vss. Pins come out at the top edge; the ring also drops to y = 0."""
    columns = [6.35 + 16 * c for c in range(4)]
    rows = [21.0, 5.0]
    top_ring = 37.0
    top_edge = top_ring + RING + 1.9
    pins, down = [], []

    def unit(x, y, top_net, bottom_net, tie_x, wire):
        mim(pen, x, y, UNIT, UNIT, (0.14, 0.14, 0.14, 0.6))
        via2(pen, tie_x, y + UNIT + 0.3)
        pen.rect("met2", tie_x - 0.14, y + UNIT + 0.3, tie_x + 0.14, top_edge)
        pins.append(pin_at(pen, bottom_net, tie_x, top_edge))
        for x1, y1, x2, y2 in wire:
            pen.rect("met4", x1, y1, x2, y2)
        pins.append(pin_at(pen, top_net, wire[-1][0] + 0.15, top_edge, "met4"))

    # The lower row's wires pass up beside the upper row: its top plate in the gap to
    # the right, its bottom plate tie under the unit above.
    for x, (top_net, bottom_net) in zip(columns, ARRAY[0]):
        unit(x, rows[0], top_net, bottom_net, x + 2.65, [(x + 6.85, rows[0] + UNIT, x + 7.15, top_edge)])
    for x, (top_net, bottom_net) in zip(columns, ARRAY[1]):
        y = rows[1] + UNIT
        unit(x, rows[1], top_net, bottom_net, x + 10.65,
             [(x + 13.2, y, x + 13.5, y + 1.15), (x + 13.2, y + 0.85, x + 15.15, y + 1.15),
              (x + 14.85, y + 0.85, x + 15.15, top_edge)])

    # dummy ring: each strip's top plate is tied to its bottom plate on the outer margin
    def strip(x1, y1, x2, y2, side):
        margins = {"left": (0.6, 0.14, 0.14, 0.14), "right": (0.14, 0.14, 0.6, 0.14),
                   "bottom": (0.14, 0.6, 0.14, 0.14), "top": (0.14, 0.14, 0.14, 0.6)}[side]
        mim(pen, x1, y1, x2 - x1, y2 - y1, margins)
        if side in ("left", "right"):
            tx, ty = (x1 - 0.35 if side == "left" else x2 + 0.35), (y1 + y2) / 2
            pen.rect("met4", min(tx, x1 + 0.5) - 0.25, ty - 0.25, max(tx, x2 - 0.5) + 0.25, ty + 0.25)
            via3(pen, tx, ty)
            return tx
        tx, ty = x1 + 3.65, (y1 - 0.35 if side == "bottom" else y2 + 0.35)
        pen.rect("met4", tx - 0.25, min(ty, y2 - 0.5) - 0.25, tx + 0.25, max(ty, y1 + 0.5) + 0.25)
        via3(pen, tx, ty)
        return ty

    left_x = strip(1.35, 0.0, 1.35 + RING, top_ring + RING, "left")
    right_x = strip(70.65, 0.0, 70.65 + RING, top_ring + RING, "right")
    for tie_x in (left_x, right_x):
        via2(pen, tie_x, top_ring + RING - 0.4)
        pen.rect("met2", tie_x - 0.14, top_ring + RING - 0.4, tie_x + 0.14, top_edge)
        pins.append(pin_at(pen, "vss", tie_x, top_edge))
        via2(pen, tie_x, 0.4)
        down.append(pen.point(tie_x, 0.4))
    strip(6.35, 0.0, 68.35, RING, "bottom")
    via2(pen, 8.0, -0.3)
    down.append(pen.point(8.0, -0.3))
    wires = sorted([c + 7 for c in columns] + [c + 15 for c in columns])
    edges = [6.35] + [x for w in wires[:-1] for x in (w - 1.0, w + 1.0)] + [wires[-1] - 1.0]
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        strip(x1, top_ring, x2, top_ring + RING, "top")
        tie_x = x1 + 1.65
        via2(pen, tie_x, top_ring + RING + 0.3)
        pen.rect("met2", tie_x - 0.14, top_ring + RING + 0.3, tie_x + 0.14, top_edge)
        pins.append(pin_at(pen, "vss", tie_x, top_edge))
    return pins, down, top_edge


# One stage

CAP = 22.2
# Capacitors of the stage core as top plate, bottom plate and side in um: SIDE_CAPS stack
# under Cp in the input column, OVER_CAPS sit in a row over the resistors.
# The servo's 2 pF hold capacitor is drawn as two 1 pF squares, which keep the input column
# 22.2 um wide; netgen merges them into the schematic's one 31.4 um square.
SIDE_CAPS = [("hold", "gate_bias", 22.2), ("hold", "gate_bias", 22.2)]
OVER_CAPS = [("load_gate", "vss", 16)]
SPINE_ROWS = 33
# Fixed spine rows. The outputs share the top of the spine with the transistor rows above it,
# three empty rows apart, and the gate nets sit far apart near the ends of their pins.
# Counted from the top, so a spine with more rows adds them below the outputs.
TOP = SPINE_ROWS - 1
ROWS = {"gate_p": 0, "gate_n": TOP - 6, "outp": TOP - 4, "outn": TOP}
CLEAR = [(1, "gate_p"), (TOP - 7, "gate_n"), (TOP - 5, "gate_n"), (TOP - 5, "outp"), (TOP - 3, "outp"),
         (TOP - 2, "outp"), (TOP - 1, "outp")]
MIXER_ROWS = {"a0": 1, "b0": 2, "a1": 4, "b1": 5, "vss": 6}
SHIELD_ROWS = (0, 3)
ARRAY_WIDTH = 76.0


def cap_with_pin(pen, x, y, size, net, wire_y, pin_x, margins=(0.14, 0.14, 0.14, 0.14)):
    """A MIM whose top plate runs out on met4 at wire_y to a pin column."""
    mim(pen, x, y, size, size, margins)
    pen.rect("met4", x + size - 1.0, wire_y - 0.15, pin_x + 0.15, wire_y + 0.15)
    return pin_at(pen, net, pin_x, wire_y, "met4")


def plate_tie(pen, x, y, to_x, net, columns):
    """A via2 on a bottom plate's wide margin, run on met2 to a pin column."""
    via2(pen, x, y)
    column_x = columns.take(pen.dx + to_x) - pen.dx
    pen.rect("met2", x - 0.14, y - 0.14, column_x + 0.14, y + 0.14)
    return pin_at(pen, net, column_x, y)


def stage(layout, cell, tile_x):
    """Draws one stage with its left edge at tile_x. Returns what the top level wires."""
    pen = Pen(layout, cell, tile_x, 0.0)
    top_pen = Pen(layout, cell)
    above, below = Columns(1), Columns(0)
    spine_bottom = 100.0
    spine_top = spine_bottom + 1.0 + TRACK_PITCH * (SPINE_ROWS - 1)

    # Capacitors left of the core. The previous stage's output tracks end on the coupling
    # capacitors' bottom plates: Cp's top edge holds the outp row and Cn's bottom edge the outn row.
    caps = []
    row_y = {net: spine_bottom + 0.5 + TRACK_PITCH * row for net, row in ROWS.items()}
    cp_y = row_y["outp"] + 0.3 - CAP
    cn_y = row_y["outn"] - 0.4
    caps.append(cap_with_pin(pen, 1.5, cp_y, CAP, "gate_p", row_y["gate_p"], 26.0))
    caps.append(cap_with_pin(pen, 1.5, cn_y, CAP, "gate_n", cn_y + 0.5, 27.0))
    below.used.update({tile_x + 26.0, tile_x + 27.0})
    side_bottom = cp_y
    for top_net, bottom_net, size in SIDE_CAPS:
        side_bottom -= 2.0 + size
        pin_x = below.take(tile_x + 28.0) - tile_x
        caps.append(cap_with_pin(pen, 1.5, side_bottom, size, top_net, side_bottom + size - 0.5, pin_x,
                                 (0.14, 0.14, 0.6, 0.14)))
        caps.append(plate_tie(pen, 1.5 + size + 0.35, side_bottom + size / 2, 29.0, bottom_net, below))
    rail_columns = {"vss": below.take(tile_x + 29.0), "pd": below.take(tile_x + 29.0),
                    "vdd": above.take(tile_x + 29.0)}
    core_x = 34.0

    # resistors below the spine, transistors above it
    edges = []
    res_right, res_pins, res_depth = place_band(pen.moved(0, spine_bottom - 0.5), core_x, RESISTORS, below,
                                                edges=edges)
    # gear rises between the first two resistor groups, clear of the gate nets' tracks and
    # of the Rb bars
    rail_columns["gear"] = below.take(tile_x + (edges[0][1] + edges[1][0]) / 2)
    # The Rcm output drops cross the whole spine. No drop from above may run beside them.
    for pin in res_pins:
        if pin.net in ("outp", "outn"):
            above.used.update(round(pin.x + dx, 3) for dx in (-1.5, -0.5, 0.5, 1.5))
    mos_right, mos_pins, mos_depth = place_rows(pen.moved(0, spine_top + 0.5, flip=True), core_x, TRANSISTOR_ROWS, above)
    mixer_x = float(int(max(res_right, mos_right)) + 2)
    through = [("met2", pin.net, pin.x, pin.y, spine_bottom) for pin in res_pins]

    # Capacitors over the bias resistors, left of the path array. A vss bottom plate
    # keeps the resistors clear of everything above.
    cap_top = spine_bottom - 2.0
    x = core_x + 0.5
    for top_net, bottom_net, size in OVER_CAPS:
        mim(pen, x, cap_top - size, size, size, (0.14, 0.14, 0.14, 0.6))
        pen.rect("met4", x + size / 2 - 0.15, cap_top - 1.0, x + size / 2 + 0.15, cap_top)
        caps.append(pin_at(pen, top_net, x + size / 2, cap_top - 0.5, "met4"))
        tie_x = below.take(tile_x + x + 2.0) - tile_x
        via2(pen, tie_x, cap_top + 0.3)
        caps.append(pin_at(pen, bottom_net, tie_x, cap_top + 0.3))
        through.append(("met2", bottom_net, tile_x + tie_x, cap_top + 0.3, spine_bottom))
        x += size + 1.5
    # The flush switches right of the array hold diffusion, so the array stands far enough
    # right that they clear the resistor row.
    array_x = float(max(int(x + 1.5), math.ceil(res_right + 2.0 - ARRAY_WIDTH - 1.0)))

    # Switches and plate clamps above the spine, phase lines above them. The b half sits a
    # whole number of microns right of the a half, so both take the same pin columns.
    band = pen.moved(mixer_x, spine_top + 0.5, flip=True)
    a_right, switch_pins, _ = place_band(band, 0.0, [("mos", SWITCHES_A)], above, gap=0.0)
    shift = float(math.ceil(a_right + 1.0))
    switch_right, found, _ = place_band(band, shift, [("mos", SWITCHES_B), ("mos", PLATE_CLAMPS)],
                                        above)
    switch_pins += found
    gate_pins = [pin for pin in switch_pins if pin.net in PHASES]
    switch_pins = [pin for pin in switch_pins if pin.net not in PHASES]
    gate_y = max(pin.y for pin in gate_pins)
    line_y = {net: gate_y + 1.3 + TRACK_PITCH * k for k, net in enumerate(PHASES)}
    trunks = {}
    for net, y in line_y.items():
        ends = sorted((pin for pin in gate_pins if pin.net == net), key=lambda pin: pin.x)
        top_pen.rect("met3", ends[0].x - 0.25, y - 0.17, ends[-1].x + 0.25, y + 0.17)
        for pin in ends:
            top_pen.rect("met2", pin.x - 0.14, pin.y, pin.x + 0.14, y)
            via2(top_pen, pin.x, y, 0.34)
        trunks[net] = ((ends[0].x + ends[-1].x) / 2, y)
        via3(top_pen, trunks[net][0], y, 0.34)
    phase_top = max(line_y.values()) + 0.5

    # The path capacitor array lies over the other resistors, under the mixer channel, whose
    # tracks stay below the resistor pins so that their drops never meet.
    mixer_bottom = spine_bottom - 2.2 - (1.0 + TRACK_PITCH * max(MIXER_ROWS.values()))
    array_pen = pen.moved(array_x, mixer_bottom - 41.9)
    array_pins, ring_down, _ = path_array(array_pen)
    plate_pins = [pin for pin in switch_pins if pin.net in PLATES]
    switch_pins = [pin for pin in switch_pins if pin.net not in PLATES]

    # Flush switches right of the array, their plates up to the mixer channel and their
    # gates down to a trunk that the flush feed taps in the middle.
    flush_x = array_x + ARRAY_WIDTH + 1.0
    _, flush_pins, _ = place_band(pen.moved(flush_x, mixer_bottom), 0.0, [("mos", FLUSH)], Columns(0))
    flush_gates = sorted((pin for pin in flush_pins if pin.net == "flush"), key=lambda pin: pin.x)
    array_pins += [pin for pin in flush_pins if pin.net != "flush"]
    flush_y = min(pin.y for pin in flush_gates) - 1.3
    top_pen.rect("met3", flush_gates[0].x - 0.25, flush_y - 0.17, flush_gates[-1].x + 0.25, flush_y + 0.17)
    for pin in flush_gates:
        top_pen.rect("met2", pin.x - 0.14, flush_y, pin.x + 0.14, pin.y)
        via2(top_pen, pin.x, flush_y, 0.34)
    trunks["flush"] = ((flush_gates[0].x + flush_gates[-1].x) / 2, flush_y)
    via3(top_pen, trunks["flush"][0], flush_y, 0.34)

    # Each capacitor's plates run side by side between vss tracks, so every plate track has
    # its partner on one side and vss on the other, and all four span the same length.
    ends = [pin.x for pin in plate_pins + array_pins if pin.net in PLATES]
    span = (min(ends), max(ends))
    mixer = Channel(mixer_bottom)
    mixer.route(top_pen, plate_pins + array_pins, through=through, fixed=MIXER_ROWS,
                reach={net: span for net in PLATES + ("vss",)})
    for row in SHIELD_ROWS:
        y = mixer_bottom + 0.5 + TRACK_PITCH * row
        top_pen.rect("met3", span[0] - 0.25, y - 0.17, span[1] + 0.25, y + 0.17)
        for pin in array_pins:
            if pin.net == "vss" and span[0] <= pin.x <= span[1]:
                via2(top_pen, pin.x, y, 0.34)
    through = [("met2", pin.net, pin.x, mixer_bottom, pin.y) for pin in plate_pins]

    # rails
    bottom = min(spine_bottom - 0.5 + res_depth, mixer_bottom - 41.9, side_bottom) - 2.0
    vss_rail, pd_rail, gear_rail = bottom, bottom - 1.5, bottom - 3.0
    vdd_rail = max(spine_top + 0.5 - mos_depth, phase_top) + 1.0
    rail_pins = [Pin("vss", rail_columns["vss"], vss_rail), Pin("pd", rail_columns["pd"], pd_rail),
                 Pin("gear", rail_columns["gear"], gear_rail), Pin("vdd", rail_columns["vdd"], vdd_rail)]
    for x, y in ring_down:
        top_pen.rect("met2", x - 0.14, vss_rail, x + 0.14, y)
        via2(top_pen, x, vss_rail)
    for pin in rail_pins:
        if pin.net != "vdd":
            via2(top_pen, pin.x, pin.y)

    width = float(int(max(mixer_x + switch_right, array_x + ARRAY_WIDTH) + 2.0) // 2 * 2)
    spine = Channel(spine_bottom)
    reach = {"outp": (width - 5.0, width + 2.0), "outn": (width - 5.0, width + 2.0)}
    spine.route(top_pen, res_pins + mos_pins + switch_pins + caps + rail_pins, through=through,
                reach={net: (tile_x + a, tile_x + b) for net, (a, b) in reach.items()},
                fixed=ROWS, clear=CLEAR)
    if spine.rows > SPINE_ROWS:
        raise SystemExit(f"spine needs {spine.rows} rows: raise SPINE_ROWS")
    return dict(width=width, spine=spine, trunks=trunks, vss_rail=vss_rail, pd_rail=pd_rail, gear_rail=gear_rail,
                vdd_rail=vdd_rail, phase_top=phase_top, cp_y=cp_y, cn_y=cn_y)


# Both stages, rails, phase feed and ports

def main(target):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("jamrel_filter")
    pen = Pen(layout, top)

    first = stage(layout, top, 0.0)
    # The next stage's coupling capacitors start 1.36 um into its tile, and the
    # output tracks run 1.6 um past this tile's edge to land on them.
    pitch = float(int(first["width"]))
    second = stage(layout, top, pitch)
    right = pitch + second["width"]

    # rails shared by both stages
    pen.rect("met3", 0, first["vss_rail"] - 0.3, right, first["vss_rail"] + 0.3)
    pen.rect("met3", 0, first["pd_rail"] - 0.3, right, first["pd_rail"] + 0.3)
    pen.rect("met3", 0, first["gear_rail"] - 0.3, right, first["gear_rail"] + 0.3)
    pen.rect("met2", 0, first["vdd_rail"] - 0.3, right, first["vdd_rail"] + 0.3)

    # Each Cn gets a vdd strip above it, as far off as the hold plate lies below Cp, so both
    # inputs see the same edges. The strip also keeps the phase feed off stage 2's inn plate.
    for offset in (0.0, pitch):
        low = first["cn_y"] + CAP + 0.14 + 1.72
        pen.rect("met3", offset + 1.36, low, offset + 1.5 + CAP + 0.14, first["vdd_rail"] + 0.3)
        for x in (4.0, 12.0, 20.0):
            via2(pen, offset + x, first["vdd_rail"])

    # Phase feed along the top and flush feed along the bottom. Each port sits halfway
    # between its two trunks, and the stub, feed, trunk and tap add up to the same length
    # for all four switches of a line. The phase feed keeps 7.5 um above the vdd rail,
    # because at 1.5 um ph0 put 10 aF onto stage 2's gate_n and none onto its gate_p.
    feed_y = {net: first["vdd_rail"] + 7.5 + 1.5 * k for k, net in enumerate(PHASES)}
    feed_y["flush"] = first["gear_rail"] - 1.5
    edge = {net: max(feed_y.values()) + 1.5 for net in PHASES}
    edge["flush"] = feed_y["flush"] - 1.5
    for net, y in feed_y.items():
        trunks = first["trunks"][net], second["trunks"][net]
        x1, x2 = trunks[0][0], trunks[1][0]
        port_x = x1 + pitch / 2
        pen.rect("met3", x1 - 0.25, y - 0.17, x2 + 0.25, y + 0.17)
        for x, end in trunks:
            pen.rect("met4", x - 0.15, min(end, y), x + 0.15, max(end, y))
            via3(pen, x, y, 0.34)
        via3(pen, port_x, y, 0.34)
        pen.rect("met4", port_x - 0.15, min(y, edge[net]), port_x + 0.15, max(y, edge[net]))
        pen.label("met4", net, port_x, edge[net] + (0.2 if edge[net] < y else -0.2))

    # ports and probed nets
    for index, (tile, offset) in enumerate(((first, 0.0), (second, pitch)), start=1):
        spine = tile["spine"]
        for net, name in (("ibias", f"ib{index}"), ("vcm", f"vcm{index}"), ("sense", f"xstage{index}/sense")):
            pen.label("met3", name, spine.x[net][0] + 0.1, spine.y[net])
    pen.label("met3", "inp", 1.5, first["cp_y"] + 2.0)
    pen.label("met3", "inn", 1.5, first["cn_y"] + 2.0)
    spine = second["spine"]
    pen.label("met3", "outp", right + 1.0, spine.y["outp"])
    pen.label("met3", "outn", right + 1.0, spine.y["outn"])
    pen.label("met2", "vdd", 1.0, first["vdd_rail"])
    pen.label("met3", "vss", 1.0, first["vss_rail"])
    pen.label("met3", "pd", 1.0, first["pd_rail"])
    pen.label("met3", "gear", 1.0, first["gear_rail"])

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"jamrel_filter: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/jamrel_filter.gds")
