#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import load

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quietrail.toml"
LIMITS = ROOT / "signoff" / "quietrail.limits.toml"
FOLDER = ROOT / "build" / "records"
RUNS = FOLDER / "runs"
SOURCE = ROOT / "model" / "quietrail.va"
OSDI = ROOT / "build" / "model" / "quietrail.osdi"
LDO = ROOT / "cells" / "qr_ldo.spice"
RECORD = ROOT / "doc" / "records.rst"

TYPICAL = "tt"
SHARED_NS = 10_000
MAX_STEP_NS = 10
REGULATION = (1.1, 1.3)
COLUMNS = ["time", "v(out)", "v(iset)"]
# wrdata prints ten digits, so the load read back agrees with the record far inside 1 nA
LOAD_TOLERANCE = 1e-9

# signoff's lines that void a run, with missing files and models and ignored model parameters added
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|[Cc]ould not find|unknown (model|subckt)|"
                   r"unrecognized parameter")


class Failed(Exception):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# decks

def supplies():
    return "\n".join(["vdd vdd 0 {vdd}", "vref vr 0 1.0", "rsrc vr vref 10k"])


def sink(load_file):
    return "\n".join([
        f'.include "{load_file}"',
        "",
        "* sink that cannot pull below ground, 1 V on iset is 1 A",
        "bload out 0 i=v(iset)*tanh(v(out)/0.1)",
        "cl out 0 100p",
    ])


def analysis(stop_ns, data, osdi=None):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += [
        "optran 1 1 1 1u 2m 0",
        "save v(out) v(iset)",
        f"tran 10n {load.microseconds(stop_ns)} 0 {MAX_STEP_NS}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(out) v(iset)",
        ".endc",
    ]
    return "\n".join(lines)


def model_deck(corner, files, load_file, stop_ns, data, osdi):
    return "\n".join([
        f"quietrail records: Verilog-A model at {corner}",
        f'.include "{files["header"]}"',
        f'.include "{files["model"]}"',
        "",
        supplies(),
        "nreg vdd 0 vref out qr_model",
        "",
        sink(load_file),
        "",
        ".nodeset v(out)=1.2",
        "",
        analysis(stop_ns, data, osdi),
        ".end",
        "",
    ])


def transistor_deck(corner, files, load_file, stop_ns, data):
    cells = Path(files["cells"])
    lines = [f"quietrail records: transistors at {corner}", f'.include "{files["header"]}"', f'.include "{cells}"']
    if not re.search(r"(?im)^\.subckt\s+qr_ldo\s", cells.read_text()):
        lines.append(f'.include "{LDO}"')
    return "\n".join(lines + [
        "",
        supplies(),
        "ren vdd en 1k",
        "xdut vdd 0 vref en out qr_ldo",
        "",
        sink(load_file),
        "",
        "* reference filter charged, output in regulation",
        ".nodeset v(xdut.xopen.reff)=1.0 v(out)=1.2",
        "",
        analysis(stop_ns, data),
        ".end",
        "",
    ])


# runs

def model_bench(corner):
    """The model testbench at one corner, for its model card, header and cells."""
    out = FOLDER / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", shown(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    rows = [match for line in done.stdout.splitlines() if (match := re.match(r"row (\S+), (\w+)", line))]
    verdict = f"exit {done.returncode}"
    if rows:
        verdict += " (" + ", ".join(f"{row[1]} {row[2]}" for row in rows) + ")"
    if done.returncode != 0 and not rows:
        verdict += f": {last_line(done.stderr or done.stdout)}"

    cards = sorted(out.glob("**/model.spice"))
    if len(cards) != 1:
        raise Failed(f"the model testbench left {len(cards)} model.spice files in {shown(out)} ({verdict})")
    files = {name: cards[0].parent / f"{name}.spice" for name in ("model", "header", "cells")}
    for name, path in files.items():
        if not path.is_file():
            raise Failed(f"the model testbench left no {name}.spice beside {shown(cards[0])}")
    if not re.search(r"(?im)^\.model\s+qr_model\s+quietrail\b", files["model"].read_text()):
        raise Failed(f"{shown(files['model'])} holds no .model qr_model quietrail card")
    inits = sorted(out.glob("**/.spiceinit"))
    if len(inits) != 1:
        raise Failed(f"the model testbench left {len(inits)} .spiceinit files in {shown(out)}")
    files["init"] = inits[0].parent
    return files, verdict


def simulate(deck, text, init):
    deck.write_text(text)
    log = deck.with_suffix(".log")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init), "OPENBLAS_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT, text=True)
    errors = [line.strip() for line in log.read_text().splitlines() if ERROR.search(line)]
    if errors:
        raise Failed(f"ngspice printed: {errors[0][:200]} (see {shown(log)})")
    if done.returncode != 0:
        raise Failed(f"ngspice exited with {done.returncode} (see {shown(log)})")


