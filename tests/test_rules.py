import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def rect(layer, x1, y1, x2, y2):
    return gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1])


def nplus(x1, y1, x2, y2):
    return [rect(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [rect(ACTIV, x1, y1, x2, y2), rect(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


# a tied N+ area (worst 2 um) and a narrow Metal1 line, far left of every case
BASE = nplus(-10, -10, -9, -9) + tie(-8, -10, -7, -9) + [rect(METAL1, -10, -5, -5, -4.84)]


def run(*args):
    result = subprocess.run([sys.executable, str(RULES), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


def check(tmp_path, shapes, base=True, top="qr_core"):
    library = gdstk.Library()
    cell = library.new_cell(top)
    cell.add(*(BASE if base else []), *shapes)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    return run(path)


# LU.b

def test_nplus_15_um_from_tie_passes(tmp_path):
    code, figures = check(tmp_path, nplus(100, 0, 102, 2) + tie(115, 0, 116, 2))
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.02)
    assert figures["lub_violations"] == 0


def test_nplus_25_um_from_tie_fails(tmp_path):
    code, figures = check(tmp_path, nplus(100, 0, 102, 2) + tie(125, 0, 126, 2))
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.02)
    assert figures["lub_violations"] == 1


def test_tie_distance_is_euclidean(tmp_path):
    code, figures = check(tmp_path, nplus(100, 0, 101, 1) + tie(115, 15, 116, 16))
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(15 * 2 ** 0.5, abs=0.02)


def test_far_end_of_long_nplus_fails(tmp_path):
    code, figures = check(tmp_path, tie(95, 0, 96, 2) + nplus(101, 0, 121, 2))
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.02)


def test_tie_in_placed_cell_counts(tmp_path):
    library = gdstk.Library()
    tap = library.new_cell("tap")
    tap.add(*tie(0, 0, 1, 2))
    top = library.new_cell("qr_core")
    top.add(*BASE, *nplus(100, 0, 102, 2), gdstk.Reference(tap, (115, 0)))
    path = tmp_path / "case.gds"
    library.write_gds(path)
    code, figures = run(path)
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.02)


def test_nplus_without_any_tie_fails(tmp_path):
    code, figures = check(tmp_path, nplus(0, 0, 1, 1) + [rect(METAL1, 0, 5, 5, 5.16)], base=False)
    assert code == 1
    assert figures["lub_worst_um"] == float("inf")


def test_nplus_in_nwell_is_not_checked(tmp_path):
    shapes = nplus(100, 0, 102, 2) + [rect(NWELL, 99, -1, 103, 3)] + tie(125, 0, 126, 2)
    code, figures = check(tmp_path, shapes)
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(2.0, abs=0.02)


def test_nplus_under_pwell_block_is_not_checked(tmp_path):
    shapes = nplus(100, 0, 102, 2) + [rect(PWELL_BLOCK, 99, -1, 103, 3)] + tie(125, 0, 126, 2)
    assert check(tmp_path, shapes)[0] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(100, 0, 102, 2) + tie(115, 0, 116, 2) + [rect(NWELL, 114, -1, 117, 3)]
    code, figures = check(tmp_path, shapes)
    assert code == 1
    assert figures["lub_violations"] == 1


# wide-metal spacing

def wide_pair(layer, width, gap, run, neighbour=0.16, length=5.0):
    return [rect(layer, 100, 0, 100 + width, length),
            rect(layer, 100 + width + gap, 0, 100 + width + gap + neighbour, run)]


@pytest.mark.parametrize("shapes, figure, space, code", [
    (wide_pair(METAL1, 0.5, 0.25, 2.0), "m1_wide", 0.25, 0),
    (wide_pair(METAL1, 0.5, 0.2, 2.0), "m1_wide", 0.2, 1),
    (wide_pair(METAL1, 0.5, 0.2, 1.2), "m1_wide", 0.2, 1),
    (wide_pair(METAL1, 0.5, 0.2, 0.8), "m1_wide", None, 0),
    (wide_pair(METAL1, 0.25, 0.2, 2.0), "m1_wide", None, 0),
    (wide_pair(METAL2, 0.5, 0.25, 2.0), "m2_wide", 0.25, 0),
    (wide_pair(METAL2, 0.5, 0.23, 2.0), "m2_wide", 0.23, 1),
    (wide_pair(METAL2, 0.35, 0.22, 2.0), "m2_wide", None, 0),
    (wide_pair(METAL1, 12.0, 0.65, 12.0, neighbour=1.0, length=30.0), "m1_wide10", 0.65, 0),
    (wide_pair(METAL1, 12.0, 0.5, 12.0, neighbour=1.0, length=30.0), "m1_wide10", 0.5, 1),
    (wide_pair(METAL1, 12.0, 0.5, 8.0, neighbour=1.0, length=30.0), "m1_wide10", None, 0),
    (wide_pair(METAL1, 9.0, 0.5, 12.0, neighbour=1.0, length=30.0), "m1_wide10", None, 0),
    (wide_pair(METAL2, 12.0, 0.5, 12.0, neighbour=1.0, length=30.0), "m2_wide10", 0.5, 1),
    (wide_pair(TOPMETAL2, 6.0, 5.5, 60.0, neighbour=2.0, length=100.0), "tm2_wide", 5.5, 0),
    (wide_pair(TOPMETAL2, 6.0, 4.0, 60.0, neighbour=2.0, length=100.0), "tm2_wide", 4.0, 1),
    (wide_pair(TOPMETAL2, 6.0, 4.0, 40.0, neighbour=2.0, length=100.0), "tm2_wide", None, 0),
    (wide_pair(TOPMETAL2, 4.0, 4.0, 60.0, neighbour=2.0, length=100.0), "tm2_wide", None, 0),
])
def test_wide_metal_space(tmp_path, shapes, figure, space, code):
    result, figures = check(tmp_path, shapes)
    assert result == code
    assert figures[figure + "_violations"] == code
    if space is None:
        assert figure + "_space_min_um" not in figures
    else:
        assert figures[figure + "_space_min_um"] == pytest.approx(space, abs=1e-3)


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    code, figures = check(tmp_path, wide_pair(METAL1, 0.5, 0.2, 2.0, neighbour=0.5))
    assert code == 1
    assert figures["m1_wide_violations"] == 1
    assert figures["m1_wide_lines"] == 2


def test_wide_line_of_10_um_also_meets_the_narrow_rule(tmp_path):
    code, figures = check(tmp_path, wide_pair(METAL1, 12.0, 0.5, 12.0, neighbour=1.0, length=30.0))
    assert figures["m1_wide_violations"] == 0
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.5, abs=1e-3)


# inputs that leave nothing to check

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds")[0] == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert run(path)[0] == 2


def test_truncated_file_fails(tmp_path):
    check(tmp_path, nplus(100, 0, 102, 2) + tie(115, 0, 116, 2))
    path = tmp_path / "case.gds"
    path.write_bytes(path.read_bytes()[:300])
    assert run(path)[0] == 2


def test_wrong_top_cell_fails(tmp_path):
    assert check(tmp_path, [], top="other")[0] == 2


def test_named_top_cell_is_used(tmp_path):
    check(tmp_path, [], top="other")
    assert run(tmp_path / "case.gds", "other")[0] == 0


def test_no_nplus_fails(tmp_path):
    assert check(tmp_path, [rect(METAL1, 0, 0, 5, 0.5)], base=False)[0] == 2


def test_no_metal_fails(tmp_path):
    assert check(tmp_path, nplus(0, 0, 1, 1) + tie(2, 0, 3, 1), base=False)[0] == 2
