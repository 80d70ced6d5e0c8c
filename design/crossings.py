#!/usr/bin/env python3
import argparse
import datetime
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import values as values_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.rst"

# two runs side by side, one ngspice process each
PARALLEL = 2

# crossings of the specification's ranges that the locked corners leave out;
# each takes the .params of the locked corners with its MOS process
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

# block, configuration, bench, mismatch samples (0 leaves the sampled rows out)
RUNS = [
    ("qr_core", "quietrail_core", "corestart", 30),
    ("qr_core", "quietrail", "ota", 0),
    ("qr_pass, qr_miller", "quietrail", "loop", 0),
    ("qr_fb", "quietrail", "dc", 0),
    ("qr_rcf", "quietrail", "startup", 0),
    ("qr_ldo", "quietrail", "psrr", 0),
    ("qr_ldo", "quietrail", "noise", 0),
    ("qr_ldo", "quietrail", "loadstep", 0),
    ("qr_pgood", "quietrail", "pgood", 30),
    ("qr_rx", "quietrail", "rxstart", 0),
]

# figures shown in the record, of those that each bench prints
FIGURES = {
    "corestart": ("bias_start_us", "tail_v", "gate_v"),
    "ota": ("gate_rise_v", "tail_v"),
    "loop": ("pm_deg", "ugf_mhz", "tdc_db"),
    "dc": ("vout_v", "vout_min_v", "vout_max_v", "tail_v"),
    "startup": ("vout_v", "filter_tau_us", "bias_start_us", "iq_ua"),
    "psrr": ("dc_db", "f100k_db", "worst_db", "worst_mhz"),
    "noise": ("vn_uvrms", "vn100k_nv"),
    "loadstep": ("undershoot_mv", "overshoot_mv"),
    "pgood": ("rise_v", "fall_v", "hysteresis_mv", "iq_ua"),
    "rxstart": ("vout_v", "vout_la_v", "peak_fast_v", "peak_la_fast_v", "peak_slow_v", "peak_la_slow_v"),
}

LEFT_OUT = [
    ("Skewed MOS (sf, fs)",
     "Not run. The kit has both corners, but the specification names only slow and cold, fast and hot at "
     "the low supply, and passives against transistors. The NMOS pair, its PMOS mirror and the PMOS pass "
     "device would each move at a skewed corner, so these corners remain open."),
    ("Slow MOS at 1.9 V, fast MOS at 1.7 V and -40 C",
     "Not run, because they are not among the crossings that the specification names. The dc testbench "
     "sweeps the supply over 1.7 to 1.9 V at every crossing, so the output figures see both ends. The AC, "
     "noise and transient testbenches run at the crossing's own supply only."),
    ("Typical MOS away from 1.8 V and 27 C",
     "Not run. It is assumed to lie between the slow and fast runs at the same temperature and supply."),
    ("Resistors and capacitors at opposite ends",
     "Not run. The crossover (gm1 set by the rppd Rs, over the MIM Cc) and the filter's time constant "
     "(rhigh times MIM) reach their ends with both passives at the same end, so the split cases fall "
     "between the crossings run. Only the noise moves the other way between the divider and the filter, "
     "and it has more than 150 uVrms of margin at every locked corner."),
    ("Bipolar corners (hbt) apart from the passives",
     "Not run. hbt moves with res and cap in every crossing, as in the locked corners, so the bipolar "
     "devices never sit at the other end from the resistors and capacitors."),
    ("Blocks of the reference, the LA channel and the control port",
     "Not run one by one. The testbenches of qr_bgr_open, qr_trim, qr_refbuf, qr_refsel, qr_miller_la, "
     "the level shifters and qr_ctrl (bgrloop, bgrstart, bgrpsrr, bgrmin, trim, la, laloop, rxstep, "
     "rxmodes, ls, ctrl) run at the locked corners only. rxstart starts the whole qr_rx at every "
     "crossing, with the bandgap enabled and both channels on the VREF pin, and judges the two outputs "
     "and their peaks."),
    ("Testbench model",
     "Not run. Its rows judge the Verilog-A model against the transistors at the locked corners, not a "
     "block. The transistors' PSRR at every crossing is in the psrr runs."),
    ("Testbench budget",
     "Not run. Its rows are ratios of simulated terms to the error budget's equations. The figures that "
     "the budget splits (output, noise) are judged here directly by the dc and noise runs."),
    ("Rows accuracy_low and accuracy_high",
     "Left out. They take 3 sigma of 30 mismatch samples of the dc testbench, which runs here once "
     "without mismatch. Its line and load extremes (vout_min_v, vout_max_v) are shown as figures and "
     "are not judged."),
]

