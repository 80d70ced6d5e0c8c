#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_FOLDER = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
POLARITY = {"nmos": 1.0, "pmos": -1.0}
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ss_hot": ("mos_ss", 105.0),
    "ff_cold": ("mos_ff", -40.0),
    "ff_hot": ("mos_ff", 105.0),
}

WIDTH_UM = 10.0
LENGTHS_UM = (0.45, 1.0, 2.0, 4.0, 8.0)
VDS = 0.6
VGS_STOP = 1.5
VGS_STEP = 0.005
SWEEP_POINTS = round(VGS_STOP / VGS_STEP) + 1

PROBES = ("ids", "gm", "gds", "cgg")
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft_hz")
QUANTITIES = COLUMNS[1:]
LOG_QUANTITIES = ("id_per_w", "gm_gds", "cgg_per_w", "ft_hz")

SPICEINIT = """set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
"""


class TableError(Exception):
    pass


@dataclass
class Point:
    l_um: float
    vgs: float
    id_per_w: float
    gm_id: float
    gm_gds: float
    cgg_per_w: float
    ft_hz: float


@dataclass
class Table:
    device: str
    corner: str
    path: Path
    curves: dict
    branches: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.branches = {length: branch(curve) for length, curve in self.curves.items()}

    @property
    def lengths(self):
        return sorted(self.curves)


def table_path(device, corner, folder=TABLE_FOLDER):
    return Path(folder) / f"{device}_{corner}.csv"


# sweep deck

def instance(index):
    return f"xm{index}"


def probe(device, index, name):
    return f"@n.{instance(index)}.n{DEVICES[device]}[{name}]"


