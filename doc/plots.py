#!/usr/bin/env python3
"""Generates the datasheet's curves in doc/ (psrr.png, noise.png, loop.png, loadstep.png and
startup.png) from the benches' wrdata files, one signoff sim run at a time."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quietrail.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORE_GDS = ROOT / "build" / "layout" / "qr_core.gds"

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_hot": "tab:blue", "ff_hot": "tab:orange"}
LIMIT_COLOUR = "tab:red"

# specification bars drawn on the psrr plot
PSRR_DC_MIN = 50.0
PSRR_100K_MIN = 20.0

# spans that each bench's curve must cover
SPANS = {
    "psrr": (10.0, 100e6),
    "noise": (10e3, 10e6),
    "loop": (100.0, 1e9),
    "loadstep": (0.0, 100e-6),
    "startup": (0.0, 1e-3),
}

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
    return f"{simulator()}, commit {commit}"


class Run:
    def __init__(self, bench, corner, folder, stdout):
        self.bench, self.corner, self.folder = bench, corner, folder
        self.log = folder / "run.log"
        self.figures = read_figures(self.log)
        source = re.search(r"^Not a sign-off\. Schematic of ([^;]*);", stdout, re.MULTILINE)
        if not source:
            raise PlotError(f"signoff sim {bench} did not say which cells ran from their schematics")
        if "qr_core" in re.split(r"[,\s]+", source.group(1)):
            raise PlotError(f"signoff sim {bench} ran qr_core from its schematic, not its layout")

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


def simulate(bench, corner, at=None):
    tag = f"{bench}_{corner}" + (f"_{at.replace('=', '')}" if at else "")
    out = RUNS / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise PlotError(f"signoff sim {bench} --corner {corner} failed (exit {done.returncode}):\n{tail}")
    folders = sorted(path.parent for path in (out / "spec" / bench).glob(f"*/{bench}.dat"))
    if len(folders) != 1:
        runs = len(list((out / "spec" / bench).glob("*/run.log")))
        raise PlotError(f"signoff sim {bench} --corner {corner} left {len(folders)} {bench}.dat files "
                        f"in {runs} runs under {out / 'spec' / bench}, expected one")
    return Run(bench, corner, folders[0], done.stdout)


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


def finish(plt, figure, target, note):
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    partial = target.with_name(target.stem + ".partial.png")
    figure.savefig(partial, dpi=DPI)
    plt.close(figure)
    os.replace(partial, target)
    print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size / 1024:.0f} kB", flush=True)


def plot_psrr(origin):
    runs, curves = [], []
    for corner in ("tt", "ss_hot", "ff_hot"):
        run = simulate("psrr", corner)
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

    model = model_psrr("tt")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for run, curve in zip(runs, curves):
        axes.semilogx(curve["scale"], curve["rej"], color=COLOURS[run.corner], label=run.corner)
    axes.semilogx(model["scale"], model["rej"], color=COLOURS["tt"], linestyle="--", linewidth=0.9,
                  label="tt, Verilog-A model")
    axes.axhline(0, color="0.5", linewidth=0.7)

    # bars at the frequencies where the specification reads them
    axes.plot([10, 100], [PSRR_DC_MIN] * 2, color=LIMIT_COLOUR, linewidth=2.5, solid_capstyle="butt")
    axes.annotate(f"spec >= {PSRR_DC_MIN:g} dB at DC", (100, PSRR_DC_MIN), xytext=(4, -3),
                  textcoords="offset points", color=LIMIT_COLOUR, va="top")
    axes.plot([50e3, 200e3], [PSRR_100K_MIN] * 2, color=LIMIT_COLOUR, linewidth=2.5, solid_capstyle="butt")
    axes.annotate(f"spec >= {PSRR_100K_MIN:g} dB\nat 100 kHz", (50e3, PSRR_100K_MIN), xytext=(-4, -3),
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
    finish(plt, figure, DOC / "psrr.png", footnote(runs, origin, ", 3 mA, dashed: model at tt"))


def model_psrr(corner):
    """The model testbench's own psrr sweep, from the card that it extracts at the corner."""
    out = RUNS / f"model_{corner}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise PlotError(f"signoff sim model --corner {corner} failed (exit {done.returncode}):\n{tail}")
    paths = sorted((out / "spec" / "model").glob("*/model_psrr.dat"))
    if len(paths) != 1:
        raise PlotError(f"signoff sim model --corner {corner} left {len(paths)} model_psrr.dat files, expected one")
    curve = read_curve(paths[0], ["rej"])
    check_span(curve, "psrr", paths[0])
    return curve


def plot_noise(origin):
    runs, curves = [], []
    for corner in ("tt", "ss_hot", "ff_hot"):
        run = simulate("noise", corner)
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
    finish(plt, figure, DOC / "noise.png", footnote(runs, origin, ", 3 mA"))


