import importlib.util

import gdstk
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout" / "plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

BUILT = ROOT / "build" / "layout" / "qr_core.gds"

# matched devices and the fingers each has
MATCHED = {("xm1 (FB)", "xm2 (REF)"): 8, ("xm3 mirror diode", "xm4 mirror output"): 4,
           ("bias xm3 diode", "bias xm4 output"): 2}
MIRROR = {("xm3 mirror diode", "xm4 mirror output"): 4}

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def unequal(path, matched=MATCHED):
    """Matched pairs whose fingers differ in number or in their places on the diffusion."""
    table = plot.places(plot.fingers(path))
    failing = []
    for (first, second), count in matched.items():
        one, other = table.get(first, []), table.get(second, [])
        if not (len(one) == len(other) == count and one == other):
            failing.append((first, one, second, other))
    return failing


def rect(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def via(layer, x, y):
    return rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mirror_rows(path, orders):
    """PMOS rows of 10/4 fingers, drain first, each net on its own Metal2 bar and the bars joined on Metal3."""
    devices = {"A": ("dfb", "VDD"), "B": ("GATE", "VDD")}
    shapes, bars = [], {}
    for number, order in enumerate(orders):
        y = number * 20.0
        diffusions = [devices[order[max(index - 1, 0)]][index % 2] for index in range(len(order) + 1)]
        right = 0.3 + len(order) * 4.4
        shapes.append(rect(ACTIV, 0, y, right, y + 10))
        below = {net: y - 1 - index for index, net in enumerate(["dfb", "VDD", "GATE"])}
        for index, net in enumerate(diffusions):
            x = 0.15 + index * 4.4
            shapes += [rect(CONT, x - 0.08, y + 1, x + 0.08, y + 1.16),
                       rect(METAL1, x - 0.15, below[net] - 0.2, x + 0.15, y + 1.2), via(VIA1, x, below[net])]
        for index in range(len(order)):
            x = 0.35 + index * 4.4 + 2.0
            shapes += [rect(POLY, x - 2.0, y - 0.18, x + 2.0, y + 10.65),
                       rect(CONT, x - 0.08, y + 10.4, x + 0.08, y + 10.56),
                       rect(METAL1, x - 0.15, y + 10.35, x + 0.15, y + 12.2), via(VIA1, x, y + 12)]
        for net, level in [*below.items(), ("dfb", y + 12)]:
            shapes.append(rect(METAL2, -4, level - 0.2, right, level + 0.2))
            bars.setdefault(net, []).append(level)
    for index, (net, levels) in enumerate(sorted(bars.items())):
        x = -3.5 + index
        shapes.append(rect(METAL3, x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2))
        shapes += [via(VIA2, x, level) for level in levels]
    shapes.append(rect(NWELL, -5, -6, 40, 20 * len(orders)))
    library = gdstk.Library()
    library.new_cell("qr_core").add(*shapes)
    library.write_gds(path)
    return path


def test_built_core_shares_ends_and_inner_fingers_equally():
    assert unequal(BUILT) == []


def test_single_mirror_row_with_both_ends_on_the_diode_fails(tmp_path):
    path = mirror_rows(tmp_path / "one_row.gds", ["ABBAABBA"])
    (failing,) = unequal(path, MIRROR)
    assert failing == ("xm3 mirror diode", [0, 0, 3, 3], "xm4 mirror output", [1, 1, 2, 2])


def test_crossed_mirror_rows_pass(tmp_path):
    path = mirror_rows(tmp_path / "two_rows.gds", ["ABBA", "BAAB"])
    assert unequal(path, MIRROR) == []


def test_missing_fingers_fail(tmp_path):
    path = mirror_rows(tmp_path / "short.gds", ["ABBA"])
    assert len(unequal(path, MIRROR)) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(plot.LayoutError):
        unequal(tmp_path / "absent.gds")


def test_wrong_top_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("other").add(rect(ACTIV, 0, 0, 1, 1))
    library.write_gds(tmp_path / "other.gds")
    with pytest.raises(plot.LayoutError):
        unequal(tmp_path / "other.gds")
