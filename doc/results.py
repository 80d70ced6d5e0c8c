#!/usr/bin/env python3
"""Writes doc/results.rst, the datasheet's table of every row, and doc/model_results.rst,
the model against the transistors at every corner, from what `signoff run` leaves in
build/signoff; --markdown prints the table of rows for the README."""
import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("quietrail", "quietrail_core")

TITLES = {
    "function_tt": "Output at 3 mA, typical",
    "function": "Output at 3 mA",
    "accuracy_low": "Lowest output over line and load, mean - 3 sigma (30 seeds)",
    "accuracy_high": "Highest output over line and load, mean + 3 sigma (30 seeds)",
    "noise": "Output noise, 10 kHz to 10 MHz, 3 mA",
    "psrr_dc": "PSRR at DC, 3 mA",
    "psrr_100k": "PSRR at 100 kHz, 3 mA",
    "phase_margin": "Phase margin, 50 uA to 3 mA",
    "startup": "Output 1 ms after a 10 us supply ramp",
    "iq": "Quiescent current, no load",
    "undershoot": "Undershoot, 0.3 to 3 mA in 1 us",
    "model_psrr": "Model PSRR error at 100 kHz, 3 mA",
    "phase_margin_noload": "Phase margin, no load",
    "ugf_floor": "Loop crossover at 3 mA",
    "ota_polarity": "First-stage polarity, GATE rise for FB 0.96 to 1.04 V",
    "filter_tau": "Reference filter time constant",
    "bias_start_20u": "V(Rs) / T 20 us after the supply ramp",
    "bias_settled_1m": "V(Rs) / T at 1 ms",
    "noise_op_out": "Noise testbench operating point, output",
    "noise_op_bias": "Noise testbench operating point, V(Rs) / T",
    "psrr_op_out": "PSRR testbench operating point, output",
    "psrr_op_bias": "PSRR testbench operating point, V(Rs) / T",
    "loop_op_out": "Loop testbench operating point, output",
    "loop_op_bias": "Loop testbench operating point, V(Rs) / T",
    "model_ugf": "Model loop crossover at 3 mA",
    "model_psrr_floor": "Model PSRR at 100 kHz, 3 mA",
    "budget_line": "Line shift over its budget",
    "budget_load": "Load shift over its budget",
    "budget_offset": "First-stage offset share, sigma (30 seeds)",
    "budget_divider": "Divider mismatch share, sigma (30 seeds)",
    "budget_amplifier_noise": "First-stage noise over its budget",
    "budget_divider_noise": "Divider noise over its budget",
    "budget_filter_noise": "Filter noise over its budget",
    "budget_noise": "Total noise over the budgeted terms",
    "core_startup": "Core start-up from a 10 us ramp (30 seeds)",
    "core_area": "Core area",
    "bgr_psrr_dc": "Bandgap VTAP supply rejection at DC, code 32",
    "bgrloop_op": "Bandgap loop testbench operating point, VTAP",
    "bgrpsrr_op": "Bandgap supply testbench operating point, VTAP",
    "bgr_off_current": "Reference supply current, EN low",
    "trim_accuracy_low": "Trimmed lowest output over line and load, mean - 3 sigma (30 seeds)",
    "trim_accuracy_high": "Trimmed highest output over line and load, mean + 3 sigma (30 seeds)",
    "trim_code_margin": "Trim codes left to the nearer end of the range (30 seeds)",
    "rx_noise": "Output noise, 10 kHz to 10 MHz, 3 mA, internal reference",
    "rx_psrr_dc": "PSRR at DC, 3 mA, internal reference",
    "rx_psrr_100k": "PSRR at 100 kHz, 3 mA, internal reference",
    "rxnoise_op_out": "Internal-reference noise testbench operating point, output",
    "rxpsrr_op_out": "Internal-reference PSRR testbench operating point, output",
    "ref_function_tt": "Output at 3 mA on the trimmed internal reference, typical",
    "ref_function": "Output at 3 mA on the trimmed internal reference",
    "bgr_startup": "Bandgap start-up from a 10 us ramp (30 seeds)",
    "bgr_stability": "Bandgap loop phase margin",
    "la_function_tt": "OUTLA at 6 mA, typical",
    "la_function": "OUTLA at 6 mA",
    "la_phase_margin": "LA channel phase margin, 50 uA to 6 mA",
    "rx_startup": "OUT 1 ms after a 10 us supply ramp, qr_rx on the VREF pin",
    "rx_startup_la": "OUTLA 1 ms after a 10 us supply ramp, qr_rx on the VREF pin",
    "ctrl_failures": "Control register testbench failures",
    "ctrl_unknowns": "Control register outputs unknown after reset",
    "flow_violations": "Control logic routing, DRC and antenna violations",
    "flow_setup_slack": "Control logic setup slack, slow and fast corners",
    "flow_hold_slack": "Control logic hold slack, slow and fast corners",
    "bgr_min_supply": "Bandgap lowest regulating supply on a 1 ms ramp (30 seeds)",
    "bgr_final": "Bandgap VTAP at the end of the start-up run (30 seeds)",
    "rx_noise_plan": "Output noise on the internal reference, planned share",
    "la_phase_margin_noload": "LA channel phase margin, no load",
    "la_ugf_floor": "LA channel loop crossover at 6 mA",
    "laloop_op_out": "LA loop testbench operating point, OUTLA",
    "laloop_op_bias": "LA loop testbench operating point, V(Rs) / T",
    "la_noise": "OUTLA noise, 10 kHz to 10 MHz, 6 mA",
    "la_psrr_dc": "OUTLA PSRR at DC, 6 mA",
    "la_psrr_100k": "OUTLA PSRR at 100 kHz, 6 mA",
    "la_op_out": "LA testbench operating point, OUT",
    "la_op_bias": "LA testbench operating point, V(Rs) / T",
    "la_accuracy_low": "Lowest OUTLA over line and load, mean - 3 sigma (30 seeds)",
    "la_accuracy_high": "Highest OUTLA over line and load, mean + 3 sigma (30 seeds)",
    "la_trim_accuracy_low": "Trimmed lowest OUTLA over line and load, mean - 3 sigma (30 seeds)",
    "la_trim_accuracy_high": "Trimmed highest OUTLA over line and load, mean + 3 sigma (30 seeds)",
    "rx_peak_fast": "Peak of OUT, 10 us supply ramp",
    "rx_peak_la_fast": "Peak of OUTLA, 10 us supply ramp",
    "rx_peak_slow": "Peak of OUT, 1 ms supply ramp",
    "rx_peak_la_slow": "Peak of OUTLA, 1 ms supply ramp",
    "rx_slow_out": "OUT 0.6 ms after a 1 ms supply ramp",
    "rx_slow_out_la": "OUTLA 0.6 ms after a 1 ms supply ramp",
    "la_undershoot": "OUTLA undershoot, 0.6 to 6 mA in 1 us",
    "rx_isolation": "OUT peak deviation during the LA step",
    "modes_iq_off": "Supply current, off (EN low)",
    "modes_iq_tia": "Supply current, TIA only, no load",
    "modes_iq_both": "Supply current, both outputs, no load",
    "la_wake": "OUTLA in its band after ENLA rises",
    "la_wake_peak": "Peak of OUTLA after ENLA rises",
    "la_discharge": "OUTLA below 50 mV after ENLA falls",
    "modes_out_deviation": "OUT peak deviation while ENLA changes",
    "modes_off_out": "Highest OUT with EN low",
    "modes_off_out_la": "Highest OUTLA with EN low",
    "modes_restart": "OUT 1 ms after EN rises",
    "modes_restart_la": "OUTLA 1 ms after EN rises",
    "pgood_rise": "Supply-good rising threshold",
    "pgood_fall": "Supply-good falling threshold",
    "pgood_rise_samples": "Supply-good rising threshold (30 seeds)",
    "pgood_fall_samples": "Supply-good falling threshold (30 seeds)",
    "pgood_hysteresis": "Supply-good hysteresis",
    "pgood_current": "Supply-good detector current, EN high",
    "pgood_off_current": "Supply-good detector current, EN low",
    "ctrl_frames": "Control register testbench frames",
    "ls_h_rise": "Level shifter resting high, rising delay",
    "ls_h_fall": "Level shifter resting high, falling delay",
    "ls_h_iq": "Level shifter resting high, static current",
    "ls_h_rest": "Level shifter resting high, OUT from VDD without DVDD",
    "ls_h_follow": "Level shifter resting high, OUT from its level with DVDD first",
    "ls_l_rise": "Level shifter resting low, rising delay",
    "ls_l_fall": "Level shifter resting low, falling delay",
    "ls_l_iq": "Level shifter resting low, static current",
    "ls_l_rest": "Level shifter resting low, OUT from VSS without DVDD",
    "ls_l_follow": "Level shifter resting low, OUT from its level with DVDD first",
    "cosim_reset_out": "OUT after reset over the serial port's power-up",
    "cosim_reset_out_la": "OUTLA after reset over the serial port's power-up",
    "cosim_internal_out": "OUT on VTAP at code 32, loaded over the serial port",
    "cosim_step_up": "OUT step per code, code 32 to 40 over the serial port",
    "cosim_step_down": "OUT step per code, code 32 to 24 over the serial port",
    "cosim_readback": "SDO read-back bit errors, three frames",
    "cosim_readback_bits": "SDO read-back bits",
    "cosim_no_dvdd_out": "OUT 1 ms after a supply ramp with DVDD at 0 V",
    "cosim_no_dvdd_out_la": "OUTLA 1 ms after a supply ramp with DVDD at 0 V",
    "core_area_max": "Core area, floorplan bound",
}