def deck(device, corner, data_file):
    library, temp = CORNERS[corner]
    sign = POLARITY[device]
    lines = [
        f"* gm/ID sweep of {DEVICES[device]} at {corner}",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib {library}",
        f".temp {temp:g}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS:g}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"{instance(index)} d g 0 0 {DEVICES[device]} "
                     f"w={WIDTH_UM:g}u l={length:g}u ng=1")

    vectors = " ".join(probe(device, index, name)
                       for index in range(len(LENGTHS_UM)) for name in PROBES)
    lines += [
        ".control",
        f"save {vectors}",
        f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Returns the gate sweep and one array of PROBES columns per length."""
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: unreadable sweep data ({error})") from None

    expected = 1 + len(LENGTHS_UM) * len(PROBES)
    if len(header) != expected or data.shape[1] != expected:
        raise TableError(f"{path}: {data.shape[1]} columns, expected {expected}")
    if data.shape[0] != SWEEP_POINTS:
        raise TableError(f"{path}: {data.shape[0]} sweep points, expected {SWEEP_POINTS}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: the sweep has non-finite values")

    sweep = data[:, 0]
    per_length = [data[:, 1 + index * len(PROBES):1 + (index + 1) * len(PROBES)]
                  for index in range(len(LENGTHS_UM))]
    return sweep, per_length


# table rows

def curve_from_sweep(device, gate, ids, gm, gds, cgg, width_um=WIDTH_UM):
    """Reduces one device's operating-point sweep to table quantities per micron."""
    vgs = POLARITY[device] * np.asarray(gate, dtype=float)

    # psp reports pmos ids and gm as positive numbers; magnitudes are taken so
    # that the table does not rest on that convention
    current = np.abs(np.asarray(ids, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))

    if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError(f"{device}: zero current, gds or cgg in the sweep")

    return {
        "vgs": vgs,
        "id_per_w": current / width_um,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "cgg_per_w": cgg / width_um,
        "ft_hz": gm / (2 * math.pi * cgg),
    }


def check_gm(curve, tolerance=0.05):
    """Compares the reported gm with the slope of the current, where it conducts."""
    vgs = curve["vgs"]
    current = curve["id_per_w"]
    slope = np.gradient(np.log(current), vgs)
    conducting = current > 1e-3 * current.max()
    error = np.abs(slope[conducting][1:-1] / curve["gm_id"][conducting][1:-1] - 1)
    if error.size == 0 or np.median(error) > tolerance:
        raise TableError("gm/ID from the operating point disagrees with d ln(id)/d vgs")


def write_table(path, curves):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length in sorted(curves):
            curve = curves[length]
            for row in zip(*(curve[name] for name in QUANTITIES)):
                writer.writerow([f"{length:g}"] + [f"{value:.7e}" for value in row])


# ngspice runs

def build(device, corner, folder=TABLE_FOLDER):
    run_folder = Path(folder) / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    (run_folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    name = f"{device}_{corner}"
    deck_file = run_folder / f"{name}.sp"
    data_file = run_folder / f"{name}.txt"
    log_file = run_folder / f"{name}.log"
    deck_file.write_text(deck(device, corner, data_file.name))
    data_file.unlink(missing_ok=True)

    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=run_folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=300)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {deck_file} (exit {result.returncode}), see {log_file}")
    if not data_file.exists():
        raise TableError(f"ngspice wrote no data for {deck_file}, see {log_file}")

    sweep, per_length = read_sweep(data_file)
    curves = {}
    for length, columns in zip(LENGTHS_UM, per_length):
        curve = curve_from_sweep(device, sweep, *columns.T)
        check_gm(curve)
        curves[length] = curve

    path = table_path(device, corner, folder)
    write_table(path, curves)
    return path


# loading

def load_table(device, corner, folder=TABLE_FOLDER):
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise TableError(f"no gm/ID table for {device} at {corner}: {path} is missing "
                         "(run design/gmid.py)")

    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        rows = [row for row in reader if row]
    if header is None or not rows:
        raise TableError(f"gm/ID table {path} is empty")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"gm/ID table {path} lacks columns {', '.join(missing)}")

    try:
        data = np.array([[float(row[header.index(name)]) for name in COLUMNS]
                         for row in rows])
    except (ValueError, IndexError) as error:
        raise TableError(f"gm/ID table {path} has a garbled row: {error}") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"gm/ID table {path} has non-finite values")

    curves = {}
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        block = block[np.argsort(block[:, 1])]
        if len(block) < 3:
            raise TableError(f"gm/ID table {path} has fewer than 3 points at L = {length:g} um")
        curves[float(length)] = {name: block[:, 1 + index]
                                 for index, name in enumerate(QUANTITIES)}
    return Table(device, corner, path, curves)


# lookups

def branch(curve):
    """The part of a curve where gm/ID falls steadily as vgs rises."""
    gm_id = curve["gm_id"]
    start = int(np.argmax(gm_id))
    keep = [start]
    for index in range(start + 1, len(gm_id)):
        if gm_id[index] < gm_id[keep[-1]]:
            keep.append(index)
    return {name: values[keep] for name, values in curve.items()}


def along(part, axis, position):
    """Interpolates every quantity at one position on a rising axis of the branch.

    Quantities that span decades go on a log scale, so a lookup by gm/ID and a
    lookup by current density land on the same point.
    """
    values = {}
    for name in QUANTITIES:
        if name in LOG_QUANTITIES:
            values[name] = math.exp(float(np.interp(position, axis, np.log(part[name]))))
        else:
            values[name] = float(np.interp(position, axis, part[name]))
    return values


def at_gm_id(part, gm_id, where):
    highest, lowest = part["gm_id"][0], part["gm_id"][-1]
    if not lowest <= gm_id <= highest:
        raise ValueError(f"gm/ID {gm_id:g} /V is outside {lowest:.3g}..{highest:.3g} /V ({where})")

    # gm/ID falls along the branch and np.interp wants a rising axis
    values = along(part, -part["gm_id"], -gm_id)
    values["gm_id"] = gm_id
    return values


