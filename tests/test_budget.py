import json
import math

import pytest

import budget
from conftest import CASES

CASE = json.loads((CASES / "budget_tt.json").read_text())
NOISE_LOG = (CASES / "budget_noise.log").read_text()


# accuracy terms

def test_unit_mismatch():
    # sheet 0.327 %, width 0.153 %, length 0.067 % of a 2 x 10.5 um unit
    assert budget.unit_mismatch(2.0, 10.5) == pytest.approx(3.6725e-3, rel=1e-3)


def test_divider_spread():
    assert budget.divider_spread(1.2, 0.01) == pytest.approx(6.5727e-3, rel=1e-4)
    assert budget.divider_spread(1.2, 0.01, top=1, bottom=1) == pytest.approx(25.456e-3, rel=1e-4)


def test_offset_spread():
    assert budget.offset_spread(20.0, 10.0) == pytest.approx(2.7627e-3, rel=1e-4)
    # the mirror's share grows with its gm/ID
    assert budget.offset_spread(20.0, 20.0) > budget.offset_spread(20.0, 10.0)


def test_line_shift():
    assert budget.line_shift((60.0, 60.0), (1.0, 1.0)) == pytest.approx(0.2 / 1001, rel=1e-6)
    assert budget.line_shift((40.0, 40.0), (5.0, 5.0)) == pytest.approx(0.2 * 5 / 101, rel=1e-6)
    # the two supply ends are averaged, in either order
    both = 0.2 * (4 / 1001 + 6 / 101) / 2
    assert budget.line_shift((60.0, 40.0), (4.0, 6.0)) == pytest.approx(both, rel=1e-6)
    assert budget.line_shift((40.0, 60.0), (6.0, 4.0)) == pytest.approx(both, rel=1e-6)


def test_load_shift():
    assert budget.load_shift(1.0, 1.0) == pytest.approx(2.95e-3, rel=1e-9)
    # z doubles from 3 mA to 50 uA: (light / heavy) ** (1 - k) is exactly 1/30
    assert budget.load_shift(2.0, 1.0) == pytest.approx(3e-3 * (29 / 30) / (1 - math.log(2) / math.log(60)), rel=1e-9)
    assert budget.load_shift(60.0, 1.0) == pytest.approx(3e-3 * math.log(60), rel=1e-9)


@pytest.mark.parametrize("vout, vfb, vref, divider, offset", [
    (1.2012, 1.0006, 1.0, 4.7971e-4, 7.2029e-4),
    (1.1990, 0.9996, 1.0, -5.1976e-4, -4.7981e-4),
])
def test_output_shifts_add_up(vout, vfb, vref, divider, offset):
    found = budget.output_shifts(vout, vfb, vref)
    assert found == pytest.approx((divider, offset), rel=1e-3)
    assert sum(found) == pytest.approx(vout - 1.2 * vref, rel=1e-9)


# noise terms

def test_closed_loop_band():
    assert budget.closed_loop_band(1e6) == pytest.approx(1.461128e6, rel=1e-5)


def test_slope_and_excess_factor():
    thermal = budget.thermal_energy(27.0) / budget.CHARGE
    weak = 1 / (1.3 * thermal)
    assert budget.slope_factor(weak, 27.0) == pytest.approx(1.3, rel=1e-9)
    assert budget.excess_factor(weak, 1.3, 27.0) == pytest.approx(0.65, rel=1e-9)
    assert budget.excess_factor(1e-9, 1.3, 27.0) == pytest.approx(1.3 * 2 / 3, rel=1e-6)


def test_amplifier_noise():
    thermal = budget.thermal_energy(27.0) / budget.CHARGE
    pair, mirror = 1 / (1.5 * thermal), 0.5 / (1.5 * thermal)
    assert budget.amplifier_noise(200e-6, pair, mirror, 1.5, 27.0, 1e6) == pytest.approx(16.836e-6, rel=1e-4)


def test_divider_noise():
    # 1.2 kOhm units, 1 kOhm seen at FB
    assert budget.divider_noise(1200.0, 27.0, 1e6) == pytest.approx(4.8856e-6, rel=1e-4)


def test_filter_noise():
    # corner at 10 kHz leaves half of kT/C above it
    c = 10e-12
    r = 1 / (2 * math.pi * 10e3 * c) - budget.SOURCE_R
    assert budget.filter_noise(r, c, 27.0) == pytest.approx(17.273e-6, rel=1e-4)


