import importlib.util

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