def at_density(part, id_per_w, where):
    lowest, highest = part["id_per_w"][0], part["id_per_w"][-1]
    if not lowest <= id_per_w <= highest:
        raise ValueError(f"{id_per_w:.3g} A/um is outside {lowest:.3g}..{highest:.3g} A/um ({where})")

    values = along(part, np.log(part["id_per_w"]), math.log(id_per_w))
    values["id_per_w"] = id_per_w
    return values


def neighbours(table, l_um):
    """The tabulated length at l_um, or the two around it."""
    lengths = table.lengths
    for length in lengths:
        if math.isclose(length, l_um, rel_tol=1e-9):
            return [length]
    if not lengths or not lengths[0] < l_um < lengths[-1]:
        span = f"{lengths[0]:g}..{lengths[-1]:g} um" if lengths else "no lengths"
        raise ValueError(f"L = {l_um:g} um is outside the table's {span} ({table.device} {table.corner})")
    upper = next(index for index, length in enumerate(lengths) if length > l_um)
    return [lengths[upper - 1], lengths[upper]]


def label(table, length):
    return f"{table.device} {table.corner} L = {length:g} um"


def lookup(table, l_um, gm_id):
    """Current density, vgs, intrinsic gain and ft at a given L and gm/ID.

    Between tabulated lengths the values are interpolated in ln(L) at equal gm/ID.
    """
    around = neighbours(table, l_um)
    found = [at_gm_id(table.branches[length], gm_id, label(table, length)) for length in around]
    if len(around) == 1:
        return Point(l_um=l_um, **found[0])

    short, long = around
    fraction = math.log(l_um / short) / math.log(long / short)
    values = {}
    for name in QUANTITIES:
        below, above = found[0][name], found[1][name]
        if name in LOG_QUANTITIES:
            values[name] = math.exp((1 - fraction) * math.log(below) + fraction * math.log(above))
        else:
            values[name] = (1 - fraction) * below + fraction * above
    return Point(l_um=l_um, **values)


def lookup_density(table, l_um, id_per_w):
    """gm/ID and the rest for a device of known size and current."""
    around = neighbours(table, l_um)
    if len(around) == 1:
        return Point(l_um=l_um, **at_density(table.branches[around[0]], id_per_w, label(table, around[0])))

    # between lengths, solve lookup() for the gm/ID of this density, so that
    # both lookups give the same point
    highest = min(table.branches[length]["gm_id"][0] for length in around)
    lowest = max(table.branches[length]["gm_id"][-1] for length in around)
    sparse, dense = lookup(table, l_um, highest).id_per_w, lookup(table, l_um, lowest).id_per_w
    if not sparse <= id_per_w <= dense:
        raise ValueError(f"{id_per_w:.3g} A/um is outside {sparse:.3g}..{dense:.3g} A/um "
                         f"({table.device} {table.corner} L = {l_um:g} um)")
    for _ in range(60):
        middle = (highest + lowest) / 2
        if lookup(table, l_um, middle).id_per_w > id_per_w:
            lowest = middle
        else:
            highest = middle
    return lookup(table, l_um, (highest + lowest) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build gm/ID tables from ngspice sweeps")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to build (repeatable, default all)")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append",
                        help="device to build (repeatable, default both)")
    parser.add_argument("--folder", type=Path, default=TABLE_FOLDER)
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("gmid: ngspice is not on PATH", file=sys.stderr)
        return 1

    corners = args.corner or list(CORNERS)
    devices = args.device or list(DEVICES)
    for corner in corners:
        for device in devices:
            try:
                path = build(device, corner, args.folder)
                table = load_table(device, corner, args.folder)
            except (TableError, OSError, subprocess.SubprocessError) as error:
                print(f"gmid: {device} {corner}: {error}", file=sys.stderr)
                return 1
            rows = sum(len(curve["vgs"]) for curve in table.curves.values())
            peak = max(float(curve["gm_id"].max()) for curve in table.curves.values())
            print(f"{device:5s} {corner:8s} {rows:5d} rows, peak gm/ID {peak:5.1f} /V -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