# known total

def test_known_budget_total():
    terms, _ = budget.budget(CASE["figures"])
    for name, value in CASE["expected"].items():
        assert terms[name] == pytest.approx(value, rel=2e-3), name


def test_report_prints_ratios():
    lines = dict(budget.report(CASE["figures"], CASE["noise"]))
    assert lines["divider_noise_ratio"] == pytest.approx(9.96 / 9.8781, rel=2e-3)
    assert lines["load_sim_mv"] == pytest.approx(1.15, rel=1e-9)
    assert lines["offset_share"] == pytest.approx(3 * 0.63033 / 2.7033, rel=2e-3)


def test_missing_figure_raises():
    figures = dict(CASE["figures"])
    del figures["z_light"]
    with pytest.raises(budget.BudgetError, match="z_light"):
        budget.budget(figures)


# noise contributions

def test_noise_split():
    found = budget.noise_split(NOISE_LOG)
    assert found["amplifier"] == pytest.approx(5e-6)
    assert found["divider"] == pytest.approx(10e-6)
    assert found["filter"] == pytest.approx(13e-6)
    assert found["other"] == pytest.approx(2e-6)


def test_missing_divider_table_raises():
    text = "\n".join(line for line in NOISE_LOG.splitlines() if ".xfb." not in line)
    text = text.replace("1.7262676501e-05", f"{math.sqrt(198) * 1e-6:.10e}")
    with pytest.raises(budget.BudgetError, match="no noise generator of the divider"):
        budget.noise_split(text)


def test_noise_table_that_does_not_add_up_raises():
    with pytest.raises(budget.BudgetError, match="add up"):
        budget.noise_split(NOISE_LOG.replace("idid = 4.0", "idid = 9.0"))


def test_missing_noise_total_raises():
    with pytest.raises(budget.BudgetError, match="onoise_total"):
        budget.noise_split(NOISE_LOG.replace("onoise_total = ", "onoise_sum = "))
    with pytest.raises(budget.BudgetError, match="contribution table"):
        budget.noise_split("onoise_total = 1e-05\n")


# printed figures

PRINTED = "\n".join(f"{name} = 1.0e+00" for name in budget.PRINTED)


def test_read_figures():
    assert budget.read_figures(PRINTED)["crossover"] == 1.0
    with pytest.raises(budget.BudgetError, match="printed no z_heavy"):
        budget.read_figures(PRINTED.replace("z_heavy", "z_big"))
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.read_figures(PRINTED.replace("vfb = 1.0e+00", "vfb = 1.0x+00"))
    with pytest.raises(budget.BudgetError, match="zero or non-finite"):
        budget.read_figures(PRINTED.replace("vrs = 1.0e+00", "vrs = nan"))


def test_replica_figures():
    printed = {"vrs": 0.1, "pair_z": 5e3, "weak_z": 4e6, "mirror_z": 1.25e4}
    found = budget.replica_figures(printed, 1e-4)
    assert found["pair_gm_id"] == pytest.approx(20.0)
    assert found["weak_gm_id"] == pytest.approx(25.0)
    assert found["mirror_gm_id"] == pytest.approx(8.0)


# bench runs

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "DIR": tmp_path,
                        "CORNER": "tt", "VDD": "1.8", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    tools = tmp_path / "tools"
    tools.mkdir()

    def ngspice(script):
        fake = tools / "ngspice"
        fake.write_text("#!/bin/sh\n" + script + "\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return ngspice


@pytest.mark.parametrize("script, says", [
    ("exit 1", "exit code 1"),
    ("echo 'Error: no such vector'; exit 0", "no such vector"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'; exit 0", "Timestep too small"),
    ("echo 'vrs = 1.0e-01'; exit 0", "printed no"),
])
def test_bench_fails_when_ngspice_does(signoff_run, capsys, script, says):
    signoff_run(script)
    assert budget.main(["--bench"]) != 0
    assert says in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert budget.main(["--bench"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_figures_file(capsys):
    assert budget.main(["--figures", str(CASES / "budget_tt.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["accuracy_budget_mv"]) == pytest.approx(6.2431, rel=2e-3)
    assert float(printed["noise_budget_uv"]) == pytest.approx(34.167, rel=2e-3)
