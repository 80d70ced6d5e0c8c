import csv
import importlib.util
import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

FIXTURES = ROOT / "tests" / "fixtures"
NETLISTS = FIXTURES / "results_netlists"
# runs with the core drawn and extracted, and with the core on its schematic
FOLDERS = {"extracted": "drawn", "schematic": "schematic"}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NAMES = ["psrr_100k", "psrr_100k_stretch", "phase_margin", "phase_margin_noload", "model_psrr", "model_ugf"]


def rows(config, names=None):
    found = results.rows_of(config)[0]
    return [row for row in found if names is None or row["name"] in names]


def folder_name(where):
    return re.sub(r"[ =]", "_", where)


def assemble(tmp_path, netlist="extracted", odd=()):
    """The typed report with a run folder for each value, its netlists cut from real runs."""
    run = tmp_path / "quietrail"
    shutil.copytree(CASES / "results_run", run)
    benches = {row["name"]: row["figure"].split(".")[0] for row in rows("quietrail", NAMES)}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            bench = benches[entry["row"]]
            folder = run / "spec" / bench / folder_name(entry["where"])
            if folder.exists():
                continue
            kind = "schematic" if netlist == "extracted" and entry["where"] in odd else netlist
            shutil.copytree(NETLISTS / f"{'model' if bench == 'model' else 'psrr'}_{FOLDERS[kind]}", folder)
    return run


def by_title(lines):
    return {line[0]: line[1:] for line in lines}


# a real report of the drawn core

# the rows that the drawn core's configuration had when the fixture's run was made
CORE_ROWS = {"core_startup", "core_area"}


def test_core_report_cut_from_a_run():
    lines, verdict = results.config_lines("quietrail_core", rows("quietrail_core", CORE_ROWS), CORNERS,
                                          FIXTURES / "results_core")
    assert verdict == "PASS"
    assert lines == [
        ("Core start-up from a 10 us ramp (30 seeds)", "<= 20 us", "8.07 us", "ss_hot", "", "extracted, core alone",
         "pass"),
        ("Core area", "reported", "28,836 um2", "", "", "layout", "stretch"),
    ]


def test_core_report_on_the_schematic(tmp_path):
    run = tmp_path / "core"
    shutil.copytree(FIXTURES / "results_core", run)
    for folder in (run / "spec" / "corestart").iterdir():
        shutil.copy(NETLISTS / "psrr_schematic" / "cells.spice", folder / "cells.spice")
    lines, _ = results.config_lines("quietrail_core", rows("quietrail_core", CORE_ROWS), CORNERS, run)
    assert lines[0][5] == "schematic, core alone"
    assert lines[1][5] == "layout"


# worst, corner and range

def test_worst_corner_and_range(tmp_path):
    lines, verdict = results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, assemble(tmp_path))
    assert verdict == "PASS"
    assert by_title(lines) == {
        "PSRR at 100 kHz, 3 mA": (">= 20 dB (stretch 26)", "26.2 dB", "ss_hot", "26.2 to 30.2", "extracted", "pass"),
        "Phase margin, 50 uA to 3 mA": (">= 50 deg", "64.1 deg", "ff_hot, 50 uA", "64.1 to 96.5", "extracted", "pass"),
        "Phase margin, no load": (">= 45 deg", "59.4 deg", "ff_hot, no load", "59.4 to 67.7", "extracted", "pass"),
        "Model PSRR error at 100 kHz, 3 mA": ("<= 3 dB", "0.02 dB", "tt", "0.01 to 0.02", "model and extracted",
                                              "pass"),
        "Model loop crossover at 3 mA": (">= 1.5 MHz", "2.15 MHz", "ss_hot", "2.15 to 2.70", "model", "pass"),
    }


