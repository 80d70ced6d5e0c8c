import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


# wrdata files

def test_read_curve_pairs():
    curve = plots.read_curve(CASES / "plots_loop.dat", ["tdb", "tph"])
    assert len(curve["scale"]) == 12
    assert curve["scale"][0] == 100.0
    assert curve["scale"][-1] == pytest.approx(10 ** 7.5)
    assert curve["tdb"][0] == pytest.approx(76.9897, abs=1e-4)
    assert curve["tph"][0] == -45.0


def test_crossover_of_a_one_pole_loop():
    curve = plots.read_curve(CASES / "plots_loop.dat", ["tdb", "tph"])
    crossover, index = plots.falling_crossing(curve["scale"], curve["tdb"])
    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert curve["scale"][index] == 1e6
    assert plots.interpolate_log(curve["scale"], curve["tdb"], 1e5) == pytest.approx(20.0, abs=1e-5)


def test_wrong_vector_count_raises():
    with pytest.raises(plots.PlotError, match="4 columns, expected 2"):
        plots.read_curve(CASES / "plots_loop.dat", ["tdb"])


def test_too_few_points_raise():
    with pytest.raises(plots.PlotError, match="fewer than 20"):
        plots.read_curve(CASES / "plots_loop.dat", ["tdb", "tph"], minimum=20)


def test_partial_span_raises():
    curve = plots.read_curve(CASES / "plots_loop.dat", ["tdb", "tph"])
    with pytest.raises(plots.PlotError, match="not 100 to 1e"):
        plots.check_span(curve, "loop", "plots_loop.dat")


def test_garbled_file_raises():
    with pytest.raises(plots.PlotError, match=r"plots_garbled.dat:3: not a row of numbers"):
        plots.read_columns(CASES / "plots_garbled.dat")


def test_ragged_file_raises():
    with pytest.raises(plots.PlotError, match=r":2: 3 columns where the file starts with 4"):
        plots.read_columns(CASES / "plots_ragged.dat")


def test_missing_file_raises():
    with pytest.raises(plots.PlotError, match="no data file"):
        plots.read_curve(CASES / "plots_missing.dat", ["rej"])


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "psrr.dat"
    empty.write_text("\n")
    with pytest.raises(plots.PlotError, match="holds no curve"):
        plots.read_curve(empty, ["rej"])


def test_nan_raises(tmp_path):
    broken = tmp_path / "noise.dat"
    broken.write_text(" 1.0e+04  9.2e-08 \n 1.1e+04  nan \n")
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_columns(broken)


# run logs and decks

def test_read_figures():
    figures = plots.read_figures(CASES / "plots_run.log")
    assert figures["pm_deg"] == 67.6605
    assert figures["ugf"] == 2.256601e6
    # a measure that also prints where it was found is not a plain figure
    assert "rejmin" not in figures
    assert len(figures) == 5
    with pytest.raises(plots.PlotError, match="printed no tdc_db"):
        plots.need(figures, ["pm_deg", "tdc_db"], "loop")


def test_missing_run_log_raises():
    with pytest.raises(plots.PlotError, match="no run log"):
        plots.read_figures(CASES / "plots_missing.log")


def test_read_pwl_with_a_parameter():
    deck = (CASES / "plots_startup.sp").read_text()
    times, levels = plots.read_pwl(deck, "vdd")
    assert times == pytest.approx([0.0, 10e-6])
    assert levels == pytest.approx([0.0, 1.8])
    ramp = plots.pwl_at((times, levels), np.array([5e-6, 1e-3]))
    assert ramp == pytest.approx([0.9, 1.8])


def test_read_pwl_with_suffixes():
    times, levels = plots.read_pwl((CASES / "plots_startup.sp").read_text(), "vload")
    assert times == pytest.approx([0, 20e-6, 21e-6, 60e-6, 61e-6])
    assert levels == pytest.approx([0.3e-3, 0.3e-3, 3e-3, 3e-3, 0.3e-3])


def test_unknown_source_raises():
    with pytest.raises(plots.PlotError, match="0 lines define the source vbias"):
        plots.read_pwl((CASES / "plots_startup.sp").read_text(), "vbias")


# worst corners from a run's values.csv

