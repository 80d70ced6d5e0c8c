import tomllib

import pytest

import crossings
from conftest import CASES

LOOP = (CASES / "crossings_loop.out").read_text()
CORESTART = (CASES / "crossings_corestart.out").read_text()
FAILED = (CASES / "crossings_failed.out").read_text()

ROWS = {
    "psrr_100k": {"name": "psrr_100k", "min": 20, "unit": "dB"},
    "psrr_100k_stretch": {"name": "psrr_100k_stretch", "min": 26, "unit": "dB", "stretch": True},
    "undershoot": {"name": "undershoot", "max": 100, "unit": "mV"},
    "psrr_op_out": {"name": "psrr_op_out", "min": 1.176, "max": 1.224, "unit": "V"},
    "iq": {"name": "iq", "max": 300, "unit": "uA", "corners": ["tt"]},
    "core_area": {"name": "core_area", "unit": "um2", "stretch": True},
}


def result(text, bench, crossing, code=0, folder=None):
    return {"crossing": crossing, "bench": bench, "folder": folder, "code": code, "stdout": text, "stderr": ""}


# configuration

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {dvdd = 1.2}
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40
params = {dvdd = 1.08}
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 105
params = {dvdd = 1.32}
[[spec]]
name = "undershoot"
figure = "loadstep.undershoot_mv"
max = 100
"""

CONFIG = """include = "signoff/demo.limits.toml"
[library]
cells = ["qr_core"]
[[bench]]
name = "loadstep"
deck = "benches/loadstep.sp"
[[spec]]
name = "filter_tau"
figure = "startup.filter_tau_us"
max = 140
[[fault]]
patch = "tests/faults/demo.patch"
fails = "spec:filter_tau"
"""


def demo(tmp_path, limits=LIMITS, config=CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(limits)
    (tmp_path / "signoff" / "demo.toml").write_text(config)
    return tmp_path


def test_crossing_config_written_out(tmp_path):
    text, source = crossings.crossing_config("demo", demo(tmp_path))
    written = tomllib.loads(text)
    assert written["include"] == "signoff/demo.limits.toml"
    assert "fault" not in written
    assert [bench["name"] for bench in written["bench"]] == ["loadstep"]
    assert [row["name"] for row in written["spec"]] == ["filter_tau"]
    assert [corner["name"] for corner in written["corner"]] == [crossing["name"] for crossing in crossings.CROSSINGS]
    by_name = {corner["name"]: corner for corner in written["corner"]}
    assert by_name["ss_cold_typ"] == {"name": "ss_cold_typ", "process": "ss", "vdd": 1.7, "temp": -40,
                                      "params": {"dvdd": 1.08}}
    assert by_name["ff_hot_1v7"]["params"] == {"dvdd": 1.32}
    assert by_name["ff_hot_1v7"]["vdd"] == 1.7
    assert by_name["ff_cold_wcs"]["res"] == "wcs"
    assert "about" not in by_name["ss_hot_bcs"]
    assert set(crossings.rows_of(source, tmp_path)) == {"undershoot", "filter_tau"}


def test_crossings_without_params_get_none(tmp_path):
    limits = LIMITS.replace("params = {dvdd = 1.08}\n", "").replace("params = {dvdd = 1.32}\n", "")
    written = tomllib.loads(crossings.crossing_config("demo", demo(tmp_path, limits))[0])
    assert all("params" not in corner for corner in written["corner"])


def test_disagreeing_locked_corners_raise(tmp_path):
    limits = LIMITS + '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.7\ntemp = 105\nparams = {dvdd = 1.2}\n'
    with pytest.raises(crossings.CrossingError, match="ss corners disagree"):
        crossings.crossing_config("demo", demo(tmp_path, limits))


def test_missing_configuration_raises(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no configuration"):
        crossings.crossing_config("demo", tmp_path)


def test_missing_include_raises(tmp_path):
    root = demo(tmp_path)
    (root / "signoff" / "demo.limits.toml").unlink()
    with pytest.raises(crossings.CrossingError, match="does not exist"):
        crossings.crossing_config("demo", root)


def test_garbled_configuration_raises(tmp_path):
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.crossing_config("demo", demo(tmp_path, config=CONFIG + "[[bench\n"))


def test_every_run_has_its_figures():
    assert {bench for _, _, bench, _ in crossings.RUNS} <= set(crossings.FIGURES)
    assert {"psrr", "noise", "loadstep"} <= {bench for _, _, bench, _ in crossings.RUNS}


# outcome and misses

def test_outcome_of_a_loop_run():
    figures, rows = crossings.outcome(result(LOOP, "loop", "ff_hot_1v7"))
    assert [point for point, _ in figures] == ["iload=50u", "iload=300u", "iload=1m", "iload=3m", "iload=0"]
    assert figures[0][1] == ["pm_deg = 64.251", "ugf_mhz = 2.6391", "tdc_db = 71.311"]
    assert figures[4][1][0] == "pm_deg = 59.482"
    assert [name for name, _ in rows] == ["phase_margin", "phase_margin_noload", "ugf_floor", "loop_op_out",
                                         "loop_op_bias"]
    assert rows[1][1].startswith("met on the schematic: 59.4823 deg (at least 45)")


def test_outcome_of_a_sampled_run():
    figures, rows = crossings.outcome(result(CORESTART, "corestart", "ff_hot_1v7"))
    assert figures == [("mismatch", ["bias_start_us = 7.3414..7.4(sigma 0.0149)",
                                     "tail_v = 0.37369..0.37743(sigma 0.000843)",
                                     "gate_v = 0.63099..1.1574(sigma 0.131)"])]
    assert rows == [("core_startup", "met: 7.4 us (at most 20) at ff_hot_1v7 sample 3; 30 values from 7.3414 to 7.4")]


def test_outcome_of_failed_samples_is_a_miss():
    figures, rows = crossings.outcome(result(FAILED, "corestart", "ss_cold_typ", code=1))
    assert figures[0][0] == "mismatch"
    assert figures[0][1][0].startswith("2 of 30 runs failed")
    assert rows == [("core_startup", "not measured: 2 of 30 runs gave no bias_start_us")]
    assert crossings.missed(rows[0][1])


def test_run_without_verdicts_is_a_failure():
    _, rows = crossings.outcome({**result("", "psrr", "ss_hot_bcs", code=2), "stderr": "signoff: no bench psrr\n"})
    assert rows == [("run", "failed (exit 2): signoff: no bench psrr")]
    assert crossings.missed(rows[0][1])


def test_crash_after_verdicts_is_a_failure():
    _, rows = crossings.outcome(result(LOOP, "loop", "ff_hot_1v7", code=-9))
    assert rows[-1][0] == "run"
    assert rows[-1][1].startswith("failed (exit -9)")


def test_garbled_row_raises():
    with pytest.raises(crossings.CrossingError, match="not a row verdict"):
        crossings.outcome(result("row phase_margin met\n", "loop", "ff_hot_1v7"))


def test_garbled_figures_raise():
    with pytest.raises(crossings.CrossingError, match="not a name=value figure"):
        crossings.outcome(result("psrr ss_hot_bcs: dc_db=58.2, f100k_db\nrow psrr_dc, met: 58 dB\n",
                                 "psrr", "ss_hot_bcs"))


def test_missed_verdicts():
    assert not crossings.missed("met on the schematic: 1.2 V (at least 1.176) at tt")
    assert not crossings.missed("measured: 28836 um2 at tt")
    assert crossings.missed("missed on the schematic: 25.8 dB (at least 26) at ff_hot_wcs")
    assert crossings.missed("not measured: the bench printed no f100k_db")
    assert crossings.missed("failed (exit 2): no such corner")


def test_kind_of_a_row():
    assert crossings.kind_of("psrr_100k", ROWS) == "binding"
    assert crossings.kind_of("psrr_100k_stretch", ROWS) == "stretch"
    assert crossings.kind_of("iq", ROWS) == "typical"
    assert crossings.kind_of("unknown", ROWS) == "binding"


# worst over the crossings

def test_margin_on_each_side():
    assert crossings.margin(ROWS["psrr_100k"], 26.5) == pytest.approx(6.5)
    assert crossings.margin(ROWS["undershoot"], 27.5) == pytest.approx(72.5)
    assert crossings.margin(ROWS["undershoot"], 120) == pytest.approx(-20)
    assert crossings.margin(ROWS["psrr_op_out"], 1.220) == pytest.approx(0.004)
    assert crossings.margin(ROWS["psrr_op_out"], 1.180) == pytest.approx(0.004)
    assert crossings.margin(ROWS["psrr_op_out"], 1.170) == pytest.approx(-0.006)
    with pytest.raises(crossings.CrossingError, match="no bar"):
        crossings.margin(ROWS["core_area"], 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_in_either_order(order):
    values = [
        ("psrr_100k", "ss_cold_typ", 28.1),
        ("psrr_100k", "ff_hot_wcs", 26.4),
        ("undershoot", "ss_cold_typ", 19.0),
        ("undershoot", "ss_hot_bcs", 31.5),
        ("psrr_op_out", "ss_cold_typ", 1.2010),
        ("psrr_op_out", "ff_hot_wcs", 1.2190),
        ("psrr_op_out", "ss_hot_bcs", 1.1830),
        ("core_area", "tt", 28836.0),
    ][::order]
    worst = crossings.worst_values(values, ROWS)
    assert worst["psrr_100k"] == ("ff_hot_wcs", 26.4)
    assert worst["undershoot"] == ("ss_hot_bcs", 31.5)
    assert worst["psrr_op_out"] == ("ff_hot_wcs", 1.2190)
    assert "core_area" not in worst


def test_worst_of_an_unknown_row_raises():
    with pytest.raises(crossings.CrossingError, match="unknown row"):
        crossings.worst_values([("vout_typo", "tt", 1.2)], ROWS)


def test_limit_text():
    assert crossings.limit_text(ROWS["psrr_100k"]) == "at least 20 dB"
    assert crossings.limit_text(ROWS["undershoot"]) == "at most 100 mV"
    assert crossings.limit_text(ROWS["psrr_op_out"]) == "1.176 to 1.224 V"
    assert crossings.limit_text(ROWS["psrr_100k_stretch"]) == "at least 26 dB (stretch)"


# run folders

# the reader itself is tested in test_values.py; here only that its errors become the crossings'

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_100k,ff_hot_wcs,26.4,dB,schematic\n")
    assert crossings.read_values(path) == [("psrr_100k", "ff_hot_wcs", 26.4)]
    path.write_text("psrr_100k,ff_hot_wcs,26.4,dB\n")
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_values(path)


def run_folder(tmp_path, name, netlists, values):
    folder = tmp_path / name
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec").mkdir()
    for netlist in netlists:
        (folder / "netlists" / netlist).write_text("* netlist\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return folder


def test_netlists_of_a_run(tmp_path):
    folder = run_folder(tmp_path, "run", ["qr_core.spice", "qr_fb.schematic.spice"], "")
    assert crossings.netlists(folder) == {"qr_core": "extracted", "qr_fb": "schematic"}


@pytest.mark.parametrize("names, message", [
    ([], "holds no netlist"),
    (["qr_core.spice", "qr_core.schematic.spice"], "both extracted and as its schematic"),
    (["qr_core.flat.spice"], "not a netlist name"),
])
def test_bad_netlists_raise(tmp_path, names, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.netlists(run_folder(tmp_path, "run", names, ""))


def test_missing_netlists_raise(tmp_path):
    with pytest.raises(crossings.CrossingError, match="does not exist"):
        crossings.netlists(tmp_path / "run")


def test_netlist_sentence():
    kinds = {"qr_core": {"extracted"}, "qr_fb": {"schematic"}, "qr_rcf": {"schematic"}}
    assert crossings.netlist_sentence(kinds) == ("every run simulated qr_core from the netlist extracted from its "
                                                 "layout and qr_fb, qr_rcf from their schematics")
    assert crossings.netlist_sentence({"qr_core": {"extracted", "schematic"}}) == (
        "qr_core ran extracted in some runs and from the schematic in others")


# record

PSRR = """psrr {crossing}: vout_op_v=1.2011, dc_db=58.2, f100k_db={at100k}, worst_db=-0.8, worst_mhz=19.95
row psrr_100k, met on the schematic: {at100k} dB (at least 20) at {crossing}
row psrr_100k_stretch, {stretch} on the schematic: {at100k} dB (at least 26) at {crossing}
row psrr_op_out, met on the schematic: 1.2011 V (at least 1.176, at most 1.224) at {crossing}
"""


def psrr_result(tmp_path, crossing, at100k, extracted=True):
    stretch = "met" if at100k >= 26 else "missed"
    values = (f"psrr_100k,{crossing},{at100k},dB,schematic\npsrr_100k_stretch,{crossing},{at100k},dB,schematic\n"
              f"psrr_op_out,{crossing},1.2011,V,schematic\n")
    netlist = "qr_core.spice" if extracted else "qr_core.schematic.spice"
    folder = run_folder(tmp_path, f"{crossing}.psrr", [netlist, "qr_fb.schematic.spice"], values)
    return result(PSRR.format(crossing=crossing, at100k=at100k, stretch=stretch), "psrr", crossing, folder=folder)


@pytest.mark.parametrize("order", [1, -1])
def test_record_table(tmp_path, order):
    results = [psrr_result(tmp_path, "ss_cold_typ", 28.1), psrr_result(tmp_path, "ff_hot_wcs", 25.8)][::order]
    table, summary, misses, kinds = crossings.tabulate(results, ROWS)
    assert [line[:2] for line in table] == [[r["crossing"], "psrr"] for r in results]
    cold = next(line for line in table if line[0] == "ss_cold_typ")
    assert cold[2] == ["dc_db = 58.2, f100k_db = 28.1, worst_db = -0.8, worst_mhz = 19.95"]
    assert cold[3][1] == "psrr_100k_stretch: met on the schematic: 28.1 dB (at least 26) at ss_cold_typ (stretch)"
    assert misses["binding"] == []
    assert misses["stretch"] == ["ff_hot_wcs, psrr: psrr_100k_stretch: missed on the schematic: 25.8 dB "
                                 "(at least 26) at ff_hot_wcs"]
    assert {line[0]: line[2:] for line in summary} == {
        "psrr_100k": ["25.8 dB", "ff_hot_wcs", "met on the schematic"],
        "psrr_100k_stretch": ["25.8 dB", "ff_hot_wcs", "missed on the schematic"],
        "psrr_op_out": ["1.2011 V", "ss_cold_typ" if order == 1 else "ff_hot_wcs", "met on the schematic"],
    }
    assert kinds == {"qr_core": {"extracted"}, "qr_fb": {"schematic"}}


def test_record_counts_a_run_without_values_as_failed(tmp_path):
    broken = psrr_result(tmp_path, "ss_cold_typ", 28.1)
    (broken["folder"] / "spec" / "values.csv").unlink()
    table, _, misses, _ = crossings.tabulate([broken], ROWS)
    assert table[0][3][-1].startswith("record: failed: no ")
    assert len(misses["binding"]) == 1


def test_record_keeps_a_failed_run(tmp_path):
    folder = run_folder(tmp_path, "ss_cold_typ.corestart", ["qr_core.spice"], "")
    failed = result(FAILED, "corestart", "ss_cold_typ", code=1, folder=folder)
    table, summary, misses, kinds = crossings.tabulate([failed], ROWS)
    assert table[0][3] == ["core_startup: not measured: 2 of 30 runs gave no bias_start_us"]
    assert misses["binding"] == ["ss_cold_typ, corestart: core_startup: not measured: 2 of 30 runs gave no "
                                 "bias_start_us"]
    assert summary == []
    assert kinds == {"qr_core": {"extracted"}}


def test_list_table():
    text = crossings.list_table(["Crossing", "Rows"], [["tt", ["a: met", "b*: met"]]], [10, 20])
    assert text == (".. list-table::\n   :header-rows: 1\n   :widths: 10 20\n\n"
                    "   * - Crossing\n     - Rows\n   * - tt\n     - | a: met\n       | b\\*: met\n")


# saved runs

def test_saved_run_round_trip(tmp_path):
    started = crossings.datetime.datetime(2026, 12, 25, 10, 13, tzinfo=crossings.datetime.timezone.utc)
    results = [result(LOOP, "loop", "ff_hot_1v7", folder=crossings.ROOT / "build" / "crossings" / "runs" / "x")]
    crossings.save_run(tmp_path / "run.json", started, "13e4232", results)
    assert crossings.load_run(tmp_path / "run.json") == (started, "13e4232", results)


def test_missing_saved_run_raises(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no saved run"):
        crossings.load_run(tmp_path / "run.json")


@pytest.mark.parametrize("text", [
    '{"started": "2026-12-25T10:13:00+00:00", "commit": "13e4232"}',
    '{"started": "yesterday", "commit": "13e4232", "results": []}',
    '{"started": "2026-12-25T10:13:00+00:00", "commit": "13e4232", "results": [{"folder": "build/x"}]}',
    '{"started": ',
])
def test_garbled_saved_run_raises(tmp_path, text):
    (tmp_path / "run.json").write_text(text)
    with pytest.raises(crossings.CrossingError, match="not a saved run"):
        crossings.load_run(tmp_path / "run.json")