NETLIST_WORDS = {
    "extracted": ("the netlist extracted from its layout", "the netlists extracted from their layouts"),
    "schematic": ("its schematic", "their schematics"),
}


class CrossingError(Exception):
    pass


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


def included(source, root=ROOT):
    names = source.get("include", [])
    names = [names] if isinstance(names, str) else names
    parts = []
    for name in names:
        path = root / name
        if not path.is_file():
            raise CrossingError(f"the included file {name} does not exist")
        parts.append(tomllib.loads(path.read_text()))
    return parts


def locked_corners(source, root=ROOT):
    return [corner for part in [*included(source, root), source] for corner in part.get("corner", [])]


def crossing_parameters(crossing, corners):
    """The .params of the locked corners with the crossing's MOS process; those corners must agree."""
    found = {json.dumps(corner.get("params", {}), sort_keys=True)
             for corner in corners if corner.get("process") == crossing["process"]}
    if len(found) > 1:
        raise CrossingError(f"the locked {crossing['process']} corners disagree on their params: {', '.join(sorted(found))}")
    return json.loads(found.pop()) if found else {}


def crossing_config(name, root=ROOT):
    """The configuration with its faults left out and the crossings added as corners."""
    path = root / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise CrossingError(f"no configuration {path.relative_to(root)}")
    source = tomllib.loads(path.read_text())
    if "include" not in source:
        raise CrossingError(f"{path.relative_to(root)} includes no locked limits")
    corners = locked_corners(source, root)
    parts = [f"include = {toml_value(source['include'])}\n"]
    for key in ("vars", "library", "spice"):
        if key in source:
            parts.append(toml_table(f"[{key}]", source[key]))
    for key in ("cell", "bench", "spec"):
        parts += [toml_table(f"[[{key}]]", entry) for entry in source.get(key, [])]
    for crossing in CROSSINGS:
        entry = {key: value for key, value in crossing.items() if key != "about"}
        parameters = crossing_parameters(crossing, corners)
        if parameters:
            entry["params"] = parameters
        parts.append(toml_table("[[corner]]", entry))
    return "\n".join(parts), source


def rows_of(source, root=ROOT):
    """Every [[spec]] row that the configuration and its includes hold, by name."""
    return {row["name"]: row for part in [*included(source, root), source] for row in part.get("spec", [])}


# runs

