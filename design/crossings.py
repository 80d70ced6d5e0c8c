#!/usr/bin/env python3
import argparse
import datetime
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.rst"
PARALLEL = 3

# crossings of the specification's ranges that the locked corners leave out
CROSSINGS = [
    {"name": "ss_cold_typ", "process": "ss", "vdd": 1.7, "temp": -40,
     "about": "slow MOS and cold at 1.7 V with typical passives (the locked ss_cold has them at wcs)"},
    {"name": "ff_hot_1v7", "process": "ff", "vdd": 1.7, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "fast MOS and hot at the low supply"},
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.7, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "slow MOS with fast passives, cold"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.7, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "slow MOS with fast passives, hot"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.9, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "about": "fast MOS with slow passives, cold"},
    {"name": "ff_hot_wcs", "process": "ff", "vdd": 1.9, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "about": "fast MOS with slow passives, hot"},
]

# shortest bench of each block; the core's start-up row is judged over its own 30 samples
RUNS = [
    ("qr_core", "quietrail_core", "corestart", 30),
    ("qr_core", "quietrail", "ota", 0),
    ("qr_pass, qr_miller", "quietrail", "loop", 0),
    ("qr_fb", "quietrail", "dc", 0),
    ("qr_rcf", "quietrail", "startup", 0),
]

FIGURES = {
    "corestart": ("bias_start_us", "tail_v", "gate_v"),
    "ota": ("gate_rise_v", "tail_v"),
    "loop": ("pm_deg", "ugf_mhz", "tdc_db"),
    "dc": ("vout_v", "vout_min_v", "vout_max_v", "tail_v"),
    "startup": ("vout_v", "filter_tau_us", "bias_start_us", "iq_ua"),
}

# rows that the specification sets at the typical corner alone
TYPICAL_ROWS = ("function_tt", "iq")


# configurations

def toml_value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(map(toml_value, item)) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {toml_value(value)}" for key, value in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def toml_table(header, entries):
    return "\n".join([header] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]) + "\n"


def crossing_config(name):
    """The project's configuration with its faults left out and the crossings added as corners."""
    source = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    parts = [f"include = {toml_value(source['include'])}\n"]
    for key in ("vars", "library", "spice"):
        if key in source:
            parts.append(toml_table(f"[{key}]", source[key]))
    for key in ("cell", "bench", "spec"):
        parts += [toml_table(f"[[{key}]]", entry) for entry in source.get(key, [])]
    for crossing in CROSSINGS:
        parts.append(toml_table("[[corner]]", {key: value for key, value in crossing.items() if key != "about"}))
    return "\n".join(parts), source


def core_netlist(source, schematic):
    """Whether qr_core runs extracted from its layout in this configuration."""
    layouts = [entry.get("layout", "") for entry in source.get("cell", []) if entry.get("name") == "qr_core"]
    layout = (layouts or [source.get("library", {}).get("layout", "")])[0].replace("{cell}", "qr_core")
    if schematic or not layout:
        return "schematic"
    if not (ROOT / layout).is_file():
        raise FileNotFoundError(f"the qr_core layout {layout} is not built (make layout)")
    return "extracted"


# runs

def run(config, crossing, bench, samples, schematic):
    out = FOLDER / "runs" / f"{crossing}.{bench}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing,
               "--samples", str(samples), "-j", "1", "--out", str(out.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"crossing": crossing, "bench": bench, "code": done.returncode, "stdout": done.stdout, "stderr": done.stderr}


def outcome(result):
    """Figures and row verdicts as signoff printed them; a run that printed no verdict is a failure."""
    figures, rows = [], []
    for line in result["stdout"].splitlines():
        if line.startswith("row "):
            name, _, verdict = line[4:].partition(", ")
            rows.append((name, verdict))
        elif line.startswith(f"{result['bench']} {result['crossing']}") and ": " in line:
            label, _, printed = line.partition(": ")
            values = dict(pair.split("=", 1) for pair in printed.split(", ") if "=" in pair)
            point = label[len(result["bench"]) + len(result["crossing"]) + 2:].strip()
            wanted = [f"{name} = {values[name]}" for name in FIGURES[result["bench"]] if name in values]
            if not wanted:
                wanted = [printed]
            figures.append((point, wanted))
    if result["code"] not in (0, 1) or not rows:
        problem = (result["stderr"].strip() or result["stdout"].strip() or "no output").splitlines()[-1]
        rows.append(("run", f"failed (exit {result['code']}): {problem}"))
    return figures, rows


