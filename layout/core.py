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
TRACK, TRACK_PITCH, FIRST_TRACK = 0.38, 0.7, 1.0
RING, RING_MARGIN = 0.9, 1.5
GAP = 1.0

RING_LEFT = 10.0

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
        # a net named twice below gets a second track, a shield
        self.below, self.shields = {}, []
        for index, net in enumerate(diffusion_nets):
            level = y - FIRST_TRACK - index * TRACK_PITCH
            if net in self.below:
                self.shields.append((net, level))
            else:
                self.below[net] = level
        self.pins, self.dummies = [], []
        self.x = self.right = left

    def bottom(self):
        return min([*self.below.values(), *(level for _, level in self.shields)]) - TRACK / 2

    def top(self):
        return max(self.above.values()) + TRACK / 2

    def island(self, width, length, diffusions, gates, pins=True):
        x, y, pitch = self.x, self.y, length + 0.4
        right = x + span(len(gates), length)
        rect(ACTIV, x, y, right, y + width)

        # source and drain columns
        for index, net in enumerate(diffusions):
            center = x + 0.15 + index * pitch
            contacts(center, y + 0.07, y + width - 0.07)
            if pins:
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
            if pins:
                self.pins.append((center, y + width + 0.35, self.above, net))

        self.x = right + GAP
        self.right = right
        return x, right

    def dummy(self, width, length, rail, fingers=1):
        # every terminal under one plate, joined to the ring or to the rail track in region()
        left, right = self.island(width, length, [rail] * (fingers + 1), [rail] * fingers, pins=False)
        rect(METAL1, left, self.y, right, self.y + width + 0.61)
        self.dummies.append((left, right, width, rail))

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


def tie(x0, y0, x1, y1, kind):
    rect(ACTIV, x0, y0, x1, y1)
    rect(METAL1, x0, y0, x1, y1)
    if kind == "p":
        rect(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def ring(x0, y0, x1, y1, kind, strips):
    for side in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
        tie(*side, kind)
    middle = RING / 2
    count = int((x1 - x0 - 0.6 - CONTACT) / CONTACT_PITCH) + 1
    for y in (y0 + middle, y1 - middle):
        for k in range(count):
            square(CONT, x0 + 0.3 + CONTACT / 2 + k * CONTACT_PITCH, y, CONTACT)
    for x in (x0 + middle, x1 - middle):
        contacts(x, y0 + RING + 0.3, y1 - RING - 0.3)

    # strips across the region, so that every row lies within reach of a tie (LU.b)
    count = int((x1 - x0 - 2 * RING - 0.6 - CONTACT) / CONTACT_PITCH) + 1
    for low in strips:
        tie(x0, low, x1, low + RING, kind)
        for k in range(count):
            square(CONT, x0 + RING + 0.3 + CONTACT / 2 + k * CONTACT_PITCH, low + middle, CONTACT)


tracks = []


def track(net, y, left, right):
    rect(METAL2, left, y - TRACK / 2, right, y + TRACK / 2)
    tracks.append((net, y, left, right))


def route(rows, ring_box, rail, columns, reach):
    x0, y0, x1, y1 = ring_box
    for row in rows:
        for x, y, side, net in row.pins:
            strap(x, y, side, net)
        ends = {}
        for side in (row.below, row.above):
            for net, y in side.items():
                xs = [x for x, _, pins_side, pin_net in row.pins if pins_side is side and pin_net == net]
                if not xs:
                    continue
                left = columns[net] - 0.3 if net in columns else x0 - 0.5
                right = max(xs + [reach.get(net, 0.0)]) + 0.3
                track(net, y, left, right)
                if side is row.below:
                    ends[net] = right
                if net == rail:
                    square(VIA1, x0 + RING / 2, y, VIA)

        # shields run as far as the track they guard
        for net, y in row.shields:
            guarded = [ends[name] for name in ends if name != net and abs(row.below[name] - y) < TRACK_PITCH + 0.01]
            if guarded:
                track(net, y, (columns[net] - 0.3 if net in columns else x0 - 0.5), max(guarded))
                if net == rail:
                    square(VIA1, x0 + RING / 2, y, VIA)

    # rail to the ring on the ring's lower side
    if rail in columns:
        track(rail, y0 + RING / 2, columns[rail] - 0.3, x0 + RING / 2 + 0.3)
        square(VIA1, x0 + RING / 2, y0 + RING / 2, VIA)


def region(rows, rail, kind, columns, strips=(), reach=None):
    for row in rows:
        row.finish()
    box = (rows[0].left - RING - RING_MARGIN, min(row.bottom() for row in rows) - RING_MARGIN - RING,
           max(row.right for row in rows) + 0.15 + RING_MARGIN + RING, max(row.top() for row in rows) + RING_MARGIN + RING)
    ring(*box, kind, strips)

    # dummies at a row's end join the ring, the others the row's rail track
    for row in rows:
        for left, right, width, net in row.dummies:
            if abs(left - row.left) < 0.01:
                rect(METAL1, box[0] + RING, row.y, right, row.y + width + 0.61)
            elif right + 0.15 + RING_MARGIN + RING > box[2] - 0.01:
                rect(METAL1, left, row.y, box[2] - RING, row.y + width + 0.61)
            else:
                row.pins.append((left + 0.15, row.y + width - 0.02, row.below, net))

    route(rows, box, rail, columns, reach or {})
    return box


def rows_from(left, base, specs):
    """Stack rows upwards from base; a spec is (height, gate nets, diffusion nets, pmos) or "tie"."""
    rows, strips, floor = [], [], base + RING + RING_MARGIN
    for spec in specs:
        if spec == "tie":
            strips.append(floor)
            floor += RING + TRACK_PITCH - TRACK
            continue
        height, gate_nets, diffusion_nets, pmos = spec
        y = floor + FIRST_TRACK + (len(diffusion_nets) - 1) * TRACK_PITCH + TRACK / 2
        rows.append(Row(left + RING + RING_MARGIN, y, height, gate_nets, diffusion_nets, pmos))
        floor = rows[-1].top() + TRACK_PITCH - TRACK
    return rows, strips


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
            (x + (upper_left[0] + upper_right[0]) / 2, y + upper_left[1]), x + drawn.bounding_box()[1][0])