VALUES = [
    ("phase_margin", "tt iload=50u", 72.4),
    ("phase_margin", "ff_hot iload=50u", 64.1),
    ("phase_margin", "ss_cold iload=3m", 97.0),
    ("phase_margin_noload", "tt iload=0", 67.7),
    ("phase_margin_noload", "ff_hot iload=0", 59.4),
    ("undershoot", "tt", 18.7),
    ("undershoot", "ss_hot", 27.1),
    ("undershoot", "ff_cold", 14.4),
    ("startup", "tt", 1.2019),
    ("startup", "ff_hot", 1.2024),
    ("startup", "ss_cold", 1.1790),
]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    values = VALUES[::order]
    assert plots.worst_point(values, "phase_margin", low=50) == ("ff_hot iload=50u", 64.1)
    assert plots.worst_point(values, "phase_margin_noload", low=45) == ("ff_hot iload=0", 59.4)
    assert plots.worst_point(values, "undershoot", high=100) == ("ss_hot", 27.1)
    # nearer the lower bar (3 mV) than the upper one (20.6 mV at ff_hot)
    assert plots.worst_point(values, "startup", low=1.176, high=1.224) == ("ss_cold", 1.1790)


def test_worst_point_without_values_or_bar_raises():
    with pytest.raises(plots.PlotError, match="no value of the row filter_tau"):
        plots.worst_point(VALUES, "filter_tau", high=140)
    with pytest.raises(plots.PlotError, match="has no bar"):
        plots.worst_point(VALUES, "undershoot")


# the reader itself is tested in test_values.py; here only that its errors become the plots'

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin_noload,ff_hot iload=0,59.4823,deg,schematic\n")
    assert plots.read_values(path) == [("phase_margin_noload", "ff_hot iload=0", 59.4823)]
    with pytest.raises(plots.PlotError, match="no "):
        plots.read_values(tmp_path / "missing.csv")


def test_split_where():
    assert plots.split_where("ff_hot iload=50u") == ("ff_hot", {"iload": "50u"})
    assert plots.split_where("ss_cold") == ("ss_cold", {})
    with pytest.raises(plots.PlotError, match="not a corner and name=value"):
        plots.split_where("ff_hot iload")


def sweep_folder(tmp_path, netlist="qr_core.spice"):
    out = tmp_path / "loop_corners"
    (out / "netlists").mkdir(parents=True)
    (out / "netlists" / netlist).write_text("* netlist\n")
    (out / "spec" / "loop" / "ff_hot_iload_0").mkdir(parents=True)
    (out / "spec" / "loop" / "ff_hot_iload_0" / "run.log").write_text("pm_deg = 59.4823\nugf_mhz = 2.9\n")
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "phase_margin_noload,tt iload=0,67.7,deg,schematic\n"
                                             "phase_margin_noload,ff_hot iload=0,59.4823,deg,schematic\n")
    return out


def test_sweep_finds_the_worst_run(tmp_path):
    runs = plots.Sweep("loop", sweep_folder(tmp_path))
    where, margin = runs.worst("phase_margin_noload", low=45)
    assert (where, margin) == ("ff_hot iload=0", 59.4823)
    run = runs.run(where)
    assert (run.corner, run.point) == ("ff_hot", {"iload": "0"})
    assert run.figures["pm_deg"] == 59.4823
    with pytest.raises(plots.PlotError, match="no run folder"):
        runs.run("tt iload=0")


def test_sweep_on_the_schematic_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="from its schematic"):
        plots.Sweep("loop", sweep_folder(tmp_path, "qr_core.schematic.spice"))


def test_sweep_without_netlists_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="no extracted netlist"):
        plots.check_extracted(tmp_path)


def test_configuration_rows_and_corners():
    corners, rows = plots.load_config()
    assert corners[0] == "tt"
    assert {"ss_cold", "ss_hot", "ff_cold", "ff_hot"} <= set(corners)
    assert plots.bar(rows, "phase_margin", "min") == 50
    assert plots.bar(rows, "undershoot", "max") == 100
    with pytest.raises(plots.PlotError, match="has no max"):
        plots.bar(rows, "phase_margin", "max")


def test_missing_configuration_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="no configuration"):
        plots.load_config(tmp_path / "quietrail.toml")


# curves

def test_crossover_phase_of_a_one_pole_loop():
    curve = plots.read_curve(CASES / "plots_loop.dat", ["tdb", "tph"])
    frequency, phase = plots.crossover(curve)
    assert frequency == pytest.approx(1e6, rel=1e-6)
    assert phase == pytest.approx(-89.99427, abs=1e-4)