@pytest.mark.parametrize("order", ["worst first", "worst last"])
@pytest.mark.parametrize("name, values, worst, corner, spread", [
    ("psrr_100k", {"tt": 28.16, "ss_hot": 21.5, "ff_hot": 29.77}, 21.5, "ss_hot", "21.5 to 29.8"),
    ("model_psrr", {"tt": 0.5, "ss_hot": 2.75, "ff_hot": 0.25}, 2.75, "ss_hot", "0.25 to 2.75"),
])
def test_worst_found_first_or_last(tmp_path, order, name, values, worst, corner, spread):
    # without the item's text the corner is the run whose value is the figure
    run = assemble(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"] = {f"spec.{name}": worst}
    report["checks"]["spec"]["items"] = []
    (run / "report.json").write_text(json.dumps(report))
    entries = sorted(values.items(), key=lambda entry: entry[1] == worst, reverse=order == "worst first")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{where},{value},dB,schematic\n" for where, value in entries))
    for where, _ in entries:
        bench = "model" if name.startswith("model") else "psrr"
        if not (run / "spec" / bench / where).exists():
            shutil.copytree(NETLISTS / f"{bench}_drawn", run / "spec" / bench / where)
    lines, _ = results.config_lines("quietrail", rows("quietrail", [name]), CORNERS, run)
    assert lines[0][2:5] == (f"{worst:.{2 if name == 'model_psrr' else 1}f} dB", corner, spread)


# source of each row, from the run's own netlists

def test_schematic_run_is_labelled_schematic(tmp_path):
    lines, _ = results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS,
                                    assemble(tmp_path, "schematic"))
    sources = {title: cells[4] for title, cells in by_title(lines).items()}
    assert sources == {
        "PSRR at 100 kHz, 3 mA": "schematic",
        "Phase margin, 50 uA to 3 mA": "schematic",
        "Phase margin, no load": "schematic",
        "Model PSRR error at 100 kHz, 3 mA": "model and schematic",
        "Model loop crossover at 3 mA": "model of the schematic",
    }


@pytest.mark.parametrize("where, row", [("ff_hot iload=3m", "phase_margin"), ("tt", "psrr_100k")])
def test_row_on_mixed_netlists_raises(tmp_path, where, row):
    with pytest.raises(results.ResultsError, match=f"row {row} ran on different netlists"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, assemble(tmp_path, odd=[where]))


def test_netlist_of_single_runs():
    assert results.netlist_of(NETLISTS / "psrr_drawn") == "extracted"
    assert results.netlist_of(NETLISTS / "psrr_schematic") == "schematic"
    assert results.netlist_of(NETLISTS / "model_drawn") == "extracted"
    assert results.netlist_of(NETLISTS / "model_schematic") == "schematic"


def test_statistic_stands_for_every_sample_run(tmp_path):
    row = {"name": "accuracy_low", "figure": "dc.vout_min_v"}
    for index in range(1, 31):
        (tmp_path / "dc" / f"tt_sample_{index}").mkdir(parents=True)
    folders = results.folders_of(tmp_path, row, "tt, 3sigma of 30 samples")
    assert [folder.name for folder in folders] == [f"tt_sample_{index}" for index in range(1, 31)]
    assert results.folders_of(tmp_path, row, "tt sample 7") == [tmp_path / "dc" / "tt_sample_7"]

    (tmp_path / "dc" / "tt_sample_30").rmdir()
    with pytest.raises(results.ResultsError, match="no run folder .*tt_sample_30 for tt sample 30"):
        results.folders_of(tmp_path, row, "tt, 3sigma of 30 samples")