# metal3 channels, one column a net
outer = channel(1.0, ["VSS", "tail", "NB", "pb", "sense", "rs", "enb", "EN", "FB", "REF", "dfb", "GATE"])

# nmos unit array in four rows, a tie strip above the first and one below the fourth
# the diode unit sits in the third row with a tail unit on each side and one above and below it;
# rows two and four are shifted so that their tail units line up over the diode
UNIT = {"M": ("pb", "NB", "rs"), "T": ("tail", "NB", "VSS"), "D": ("NB", "NB", "VSS"),
        "S": ("sense", "NB", "VSS"), "I": ("pb", "sense", "VSS")}
# enable switches: inverter pull-down, NB and sense clamps
ENABLE = [(0.5, ["VSS", "enb"], ["EN"]), (1.0, ["VSS", "NB"], ["enb"]), (0.5, ["VSS", "sense"], ["enb"])]
(first, second, third, fourth), strips = rows_from(RING_LEFT, 0.0, [
    (10.0, ["NB"], ["rs", "pb"], False),
    "tie",
    (10.0, ["NB"], ["rs", "pb", "VSS", "tail", "VSS"], False),
    (10.0, ["NB", "sense", "enb", "EN"], ["NB", "VSS", "tail", "VSS", "sense", "pb", "enb"], False),
    "tie",
    (10.0, ["NB"], ["rs", "pb", "VSS", "tail", "VSS"], False),
])
offset = span(2, 6.0) + span(1, 1.0) + 2 * GAP
for row, names, shift in ((first, "MMMM", 0.0), (second, "MTM", offset), (third, "SITDT", 0.0), (fourth, "MTM", offset)):
    row.dummy(10.0, 6.0, "VSS")
    row.skip(shift)
    for name in names:
        if name == "S":
            row.island(10.0, 6.0, *interleave("SS", UNIT, "source"))
        elif name == "I":
            row.island(2.0, 1.0, *interleave("I", UNIT, "source"))
        else:
            row.island(10.0, 6.0, *interleave(name * 6, UNIT, "source"))
    if row is third:
        for width, diffusions, gates in ENABLE:
            row.island(width, 0.45, diffusions, gates)
    row.dummy(10.0, 6.0, "VSS")

# rs beside the multiplier units of the second row, clear of the third row's straps
rs_end, vss_end, rs_right = resistor(third.right + 2.0, second.y)
second.pins.append((*rs_end, second.below, "rs"))
third.pins.append((*vss_end, third.below, "VSS"))
second.right = max(second.right, rs_right)