def read_data(path, points, stop_ns):
    """Time, output and load current as wrdata wrote them, checked against the record."""
    if not path.is_file():
        raise Failed(f"ngspice wrote no {shown(path)}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise Failed(f"{shown(path)} does not start with the columns {' '.join(COLUMNS)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise Failed(f"{shown(path)} holds a line that is not numbers: {error}") from None
    if ragged := sorted({len(row) for row in rows} - {len(COLUMNS)}):
        raise Failed(f"{shown(path)} holds rows of {ragged[0]} numbers, not rows of {len(COLUMNS)}")
    table = np.array(rows)
    if table.ndim != 2 or len(table) < 2:
        raise Failed(f"{shown(path)} holds {table.shape} numbers, not rows of {len(COLUMNS)}")
    if not np.all(np.isfinite(table)):
        raise Failed(f"{shown(path)} holds a value that is not finite")
    time, out, current = table.T
    if time[0] != 0 or not np.all(np.diff(time) > 0):
        raise Failed(f"the times in {shown(path)} do not rise from 0")
    if abs(time[-1] - stop_ns * 1e-9) > 1e-12:
        raise Failed(f"the run in {shown(path)} ends at {time[-1] * 1e6:.4f} us, not {stop_ns / 1000:g} us")
    steps = np.diff(time)
    if steps.max() > MAX_STEP_NS * 1.0001e-9:
        raise Failed(f"the run in {shown(path)} took a step of {steps.max() * 1e9:.2f} ns")
    error = np.abs(current - load.level_at(points, time * 1e9)).max()
    if error > LOAD_TOLERANCE:
        raise Failed(f"the load in {shown(path)} is {error * 1e9:.1f} nA off the record")
    if not REGULATION[0] < out[0] < REGULATION[1]:
        raise Failed(f"the output in {shown(path)} starts at {out[0]:.4f} V, out of regulation")
    return time, out


# figures

def rms(time, values):
    return float(np.sqrt(np.trapezoid(values ** 2, time) / (time[-1] - time[0])))


def deviation(time, out):
    """The output against its operating point before the record starts."""
    change = out - out[0]
    index = int(np.argmax(np.abs(change)))
    return {"base_v": float(out[0]), "peak_mv": float(change[index]) * 1e3, "peak_us": float(time[index]) * 1e6,
            "rms_mv": rms(time, change) * 1e3}


def window(time, out, stop_ns):
    keep = time <= stop_ns * 1e-9 * (1 + 1e-9)
    return time[keep], out[keep]


def comparison(model, transistors, stop_ns):
    """Both runs over the shared window, and the model's change less the transistors' on their joint times."""
    transistors = window(*transistors, stop_ns)
    if model is None:
        return {"model": "failed, see above", "transistors": deviation(*transistors), "difference": "not taken"}
    model = window(*model, stop_ns)
    time = np.union1d(model[0], transistors[0])
    difference = ((np.interp(time, *model) - model[1][0]) - (np.interp(time, *transistors) - transistors[1][0]))
    index = int(np.argmax(np.abs(difference)))
    return {
        "model": deviation(*model),
        "transistors": deviation(*transistors),
        "difference": {"base_v": float(model[1][0] - transistors[1][0]), "peak_mv": float(difference[index]) * 1e3,
                       "peak_us": float(time[index]) * 1e6, "rms_mv": rms(time, difference) * 1e3},
    }


# record

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell).replace("*", r"\*")).rstrip())
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return [text, mark * len(text), ""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def date():
    done = subprocess.run(["date"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown date"


def corner_row(name, result):
    row = [name, result.get("bench", "not run")]
    if "failed" in result:
        return row + [f"failed: {result['failed']}", "", ""]
    figures = result["figures"]
    return row + [f"{figures['base_v']:.4f} V", f"{figures['peak_mv']:+.2f} mV at {figures['peak_us']:.2f} us",
                  f"{figures['rms_mv']:.3f} mV"]


def comparison_rows(shared):
    columns = [shared.get(key, "not run") for key in ("model", "transistors", "difference")]
    rows = [["Output before the record"], ["Peak deviation"], ["RMS deviation"]]
    for index, column in enumerate(columns):
        if isinstance(column, str):
            cells = [column, "", ""]
        else:
            base = f"{column['base_v'] * 1e3:+.3f} mV" if index == 2 else f"{column['base_v']:.4f} V"
            cells = [base, f"{column['peak_mv']:+.2f} mV at {column['peak_us']:.2f} us", f"{column['rms_mv']:.3f} mV"]
        for row, cell in zip(rows, cells):
            row.append(cell)
    return rows


def write_record(corners, results, shared, points, misses, stamp):
    duration_us = points[-1][0] / 1000
    flats = load.flats(points)
    text = heading("Pseudo-random load records", "=") + [
        "This record is generated by ``model/records.py`` (``make records``) and is not edited by hand.",
        f"It holds the run of {stamp} at commit {commit()}. Its decks, logs and data are in "
        "``build/records/runs`` and the model testbench's own runs are in ``build/records/CORNER``.",
        "",
        f"The regulator's output is recorded under {duration_us:g} us of pseudo-random receiver load, on the "
        "Verilog-A model (``model/quietrail.va``) at every corner listed under Corners below and on the transistors "
        f"at {TYPICAL} over the first {SHARED_NS / 1000:g} us. The model's parameters at each corner are the "
        "card that the model testbench writes. On the transistors, qr_core is the netlist extracted from its "
        "layout and the other blocks run from their schematics, as in the other whole-regulator testbenches.",
        "",
        "Every run starts from the operating point at the first load level, with the output held near 1.2 V "
        "by a nodeset, and the deviation is taken from the output at that point. The rms deviation is "
        f"weighted by time over the whole run. The largest time step is {MAX_STEP_NS} ns.",
        "",
    ]

    text += heading("Load", "-") + [
        f"The load is drawn by ``model/load.py`` with seed {load.SEED}. Its levels are uniform from "
        f"{load.LOW_NA / 1e6:g} to {load.HIGH_NA / 1e6:g} mA on a 1 nA grid, and its flats are uniform from "
        f"{load.DWELL_NS[0] / 1000:g} to {load.DWELL_NS[1] / 1000:g} us on a 1 ns grid, except the last, which "
        f"runs to the end. Every edge is a linear ramp of {load.EDGE_NS / 1000:g} us. The current is sunk at OUT by "
        "a behavioural source that cannot pull the output below ground, beside 100 pF, with VREF at 1.0 V "
        "through 10 kOhm.",
        "",
        list_table(["Flat", "From (us)", "To (us)", "Load (mA)"],
                   [[str(index + 1), f"{start / 1000:.3f}", f"{end / 1000:.3f}", f"{level / 1e6:.4f}"]
                    for index, (start, end, level) in enumerate(flats)], [8, 12, 12, 12]),
    ]

    text += heading("Corners", "-") + [
        list_table(["Corner", "MOS", "Supply", "Temperature", "Passives"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     corner.get("res", "typ")] for corner in corners], [12, 8, 10, 12, 10]),
    ]

    text += heading("Results on the model", "-") + [
        list_table(["Corner", "Model testbench", "Output before the record", "Peak deviation", "RMS deviation"],
                   [corner_row(corner["name"], results[corner["name"]]) for corner in corners], [10, 30, 16, 22, 14]),
    ]

    text += heading(f"Model against transistors at {TYPICAL}", "-") + [
        f"Both runs are taken over the first {SHARED_NS / 1000:g} us, each from its own operating point. "
        "The difference is the model's deviation less the transistors' on the times of both runs, and its "
        "first row is the difference of the operating points.",
        "",
        list_table(["Figure", "Model", "Transistors", "Difference"], comparison_rows(shared), [24, 24, 24, 24]),
    ]

    text += heading("Failed runs", "-")
    text += [f"- {miss}" for miss in misses] or ["Every run completed."]
    RECORD.write_text("\n".join(text) + "\n")


def model_run(name, files, load_file, points):
    if not OSDI.is_file():
        raise Failed(f"{shown(OSDI)} is not built (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise Failed(f"{shown(OSDI)} is older than {shown(SOURCE)} (make model)")
    # the configuration can load the model at start-up already, and a second load would clash with it
    osdi = None if OSDI.name in (files["init"] / ".spiceinit").read_text() else OSDI
    data = RUNS / name / "model.dat"
    data.unlink(missing_ok=True)
    simulate(RUNS / name / "model.sp", model_deck(name, files, load_file, points[-1][0], data, osdi), files["init"])
    return read_data(data, points, points[-1][0])


def transistor_run(name, files, load_file, points):
    data = RUNS / name / "transistors.dat"
    data.unlink(missing_ok=True)
    simulate(RUNS / name / "transistors.sp", transistor_deck(name, files, load_file, SHARED_NS, data), files["init"])
    return read_data(data, points, SHARED_NS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pseudo-random load record on the model and the transistors")
    parser.parse_args(argv)

    stamp = date()
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    if TYPICAL not in [corner["name"] for corner in corners]:
        print(f"records: {shown(LIMITS)} has no {TYPICAL} corner", file=sys.stderr)
        return 2
    RUNS.mkdir(parents=True, exist_ok=True)
    points = load.draw()
    load_file = RUNS / "load.spice"
    load_file.write_text(load.source(points))

    results, misses = {}, []
    shared = {"model": "not run", "transistors": "not run, for want of the model testbench's files"}
    for corner in corners:
        name = corner["name"]
        result = results[name] = {}
        try:
            files, result["bench"] = model_bench(name)
        except Failed as error:
            result["bench"], result["failed"] = "failed", str(error)
            misses.append(f"{name}, model testbench: {error}")
            continue

        try:
            model = model_run(name, files, load_file, points)
            result["figures"] = deviation(*model)
        except Failed as error:
            model = None
            result["failed"] = str(error)
            misses.append(f"{name}, model: {error}")

        if name == TYPICAL:
            try:
                shared = comparison(model, transistor_run(name, files, load_file, points), SHARED_NS)
            except Failed as error:
                misses.append(f"{name}, transistors: {error}")
                shared = {"model": "failed, see above" if model is None else deviation(*window(*model, SHARED_NS)),
                          "transistors": f"failed: {error}", "difference": "not taken"}

    write_record(corners, results, shared, points, misses, stamp)
    print(f"records: {len(corners)} corners recorded in {shown(RECORD)}, {len(misses)} runs failed")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