def test_load_text():
    assert plots.load_text("0") == "no load"
    assert plots.load_text("50u") == "50 uA"
    assert plots.load_text("300u") == "300 uA"
    assert plots.load_text("3m") == "3 mA"
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.load_text("heavy")


def test_step_response():
    # 1.2 V at 0.3 mA, a 30 mV dip at 25 us, 1.19 V at 3 mA, a 12 mV peak at 65 us
    times = np.arange(0, 100.001e-6, 0.1e-6)
    vout = np.where(times < 20e-6, 1.2, 1.19)
    vout = np.where(times >= 60e-6, 1.2, vout)
    vout = vout - 0.02 * np.exp(-((times - 25e-6) / 1e-6) ** 2)
    vout = vout + 0.002 * np.exp(-((times - 65e-6) / 1e-6) ** 2)
    light, dip, peak = plots.step_response(times, vout)
    assert light == pytest.approx(1.2)
    assert dip == pytest.approx(30.0, abs=1e-3)
    assert peak == pytest.approx(12.0, abs=1e-3)


def test_step_response_of_a_short_curve_raises():
    times = np.linspace(0, 10e-6, 50)
    with pytest.raises(plots.PlotError, match="fewer than two points"):
        plots.step_response(times, np.full(50, 1.2))


def test_filter_limit():
    deck = (CASES / "plots_startup.sp").read_text()
    reference = plots.read_pwl(deck, "vref")
    times = np.array([0.0, 5e-6, 145e-6, 1e-3])
    limit = plots.filter_limit(times, reference, 140e-6)
    assert limit[:2] == pytest.approx([0.0, 0.0])
    assert limit[2] == pytest.approx(1 - math.exp(-1))
    assert limit[3] == pytest.approx(1 - math.exp(-995 / 140))


def test_filter_limit_of_a_falling_reference_raises():
    with pytest.raises(plots.PlotError, match="not a rising ramp"):
        plots.filter_limit(np.array([0.0]), (np.array([0.0, 10e-6]), np.array([1.0, 0.0])), 140e-6)


# trim run files

def write_trim_run(folder, code=40, printed_code=None, codes=64, temps=30):
    folder.mkdir(exist_ok=True)
    # as the deck writes it: the sweep index and the code, the sweep index and OUT, from code 32 round
    swept = (np.arange(codes) + 32) % 64
    outputs = 1.2 + 1.7e-3 * (swept - code - 0.2)
    (folder / "trim_codes.dat").write_text("".join(f"{index} {swept[index]} {index} {value:.9e}\n"
                                                   for index, value in enumerate(outputs)))
    temperature = np.linspace(-40, 105, temps)
    vtap = 1.0 + 1e-6 * (temperature - 27) ** 2
    (folder / "trim_vtap.dat").write_text("".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(temperature, vtap)))
    shown = code if printed_code is None else printed_code
    (folder / "command.log").write_text(f"code = {shown}\nvtap_v = 1.00608\nvtap_tc_ppm_k = 41.9\n")
    return folder


def test_trim_curves_known_run(tmp_path):
    codes, temps, code, tc = plots.trim_curves(write_trim_run(tmp_path / "tt"), "trim at tt")
    assert code == 40
    assert tc == 41.9
    assert codes["out"][40] == pytest.approx(1.2 - 1.7e-3 * 0.2)
    assert temps["vtap"].max() == pytest.approx(1.0 + 1e-6 * 78 ** 2)


def test_trim_curves_code_not_the_nearest_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="not the nearest"):
        plots.trim_curves(write_trim_run(tmp_path / "tt", printed_code=41), "trim at tt")


def test_trim_curves_short_sweep_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="codes 0 to 63"):
        plots.trim_curves(write_trim_run(tmp_path / "tt", codes=63), "trim at tt")


def test_trim_curves_missing_figure_or_file_raises(tmp_path):
    folder = write_trim_run(tmp_path / "tt")
    (folder / "command.log").write_text("code = 40\nvtap_v = 1.0\n")
    with pytest.raises(plots.PlotError, match="vtap_tc_ppm_k"):
        plots.trim_curves(folder, "trim at tt")
    (folder / "trim_vtap.dat").unlink()
    (folder / "command.log").write_text("code = 40\nvtap_v = 1.0\nvtap_tc_ppm_k = 4\n")
    with pytest.raises(plots.PlotError, match="no data file"):
        plots.trim_curves(folder, "trim at tt")
