#!/usr/bin/env python3
"""Generates the datasheet's curves in doc/ (psrr.png, noise.png, loop.png, loadstep.png,
startup.png, trim.png, vtap.png, lastep.png and wake.png) from the benches' wrdata files. The loop, load-step and start-up curves
are drawn at tt and at the corner where their rows come nearest the limit in the same run."""
import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import values as values_file  # noqa: E402

CONFIG = "signoff/quietrail.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORE_GDS = ROOT / "build" / "layout" / "qr_core.gds"

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:green", "ss_hot": "tab:blue", "ff_cold": "tab:purple", "ff_hot": "tab:orange"}
LIMIT_COLOUR = "tab:red"

# measurement windows of benches/loadstep.sp
LIGHT = (15e-6, 20e-6)
STEP = (20e-6, 60e-6)
HEAVY = (55e-6, 60e-6)
RELEASE = (60e-6, 100e-6)

# spans that each bench's curve must cover
SPANS = {
    "psrr": (10.0, 100e6),
    "noise": (10e3, 10e6),
    "loop": (100.0, 1e9),
    "loadstep": (0.0, 100e-6),
    "startup": (0.0, 1e-3),
    "rxstep": (0.0, 1.28e-3),
    "rxmodes": (0.0, 400e-6),
}

# the trim curves show one corner of each process, since the cold and hot corners of a
# process are trimmed at the same 27 C and swept over the same temperatures
PROCESS_CORNERS = ("tt", "ss_cold", "ff_cold")
VTAP_SAMPLES = 30

# mode changes of benches/rxmodes.sp
ENLA_RISE, ENLA_FALL = 30e-6, 130e-6

# measurement windows of benches/rxstep.sp
LA_LIGHT = (1195e-6, 1200e-6)
LA_STEP = 1200e-6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER.pattern})\s*$")
SPICE_NUMBER = re.compile(rf"^({NUMBER.pattern})(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlotError(Exception):
    pass


# data files

def read_columns(path):
    """Every row of a wrdata file as floats; the rows must be complete and finite."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise PlotError(f"{path}:{number}: {len(row)} columns where the file starts with {len(rows[0])}")
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: a value that is not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no curve")
    return np.array(rows)


def read_curve(path, names, minimum=10):
    """A wrdata file of real vectors, each written as a pair of scale and value columns."""
    columns = read_columns(path)
    if columns.shape[1] != 2 * len(names):
        raise PlotError(f"{path}: {columns.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if len(columns) < minimum:
        raise PlotError(f"{path}: {len(columns)} points, fewer than {minimum}")
    scale = columns[:, 0]
    for pair in range(1, len(names)):
        if not np.array_equal(columns[:, 2 * pair], scale):
            raise PlotError(f"{path}: the scale of {names[pair]} differs from that of {names[0]}")
    if np.any(np.diff(scale) < 0):
        raise PlotError(f"{path}: the scale runs backwards")
    curve = {"scale": scale}
    for pair, name in enumerate(names):
        curve[name] = columns[:, 2 * pair + 1]
    return curve


def check_span(curve, bench, path):
    low, high = SPANS[bench]
    scale = curve["scale"]
    slack = 1e-3 * (high - low) if low == 0 else 1e-3 * low
    if scale[0] > low + slack or scale[-1] < high * (1 - 1e-6):
        raise PlotError(f"{path}: the curve spans {scale[0]:.4g} to {scale[-1]:.4g}, not {low:g} to {high:g}")


def read_figures(path):
    """The figures that a run's log echoes as "name = number"."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no run log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def spice_number(text, parameters):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in parameters:
            raise PlotError(f"the parameter {text} is not a plain .param number")
        return parameters[name]
    match = SPICE_NUMBER.match(text)
    if not match:
        raise PlotError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_pwl(deck, source):
    """Time and value points of a source's pwl() in a deck's text, with plain {param} values."""
    parameters = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                match = SPICE_NUMBER.match(value)
                if match:
                    parameters[name.lower()] = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    lines = [line for line in deck.splitlines() if line.split() and line.split()[0].lower() == source.lower()]
    if len(lines) != 1:
        raise PlotError(f"{len(lines)} lines define the source {source}, expected one")
    match = re.search(r"pwl\s*\(([^)]*)\)", lines[0], re.IGNORECASE)
    if not match:
        raise PlotError(f"the source {source} has no pwl(): {lines[0].strip()}")
    values = [spice_number(field, parameters) for field in re.split(r"[\s,]+", match.group(1).strip()) if field]
    if len(values) < 4 or len(values) % 2:
        raise PlotError(f"the pwl() of {source} has {len(values)} values, not pairs of time and value")
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) < 0):
        raise PlotError(f"the pwl() of {source} runs backwards in time")
    return times, levels


def pwl_at(points, times):
    """A pwl source's value at the given times, held flat past its last point as spice holds it."""
    return np.interp(times, points[0], points[1])