# input pair, common centroid; its width places the mirrors' channel
PAIR = {"A": ("dfb", "FB", "tail"), "B": ("GATE", "REF", "tail")}
pair_width = 2 * span(1, 2.0) + span(8, 2.0) + 2 * GAP
inner = channel(RING_LEFT + 2 * (RING + RING_MARGIN) + pair_width + 0.15 + 1.5,
                ["dfb", "GATE", "pb", "NB", "sense", "enb", "EN"])
array = region([first, second, third, fourth], "VSS", "p", outer, strips,
               {net: x for net, x in inner.items() if net not in ("dfb", "GATE")})

# the mirrors reach the pair through bridges under both regions
for index, net in enumerate(["dfb", "GATE"]):
    track(net, array[3] + 0.8 + index * TRACK_PITCH, outer[net] - 0.3, inner[net] + 0.3)
base = array[3] + 2.4

(lower_pair, upper_pair), _ = rows_from(RING_LEFT, base, [
    (12.0, ["REF", "FB"], ["tail", "GATE", "dfb"], False),
    (12.0, ["FB", "REF"], ["tail", "dfb", "GATE"], False),
])
for row, order in ((upper_pair, "ABBAABBA"), (lower_pair, "BAABBAAB")):
    diffusions, gates = interleave(order, PAIR, "drain")
    row.dummy(12.0, 2.0, "VSS")
    row.island(12.0, 2.0, diffusions, gates)
    row.dummy(12.0, 2.0, "VSS")
region([lower_pair, upper_pair], "VSS", "p", outer)

# pmos mirrors in two rows crossed as the pair's, enable switches between the mirrors, pull-up at the end
MIRROR = {"A": ("dfb", "dfb", "VDD"), "B": ("GATE", "dfb", "VDD")}
BIAS = {"A": ("pb", "pb", "VDD"), "B": ("NB", "pb", "VDD")}
# VDD runs between the dfb and GATE tracks, and the GATE clamp sits beside the mirror, to keep GATE's wiring short
SWITCHES = [(2.0, ["GATE", "VDD"]), (1.0, ["pb", "VDD"]), (1.0, ["enb", "VDD"])]
(lower_pmos, upper_pmos), _ = rows_from(max(inner.values()) + 2.5, base, [
    (10.0, ["dfb", "pb", "EN"], ["dfb", "VDD", "GATE", "pb", "NB", "enb"], True),
    (10.0, ["dfb", "pb", "enb"], ["GATE", "VDD", "dfb", "pb", "NB", "sense"], True),
])
for row, mirror, bias in ((lower_pmos, "ABBA", "AB"), (upper_pmos, "BAAB", "BA")):
    row.dummy(10.0, 4.0, "VDD")
    row.island(10.0, 4.0, *interleave(mirror, MIRROR, "drain"))
    row.dummy(10.0, 4.0, "VDD")
    row.skip(1.0)
    for width, diffusions in SWITCHES:
        if row is lower_pmos:
            row.island(width, 0.45, diffusions, ["EN"])
        else:
            row.skip(span(1, 0.45) + GAP)
    row.dummy(10.0, 6.0, "VDD")
    row.island(10.0, 6.0, *interleave(bias, BIAS, "drain"))
    row.dummy(10.0, 6.0, "VDD")
    row.skip(1.0)
upper_pmos.island(0.5, 40.0, ["VDD", "sense"], ["enb"])
well = region([lower_pmos, upper_pmos], "VDD", "n", inner)
rect(NWELL, well[0] - 1.0, well[1] - 1.0, well[2] + 1.0, well[3] + 1.0)

# channel columns, tied to every track of their net that they cross
for columns in (outer, inner):
    for net, x in columns.items():
        ys = [y for name, y, left, right in tracks if name == net and left < x < right]
        rect(METAL3, x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
        for y in ys:
            square(VIA2, x, y, VIA)

# port and probe labels
for net in ["VDD", "VSS", "EN", "REF", "FB", "GATE", "tail", "rs", "NB"]:
    y, left = next((y, left) for name, y, left, right in tracks if name == net)
    core.add(gdstk.Label(net, (left + 0.1, y), layer=METAL2[0], texttype=TEXT))

library = gdstk.Library("quietrail", unit=1e-6, precision=1e-9)
library.add(core)
library.write_gds(sys.argv[1])