class ResultsError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and the files that it includes, in their order."""
    rows, path = [], ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    corners = []
    for name in [included] if isinstance(included, str) else included:
        corners += [corner["name"] for corner in tomllib.loads((ROOT / name).read_text()).get("corner", [])]
    return rows + data.get("spec", []), corners


# decimals by unit
DECIMALS = {"V": 4, "uVrms": 1, "dB": 1, "deg": 1, "MHz": 2, "uA": 1, "mV": 1, "us": 2, "ns": 3, "uV/K": 0, "nA": 3, "": 2}


# rows read closer than their unit's default
ROW_DECIMALS = {"model_psrr": 2, "bgr_off_current": 4, "trim_code_margin": 0, "modes_iq_off": 4, "rx_isolation": 3,
                "modes_out_deviation": 3, "pgood_off_current": 4, "ls_h_rest": 6, "ls_l_rest": 6, "ls_h_follow": 6,
                "ls_l_follow": 6}


def number(value, unit, row=""):
    if unit == "um2":
        return f"{value:,.0f}"
    decimals = ROW_DECIMALS.get(row, DECIMALS[unit])
    return f"{value:.{min(decimals, 1) if abs(value) >= 100 else decimals}f}"


def load_text(match):
    value = match[1]
    if value == "0":
        return ", no load"
    return ", " + value.replace("u", " uA").replace("m", " mA")


def limit_text(row, unit):
    low, high = row.get("min"), row.get("max")
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f">= {low:g}{suffix}"
    if high is not None:
        return f"<= {high:g}{suffix}"
    return "reported"


def source_of(config, row, netlist):
    if row["figure"].endswith("area_um2"):
        return "layout"
    if config == "quietrail_core":
        return f"{netlist}, core alone"
    if row["name"] == "model_psrr":
        return f"model and {netlist}"
    if row["figure"].startswith("model."):
        return "model" if netlist == "extracted" else f"model of the {netlist}"
    return netlist


# signoff heads each cell in a run's cells.spice with its name, and a drawn cell with its extractor too.
# The netlist column of values.csv is not used: `signoff sim` writes schematic there for the extracted core.
CORE = "qr_core"
CORE_HEADING = re.compile(rf"(?m)^\* {CORE}(, extracted by \w+)?[ \t]*$")
CORE_SUBCKT = re.compile(rf"(?im)^\.subckt\s+{CORE}\s")


def netlist_of(folder):
    """'extracted' or 'schematic': how qr_core ran in one run folder; 'schematic' where no qr_core ran."""
    cells = folder / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise ResultsError(f"no readable cells file {cells}: {error.strerror}") from None

    # command benches leave no run.sp and include the cells through $SIGNOFF_NETLIST
    deck = folder / "run.sp"
    if deck.exists():
        try:
            own = deck.read_text()
        except OSError as error:
            raise ResultsError(f"no readable deck {deck}: {error.strerror}") from None
        if not re.search(r'(?im)^\.include\s+"?cells\.spice"?\s*$', own):
            raise ResultsError(f"{deck} does not include cells.spice")
        if CORE_SUBCKT.search(own):
            raise ResultsError(f"{deck} holds a {CORE} of its own")

    headings = CORE_HEADING.findall(text)
    if not headings and not CORE_SUBCKT.search(text) and not re.search(rf"(?im)^x\S*\s.*\s{CORE}\s*$", text):
        # a bench of blocks that are not drawn, such as the bandgap's, runs no qr_core at all
        return "schematic"
    if len(headings) != 1 or len(CORE_SUBCKT.findall(text)) != 1:
        raise ResultsError(f"{cells} holds {len(headings)} headed copies of {CORE}, not one")
    return "extracted" if headings[0] else "schematic"


STATISTIC = re.compile(r"^(\S+), (?:3?sigma) of (\d+) samples$")


def folder_of(spec, row, where):
    """signoff names a run's folder after its corner, at values and sample, with '_' for spaces and '='."""
    folder = spec / row["figure"].split(".")[0] / re.sub(r"[ =]", "_", where)
    if not folder.is_dir():
        raise ResultsError(f"row {row['name']}: no run folder {folder} for {where}")
    return folder


