import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

TIME = np.linspace(0.0, 10e-6, 10_001)


def bump(centre_us, height_mv, width_us=0.2):
    return height_mv * 1e-3 * np.exp(-(((TIME * 1e6) - centre_us) / width_us) ** 2)


# signed peak

@pytest.mark.parametrize("first_mv, second_mv, peak_mv, peak_us", [
    (3.0, -5.0, -5.0, 7.0),
    (-5.0, 3.0, -5.0, 3.0),
    (5.0, -3.0, 5.0, 3.0),
    (-3.0, 5.0, 5.0, 7.0),
])
def test_peak_keeps_its_sign(first_mv, second_mv, peak_mv, peak_us):
    out = 1.2 + bump(3.0, first_mv) + bump(7.0, second_mv)
    found = records.deviation(TIME, out)
    assert found["base_v"] == pytest.approx(1.2, abs=1e-12)
    assert found["peak_mv"] == pytest.approx(peak_mv, abs=1e-9)
    assert found["peak_us"] == pytest.approx(peak_us, abs=1e-9)


def test_peak_against_the_first_point():
    # the deviation is taken from the output at the start, not from 1.2 V
    out = 1.21 + bump(3.0, -4.0)
    found = records.deviation(TIME, out)
    assert found["base_v"] == pytest.approx(1.21, abs=1e-12)
    assert found["peak_mv"] == pytest.approx(-4.0, abs=1e-9)


# rms

def test_rms_of_a_sine():
    # ten whole periods of 2 mV amplitude: 2 / sqrt(2) mV
    out = 1.2 + 2e-3 * np.sin(2 * math.pi * TIME / 1e-6)
    found = records.deviation(TIME, out)
    assert found["rms_mv"] == pytest.approx(2 / math.sqrt(2), rel=1e-6)


def test_rms_is_weighted_by_time():
    # 1 mV for the first quarter of the run on a fine grid, 0 on a coarse one after
    time = np.concatenate([np.linspace(0, 2.5e-6, 2_501), np.linspace(2.6e-6, 10e-6, 75)])
    values = np.where(time <= 2.5e-6, 1e-3, 0.0)
    values[0] = 1e-3
    assert records.rms(time, values) == pytest.approx(1e-3 * math.sqrt(0.25 + 0.05e-6 / 10e-6), rel=1e-6)


# model against transistors

@pytest.mark.parametrize("model_mv, transistor_mv, difference_mv", [(3.0, 1.0, 2.0), (1.0, 3.0, -2.0)])
def test_difference_is_the_model_less_the_transistors(model_mv, transistor_mv, difference_mv):
    coarse = TIME[::10]
    model = (TIME, 1.2 + bump(5.0, model_mv))
    transistors = (coarse, 1.199 + (bump(5.0, transistor_mv))[::10])
    found = records.comparison(model, transistors, 10_000)
    assert found["difference"]["base_v"] == pytest.approx(1e-3, abs=1e-12)
    # the coarse run is read between its points, a few uV off at the crest
    assert found["difference"]["peak_mv"] == pytest.approx(difference_mv, abs=1e-3)
    assert found["difference"]["peak_us"] == pytest.approx(5.0, abs=0.01)
    assert found["model"]["peak_mv"] == pytest.approx(model_mv, abs=1e-9)
    assert found["transistors"]["peak_mv"] == pytest.approx(transistor_mv, abs=1e-9)


# data files

POINTS = [(0, 1_000_000), (40, 1_000_000), (60, 2_000_000), (100, 2_000_000)]


def data_file(path, lines=None):
    rows = [f"{time * 1e-9:.10e} {1.2 + 1e-4 * time / 100:.10e} {records.load.level_at(POINTS, time):.10e}"
            for time in range(0, 101, 10)]
    path.write_text("\n".join(["time v(out) v(iset)"] + (lines or rows)) + "\n")
    return rows


def test_data_file_read_back(tmp_path):
    data_file(tmp_path / "model.dat")
    time, out = records.read_data(tmp_path / "model.dat", POINTS, 100)
    assert len(time) == 11
    assert time[-1] == pytest.approx(100e-9, abs=1e-15)
    assert out[-1] == pytest.approx(1.2001, abs=1e-12)


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(records.Failed, match="wrote no"):
        records.read_data(tmp_path / "model.dat", POINTS, 100)


def test_garbled_data_file_raises(tmp_path):
    rows = data_file(tmp_path / "model.dat")
    rows[4] = rows[4].replace("e", "x", 1)
    data_file(tmp_path / "model.dat", rows)
    with pytest.raises(records.Failed, match="not numbers"):
        records.read_data(tmp_path / "model.dat", POINTS, 100)

    rows = data_file(tmp_path / "model.dat")
    data_file(tmp_path / "model.dat", rows[:5] + [rows[5].rsplit(" ", 1)[0]] + rows[6:])
    with pytest.raises(records.Failed, match="not rows of 3"):
        records.read_data(tmp_path / "model.dat", POINTS, 100)


def test_data_file_off_the_record_raises(tmp_path):
    # cut short, or the load a milliamp off
    rows = data_file(tmp_path / "model.dat")
    data_file(tmp_path / "model.dat", rows[:-1])
    with pytest.raises(records.Failed, match="ends at"):
        records.read_data(tmp_path / "model.dat", POINTS, 100)

    late = [row.rsplit(" ", 1)[0] + f" {records.load.level_at(POINTS, time) + 1e-3:.10e}"
            for row, time in zip(rows, range(0, 101, 10))]
    data_file(tmp_path / "model.dat", late)
    with pytest.raises(records.Failed, match="off the record"):
        records.read_data(tmp_path / "model.dat", POINTS, 100)
