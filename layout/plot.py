import sys
from pathlib import Path

import gdstk
import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rules  # noqa: E402

ACTIV, POLY, CONT, NWELL, EXTBLOCK = (1, 0), (5, 0), (6, 0), (31, 0), (111, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
RESISTOR_BODY = (128, 0)
TEXT = 25

LAYERS = [
    ((31, 0), "NWell", "#e8f5e9", 1.0),
    ((1, 0), "Activ", "#c8e6c9", 0.9),
    ((128, 0), "rppd body", "#8d6e63", 0.9),
    ((10, 0), "Metal2", "#b39ddb", 0.35),
    ((30, 0), "Metal3", "#ffcc80", 0.5),
]

# matched halves in one colour family, the rest muted
DEVICES = {
    "xm1 (FB)": "#1565c0", "xm2 (REF)": "#ef6c00",
    "xm3 mirror diode": "#6a1b9a", "xm4 mirror output": "#2e7d32",
    "bias xm3 diode": "#ad1457", "bias xm4 output": "#00838f",
    "multiplier": "#9e9d24", "tail": "#d84315", "diode": "#4527a0", "sense": "#5d4037",
    "other": "#757575", "dummy": "#cfcfcf",
}
MATCHED = [("xm1 (FB)", "xm2 (REF)"), ("xm3 mirror diode", "xm4 mirror output"),
           ("bias xm3 diode", "bias xm4 output")]


class LayoutError(Exception):
    pass


def fingers(path, top_name="qr_core"):
    """Every gate finger with its nets, its island and its place counted from the island's nearer end."""
    try:
        layout, top = rules.load(path, top_name)
    except rules.CheckError as error:
        raise LayoutError(str(error)) from None

    # connectivity from diffusion and poly up to Metal3, named by the Metal2 labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in
              [("activ", ACTIV), ("poly", POLY), ("cont", CONT), ("extblock", EXTBLOCK), ("metal1", METAL1),
               ("via1", VIA1), ("metal2", METAL2), ("via2", VIA2), ("metal3", METAL3)]}
    # the resistor's own poly would join its two terminals
    gate_poly = layers["poly"] - layers["extblock"]
    diffusion = layers["activ"] - gate_poly
    l2n.register(gate_poly, "gate_poly")
    l2n.register(diffusion, "diffusion")
    labels = l2n.make_text_layer(layout.layer(METAL2[0], TEXT), "labels")
    chain = [diffusion, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"], layers["via2"],
             layers["metal3"]]
    for layer in chain + [gate_poly]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(gate_poly, layers["cont"])
    l2n.connect(layers["metal2"], labels)
    l2n.extract_netlist()

    def net(layer, x, y):
        found = l2n.probe_net(layer, db.DPoint(x, y))
        if found is None:
            return None
        return found.name or f"net{found.cluster_id}"

    dbu = layout.dbu
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY))) - db.Region(
        top.begin_shapes_rec(layout.layer(*EXTBLOCK)))
    gates = (activ & poly).merged()

    found = []
    for index, island in enumerate(activ.each()):
        inside = sorted((gate.bbox() for gate in gates.each() if island.inside(gate.bbox().center())),
                        key=lambda box: box.left)
        for place, box in enumerate(inside):
            x0, y0, x1, y1 = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
            middle = (y0 + y1) / 2
            found.append({
                "box": (x0, y0, x1, y1), "length": round(x1 - x0, 3), "width": round(y1 - y0, 3),
                "pmos": not (nwell & db.Region(box)).is_empty(),
                "gate": net(gate_poly, (x0 + x1) / 2, middle),
                "left": net(diffusion, x0 - 0.05, middle), "right": net(diffusion, x1 + 0.05, middle),
                "island": index, "place": min(place, len(inside) - 1 - place),
            })
    return found


def device(finger):
    gate, sides = finger["gate"], {finger["left"], finger["right"]}
    if sides == {gate}:
        return "dummy"
    if not finger["pmos"] and finger["length"] == 2.0:
        return {"FB": "xm1 (FB)", "REF": "xm2 (REF)"}.get(gate, "other")
    if finger["pmos"] and finger["length"] in (4.0, 6.0):
        prefix = {4.0: ("xm3 mirror diode", "xm4 mirror output"), 6.0: ("bias xm3 diode", "bias xm4 output")}
        return prefix[finger["length"]][0 if gate in sides else 1]
    if not finger["pmos"] and finger["length"] == 6.0:
        if "rs" in sides:
            return "multiplier"
        if "tail" in sides:
            return "tail"
        return "diode" if gate in sides else "sense"
    return "other"


