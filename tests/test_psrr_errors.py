import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import extract  # noqa: E402

FREQUENCY = np.array([10.0, 1e3, 1e5])


# known answer from wrdata files

def test_errors_from_the_two_curve_files():
    found = bench.psrr_errors(28.0, 28.1, CASES / "psrr_model.dat", CASES / "psrr_transistors.dat")
    assert found["psrr100k_err_db"] == pytest.approx(0.1, abs=1e-9)
    assert found["psrr_sweep_err_db"] == pytest.approx(1.5, abs=1e-9)
    assert found["psrr_sweep_err_khz"] == pytest.approx(1.0, rel=1e-9)


def test_error_at_100k_in_either_order():
    curve = (FREQUENCY, np.array([60.0, 50.0, 40.0]))
    assert bench.psrr_errors(28.0, 28.5, curve, curve)["psrr100k_err_db"] == pytest.approx(0.5, abs=1e-12)
    assert bench.psrr_errors(28.5, 28.0, curve, curve)["psrr100k_err_db"] == pytest.approx(0.5, abs=1e-12)


# the worst point of the sweep

@pytest.mark.parametrize("first, last, worst_khz", [
    (2.0, -3.0, 100.0),
    (-3.0, 2.0, 0.01),
    (-2.0, 3.0, 100.0),
    (3.0, -2.0, 0.01),
])
def test_worst_difference_at_either_end_and_of_either_sign(first, last, worst_khz):
    transistors = np.array([60.0, 50.0, 40.0])
    model = transistors + np.array([first, 0.5, last])
    found = bench.psrr_errors(40.0, 40.0, (FREQUENCY, model), (FREQUENCY, transistors))
    assert found["psrr_sweep_err_db"] == pytest.approx(3.0, abs=1e-12)
    assert found["psrr_sweep_err_khz"] == pytest.approx(worst_khz, rel=1e-12)


def test_worst_difference_in_the_middle():
    transistors = np.array([60.0, 50.0, 40.0])
    model = transistors + np.array([0.25, -1.25, 0.5])
    found = bench.psrr_errors(40.0, 40.0, (FREQUENCY, model), (FREQUENCY, transistors))
    assert found["psrr_sweep_err_db"] == pytest.approx(1.25, abs=1e-12)
    assert found["psrr_sweep_err_khz"] == pytest.approx(1.0, rel=1e-12)


# inputs that must fail

def test_unequal_grids_raise():
    curve = (FREQUENCY, np.array([60.0, 50.0, 40.0]))
    longer = (np.array([10.0, 1e3, 1e5, 1e7]), np.array([60.0, 50.0, 40.0, 30.0]))
    shifted = (FREQUENCY * 1.01, np.array([60.0, 50.0, 40.0]))
    with pytest.raises(extract.ExtractError, match="differ in frequency"):
        bench.psrr_errors(28.0, 28.0, curve, longer)
    with pytest.raises(extract.ExtractError, match="differ in frequency"):
        bench.psrr_errors(28.0, 28.0, shifted, curve)
    with pytest.raises(extract.ExtractError, match="differ in frequency"):
        bench.psrr_errors(28.0, 28.0, CASES / "psrr_model.dat", CASES / "psrr_other_grid.dat")


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(extract.ExtractError, match="no data file"):
        bench.psrr_errors(28.0, 28.0, CASES / "psrr_model.dat", tmp_path / "transistor_psrr.dat")
    with pytest.raises(extract.ExtractError, match="psrr_garbled.dat:3: not a row of numbers"):
        bench.psrr_errors(28.0, 28.0, CASES / "psrr_garbled.dat", CASES / "psrr_transistors.dat")


def test_curve_that_is_not_finite_raises():
    curve = (FREQUENCY, np.array([60.0, 50.0, 40.0]))
    with pytest.raises(extract.ExtractError, match="not finite"):
        bench.psrr_errors(28.0, 28.0, curve, (FREQUENCY, np.array([60.0, np.nan, 40.0])))
    with pytest.raises(extract.ExtractError, match="points"):
        bench.psrr_errors(28.0, 28.0, curve, (FREQUENCY, np.array([60.0, 50.0])))
