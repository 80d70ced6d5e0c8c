import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

ACTIV, POLY, CONT, PSD, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
EXTBLOCK, RESISTOR_BODY = (111, 0), (128, 0)
TEXT = 25

CONTACT, CONTACT_PITCH = 0.16, 0.36
VIA = 0.19
TRACK, TRACK_PITCH, FIRST_TRACK = 0.38, 1.0, 1.3
RING, RING_MARGIN = 0.9, 1.5
GAP = 1.0

RING_LEFT = 12.0

core = gdstk.Cell("qr_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    core.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x, y0, y1):
    count = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)) / 2
    for k in range(count):
        rect(CONT, x - CONTACT / 2, start + k * CONTACT_PITCH, x + CONTACT / 2, start + k * CONTACT_PITCH + CONTACT)


def span(fingers, length):
    return 0.3 + fingers * (length + 0.4)


def interleave(order, devices, first):
    # drains and sources alternate
    gates = [devices[name][1] for name in order]
    diffusions = []
    for index in range(len(order) + 1):
        terminal = 0 if (index % 2 == 0) == (first == "drain") else 2
        nets = {devices[name][terminal] for name in order[max(index - 1, 0):index + 1]}
        assert len(nets) == 1, (order, index, nets)
        diffusions.append(nets.pop())
    return diffusions, gates