def places(found):
    """Places of every device's fingers, nearest the island's end first."""
    table = {}
    for finger in found:
        table.setdefault(device(finger), []).append(finger["place"])
    return {name: sorted(values) for name, values in table.items()}


def draw(axes, cell, found, window=None):
    for layer, name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for finger in found:
        x0, y0, x1, y1 = finger["box"]
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=DEVICES[device(finger)], edgecolor="none"))
    if window:
        (x0, y0), (x1, y1) = window
        axes.set_xlim(x0, x1)
        axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)


def bounds(found, names, margin=1.5):
    boxes = [finger["box"] for finger in found if device(finger) in names]
    return ((min(box[0] for box in boxes) - margin, min(box[1] for box in boxes) - margin),
            (max(box[2] for box in boxes) + margin, max(box[3] for box in boxes) + margin))


def main():
    source, target = sys.argv[1:3]
    cell = gdstk.read_gds(source).top_level()[0]
    found = fingers(source, cell.name)
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure = plt.figure(figsize=(11, 9.6), dpi=100)
    grid = figure.add_gridspec(2, 2, height_ratios=[(y1 - y0) / (x1 - x0) * 1.6, 1.0])
    axes = figure.add_subplot(grid[0, :])
    draw(axes, cell, found, ((x0 - 1, y0 - 1), (x1 + 1, y1 + 1)))
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8, labelpad=34)
    axes.set_title(f"qr_core, {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):,.0f} um2", fontsize=10)

    # regions named at their centres
    regions = [("input pair", ["xm1 (FB)", "xm2 (REF)"]),
               ("PMOS mirrors, enable and pull-up (n-well)", ["xm3 mirror diode", "bias xm4 output", "other"]),
               ("NMOS unit array", ["multiplier", "tail", "diode"])]
    for name, names in regions:
        if name.startswith("PMOS"):
            boxes = [finger["box"] for finger in found if finger["pmos"]]
            (left, bottom), (right, top) = ((min(b[0] for b in boxes), min(b[1] for b in boxes)),
                                            (max(b[2] for b in boxes), max(b[3] for b in boxes)))
        else:
            (left, bottom), (right, top) = bounds(found, names, 0)
        axes.text((left + right) / 2, top + 1.0, name, ha="center", va="bottom", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
    body = [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == RESISTOR_BODY]
    if body:
        axes.text(max(box[1][0] for box in body) + 0.5, max(box[1][1] for box in body), "Rs", fontsize=7,
                  va="top")

    # port and probe labels along the left edge, spread so that none overprints another
    labels = sorted((label.origin[1], label.text) for label in cell.labels if label.texttype == TEXT)
    spacing = (y1 - y0) / max(len(labels), 1)
    for index, (y, text) in enumerate(labels):
        axes.annotate(text, (x0, y), xytext=(x0 - 16, y0 + (index + 0.5) * spacing), fontsize=6, ha="right",
                      va="center", arrowprops={"arrowstyle": "-", "color": "grey", "lw": 0.4},
                      annotation_clip=False)

    # insets of the matched rows
    pair = figure.add_subplot(grid[1, 0])
    draw(pair, cell, found, bounds(found, ["xm1 (FB)", "xm2 (REF)"], 4.0))
    pair.set_title("input pair, ABBA over BAAB", fontsize=9)
    mirrors = figure.add_subplot(grid[1, 1])
    draw(mirrors, cell, found, bounds(found, ["xm3 mirror diode", "xm4 mirror output", "bias xm3 diode",
                                              "bias xm4 output"], 6.0))
    mirrors.set_title("PMOS mirrors, ABBA over BAAB and AB over BA", fontsize=9)

    handles = [Rectangle((0, 0), 1, 1, facecolor=colour) for colour in DEVICES.values()]
    figure.legend(handles, list(DEVICES), loc="lower center", ncol=6, fontsize=7, frameon=False)
    figure.text(0.01, 0.005, f"generated by layout/plot.py from {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0.02, 0.05, 1, 1))
    figure.savefig(target, metadata={"Software": "layout/plot.py", "Description": f"generated from {source}"})
    print(f"layout/plot.py generated {target} from {source}")


if __name__ == "__main__":
    main()