def folders_of(spec, row, where):
    """The run folders behind one value: a statistic over samples stands for every sample's run."""
    if match := STATISTIC.match(where):
        corner, count = match[1], int(match[2])
        return [folder_of(spec, row, f"{corner} sample {index}") for index in range(1, count + 1)]
    return [folder_of(spec, row, where)]


def row_netlist(spec, row, found):
    """The netlist of every run behind a row, which must be one and the same."""
    if not found:
        raise ResultsError(f"row {row['name']} has a figure but no value in {spec / 'values.csv'}")
    runs = {}
    for where, _ in found:
        for folder in folders_of(spec, row, where):
            runs.setdefault(netlist_of(folder), []).append(folder.name)
    if len(runs) > 1:
        mixed = "; ".join(f"{kind} at {', '.join(places)}" for kind, places in sorted(runs.items()))
        raise ResultsError(f"row {row['name']} ran on different netlists: {mixed}")
    return next(iter(runs))


def report_of(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"no readable report {path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise ResultsError(f"{path} holds no verdict, figures and checks")
    try:
        items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    except (AttributeError, KeyError, TypeError):
        raise ResultsError(f"{path} holds a spec item without a name") from None

    values = {}
    table = folder / "spec" / "values.csv"
    try:
        with open(table, newline="") as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"no readable value table {table}: {error}") from None
    return report, values, items


