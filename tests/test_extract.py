import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

UT = 0.025865


# reading ngspice

def test_printed_figures():
    text = (CASES / "extract_printed.log").read_text()
    found = extract.read_printed(text, ["core_short", "core_go"])
    assert found == {"core_short": -1.02e-07, "core_go": 8.60534e-07}


def test_missing_figure_raises():
    text = (CASES / "extract_printed.log").read_text()
    with pytest.raises(extract.ExtractError, match="core_gs"):
        extract.read_printed(text, ["core_go", "core_gs"])


def test_garbled_or_repeated_figure_raises():
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.read_printed("core_go = 8.6e-07x\n", ["core_go"])
    with pytest.raises(extract.ExtractError, match="twice"):
        extract.read_printed("core_go = 1\ncore_go = 2\n", ["core_go"])
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.read_printed("core_go = nan\n", ["core_go"])


def test_table_of_two_vectors():
    scale, values = extract.read_table(CASES / "extract_two_columns.dat", 2)
    assert scale.tolist() == [1e3, 1e4, 1e5, 1e6]
    assert values[:, 1].tolist() == [2.0e-16, 2.2e-17, 3.1e-18, 2.1e-18]


def test_bad_tables_raise(tmp_path):
    with pytest.raises(extract.ExtractError, match="not a row of numbers"):
        extract.read_table(CASES / "extract_garbled.dat", 1)
    with pytest.raises(extract.ExtractError, match="expected 2"):
        extract.read_table(CASES / "extract_two_columns.dat", 1)
    with pytest.raises(extract.ExtractError, match="no data file"):
        extract.read_table(tmp_path / "absent.dat", 1)
    (tmp_path / "short.dat").write_text("1 2\n3 4\n")
    with pytest.raises(extract.ExtractError, match="too few"):
        extract.read_table(tmp_path / "short.dat", 1)


def test_wire_loads_of_the_cell():
    loads = extract.wire_loads((ROOT / "cells" / "qr_ldo_open.spice").read_text())
    assert set(loads) == set(extract.WIRE_NETS)
    assert all(1e-15 < value < 1e-12 for value in loads.values())


def test_wire_loads_read_units():
    text = "".join(f"xw{k} {net} VSS cparasitic c={value}\n"
                   for k, (net, value) in enumerate(zip(extract.WIRE_NETS, ["40f", "0.15p", "15e-15", "15f", "20f"])))
    loads = extract.wire_loads(text)
    assert loads["GATE"] == pytest.approx(40e-15)
    assert loads["OUT"] == pytest.approx(150e-15)
    assert loads["FBO"] == pytest.approx(15e-15)


def test_bad_wire_loads_raise():
    with pytest.raises(extract.ExtractError, match="no wire load on"):
        extract.wire_loads("xwgate GATE VSS cparasitic c=40f\n")
    with pytest.raises(extract.ExtractError, match="does not have"):
        extract.wire_loads("xwx NB VSS cparasitic c=40f\n")
    with pytest.raises(extract.ExtractError, match="can't read"):
        extract.wire_loads("xwgate GATE VSS cparasitic c=forty\n")


# pass device law

def synthetic_pass(n=1.37, vt=0.578, scale=2.98e-4):
    vsg = np.arange(0.3, 1.3, 1e-3)
    current = extract.ekv(vsg, scale, vt, n, UT)
    point = extract.crossing(vsg, current, 3e-3)
    u = (point - vt) / (2 * n * UT)
    gm = scale * 2 * np.logaddexp(0, u) / (1 + math.exp(-u)) / (2 * n * UT)
    return vsg, current, point, gm


def test_law_through_the_point():
    vt, scale = extract.law_through(0.8, 3e-3, 0.0256, 1.37, UT)
    current = extract.ekv([0.8, 0.8001], scale, vt, 1.37, UT)
    assert current[0] == pytest.approx(3e-3, rel=1e-9)
    assert (current[1] - current[0]) / 1e-4 == pytest.approx(0.0256, rel=1e-3)