def interpolate_log(frequency, values, at):
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def falling_crossing(frequency, values, level=0.0):
    """First frequency where the curve falls through the level, interpolated in log frequency."""
    for index in range(1, len(values)):
        if values[index - 1] > level >= values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low)), index
    raise PlotError(f"the curve never falls through {level:g}")


def agree(name, curve_value, figure, tolerance, where):
    """The curve must reproduce the bench's own figure, or the file is not that run's curve."""
    if abs(curve_value - figure) > tolerance:
        raise PlotError(f"{where}: the curve gives {name} = {curve_value:.6g}, the bench printed {figure:.6g}")


# runs

def simulator():
    """The ngspice on the path, which signoff runs as "ngspice -b"."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"ngspice -v: {error}") from None
    version = re.search(r"ngspice-(\d+)", done.stdout + done.stderr)
    return f"ngspice-{version.group(1)}" if version else "ngspice"


def provenance():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise PlotError(f"git status failed: {dirty.stderr.strip()}")
    commit = head.stdout.strip() + ("+dirty" if dirty.stdout.strip() else "")
    return f"make plots at commit {commit}, {simulator()}"


def load_config(path=None):
    """Corner names, typical first, and the [[spec]] rows of the configuration and its includes."""
    path = Path(path) if path else ROOT / CONFIG
    if not path.is_file():
        raise PlotError(f"no configuration {path}")
    source = tomllib.loads(path.read_text())
    names = source.get("include", [])
    parts = []
    for name in [names] if isinstance(names, str) else names:
        included = ROOT / name
        if not included.is_file():
            raise PlotError(f"{path.name} includes {name}, which does not exist")
        parts.append(tomllib.loads(included.read_text()))
    parts.append(source)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = {row["name"]: row for part in parts for row in part.get("spec", [])}
    if "tt" not in corners:
        raise PlotError(f"{path.name} has no corner tt")
    return ["tt"] + [name for name in corners if name != "tt"], rows


def bar(rows, name, side):
    """A row's min or max, which must be there."""
    if name not in rows or side not in rows[name]:
        raise PlotError(f"the row {name} has no {side}")
    return float(rows[name][side])


def check_extracted(out, cell="qr_core"):
    """The run's own netlists must hold the cell as extracted from its layout."""
    folder = Path(out) / "netlists"
    if (folder / f"{cell}.schematic.spice").is_file():
        raise PlotError(f"{out} ran {cell} from its schematic, not its layout")
    if not (folder / f"{cell}.spice").is_file():
        raise PlotError(f"{out} holds no extracted netlist of {cell}")


def read_values(path):
    """The (row, where, value) triples of a run's spec/values.csv."""
    try:
        return values_file.read_values(path)
    except values_file.ValuesError as error:
        raise PlotError(str(error)) from None


def worst_point(values, row, low=None, high=None):
    """Where the row's value lies nearest its bar, or furthest past it: (where, value)."""
    if low is None and high is None:
        raise PlotError(f"the row {row} has no bar")
    found = [(where, value) for name, where, value in values if name == row]
    if not found:
        raise PlotError(f"the run holds no value of the row {row}")

    def margin(value):
        bars = []
        if low is not None:
            bars.append(value - low)
        if high is not None:
            bars.append(high - value)
        return min(bars)

    return min(found, key=lambda pair: margin(pair[1]))


def split_where(where):
    """'ff_hot iload=0' into the corner and the point's settings."""
    corner, *settings = where.split()
    point = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name or not value:
            raise PlotError(f"{where!r} is not a corner and name=value settings")
        point[name] = value
    return corner, point


class Run:
    def __init__(self, bench, where, folder):
        self.bench, self.where, self.folder = bench, where, Path(folder)
        self.corner, self.point = split_where(where)
        self.log = self.folder / "run.log"
        self.figures = read_figures(self.log)

    def curve(self, names):
        path = self.folder / f"{self.bench}.dat"
        curve = read_curve(path, names)
        check_span(curve, self.bench, path)
        return curve

    def deck(self):
        path = self.folder / "run.sp"
        if not path.is_file():
            raise PlotError(f"no deck {path}")
        return path.read_text()


class Sweep:
    """One signoff sim of a bench over several corners, with the run folder of each point."""

    def __init__(self, bench, out):
        self.bench, self.out = bench, Path(out)
        check_extracted(self.out)
        self.values = read_values(self.out / "spec" / "values.csv")

    def run(self, where):
        folder = self.out / "spec" / self.bench / re.sub(r"[ =]", "_", where)
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder} for {where}")
        return Run(self.bench, where, folder)

    def worst(self, row, low=None, high=None):
        return worst_point(self.values, row, low, high)


def signoff_sim(context, bench, corners, tag, at=None, samples=None):
    out = context.out / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(context.jobs),
               "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise PlotError(f"signoff sim {bench} --corner {','.join(corners)} failed (exit {done.returncode}):\n{tail}")
    return out