def test_run_without_the_core_is_schematic(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* qr_bgr_open\n.subckt qr_bgr_open VDD VSS EN IBG AMP MG\n.ends\n")
    (run / "run.sp").write_text("* a bandgap bench\n.include cells.spice\nxbgr vdd 0 en ibg amp mg qr_bgr_open\n")
    assert results.netlist_of(run) == "schematic"

    # a cell that instantiates qr_core without its definition is no bench without the core
    (run / "cells.spice").write_text("* qr_ldo\n.subckt qr_ldo VDD VSS VREF OUT\nxcore VDD VSS r f g qr_core\n.ends\n")
    with pytest.raises(results.ResultsError, match="0 headed copies of qr_core"):
        results.netlist_of(run)


def test_unreadable_netlists_raise(tmp_path):
    shutil.copytree(NETLISTS / "psrr_drawn", tmp_path / "run")
    cells = tmp_path / "run" / "cells.spice"
    text = cells.read_text()

    cells.write_text(text.replace("* qr_core, extracted by Magic\n", ""))
    with pytest.raises(results.ResultsError, match="0 headed copies of qr_core"):
        results.netlist_of(tmp_path / "run")
    cells.write_text(text + "* qr_core\n.subckt qr_core VDD VSS REF FB GATE\n.ends\n")
    with pytest.raises(results.ResultsError, match="2 headed copies of qr_core"):
        results.netlist_of(tmp_path / "run")

    cells.write_text(text)
    deck = tmp_path / "run" / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice\n", ""))
    with pytest.raises(results.ResultsError, match="does not include cells.spice"):
        results.netlist_of(tmp_path / "run")

    cells.unlink()
    with pytest.raises(results.ResultsError, match="no readable cells file"):
        results.netlist_of(tmp_path / "run")


def test_missing_run_folder_raises(tmp_path):
    run = assemble(tmp_path)
    shutil.rmtree(run / "spec" / "loop" / "ff_hot_iload_0")
    with pytest.raises(results.ResultsError, match="no run folder .* for ff_hot iload=0"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)


# missing and garbled reports

def test_missing_report_raises(tmp_path):
    run = assemble(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(results.ResultsError, match="no readable report"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)


def test_garbled_report_raises(tmp_path):
    run = assemble(tmp_path)
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text[:len(text) // 2])
    with pytest.raises(results.ResultsError, match="no readable report"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)

    (run / "report.json").write_text(text.replace('"figures"', '"numbers"'))
    with pytest.raises(results.ResultsError, match="no verdict, figures and checks"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)

    (run / "report.json").write_text(text.replace("26.16,", '"26.16 dB",', 1))
    with pytest.raises(results.ResultsError, match="not a number"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)


def test_missing_or_garbled_values_raise(tmp_path):
    run = assemble(tmp_path)
    table = run / "spec" / "values.csv"
    text = table.read_text()
    table.write_text(text.replace("26.56", "26.5.6"))
    with pytest.raises(results.ResultsError, match="no readable value table"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)

    table.write_text(text.replace("row,where,value", "row,place,value"))
    with pytest.raises(results.ResultsError, match="no readable value table"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)

    table.write_text("".join(line for line in text.splitlines(True) if not line.startswith("model_psrr,")))
    with pytest.raises(results.ResultsError, match="row model_psrr has a figure but no value"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)

    table.unlink()
    with pytest.raises(results.ResultsError, match="no readable value table"):
        results.config_lines("quietrail", rows("quietrail", NAMES), CORNERS, run)


def test_row_without_a_figure_is_not_measured(tmp_path):
    run = assemble(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["spec.model_ugf"]
    text = "not measured: 1 of 1 runs gave no value"
    report["checks"]["spec"]["items"] = [{"name": "model_ugf", "status": "fail", "text": text}]
    (run / "report.json").write_text(json.dumps(report))
    lines, _ = results.config_lines("quietrail", rows("quietrail", ["model_ugf"]), CORNERS, run)
    assert lines == [("Model loop crossover at 3 mA", ">= 1.5 MHz", "not measured", "", "", "not run", text)]


# the script itself

def test_every_row_has_a_title():
    for config in results.CONFIGS:
        untitled = [row["name"] for row in rows(config) if row["name"] not in results.TITLES and not row.get("stretch")]
        assert untitled == []


def test_help_runs():
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), "--help"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "--markdown" in done.stdout


def test_run_without_reports_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), "--markdown", "--run", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no readable report" in done.stderr