def test_fit_recovers_a_known_law():
    vsg, current, point, gm = synthetic_pass()
    law = extract.fit_pass_law(vsg, current, point, 3e-3, gm, UT)
    assert law["pass_n"] == pytest.approx(1.37, rel=2e-3)
    assert law["pass_vt"] == pytest.approx(0.578, abs=1e-3)
    assert law["pass_is"] == pytest.approx(2.98e-4, rel=1e-2)
    assert law["fit_rms"] < 1e-3


def test_fit_sees_a_wrong_gm():
    vsg, current, point, gm = synthetic_pass()
    law = extract.fit_pass_law(vsg, current, point, 3e-3, gm / 2, UT)
    assert law["fit_rms"] > 0.05


def test_gm_beyond_weak_inversion_raises():
    vsg, current, point, gm = synthetic_pass()
    with pytest.raises(extract.ExtractError, match="above weak inversion"):
        extract.fit_pass_law(vsg, current, point, 3e-3, 3e-3 / UT * 2, UT)


def test_crossing():
    assert extract.crossing([0, 1, 2], [0, 10, 20], 15) == pytest.approx(1.5)
    with pytest.raises(extract.ExtractError, match="never reaches"):
        extract.crossing([0, 1, 2], [0, 10, 20], 25)


# first stage

def test_tail_current():
    gm1, itail = 183.8e-6, 19.9e-6
    high = itail * math.tanh(gm1 * 0.3 / itail)
    assert extract.tail_current(high, -high, gm1) == pytest.approx(itail, rel=1e-6)


def test_tail_current_of_a_reversed_stage_raises():
    with pytest.raises(extract.ExtractError, match="does not rise"):
        extract.tail_current(-19.9e-6, 19.9e-6, 183.8e-6)


def test_mirror_pole():
    frequency = np.logspace(3, 9, 241)
    s = 2j * math.pi * frequency
    wp = 2 * math.pi * 9.02e6
    gm = 183.8e-6 * (1 + s / (2 * wp)) / (1 + s / wp)
    assert extract.mirror_pole(frequency, gm, 183.8e-6) == pytest.approx(9.02e6, rel=1e-6)
    # gm1 twice too large is not flat at the first point
    with pytest.raises(extract.ExtractError, match="not flat"):
        extract.mirror_pole(frequency, gm, 2 * 183.8e-6)
    # a reversed stage sits at 180 degrees
    with pytest.raises(extract.ExtractError, match="not flat"):
        extract.mirror_pole(frequency, -gm, 183.8e-6)


def test_noise_fit():
    frequency = np.logspace(3, 6, 31)
    density = 1.95e-16 + 4.9e-12 / frequency
    white, flicker = extract.noise_fit(frequency, density)
    assert white == pytest.approx(1.95e-16, rel=1e-6)
    assert flicker == pytest.approx(4.9e-12, rel=1e-6)


def test_bad_noise_raises():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(extract.ExtractError, match="zero or not finite"):
        extract.noise_fit(frequency, np.zeros_like(frequency))
    with pytest.raises(extract.ExtractError, match="noise fit"):
        extract.noise_fit(frequency, 1e-16 - 1e-12 / frequency * 0.05)


def test_model_card():
    card = extract.model_card({"gm1": 1.8378066e-4, "probe": 1}, "qr_model_open")
    assert card == ".model qr_model_open quietrail gm1=0.00018378066 probe=1\n"


def test_extraction_outside_signoff_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(extract.ExtractError, match="SIGNOFF_HEADER is not set"):
        extract.corner()


def test_failures_in_a_log():
    assert extract.FAILURE.search("Warning: Model issue on line 3 :\nunrecognized parameter (pass_flicker) - ignored\n")
    assert extract.FAILURE.search("doAnalyses: TRAN:  Timestep too small\n")
    assert extract.FAILURE.search("Error: no such vector onoise_spectrum\n")
    assert not extract.FAILURE.search((CASES / "extract_printed.log").read_text())