def simulate(context, bench, corner, at=None):
    tag = f"{bench}_{corner}" + (f"_{at.replace('=', '')}" if at else "")
    out = signoff_sim(context, bench, [corner], tag, at)
    check_extracted(out)
    folders = sorted(path.parent for path in (out / "spec" / bench).glob(f"*/{bench}.dat"))
    if len(folders) != 1:
        runs = len(list((out / "spec" / bench).glob("*/run.log")))
        raise PlotError(f"signoff sim {bench} --corner {corner} left {len(folders)} {bench}.dat files "
                        f"in {runs} runs under {out / 'spec' / bench}, expected one")
    return Run(bench, corner + (f" {at}" if at else ""), folders[0])


def sweep(context, bench):
    """The bench at every corner of the configuration, judged as signoff judges it; with --run, the
    runs that a signoff run of the whole configuration left."""
    if context.run is not None:
        return Sweep(bench, context.run)
    return Sweep(bench, signoff_sim(context, bench, context.corners, f"{bench}_corners"))


def origin_of(context):
    return context.run_origin if context.run is not None else context.origin


def run_provenance(folder):
    """The commit of the clone that holds a signoff run's folder."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError(f"{folder} is not inside a git clone: {head.stderr.strip()}")
    return f"signoff run at commit {head.stdout.strip()}, {simulator()}"


def footnote(runs, origin, extra=""):
    corners = " / ".join(dict.fromkeys(run.corner for run in runs))
    return f"extracted qr_core, {corners}{extra}, {origin}"


# figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2,
                         "axes.grid": True, "grid.color": "0.88", "grid.linewidth": 0.6})
    return plt


def finish(plt, figure, target, note, width=125):
    lines = textwrap.wrap(note, width)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * len(lines), 1, 1))
    partial = target.with_name(target.stem + ".partial.png")
    figure.savefig(partial, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    os.replace(partial, target)
    print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size / 1024:.0f} kB", flush=True)


def plot_psrr(context):
    runs, curves = [], []
    for corner in ("tt", "ss_hot", "ff_hot"):
        run = simulate(context, "psrr", corner)
        curve = run.curve(["rej"])
        where = f"psrr at {corner}"
        dc, at100k, worst, worst_mhz = need(run.figures, ["dc_db", "f100k_db", "worst_db", "worst_mhz"], where)
        lowest = int(np.argmin(curve["rej"]))
        agree("dc_db", curve["rej"][0], dc, 1e-3, where)
        agree("f100k_db", interpolate_log(curve["scale"], curve["rej"], 100e3), at100k, 1e-3, where)
        agree("worst_db", curve["rej"][lowest], worst, 1e-3, where)
        agree("worst_mhz", curve["scale"][lowest] / 1e6, worst_mhz, 1e-3 * worst_mhz, where)
        runs.append(run)
        curves.append(curve)

    model = model_psrr(context, "tt")
    dc_min, at100k_min = bar(context.rows, "psrr_dc", "min"), bar(context.rows, "psrr_100k", "min")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for run, curve in zip(runs, curves):
        axes.semilogx(curve["scale"], curve["rej"], color=COLOURS[run.corner], label=run.corner)
    axes.semilogx(model["scale"], model["rej"], color=COLOURS["tt"], linestyle="--", linewidth=0.9,
                  label="tt, Verilog-A model")
    axes.axhline(0, color="0.5", linewidth=0.7)

    # bars at the frequencies where the specification reads them
    axes.plot([10, 100], [dc_min] * 2, color=LIMIT_COLOUR, linewidth=2.5, solid_capstyle="butt")
    axes.annotate(f"spec >= {dc_min:g} dB at DC", (100, dc_min), xytext=(4, -3),
                  textcoords="offset points", color=LIMIT_COLOUR, va="top")
    axes.plot([50e3, 200e3], [at100k_min] * 2, color=LIMIT_COLOUR, linewidth=2.5, solid_capstyle="butt")
    axes.annotate(f"spec >= {at100k_min:g} dB\nat 100 kHz", (50e3, at100k_min), xytext=(-4, -3),
                  textcoords="offset points", color=LIMIT_COLOUR, ha="right", va="top")

    worst_run, worst_curve = min(zip(runs, curves), key=lambda pair: pair[1]["rej"].min())
    lowest = int(np.argmin(worst_curve["rej"]))
    frequency, rejection = worst_curve["scale"][lowest], worst_curve["rej"][lowest]
    axes.plot(frequency, rejection, "o", color=LIMIT_COLOUR, markersize=4)
    axes.annotate(f"worst {rejection:.1f} dB at {frequency / 1e6:.1f} MHz ({worst_run.corner})",
                  (frequency, rejection), xytext=(-12, -14), textcoords="offset points", ha="right", va="center",
                  arrowprops={"arrowstyle": "-", "color": "0.4", "linewidth": 0.7})

    axes.set_xlim(10, 100e6)
    axes.set_ylim(min(-10, math.floor(rejection / 10) * 10), 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection, 3 mA load")
    axes.legend(loc="upper right")
    finish(plt, figure, DOC / "psrr.png", footnote(runs, context.origin, ", 3 mA, dashed: model at tt"))


def model_psrr(context, corner):
    """The model testbench's own psrr sweep, from the card that it extracts at the corner."""
    out = signoff_sim(context, "model", [corner], f"model_{corner}")
    check_extracted(out)
    paths = sorted((out / "spec" / "model").glob("*/model_psrr.dat"))
    if len(paths) != 1:
        raise PlotError(f"signoff sim model --corner {corner} left {len(paths)} model_psrr.dat files, expected one")
    curve = read_curve(paths[0], ["rej"])
    check_span(curve, "psrr", paths[0])
    return curve