def missed(verdict):
    return not verdict.startswith("met") and not verdict.startswith("measured")


# record

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            cell_lines = cell if isinstance(cell, list) else [cell]
            cell_lines = [text.replace("*", r"\*") for text in cell_lines] or [""]
            prefix = "   * - " if index == 0 else "     - "
            if len(cell_lines) == 1:
                lines.append(prefix + cell_lines[0])
            else:
                lines.append(prefix + "| " + cell_lines[0])
                lines += ["       | " + text for text in cell_lines[1:]]
    return "\n".join(lines) + "\n"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def record(results, netlists, started):
    corners = [[crossing["name"], crossing["process"], f"{crossing['vdd']:g} V", f"{crossing['temp']:g} C",
                crossing.get("res", "typ"), crossing["about"]] for crossing in CROSSINGS]
    table, misses = [], []
    for result in results:
        figures, rows = outcome(result)
        shown = [f"{point}: {', '.join(values)}" if point else ", ".join(values) for point, values in figures]
        verdicts = []
        for name, verdict in rows:
            note = " (a typical-corner row of the specification)" if name in TYPICAL_ROWS else ""
            verdicts.append(f"{name}: {verdict}{note}")
            if missed(verdict) and name not in TYPICAL_ROWS:
                misses.append(f"{result['crossing']}, {result['bench']}: {name}: {verdict}")
        table.append([result["crossing"], result["bench"], shown, verdicts])

    if set(netlists.values()) == {"schematic"}:
        netlist = "every block, qr_core included, was simulated from its schematic"
    elif set(netlists.values()) == {"extracted"}:
        netlist = "qr_core was simulated from the netlist extracted from its layout and every other block from its schematic"
    else:
        netlist = "qr_core was simulated " + ", ".join(f"{kind} in {name}" for name, kind in sorted(netlists.items()))
    text = [
        "Corner crossings",
        "================",
        "",
        "This record is generated by ``design/crossings.py`` (``make crossings``) and is not edited by hand.",
        f"It holds the run of {started:%Y-%m-%d %H:%M} UTC at commit {commit()}, in which {netlist}.",
        "",
        "Each block's shortest testbench is run once at every crossing of the specification's supply, "
        "temperature and process ranges that the locked corners leave out. signoff judges the figures "
        "against the locked rows and the project's own rows of the configuration, with the crossings "
        "added as corners. The core's start-up row keeps its 30 mismatch samples, and every other "
        "bench runs without mismatch, so the accuracy rows are left out. Rows that the specification "
        "sets at the typical corner alone are printed for reference and are not counted as misses.",
        "",
        "Crossings",
        "---------",
        "",
        list_table(["Crossing", "MOS", "Supply", "Temperature", "Passives", "Case"], corners, [14, 6, 8, 10, 8, 40]),
        "Blocks and testbenches",
        "----------------------",
        "",
        list_table(["Block", "Testbench", "Samples"],
                   [[block, bench, str(samples) if samples else "none"] for block, _, bench, samples in RUNS], [30, 20, 10]),
        "Results",
        "-------",
        "",
        list_table(["Crossing", "Testbench", "Figures", "Rows"], table, [12, 10, 38, 40]),
        "Misses",
        "------",
        "",
    ]
    text += [f"- {miss}" for miss in misses] or ["No row was missed at any crossing."]
    RECORD.write_text("\n".join(text) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    parser.add_argument("--schematic", action="store_true", help="simulate qr_core from its schematic")
    args = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc)
    FOLDER.mkdir(parents=True, exist_ok=True)
    configs, netlists = {}, {}
    try:
        for name in sorted({config for _, config, _, _ in RUNS}):
            text, source = crossing_config(name)
            configs[name] = FOLDER / f"{name}.toml"
            configs[name].write_text(text)
            netlists[name] = core_netlist(source, args.schematic)
    except (OSError, KeyError, tomllib.TOMLDecodeError, TypeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    jobs = [(configs[config], crossing["name"], bench, samples, args.schematic)
            for crossing in CROSSINGS for _, config, bench, samples in RUNS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    misses = record(results, netlists, started)
    print(f"crossings: {len(results)} runs recorded in {RECORD.relative_to(ROOT)}, {len(misses)} rows missed")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