class Row:
    """Fingers on one baseline, gate straps above and diffusion straps below."""

    def __init__(self, left, y, height, gate_nets, diffusion_nets, pmos=False):
        self.left, self.y, self.height, self.pmos = left, y, height, pmos
        self.above = {net: y + height + FIRST_TRACK + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        self.below = {net: y - FIRST_TRACK - index * TRACK_PITCH for index, net in enumerate(diffusion_nets)}
        self.pins = []
        self.x = self.right = left

    def bottom(self):
        return min(self.below.values()) - TRACK / 2

    def top(self):
        return max(self.above.values()) + TRACK / 2

    def island(self, width, length, diffusions, gates):
        x, y, pitch = self.x, self.y, length + 0.4
        right = x + span(len(gates), length)
        rect(ACTIV, x, y, right, y + width)

        # source and drain columns
        for index, net in enumerate(diffusions):
            center = x + 0.15 + index * pitch
            contacts(center, y + 0.07, y + width - 0.07)
            self.pins.append((center, y + width - 0.02, self.below, net))

        # gates, contacted on a head above the diffusion
        for index, net in enumerate(gates):
            left = x + 0.35 + index * pitch
            center = left + length / 2
            rect(POLY, left, y - 0.18, left + length, y + width + 0.65)
            count = max(1, min(4, int((length - 0.14 - CONTACT) / CONTACT_PITCH + 1e-6) + 1))
            extent = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
            for k in range(count):
                start = center - extent / 2 + k * CONTACT_PITCH
                rect(CONT, start, y + width + 0.40, start + CONTACT, y + width + 0.56)
            rect(METAL1, center - extent / 2 - 0.05, y + width + 0.35, center + extent / 2 + 0.05, y + width + 0.61)
            self.pins.append((center, y + width + 0.35, self.above, net))

        self.x = right + GAP
        self.right = right

    def dummy(self, width, length, rail):
        self.island(width, length, [rail, rail], [rail])

    def skip(self, distance):
        self.x += distance

    def finish(self):
        # implant and thick oxide
        left, right, y = self.left, self.right, self.y
        rect(THICK_OXIDE, left - 0.6, y - 0.7, right + 0.6, y + self.height + 1.2)
        if self.pmos:
            rect(PSD, left - 0.4, y - 0.5, right + 0.4, y + self.height + 0.95)


def strap(x, y, side, net):
    level = side[net]
    low, high = (level - TRACK / 2, y) if level < y else (y, level + TRACK / 2)
    rect(METAL1, x - 0.15, low, x + 0.15, high)
    square(VIA1, x, level, VIA)


def ring(x0, y0, x1, y1, tie):
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        rect(ACTIV, *side)
        rect(METAL1, *side)
    if tie == "p":
        for side in [(x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + RING + 0.2), (x0 - 0.2, y1 - RING - 0.2, x1 + 0.2, y1 + 0.2),
                     (x0 - 0.2, y0 - 0.2, x0 + RING + 0.2, y1 + 0.2), (x1 - RING - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]:
            rect(PSD, *side)
    middle = RING / 2
    for y in (y0 + middle, y1 - middle):
        count = int((x1 - x0 - 0.6 - CONTACT) / CONTACT_PITCH) + 1
        for k in range(count):
            square(CONT, x0 + 0.3 + CONTACT / 2 + k * CONTACT_PITCH, y, CONTACT)
    for x in (x0 + middle, x1 - middle):
        contacts(x, y0 + RING + 0.3, y1 - RING - 0.3)


tracks = []


def track(net, y, left, right):
    rect(METAL2, left, y - TRACK / 2, right, y + TRACK / 2)
    tracks.append((net, y, left, right))


def route(rows, ring_box, rail, columns):
    x0, y0, x1, y1 = ring_box
    for row in rows:
        for x, y, side, net in row.pins:
            strap(x, y, side, net)
        for side in (row.below, row.above):
            for net, y in side.items():
                xs = [x for x, _, pins_side, pin_net in row.pins if pins_side is side and pin_net == net]
                track(net, y, columns[net] - 0.3 if net in columns else x0 - 0.5, max(xs) + 0.3)
                if net == rail:
                    square(VIA1, x0 + RING / 2, y, VIA)


def region(rows, rail, tie, columns):
    for row in rows:
        row.finish()
    right = max(max(x for x, *_ in row.pins) for row in rows)
    box = (rows[0].left - RING - RING_MARGIN, min(row.bottom() for row in rows) - RING_MARGIN - RING,
           right + 0.3 + RING_MARGIN + RING, max(row.top() for row in rows) + RING_MARGIN + RING)
    ring(*box, tie)
    route(rows, box, rail, columns)
    return box


def rows_from(left, base, specs):
    """Stack rows upwards from base; each spec is (height, gate nets, diffusion nets, pmos)."""
    rows, floor = [], base + RING + RING_MARGIN
    for height, gate_nets, diffusion_nets, pmos in specs:
        y = floor + FIRST_TRACK + (len(diffusion_nets) - 1) * TRACK_PITCH + TRACK / 2
        rows.append(Row(left + RING + RING_MARGIN, y, height, gate_nets, diffusion_nets, pmos))
        floor = rows[-1].top() + TRACK_PITCH - TRACK
    return rows


def channel(x, nets):
    return {net: x + index * TRACK_PITCH for index, net in enumerate(nets)}


def resistor(x, y):
    path = pathlib.Path(sys.argv[1]).parent / "rppd.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    # the kit's PCell library writes and deletes a fixed file in the temporary folder on import,
    # so two builds at once (the planted faults run side by side) race on it; each run gets its own
    with tempfile.TemporaryDirectory(dir=path.parent) as scratch:
        subprocess.run([os.environ["PYTHON_EXE"], str(pathlib.Path(__file__).with_name("pcell.py")),
                        str(path), "rppd", "w=1u", "l=12.45u", "b=4"], check=True,
                       env=os.environ | {"KLAYOUT_PATH": kit, "TMPDIR": scratch})
    drawn = gdstk.read_gds(str(path)).top_level()[0]
    for polygon in drawn.polygons:
        core.add(polygon.copy().translate(x, y))
    for label in drawn.labels:
        core.add(gdstk.Label(label.text, (label.origin[0] + x, label.origin[1] + y), layer=label.layer, texttype=label.texttype))

    # Magic sees an rppd only under EXTBlock, so it is drawn here over the body and not left to the PCell
    body = [polygon.bounding_box() for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == RESISTOR_BODY]
    rect(EXTBLOCK, x + min(box[0][0] for box in body) - 0.18, y + min(box[0][1] for box in body),
         x + max(box[1][0] for box in body) + 0.18, y + max(box[1][1] for box in body))

    # terminals at the inner edges of the heads
    heads = sorted(polygon.bounding_box() for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == METAL1)
    (lower_left, lower_right), (upper_left, upper_right) = heads[0], heads[-1]
    return ((x + (lower_left[0] + lower_right[0]) / 2, y + lower_right[1]),
            (x + (upper_left[0] + upper_right[0]) / 2, y + upper_left[1]))


# metal3 channels, one column a net
outer = channel(1.0, ["VSS", "tail", "NB", "pb", "sense", "rs", "FB", "REF", "dfb", "GATE"])

# nmos unit array
UNIT = {"M": ("pb", "NB", "rs"), "T": ("tail", "NB", "VSS"), "D": ("NB", "NB", "VSS"),
        "S": ("sense", "NB", "VSS"), "I": ("pb", "sense", "VSS")}
lower, upper = rows_from(RING_LEFT, 0.0, [
    (10.0, ["NB", "sense", "VSS"], ["VSS", "rs", "pb", "tail", "sense"], False),
    (10.0, ["NB", "VSS"], ["VSS", "rs", "pb", "tail", "NB"], False),
])
upper_width = 2 * span(1, 6.0) + 7 * span(6, 6.0) + 8 * GAP
lower_width = 2 * span(1, 6.0) + 6 * span(6, 6.0) + span(2, 6.0) + span(1, 1.0) + 9 * GAP
lower.skip((upper_width - lower_width) / 2)
for row, names in ((upper, "MMTDTMM"), (lower, "MMTSITMM")):
    row.dummy(10.0, 6.0, "VSS")
    for name in names:
        if name == "S":
            row.island(10.0, 6.0, *interleave("SS", UNIT, "source"))
        elif name == "I":
            row.island(2.0, 1.0, *interleave("I", UNIT, "source"))
        else:
            row.island(10.0, 6.0, *interleave(name * 6, UNIT, "source"))
    row.dummy(10.0, 6.0, "VSS")

# rs beside the multipliers
rs_end, vss_end = resistor(upper.left + upper_width + 2.2, lower.y)
lower.pins.append((*rs_end, lower.below, "rs"))
upper.pins.append((*vss_end, upper.below, "VSS"))
array = region([lower, upper], "VSS", "p", outer)

# input pair, common centroid
PAIR = {"A": ("dfb", "FB", "tail"), "B": ("GATE", "REF", "tail")}
second, first = rows_from(RING_LEFT, array[3] + 3.0, [
    (12.0, ["REF", "FB", "VSS"], ["tail", "GATE", "dfb", "VSS"], False),
    (12.0, ["FB", "REF", "VSS"], ["tail", "dfb", "GATE", "VSS"], False),
])
for row, order in ((first, "ABBAABBA"), (second, "BAABBAAB")):
    diffusions, gates = interleave(order, PAIR, "drain")
    row.dummy(12.0, 2.0, "VSS")
    row.island(12.0, 2.0, diffusions, gates)
    row.dummy(12.0, 2.0, "VSS")
pair = region([second, first], "VSS", "p", outer)

# the mirrors reach the pair through bridges under both regions
inner = channel(pair[2] + 1.5, ["dfb", "GATE", "VSS", "pb", "NB", "sense"])
for index, net in enumerate(["dfb", "GATE"]):
    track(net, array[3] + 1.0 + index * TRACK_PITCH, outer[net] - 0.3, inner[net] + 0.3)

# pmos mirrors and pull-up
MIRROR = {"A": ("dfb", "dfb", "VDD"), "B": ("GATE", "dfb", "VDD")}
BIAS = {"A": ("pb", "pb", "VDD"), "B": ("NB", "pb", "VDD")}
(pmos,) = rows_from(max(inner.values()) + 2.5, array[3] + 3.0, [
    (10.0, ["dfb", "pb", "VSS", "VDD"], ["VDD", "dfb", "GATE", "pb", "NB", "sense"], True),
])
pmos.dummy(10.0, 4.0, "VDD")
pmos.island(10.0, 4.0, *interleave("ABBAABBA", MIRROR, "drain"))
pmos.dummy(10.0, 4.0, "VDD")
pmos.skip(2.0)
pmos.dummy(10.0, 6.0, "VDD")
pmos.island(10.0, 6.0, *interleave("ABBA", BIAS, "drain"))
pmos.dummy(10.0, 6.0, "VDD")
pmos.skip(2.0)
pmos.island(0.5, 40.0, ["VDD", "sense"], ["VSS"])
well = region([pmos], "VDD", "n", inner)
rect(NWELL, well[0] - 1.0, well[1] - 1.0, well[2] + 1.0, well[3] + 1.0)

# channel columns, tied to every track of their net that they cross
for columns in (outer, inner):
    for net, x in columns.items():
        ys = [y for name, y, left, right in tracks if name == net and left < x < right]
        rect(METAL3, x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
        for y in ys:
            square(VIA2, x, y, VIA)

# port and probe labels
for net in ["VDD", "VSS", "REF", "FB", "GATE", "tail", "rs", "NB"]:
    y, left = next((y, left) for name, y, left, right in tracks if name == net)
    core.add(gdstk.Label(net, (left + 0.1, y), layer=METAL2[0], texttype=TEXT))

library = gdstk.Library("quietrail", unit=1e-6, precision=1e-9)
library.add(core)
library.write_gds(sys.argv[1])