def run(config, crossing, bench, samples, schematic, folder):
    out = folder / "runs" / f"{crossing}.{bench}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing,
               "--samples", str(samples), "-j", "1", "--out", str(out.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if out.is_dir():
        (out / "signoff.out").write_text(done.stdout + done.stderr)
    return {"crossing": crossing, "bench": bench, "folder": out, "code": done.returncode,
            "stdout": done.stdout, "stderr": done.stderr}


def printed_values(text):
    """'a=1.2, b=3..4(sigma 0.1)' as a dict of the printed strings."""
    values = {}
    for pair in text.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise CrossingError(f"not a name=value figure: {pair!r}")
        values[name.strip()] = value.strip()
    return values


def outcome(result):
    """Figures and row verdicts as signoff printed them; a run that printed no verdict is a failure."""
    bench, crossing = result["bench"], result["crossing"]
    figures, rows = [], []
    for line in result["stdout"].splitlines():
        if line.startswith("row "):
            name, comma, verdict = line[4:].partition(", ")
            if not comma or not verdict.strip() or " " in name:
                raise CrossingError(f"{crossing} {bench}: not a row verdict: {line!r}")
            rows.append((name, verdict))
        elif line.startswith(f"{bench} {crossing}") and ": " in line:
            label, _, printed = line.partition(": ")
            point = label[len(bench) + len(crossing) + 2:].strip()
            if "runs failed" in printed or "=" not in printed:
                figures.append((point, [printed]))
                continue
            values = printed_values(printed)
            wanted = [f"{name} = {values[name]}" for name in FIGURES[bench] if name in values]
            figures.append((point, wanted or [printed]))
    if result["code"] not in (0, 1) or not rows:
        problem = (result["stderr"].strip() or result["stdout"].strip() or "no output").splitlines()[-1]
        rows.append(("run", f"failed (exit {result['code']}): {problem}"))
    return figures, rows


def missed(verdict):
    return not verdict.startswith("met") and not verdict.startswith("measured")


def kind_of(name, rows):
    """binding, stretch or typical: how a missed row counts at a crossing."""
    row = rows.get(name, {})
    if row.get("stretch"):
        return "stretch"
    if row.get("corners") == ["tt"]:
        return "typical"
    return "binding"


def netlists(folder):
    """Each cell of a run and whether it ran extracted or from its schematic, from the run's own netlists."""
    path = Path(folder) / "netlists"
    if not path.is_dir():
        raise CrossingError(f"{path} does not exist")
    kinds = {}
    for netlist in sorted(path.glob("*.spice")):
        cell, _, suffix = netlist.name[:-len(".spice")].partition(".")
        kind = {"": "extracted", "schematic": "schematic"}.get(suffix)
        if kind is None:
            raise CrossingError(f"{netlist}: not a netlist name that signoff writes")
        if kinds.get(cell, kind) != kind:
            raise CrossingError(f"{path}: {cell} is there both extracted and as its schematic")
        kinds[cell] = kind
    if not kinds:
        raise CrossingError(f"{path} holds no netlist")
    return kinds


def read_values(path):
    """The (row, where, value) triples of a run's spec/values.csv."""
    try:
        return values_file.read_values(path)
    except values_file.ValuesError as error:
        raise CrossingError(str(error)) from None


def margin(row, value):
    """Distance inside the row's nearer bar; negative outside it."""
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    if not bars:
        raise CrossingError(f"the row {row.get('name', '?')} has no bar")
    return min(bars)


def worst_values(values, rows):
    """For each row with a bar, the value nearest or furthest past it, with where it was."""
    worst = {}
    for name, where, value in values:
        row = rows.get(name)
        if row is None:
            raise CrossingError(f"values of an unknown row {name}")
        if "min" not in row and "max" not in row:
            continue
        if name not in worst or margin(row, value) < margin(row, worst[name][1]):
            worst[name] = (where, value)
    return worst


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + " (stretch)" * bool(row.get("stretch"))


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
        raise CrossingError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise CrossingError(f"git status failed: {dirty.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" * bool(dirty.stdout.strip()))


def netlist_sentence(kinds):
    """kinds maps each cell to the set of ways it ran over every run."""
    mixed = sorted(cell for cell, ways in kinds.items() if len(ways) > 1)
    if mixed:
        return f"{', '.join(mixed)} ran extracted in some runs and from the schematic in others"
    groups = {}
    for cell, ways in sorted(kinds.items()):
        groups.setdefault(next(iter(ways)), []).append(cell)
    parts = [f"{', '.join(cells)} from {NETLIST_WORDS[way][len(cells) > 1]}" for way, cells in sorted(groups.items())]
    return "every run simulated " + " and ".join(parts)


def tabulate(results, rows):
    """The results table, the worst of each row over the crossings, the misses and the cells' netlists."""
    table, misses, kinds, values = [], {"binding": [], "stretch": [], "typical": []}, {}, []
    for result in results:
        where = f"{result['crossing']}, {result['bench']}"
        try:
            figures, verdicts = outcome(result)
        except CrossingError as error:
            figures, verdicts = [], [("record", f"failed: {error}")]
        if not any(name in ("run", "record") for name, _ in verdicts):
            try:
                for cell, kind in netlists(result["folder"]).items():
                    kinds.setdefault(cell, set()).add(kind)
                values += read_values(result["folder"] / "spec" / "values.csv")
            except CrossingError as error:
                verdicts.append(("record", f"failed: {error}"))
        shown = [f"{point}: {', '.join(printed)}" if point else ", ".join(printed) for point, printed in figures]
        lines = []
        for name, verdict in verdicts:
            kind = kind_of(name, rows) if name in rows else "binding"
            note = {"stretch": " (stretch)", "typical": " (a typical-corner row of the specification)"}.get(kind, "")
            lines.append(f"{name}: {verdict}{note}")
            if missed(verdict):
                misses[kind].append(f"{where}: {name}: {verdict}")
        table.append([result["crossing"], result["bench"], shown, lines])

    verdict_at = {}
    for crossing_table in table:
        for line in crossing_table[3]:
            name, _, verdict = line.partition(": ")
            verdict_at[(crossing_table[0], name)] = verdict.split(":")[0]
    summary = []
    for name, (where, value) in worst_values(values, rows).items():
        crossing = where.split()[0]
        row = rows[name]
        summary.append([name, limit_text(row), f"{value:.5g} {row.get('unit', '')}".strip(), where,
                        verdict_at.get((crossing, name), "")])
    return table, summary, misses, kinds


def record(results, rows, started, revision):
    table, summary, misses, kinds = tabulate(results, rows)
    corners = [[crossing["name"], crossing["process"], f"{crossing['vdd']:g} V", f"{crossing['temp']:g} C",
                crossing.get("res", "typ"), crossing["about"]] for crossing in CROSSINGS]
    text = [
        "Corner crossings",
        "================",
        "",
        "This record is generated by ``design/crossings.py`` (``make crossings``) and is not edited by hand.",
        f"It holds the run started {started:%Y-%m-%d %H:%M} UTC at commit {revision}, in which "
        f"{netlist_sentence(kinds) if kinds else 'no run left a netlist'}.",
        "",
        "The shortest testbench of each block of the TIA channel and of the supply-good detector, the "
        "whole regulator's psrr, noise and load-step testbenches, and the start-up of the whole qr_rx run "
        "once at every crossing below. signoff judges the figures against the locked rows and the "
        "project's own rows of the configuration, with the crossings added as corners. The core's start-up "
        "row and the supply-good trips keep their 30 mismatch samples, and every other testbench runs "
        "without mismatch. Rows that the "
        "specification sets at the typical corner alone are judged for reference and are not counted as "
        "misses, and stretch rows gate nothing. signoff's verdicts read \"on the schematic\" wherever any "
        "cell of a run is simulated from its schematic.",
        "",
        "Crossings",
        "---------",
        "",
        list_table(["Crossing", "MOS", "Supply", "Temperature", "Passives", "Case"], corners, [14, 6, 8, 10, 8, 40]),
        "Blocks and testbenches",
        "----------------------",
        "",
        list_table(["Block", "Testbench", "Samples"],
                   [[block, bench, str(samples) if samples else "none"] for block, _, bench, samples in RUNS],
                   [30, 20, 10]),
        "Left out",
        "--------",
        "",
        list_table(["Case", "Reason"], [list(item) for item in LEFT_OUT], [30, 70]),
        "Worst over the crossings",
        "------------------------",
        "",
        "Each row's figure nearest its limit, or furthest past it, over every crossing and point.",
        "",
        list_table(["Row", "Limit", "Worst", "Where", "Verdict there"], summary, [18, 16, 12, 24, 30])
        if summary else "No run gave a figure.\n",
        "Results",
        "-------",
        "",
        list_table(["Crossing", "Testbench", "Figures", "Rows"], table, [12, 10, 38, 40]),
        "Misses",
        "------",
        "",
    ]
    text += [f"- {miss}" for miss in misses["binding"]] or ["No binding row was missed at any crossing."]
    for kind, heading in (("stretch", "Stretch rows missed, which gate nothing:"),
                          ("typical", "Typical-corner rows outside their limits at a crossing, for reference:")):
        if misses[kind]:
            text += ["", heading, ""] + [f"- {miss}" for miss in misses[kind]]
    RECORD.write_text("\n".join(text) + "\n")
    return misses


def save_run(path, started, revision, results):
    saved = [{**result, "folder": str(Path(result["folder"]).relative_to(ROOT))} for result in results]
    Path(path).write_text(json.dumps({"started": started.isoformat(), "commit": revision, "results": saved}, indent=1))


def load_run(path):
    """A run saved by save_run, with each result's folder under the project's root again."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no saved run {path}: run make crossings first")
    try:
        saved = json.loads(path.read_text())
        started = datetime.datetime.fromisoformat(saved["started"])
        results = [{**result, "folder": ROOT / result["folder"]} for result in saved["results"]]
        for result in results:
            for key in ("crossing", "bench", "code", "stdout", "stderr"):
                result[key]
        return started, str(saved["commit"]), results
    except (ValueError, KeyError, TypeError) as error:
        raise CrossingError(f"{path} is not a saved run: {error!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    parser.add_argument("--schematic", action="store_true", help="simulate qr_core from its schematic")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="signoff sim runs at once, one core each")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder for the configurations and runs")
    parser.add_argument("--record", action="store_true", help="write the record again from the run saved in --out")
    args = parser.parse_args(argv)
    folder = args.out if args.out.is_absolute() else ROOT / args.out
    saved = folder / "run.json"

    started = datetime.datetime.now(datetime.timezone.utc)
    configs, rows = {}, {}
    try:
        if missing := [bench for _, _, bench, _ in RUNS if bench not in FIGURES]:
            raise CrossingError(f"no FIGURES entry for {', '.join(missing)}")
        folder.mkdir(parents=True, exist_ok=True)
        for name in sorted({config for _, config, _, _ in RUNS}):
            text, source = crossing_config(name)
            rows |= rows_of(source)
            if args.record:
                continue
            configs[name] = folder / f"{name}.toml"
            configs[name].write_text(text)
            check = subprocess.run(["signoff", "validate", str(configs[name].relative_to(ROOT))], cwd=ROOT,
                                   capture_output=True, text=True)
            if check.returncode != 0:
                raise CrossingError(f"signoff validate {configs[name].name}: {(check.stdout + check.stderr).strip()}")
        if args.record:
            started, revision, results = load_run(saved)
        else:
            revision = commit()
    except (OSError, CrossingError, tomllib.TOMLDecodeError, TypeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    if not args.record:
        jobs = [(configs[config], crossing["name"], bench, samples, args.schematic, folder)
                for crossing in CROSSINGS for _, config, bench, samples in RUNS]
        with ThreadPoolExecutor(args.parallel) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
        save_run(saved, started, revision, results)

    misses = record(results, rows, started, revision)
    print(f"crossings: {len(results)} runs recorded in {RECORD.relative_to(ROOT)}, "
          f"{len(misses['binding'])} binding rows missed, {len(misses['stretch'])} stretch rows missed")
    for miss in misses["binding"] + misses["stretch"]:
        print(f"  {miss}")
    return 1 if misses["binding"] else 0


if __name__ == "__main__":
    sys.exit(main())