def config_lines(config, rows, corners, folder):
    """Table lines of one configuration from its run in folder (build/signoff/CONFIG), and its verdict."""
    report, values, items = report_of(folder)
    lines = []
    stretch = {row["figure"]: row for row in rows if row.get("stretch") and row.get("min", row.get("max")) is not None}
    for row in rows:
        name = row["name"]
        if row.get("stretch") and row["figure"] in {other["figure"] for other in rows if not other.get("stretch")}:
            continue
        if name not in TITLES:
            raise ResultsError(f"row {name} has no title in doc/results.py")
        unit = row.get("unit", "")
        limit = limit_text(row, unit)
        if (twin := stretch.get(row["figure"])) is not None and twin is not row:
            limit += f" (stretch {twin.get('min', twin.get('max')):g})"
        figure = report["figures"].get(f"spec.{name}")
        found = values.get(name, [])
        if figure is None:
            status = items.get(name, {}).get("text", "no figure")
            lines.append((TITLES[name], limit, "not measured", "", "", "not run", status))
            continue
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise ResultsError(f"figure spec.{name} is {figure!r}, not a number")
        netlist = None if row["figure"].endswith("area_um2") else row_netlist(folder / "spec", row, found)

        # the corner is the one whose value is the figure; statistics name theirs in the text
        corner = ""
        text = items.get(name, {}).get("text", "")
        if match := re.search(r"\) at (.+?)(?:;|$)", text):
            corner = match[1]
        elif found:
            corner = min(found, key=lambda entry: abs(entry[1] - figure))[0]
        corner = re.sub(r" iload=(\S+)", load_text, corner)
        corner = re.sub(r",? ?3sigma of 30 samples|,? ?sigma of 30 samples", "", corner)
        corner = re.sub(r" sample \d+", "", corner)
        if corner.split(",")[0] not in corners:
            corner = ""
        spread = ""
        if len(found) > 1 and "samples" not in row:
            least, most = min(value for _, value in found), max(value for _, value in found)
            spread = f"{number(least, unit, name)} to {number(most, unit, name)}"
        status = items.get(name, {}).get("status", "stretch" if row.get("stretch") else "")
        lines.append((TITLES[name], limit, f"{number(figure, unit, name)} {unit}".strip(), corner, spread,
                      source_of(config, row, netlist), status))
    return lines, report["verdict"]