def plot_noise(context):
    runs, curves = [], []
    for corner in ("tt", "ss_hot", "ff_hot"):
        run = simulate(context, "noise", corner)
        curve = run.curve(["onoise_spectrum"])
        where = f"noise at {corner}"
        total, at100k = need(run.figures, ["vn_uvrms", "vn100k_nv"], where)
        density = curve["onoise_spectrum"] * 1e9
        agree("vn100k_nv", interpolate_log(curve["scale"], density, 100e3), at100k, 1e-3 * at100k, where)
        integrated = math.sqrt(np.trapezoid(curve["onoise_spectrum"] ** 2, curve["scale"])) * 1e6
        agree("vn_uvrms", integrated, total, 0.02 * total, where)
        runs.append(run)
        curves.append((curve["scale"], density, total))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for run, (frequency, density, total) in zip(runs, curves):
        axes.loglog(frequency, density, color=COLOURS[run.corner], label=f"{run.corner}, {total:.1f} uVrms in band")
    axes.set_xlim(10e3, 10e6)
    axes.set_yticks([10, 20, 50, 100, 200, 500])
    axes.yaxis.set_major_formatter(plt.matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(plt.matplotlib.ticker.NullFormatter())
    low = min(density.min() for _, density, _ in curves)
    high = max(density.max() for _, density, _ in curves)
    axes.set_ylim(low / 1.25, high * 1.25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.set_title("Output noise, 3 mA load, 10 kHz to 10 MHz")
    axes.legend(loc="upper right")
    finish(plt, figure, DOC / "noise.png", footnote(runs, context.origin, ", 3 mA"))


def crossover(curve):
    """Where the loop gain falls through 0 dB, and the phase there, both interpolated in log frequency."""
    frequency, index = falling_crossing(curve["scale"], curve["tdb"])
    phase = float(np.interp(math.log10(frequency), np.log10(curve["scale"][index - 1:index + 1]),
                            curve["tph"][index - 1:index + 1]))
    return frequency, phase


def load_text(value):
    """A load setting as the datasheet writes it: 0 is no load, 50u is 50 uA."""
    amperes = spice_number(value, {})
    if amperes == 0:
        return "no load"
    if amperes < 0:
        raise PlotError(f"a negative load {value}")
    return f"{amperes * 1e6:g} uA" if amperes < 1e-3 else f"{amperes * 1e3:g} mA"


def loads_text(row):
    """The loads at which a row holds, from its at = {iload = [...]}: no load, or 50 uA to 3 mA."""
    loads = sorted(row.get("at", {}).get("iload", []), key=lambda value: spice_number(value, {}))
    if not loads:
        raise PlotError(f"the row {row.get('name', '?')} names no load")
    texts = [load_text(value) for value in loads]
    return texts[0] if len(texts) == 1 else f"{texts[0]} to {texts[-1]}"


def plot_loop(context):
    runs = sweep(context, "loop")
    limits, points, worst = [], [], []
    for row in ("phase_margin_noload", "phase_margin"):
        minimum = bar(context.rows, row, "min")
        where, _ = runs.worst(row, low=minimum)
        corner, point = split_where(where)
        if "iload" not in point:
            raise PlotError(f"the worst point of {row}, {where}, names no load")
        limits.append((minimum, loads_text(context.rows[row])))
        points += [f"tt iload={point['iload']}", where]
        worst.append(f"{corner} at {load_text(point['iload'])}")

    cases = []
    for where in dict.fromkeys(points):
        run = runs.run(where)
        curve = run.curve(["tdb", "tph"])
        margin, crossover_mhz = need(run.figures, ["pm_deg", "ugf_mhz"], f"loop at {where}")
        frequency, phase = crossover(curve)
        agree("ugf_mhz", frequency / 1e6, crossover_mhz, 5e-3 * crossover_mhz, f"loop at {where}")
        agree("pm_deg", 180 + phase, margin, 0.5, f"loop at {where}")
        cases.append((run, curve, frequency, phase, margin))

    plt = pyplot()
    figure, (gain, phases) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    styles = {}
    for run, curve, frequency, phase, margin in cases:
        load = load_text(run.point["iload"])
        style = styles.setdefault(load, ("-", "--", ":")[len(styles) % 3])
        colour = COLOURS.get(run.corner, "0.3")
        label = f"{run.corner}, {load}: PM {margin:.1f} deg at {frequency / 1e6:.2f} MHz"
        gain.semilogx(curve["scale"], curve["tdb"], color=colour, linestyle=style, label=label)
        phases.semilogx(curve["scale"], curve["tph"], color=colour, linestyle=style)
        gain.plot(frequency, 0, "o", color=colour, markersize=3)
        phases.plot(frequency, phase, "o", color=colour, markersize=3)

    # the phase at crossover must stay above -180 deg plus the row's margin
    for (minimum, loads), offset in zip(limits, (-3, 3)):
        phases.axhline(minimum - 180, color=LIMIT_COLOUR, linewidth=0.9, linestyle="--" if offset > 0 else ":")
        phases.annotate(f"spec: PM >= {minimum:g} deg, {loads}", (150, minimum - 180), xytext=(0, offset),
                        textcoords="offset points", color=LIMIT_COLOUR, va="bottom" if offset > 0 else "top")
    gain.axhline(0, color="0.5", linewidth=0.7)
    phases.axhline(-180, color="0.5", linewidth=0.7)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.set_title("Loop gain, probe between FBO and FBI, at tt and the worst corners")
    gain.legend(loc="upper right")
    phases.set_ylabel("phase (deg)")
    phases.set_ylim(-200, -20)
    phases.set_yticks([-180, -150, -120, -90, -60, -30])
    phases.set_xlabel("frequency (Hz)")
    phases.set_xlim(100, 1e9)
    finish(plt, figure, DOC / "loop.png",
           footnote([case[0] for case in cases], context.origin,
                    f"; worst of {len(context.corners)} corners: {' and '.join(dict.fromkeys(worst))}"))


def average(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise PlotError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def step_response(times, vout):
    """The settled 0.3 mA output, and the undershoot and overshoot in mV, as benches/loadstep.sp measures them."""
    light = average(times, vout, *LIGHT)
    heavy = average(times, vout, *HEAVY)
    step = (times >= STEP[0]) & (times <= STEP[1])
    release = (times >= RELEASE[0]) & (times <= RELEASE[1])
    if not step.any() or not release.any():
        raise PlotError("the curve does not cover the step and its release")
    return light, (light - vout[step].min()) * 1e3, (vout[release].max() - heavy) * 1e3


def plot_loadstep(context, span=10e-6):
    runs = sweep(context, "loadstep")
    maximum = bar(context.rows, "undershoot", "max")
    worst, _ = runs.worst("undershoot", high=maximum)

    cases = []
    for where in dict.fromkeys(["tt", worst]):
        run = runs.run(where)
        curve = run.curve(["out"])
        times, vout = curve["scale"], curve["out"]
        undershoot, overshoot = need(run.figures, ["undershoot_mv", "overshoot_mv"], f"loadstep at {where}")
        light, dip, peak = step_response(times, vout)
        agree("undershoot_mv", dip, undershoot, 0.1, f"loadstep at {where}")
        agree("overshoot_mv", peak, overshoot, 0.1, f"loadstep at {where}")
        load = pwl_at(read_pwl(run.deck(), "vload"), times)
        cases.append((run, times, (vout - light) * 1e3, load, light, undershoot, overshoot))

    # each edge at a scale where its microsecond transient can be seen
    plt = pyplot()
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, height_ratios=(2.2, 1))
    step = figure.add_subplot(grid[0, 0])
    release = figure.add_subplot(grid[0, 1], sharey=step)
    current = figure.add_subplot(grid[1, :])
    for axes, start, title in ((step, STEP[0], "0.3 to 3 mA"), (release, RELEASE[0], "3 to 0.3 mA")):
        for run, times, change, load, light, undershoot, overshoot in cases:
            shown = (times >= start - 0.2 * span) & (times <= start + 0.8 * span)
            axes.plot(times[shown] * 1e6, change[shown], color=COLOURS.get(run.corner, "0.3"),
                      label=f"{run.corner}: OUT {light:.4f} V at 0.3 mA,\nundershoot {undershoot:.1f} mV, "
                            f"overshoot {overshoot:.1f} mV")
        axes.set_xlim((start - 0.2 * span) * 1e6, (start + 0.8 * span) * 1e6)
        axes.set_title(f"Step {title} at {start * 1e6:g} us")
        axes.set_xlabel("time (us)")
    step.plot([STEP[0] * 1e6, (STEP[0] + 0.8 * span) * 1e6], [-maximum] * 2, color=LIMIT_COLOUR, linewidth=2)
    step.annotate(f"spec: undershoot <= {maximum:g} mV\n({STEP[0] * 1e6:g} to {STEP[1] * 1e6:g} us)",
                  ((STEP[0] + 0.75 * span) * 1e6, -maximum), xytext=(0, 4), textcoords="offset points",
                  color=LIMIT_COLOUR, ha="right", va="bottom")
    step.set_ylabel("OUT change from 0.3 mA (mV)")
    step.set_ylim(-1.15 * maximum, max(case[6] for case in cases) + 0.6 * maximum)
    release.tick_params(labelleft=False)
    release.legend(loc="lower right", fontsize=6.5)
    for run, times, change, load, *_ in cases:
        current.plot(times * 1e6, load * 1e3, color=COLOURS.get(run.corner, "0.3"), linewidth=0.9)
    current.set_ylabel("load (mA)")
    current.set_ylim(0, 3.5)
    current.set_xlabel("time (us)")
    current.set_xlim(0, 100)
    figure.suptitle("Load step with 1 us edges, at tt and the worst corner", fontsize=9)
    finish(plt, figure, DOC / "loadstep.png",
           footnote([case[0] for case in cases], context.origin, f"; worst of {len(context.corners)} corners: {worst}"))


def filter_limit(times, reference, tau):
    """REFF of an ideal RC filter with the time constant tau, driven by the reference's pwl ramp."""
    ramp_times, levels = reference
    final = levels[-1]
    if final <= 0 or np.any(np.diff(levels) < 0):
        raise PlotError("the reference's pwl is not a rising ramp")
    start = float(np.interp(final / 2, levels, ramp_times))
    return np.where(times > start, final * (1 - np.exp(-(times - start) / tau)), 0.0)


def plot_startup(context, window=200e-6):
    runs = sweep(context, "startup")
    tau_max = bar(context.rows, "filter_tau", "max")
    low, high = bar(context.rows, "startup", "min"), bar(context.rows, "startup", "max")
    worst, _ = runs.worst("filter_tau", high=tau_max)

    cases = []
    for where in dict.fromkeys(["tt", worst]):
        run = runs.run(where)
        curve = run.curve(["out", "reff"])
        settled, tau = need(run.figures, ["vout_v", "filter_tau_us"], f"startup at {where}")
        agree("vout_v", curve["out"][-1], settled, 1e-4, f"startup at {where}")
        deck = run.deck()
        supply = pwl_at(read_pwl(deck, "vdd"), curve["scale"])
        limit = filter_limit(curve["scale"], read_pwl(deck, "vref"), tau_max * 1e-6)
        cases.append((run, curve, supply, limit, settled, tau))
    end = min(case[1]["scale"][-1] for case in cases)

    plt = pyplot()
    figure, (early, whole, late) = plt.subplots(1, 3, figsize=(7.2, 4.0), width_ratios=(3, 2.2, 1.5))
    for axes, start, stop in ((early, 0, window), (whole, 0, end), (late, end - window, end)):
        for run, curve, supply, limit, settled, tau in cases:
            times = curve["scale"]
            shown = (times >= start) & (times <= stop)
            colour = COLOURS.get(run.corner, "0.3")
            axes.plot(times[shown] * 1e6, supply[shown], color=colour, linestyle="--", linewidth=0.8)
            axes.plot(times[shown] * 1e6, curve["out"][shown], color=colour,
                      label=f"{run.corner}: OUT, {settled:.4f} V at {end * 1e3:g} ms")
            axes.plot(times[shown] * 1e6, curve["reff"][shown], color=colour, linestyle="-.", linewidth=0.9,
                      label=f"{run.corner}: REFF, tau {tau:.1f} us")
        times, limit = cases[0][1]["scale"], cases[0][3]
        shown = (times >= start) & (times <= stop)
        axes.plot(times[shown] * 1e6, limit[shown], color=LIMIT_COLOUR, linestyle=":", linewidth=1.1,
                  label=f"REFF with the {tau_max:g} us limit")
        axes.set_xlim(start * 1e6, stop * 1e6)
        axes.set_xlabel("time (us)")
    early.set_ylim(0, 2.0)
    whole.set_ylim(0, 2.0)
    whole.tick_params(labelleft=False)
    early.set_ylabel("voltage (V)")
    early.set_title(f"First {window * 1e6:.0f} us")
    whole.set_title(f"Whole run, {end * 1e3:g} ms")
    early.legend(loc="upper left", fontsize=6.5)

    # the window at the end of the run, on an axis close around it
    late.plot([end * 1e6] * 2, [low, high], color=LIMIT_COLOUR, linewidth=4, solid_capstyle="butt")
    late.annotate(f"spec: {low:g} to\n{high:g} V\nat {end * 1e3:g} ms", (end * 1e6, high), xytext=(-6, -2),
                  textcoords="offset points", color=LIMIT_COLOUR, ha="right", va="top")
    late.set_ylim(low - 0.15 * (high - low), high + 0.15 * (high - low))
    late.set_title(f"OUT near {end * 1e3:g} ms")
    late.yaxis.tick_right()
    figure.suptitle("Start-up from a 10 us supply ramp, no load, at tt and the worst corner (supply dashed)",
                    fontsize=9)
    finish(plt, figure, DOC / "startup.png",
           footnote([case[0] for case in cases], context.origin,
                    f"; largest filter tau of {len(context.corners)} corners: {worst}"))


def trim_curves(folder, where):
    """The code sweep at 27 C and 1.8 V and the trimmed VTAP over temperature of one trim run."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    code, vtap, tc = need(figures, ["code", "vtap_v", "vtap_tc_ppm_k"], where)
    # the search sweeps the codes from the reset code round, so they are put in order here
    swept = read_curve(folder / "trim_codes.dat", ["code", "out"])
    temps = read_curve(folder / "trim_vtap.dat", ["vtap"])
    order = np.argsort(swept["code"], kind="stable")
    codes = {"scale": swept["code"][order], "out": swept["out"][order]}
    if len(codes["scale"]) != 64 or not np.array_equal(codes["scale"], np.arange(64)):
        raise PlotError(f"{where}: the code sweep does not hold each of the codes 0 to 63 once")
    if int(code) != int(np.argmin(abs(codes["out"] - 1.2))):
        raise PlotError(f"{where}: the run kept code {code:g}, not the nearest of its own sweep")
    return codes, temps, int(code), tc


def plot_trim(context):
    corners = [corner for corner in PROCESS_CORNERS if corner in context.corners]
    out = signoff_sim(context, "trimtc", corners, "trim_corners", samples=0)
    check_extracted(out)
    cases = []
    for corner in corners:
        folder = out / "spec" / "trimtc" / corner
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder}")
        cases.append((corner, *trim_curves(folder, f"trim at {corner}")))
    low, high = bar(context.rows, "ref_function", "min"), bar(context.rows, "ref_function", "max")

    plt = pyplot()
    figure, (codes_axes, temp_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner, codes, temps, code, tc in cases:
        colour = COLOURS.get(corner, "0.5")
        codes_axes.plot(codes["scale"], codes["out"], color=colour, label=f"{corner}, code {code}")
        codes_axes.plot([code], [codes["out"][code]], "o", color=colour, markersize=3)
        temp_axes.plot(temps["scale"], temps["vtap"], color=colour, label=f"{corner}, {tc:.0f} ppm/K")
    codes_axes.axhline(1.2, color="0.5", linestyle=":", linewidth=0.8)
    for level in (low, high):
        codes_axes.axhline(level, color=LIMIT_COLOUR, linestyle="--", linewidth=0.8)
    codes_axes.set_xlabel("Trim code")
    codes_axes.set_ylabel("OUT at 3 mA (V)")
    codes_axes.set_title("OUT against the code, 27 C, 1.8 V")
    codes_axes.legend(loc="upper left")
    temp_axes.set_xlabel("Temperature (C)")
    temp_axes.set_ylabel("VTAP (V)")
    temp_axes.set_title("Trimmed VTAP, 1.8 V, box coefficient")
    temp_axes.legend(loc="lower center")
    finish(plt, figure, DOC / "trim.png",
           f"extracted qr_core, reference blocks from their schematics, one corner of each process "
           f"({' / '.join(corners)}) without mismatch, each trimmed at 27 C and 1.8 V, {context.origin}")


def plot_vtap(context):
    # ci's trim runs leave the temperature sweep out, so these samples are always run here
    out = signoff_sim(context, "trimtc", ["tt"], "trim_samples", samples=VTAP_SAMPLES)
    check_extracted(out)
    folders = sorted((out / "spec" / "trimtc").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if len(folders) != VTAP_SAMPLES:
        raise PlotError(f"{len(folders)} sample folders of the trimtc bench at tt, expected {VTAP_SAMPLES}")
    cases = [trim_curves(folder, f"trim at tt, {folder.name}") for folder in folders]
    coefficients = np.array([case[3] for case in cases])

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for codes, temps, code, tc in cases:
        axes.plot(temps["scale"], temps["vtap"] * 1e3, color="tab:blue", linewidth=0.7, alpha=0.6)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VTAP (mV)")
    axes.set_title(f"Trimmed VTAP of {len(cases)} mismatch samples at tt, 1.8 V\nbox coefficient "
                   f"{coefficients.min():.1f} to {coefficients.max():.1f} ppm/K, "
                   f"mean {coefficients.mean():.1f}, sigma {coefficients.std(ddof=1):.1f}")
    finish(plt, figure, DOC / "vtap.png",
           f"extracted qr_core, reference blocks from their schematics, tt with {len(cases)} mismatch samples, "
           f"each trimmed at 27 C and 1.8 V, {context.origin}")


def plot_lastep(context, span=10e-6):
    runs = sweep(context, "rxstep")
    maximum = bar(context.rows, "la_undershoot", "max")
    deviation = bar(context.rows, "rx_isolation", "max")
    worst, _ = runs.worst("la_undershoot", high=maximum)

    cases = []
    for where in dict.fromkeys(["tt", worst]):
        run = runs.run(where)
        curve = run.curve(["outla", "out", "vdd"])
        times = curve["scale"]
        undershoot, change = need(run.figures, ["undershoot_la_mv", "out_deviation_mv"], f"rxstep at {where}")
        light = average(times, curve["outla"], *LA_LIGHT)
        rest = average(times, curve["out"], *LA_LIGHT)
        cases.append((run, times, (curve["outla"] - light) * 1e3, (curve["out"] - rest) * 1e3, undershoot, change))

    plt = pyplot()
    figure, (la_axes, out_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for run, times, la, out, undershoot, change in cases:
        shown = (times >= LA_STEP - 0.2 * span) & (times <= LA_STEP + 0.8 * span)
        colour = COLOURS.get(run.corner, "0.3")
        la_axes.plot(times[shown] * 1e6, la[shown], color=colour,
                     label=f"{run.corner}: undershoot {undershoot:.1f} mV")
        out_axes.plot(times[shown] * 1e6, out[shown] * 1e3, color=colour,
                      label=f"{run.corner}: peak {change * 1e3:.0f} uV")
    la_axes.axhline(-maximum, color=LIMIT_COLOUR, linestyle="--", linewidth=0.8)
    la_axes.set_ylabel("OUTLA change (mV)")
    la_axes.set_title("OUTLA, 0.6 to 6 mA in 1 us", fontsize=8)
    la_axes.legend(loc="lower right")
    for level in (-deviation, deviation):
        out_axes.axhline(level * 1e3, color=LIMIT_COLOUR, linestyle="--", linewidth=0.8)
    out_axes.set_ylabel("OUT change (uV)")
    out_axes.set_title("OUT at 3 mA on the same supply pin (0.5 Ohm, 1 nF)", fontsize=8)
    out_axes.set_xlabel("time (us)")
    out_axes.legend(loc="lower right")
    finish(plt, figure, DOC / "lastep.png",
           footnote([case[0] for case in cases], origin_of(context),
                    f"; worst of {len(context.corners)} corners: {worst}"))


def plot_wake(context):
    runs = sweep(context, "rxmodes")
    limit = bar(context.rows, "la_wake", "max")
    worst, _ = runs.worst("la_wake", high=limit)

    plt = pyplot()
    figure, (wake_axes, sleep_axes) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for where in dict.fromkeys(["tt", worst]):
        run = runs.run(where)
        curve = run.curve(["out", "outla"])
        times = curve["scale"]
        wake, discharge = need(run.figures, ["wake_la_us", "discharge_la_us"], f"rxmodes at {where}")
        colour = COLOURS.get(run.corner, "0.3")
        for axes, start, figure_text in ((wake_axes, ENLA_RISE, f"in band after {wake:.1f} us"),
                                        (sleep_axes, ENLA_FALL, f"below 50 mV after {discharge:.1f} us")):
            shown = (times >= start - 10e-6) & (times <= start + 100e-6)
            axes.plot((times[shown] - start) * 1e6, curve["outla"][shown], color=colour,
                      label=f"{run.corner} OUTLA, {figure_text}")
            axes.plot((times[shown] - start) * 1e6, curve["out"][shown], color=colour, linestyle=":",
                      label=f"{run.corner} OUT")
    wake_axes.axvline(limit, color=LIMIT_COLOUR, linestyle="--", linewidth=0.8)
    for level in (1.176, 1.224):
        wake_axes.axhline(level, color=LIMIT_COLOUR, linestyle=":", linewidth=0.6)
    wake_axes.set_title("ENLA rising", fontsize=8)
    sleep_axes.set_title("ENLA falling", fontsize=8)
    wake_axes.set_ylabel("V")
    for axes in (wake_axes, sleep_axes):
        axes.set_xlabel("time from the edge (us)")
        axes.legend(loc="center right", fontsize=6)
    finish(plt, figure, DOC / "wake.png",
           footnote([runs.run(where) for where in dict.fromkeys(["tt", worst])], origin_of(context),
                    f"; slowest wake of {len(context.corners)} corners: {worst}"))


FIGURES = {"psrr": plot_psrr, "noise": plot_noise, "loop": plot_loop, "loadstep": plot_loadstep,
           "startup": plot_startup, "trim": plot_trim, "vtap": plot_vtap, "lastep": plot_lastep,
           "wake": plot_wake}


@dataclasses.dataclass
class Context:
    origin: str
    out: Path
    jobs: int
    corners: list
    rows: dict
    run: Path = None
    run_origin: str = ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"some of {', '.join(FIGURES)}; all by default")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes of each signoff sim")
    parser.add_argument("--out", type=Path, default=RUNS, help="folder for the signoff sim runs")
    parser.add_argument("--run", type=Path, help="a signoff run's folder (build/signoff/quietrail of a clone) whose "
                                                 "runs the LA step and wake-up curves read")
    args = parser.parse_args(argv)
    names = args.figures or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")
    try:
        if not CORE_GDS.is_file():
            raise PlotError(f"no {CORE_GDS.relative_to(ROOT)}: run make layout first")
        corners, rows = load_config()
        out = args.out if args.out.is_absolute() else ROOT / args.out
        context = Context(provenance(), out, args.jobs, corners, rows)
        if args.run is not None:
            context.run = args.run.resolve()
            context.run_origin = run_provenance(context.run)
        for name in names:
            FIGURES[name](context)
    except (PlotError, OSError, subprocess.SubprocessError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