def plot_loop(origin):
    cases = []
    for load, label, colour in (("0", "no load", "tab:blue"), ("3m", "3 mA", "black")):
        run = simulate("loop", "tt", at=f"iload={load}")
        curve = run.curve(["tdb", "tph"])
        where = f"loop at iload={load}"
        margin, crossover_mhz = need(run.figures, ["pm_deg", "ugf_mhz"], where)
        crossover, index = falling_crossing(curve["scale"], curve["tdb"])
        phase = float(np.interp(math.log10(crossover), np.log10(curve["scale"][index - 1:index + 1]),
                                curve["tph"][index - 1:index + 1]))
        agree("ugf_mhz", crossover / 1e6, crossover_mhz, 5e-3 * crossover_mhz, where)
        agree("pm_deg", 180 + phase, margin, 0.5, where)
        cases.append((run, curve, label, colour, crossover, phase, margin))

    plt = pyplot()
    figure, (gain, phases) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for run, curve, label, colour, crossover, phase, margin in cases:
        gain.semilogx(curve["scale"], curve["tdb"], color=colour, label=label)
        phases.semilogx(curve["scale"], curve["tph"], color=colour, label=label)
        gain.plot(crossover, 0, "o", color=colour, markersize=3.5)
        phases.annotate("", (crossover, phase), xytext=(crossover, -180),
                        arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.9,
                                    "shrinkA": 0, "shrinkB": 0})
        phases.plot(crossover, phase, "o", color=colour, markersize=3.5)
        side = -1 if label == "no load" else 1
        phases.annotate(f"{label}: PM {margin:.1f} deg\nat {crossover / 1e6:.2f} MHz", (crossover, (phase - 180) / 2),
                        xytext=(side * 6, 0), textcoords="offset points", va="center",
                        ha="right" if side < 0 else "left", color=colour)
    gain.axhline(0, color="0.5", linewidth=0.7)
    phases.axhline(-180, color="0.5", linewidth=0.7)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.set_title("Loop gain at tt, probe between FBO and FBI")
    gain.legend(loc="upper right")
    phases.set_ylabel("phase (deg)")
    phases.set_ylim(-270, 0)
    phases.set_yticks([-270, -180, -90, 0])
    phases.set_xlabel("frequency (Hz)")
    phases.set_xlim(100, 1e9)
    finish(plt, figure, DOC / "loop.png", footnote([case[0] for case in cases], origin, ", no load and 3 mA"))


def average(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def plot_loadstep(origin):
    run = simulate("loadstep", "tt")
    curve = run.curve(["out"])
    times, vout = curve["scale"], curve["out"]
    load = pwl_at(read_pwl(run.deck(), "vload"), times)
    undershoot, overshoot = need(run.figures, ["undershoot_mv", "overshoot_mv"], "loadstep at tt")
    dip = (average(times, vout, 15e-6, 20e-6) - vout[(times >= 20e-6) & (times <= 60e-6)].min()) * 1e3
    peak = (vout[(times >= 60e-6) & (times <= 100e-6)].max() - average(times, vout, 55e-6, 60e-6)) * 1e3
    agree("undershoot_mv", dip, undershoot, 0.1, "loadstep at tt")
    agree("overshoot_mv", peak, overshoot, 0.1, "loadstep at tt")

    plt = pyplot()
    figure, (output, current) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2.2, 1))
    output.plot(times * 1e6, vout, color="black")
    output.set_ylabel("output (V)")
    output.set_title("Load step 0.3 to 3 mA, 1 us edges, tt")
    output.text(0.99, 0.05, f"undershoot {undershoot:.1f} mV, overshoot {overshoot:.1f} mV",
                transform=output.transAxes, ha="right", va="bottom")
    current.plot(times * 1e6, load * 1e3, color="tab:blue")
    current.set_ylabel("load (mA)")
    current.set_ylim(0, 3.5)
    current.set_xlabel("time (us)")
    current.set_xlim(0, 100)
    finish(plt, figure, DOC / "loadstep.png", footnote([run], origin, ", load from the bench's pwl"))


def plot_startup(origin, window=200e-6):
    run = simulate("startup", "tt")
    curve = run.curve(["out", "reff"])
    times = curve["scale"]
    supply = pwl_at(read_pwl(run.deck(), "vdd"), times)
    settled, tau = need(run.figures, ["vout_v", "filter_tau_us"], "startup at tt")
    agree("vout_v", curve["out"][-1], settled, 1e-4, "startup at tt")

    # the first 200 us at a readable scale, then the whole run in microseconds too
    plt = pyplot()
    figure, (early, whole) = plt.subplots(1, 2, figsize=SIZE, sharey=True, width_ratios=(3, 2))
    for axes, stop in ((early, window), (whole, times[-1])):
        shown = times <= stop
        axes.plot(times[shown] * 1e6, supply[shown], color="0.55", linestyle="--", label="VDD")
        axes.plot(times[shown] * 1e6, curve["out"][shown], color="black", label="OUT")
        axes.plot(times[shown] * 1e6, curve["reff"][shown], color="tab:blue", label="REFF")
        axes.set_xlim(0, stop * 1e6)
        axes.set_xlabel("time (us)")
    early.set_ylim(0, 2.0)
    early.set_ylabel("voltage (V)")
    early.set_title(f"First {window * 1e6:.0f} us")
    whole.set_title(f"Whole run, {times[-1] * 1e3:g} ms")
    whole.legend(loc="upper right", bbox_to_anchor=(0.97, 0.45))
    whole.text(0.97, 0.05, f"OUT at 1 ms: {settled:.4f} V\nREFF time constant {tau:.0f} us",
               transform=whole.transAxes, ha="right", va="bottom")
    figure.suptitle("Start-up from a 10 us supply ramp, no load, tt", fontsize=9)
    finish(plt, figure, DOC / "startup.png", footnote([run], origin, ", no load"))


FIGURES = {"psrr": plot_psrr, "noise": plot_noise, "loop": plot_loop, "loadstep": plot_loadstep,
           "startup": plot_startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"some of {', '.join(FIGURES)}; all by default")
    names = parser.parse_args(argv).figures or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")
    try:
        if not CORE_GDS.is_file():
            raise PlotError(f"no {CORE_GDS.relative_to(ROOT)}: run make layout first")
        origin = provenance()
        for name in names:
            FIGURES[name](origin)
    except (PlotError, OSError, subprocess.SubprocessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