def table(run):
    lines, verdicts = [], {}
    for config in CONFIGS:
        rows, corners = rows_of(config)
        found, verdicts[config] = config_lines(config, rows, corners, run / "build" / "signoff" / config)
        lines += found
    return lines, verdicts


# model testbench figures against the transistors', per corner
MODEL_COLUMNS = (("PSRR 100 kHz (dB)", "psrr100k_db", "transistor_psrr100k_db", 2),
                 ("Crossover (MHz)", "ugf_mhz", "transistor_ugf_mhz", 3),
                 ("Phase margin (deg)", "pm_deg", "transistor_pm_deg", 1),
                 ("Noise (uVrms)", "noise_uvrms", "transistor_noise_uvrms", 1))


def model_table(run):
    lines = []
    for corner in rows_of("quietrail")[1]:
        log = run / "build" / "signoff" / "quietrail" / "spec" / "model" / corner / "command.log"
        try:
            printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
            figures = {name: float(value) for name, value in printed.items()}
        except (OSError, ValueError) as error:
            raise ResultsError(f"no readable model run at {corner}: {error}") from None
        cells = [corner]
        for _, model, transistors, decimals in MODEL_COLUMNS:
            if model not in figures or transistors not in figures:
                raise ResultsError(f"the model run at {corner} printed no {model} or {transistors}")
            cells.append(f"{figures[model]:.{decimals}f} / {figures[transistors]:.{decimals}f}")
        for name in ("psrr100k_err_db", "psrr_sweep_err_db", "psrr_sweep_err_khz"):
            if name not in figures:
                raise ResultsError(f"the model run at {corner} printed no {name}")
        cells.append(f"{figures['psrr_sweep_err_db']:.2f} at {figures['psrr_sweep_err_khz']:.2g} kHz")
        lines.append(cells)
    return lines


def commit(run):
    done = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ResultsError(f"git could not name the commit of {run}")
    dirty = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+dirty" if dirty else "")


HEADINGS = ("Row", "Limit", "Worst", "Corner", "Range", "Source")


def markdown(lines):
    out = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    out += ["| " + " | ".join(line[:6]) + " |" for line in lines]
    return "\n".join(out) + "\n"


def restructured(lines, verdicts, run):
    ends = " and ".join(f"``signoff/{name}.toml`` SIGNOFF {verdict}" for name, verdict in verdicts.items())
    out = [".. generated by doc/results.py from the reports of `signoff run`; not edited by hand", "",
           f"CI run at commit {run}, which ended {ends}.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + [line[:6] for line in lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def restructured_model(lines, run):
    out = [".. generated by doc/results.py from the model testbench runs of `signoff run`; not edited by hand", "",
           f"CI run at commit {run}, model testbench at every corner.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    headings = ["Corner"] + [column[0] + ", model / transistors" for column in MODEL_COLUMNS] + [
        "Largest PSRR difference, 10 Hz to 100 MHz"]
    for cells in [headings] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the table of every row from the last signoff run")
    parser.add_argument("--markdown", action="store_true", help="print the table for the README")
    parser.add_argument("--run", type=Path, default=ROOT, help="the clone that ran CI, this tree by default")
    args = parser.parse_args(argv)
    try:
        lines, verdicts = table(args.run.resolve())
        model = model_table(args.run.resolve())
        run = commit(args.run.resolve())
    except (ResultsError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    if args.markdown:
        sys.stdout.write(markdown(lines))
    else:
        (ROOT / "doc" / "results.rst").write_text(restructured(lines, verdicts, run))
        (ROOT / "doc" / "model_results.rst").write_text(restructured_model(model, run))
    unmet = [line[0] for line in lines if line[6] not in ("pass", "stretch")]
    for title in unmet:
        print(f"results: not met: {title}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
