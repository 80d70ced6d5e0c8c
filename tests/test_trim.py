import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
import trim  # noqa: E402

STANDIN = CASES / "trim_standin.spice"
DROOP = 2 * trim.LOAD


def run_standin(folder, slope, center, line=5e-3, bow=1e-6, vdd=1.7, temp=105, shift=2e-3, temperature=False):
    header = folder / "header.spice"
    header.write_text(f".param slope={slope} center={center} line={line} bow={bow} shift={shift}\n")
    where = {"name": "standin", "header": header, "vdd": vdd, "temp": temp, "folder": folder}
    return dict(trim.run(where, STANDIN, vtap="xdut.vtap", nodeset="", temperature=temperature))


def output(code, slope, center, line=5e-3, supply=1.8, load=trim.LOAD):
    return 1.2 + slope * (code - center) + line * (supply - 1.8) - 2 * load


def nearest(slope, center):
    codes = np.arange(trim.TOP + 1)
    return int(np.argmin(abs(output(codes, slope, center) - trim.TARGET)))


def test_known_code_and_corner_figures(tmp_path):
    slope, center = 1.7e-3, 40.3
    figures = run_standin(tmp_path, slope, center)
    assert figures["code"] == nearest(slope, center) == 44
    assert figures["code_margin"] == trim.TOP - 44
    assert figures["vout_untrimmed_v"] == pytest.approx(output(32, slope, center), abs=1e-5)
    assert figures["vout_trim_v"] == pytest.approx(output(44, slope, center), abs=1e-5)
    assert figures["vout_v"] == pytest.approx(output(44, slope, center, supply=1.7), abs=1e-5)


def test_nearest_code_above_the_target(tmp_path):
    # 21.8 puts code 25 at +0.5 mV and code 24 at -1.2 mV, so the neighbour above wins
    figures = run_standin(tmp_path, 1.7e-3, 21.8)
    assert figures["code"] == nearest(1.7e-3, 21.8) == 25


def test_line_and_load_extremes_in_both_orders(tmp_path):
    rising = run_standin(tmp_path, 1.7e-3, 40.3, line=5e-3)
    assert rising["vout_min_v"] == pytest.approx(output(44, 1.7e-3, 40.3, 5e-3, 1.7, 3e-3), abs=1e-5)
    assert rising["vout_max_v"] == pytest.approx(output(44, 1.7e-3, 40.3, 5e-3, 1.9, 50e-6), abs=1e-5)

    falling = run_standin(tmp_path, 1.7e-3, 40.3, line=-5e-3)
    assert falling["vout_min_v"] == pytest.approx(output(44, 1.7e-3, 40.3, -5e-3, 1.9, 3e-3), abs=1e-5)
    assert falling["vout_max_v"] == pytest.approx(output(44, 1.7e-3, 40.3, -5e-3, 1.7, 50e-6), abs=1e-5)


def test_second_output_at_the_corner_and_its_extremes(tmp_path):
    def outla(line, supply, load):
        return output(44, 1.7e-3, 40.3, line, supply, 0) + 2e-3 - 1.0 * load

    rising = run_standin(tmp_path, 1.7e-3, 40.3, line=5e-3)
    assert rising["vout_la_v"] == pytest.approx(outla(5e-3, 1.7, 6e-3), abs=1e-5)
    assert rising["vout_la_min_v"] == pytest.approx(outla(5e-3, 1.7, 6e-3), abs=1e-5)
    assert rising["vout_la_max_v"] == pytest.approx(outla(5e-3, 1.9, 50e-6), abs=1e-5)

    falling = run_standin(tmp_path, 1.7e-3, 40.3, line=-5e-3, shift=-3e-3)
    assert falling["vout_la_min_v"] == pytest.approx(outla(-5e-3, 1.9, 6e-3) - 5e-3, abs=1e-5)
    assert falling["vout_la_max_v"] == pytest.approx(outla(-5e-3, 1.7, 50e-6) - 5e-3, abs=1e-5)
    assert falling["code"] == 44


def test_codes_at_both_ends_of_the_range(tmp_path):
    low = run_standin(tmp_path, 1.7e-3, -10)
    assert (low["code"], low["code_margin"]) == (0, 0)
    high = run_standin(tmp_path, 1.7e-3, 90)
    assert (high["code"], high["code_margin"]) == (trim.TOP, 0)
    center = 62.3 - DROOP / 1.7e-3
    near = run_standin(tmp_path, 1.7e-3, center)
    assert (near["code"], near["code_margin"]) == (nearest(1.7e-3, center), 1) == (62, 1)


def test_box_temperature_coefficient(tmp_path):
    bow = 1e-6
    figures = run_standin(tmp_path, 1.7e-3, 40.3, bow=bow, temperature=True)
    temps = np.arange(trim.TEMP_RANGE[0], trim.TEMP_RANGE[1] + trim.TEMP_STEP / 2, trim.TEMP_STEP)
    vtap = 1.0 + bow * (temps - 27) ** 2
    expected = (vtap.max() - vtap.min()) / (vtap.mean() * (trim.TEMP_RANGE[1] - trim.TEMP_RANGE[0])) * 1e6
    assert figures["vtap_tc_ppm_k"] == pytest.approx(expected, rel=1e-3)
    assert figures["vtap_v"] == pytest.approx(1.0 + bow * (105 - 27) ** 2, abs=1e-5)


PRINTED = {"vout_untrimmed_v": 1.18, "code": 40, "vout_trim_v": 1.2001, "vout_v": 1.2003, "vout_min_v": 1.199,
           "vout_max_v": 1.201, "vout_la_v": 1.1995, "vout_la_min_v": 1.1985, "vout_la_max_v": 1.2008, "vtap_v": 1.0,
           "vtap_max_v": 1.001, "vtap_min_v": 0.999, "vtap_mean_v": 1.0}
CODES = np.arange(trim.TOP + 1)


def test_figures_from_printed_values():
    figures = dict(trim.figures(PRINTED))
    assert figures["code_margin"] == 23
    assert figures["vtap_tc_ppm_k"] == pytest.approx(0.002 / 145 * 1e6)


def test_nearest_code_in_both_directions():
    rising = 1.2 + 1.7e-3 * (CODES - 40.3)
    assert trim.nearest_code(CODES, rising) == 40
    assert trim.nearest_code(CODES, rising[::-1]) == trim.TOP - 40
    assert trim.nearest_code(CODES, 1.2 + 1.7e-3 * (CODES - 40.6)) == 41


def test_nearest_code_in_the_order_of_the_sweep():
    # the search starts at the reset code and wraps round, as the deck sweeps it
    rising = 1.2 + 1.7e-3 * (CODES - 40.3)
    shift = -trim.MIDDLE
    assert trim.nearest_code(np.roll(CODES, shift), np.roll(rising, shift)) == 40
    # a tie between codes 40 and 41 goes to the lower, although 40 comes later in no order
    tie = 1.2 + 1.7e-3 * abs(CODES - 40.5)
    assert trim.nearest_code(np.roll(CODES, shift)[::-1], np.roll(tie, shift)[::-1]) == 40


def test_curve_must_agree_with_the_printed_code():
    curve = (CODES, 1.2 + 1.7e-3 * (CODES - 40.3))
    assert dict(trim.figures(PRINTED, curve))["code"] == 40
    with pytest.raises(trim.TrimError, match="nearest is 40"):
        trim.figures(PRINTED | {"code": 41}, curve)


@pytest.mark.parametrize("curve", [(CODES[:-1], np.ones(trim.TOP)), (np.r_[CODES[:-1], 0], np.ones(trim.TOP + 1)),
                                   (CODES * 2, np.ones(trim.TOP + 1))])
def test_a_sweep_of_other_codes_raises(curve):
    with pytest.raises(trim.TrimError):
        trim.nearest_code(*curve)


def test_path_visits_every_grid_point_once_one_change_at_a_time():
    assert sorted(trim.PATH) == [(supply, load) for supply in trim.SUPPLIES for load in range(len(trim.LOADS))]
    for (supply, load), (next_supply, next_load) in zip(trim.PATH, trim.PATH[1:]):
        assert (supply == next_supply) != (load == next_load)


def test_supply_outside_the_grid_raises():
    with pytest.raises(trim.TrimError, match="not in the swept grid"):
        trim.deck({"name": "x", "header": "h", "vdd": 1.75, "temp": 27}, STANDIN)


@pytest.mark.parametrize("change", [{"code": 64}, {"code": -1}, {"code": 40.5},
                                    {"vtap_min_v": 1.002}, {"vtap_max_v": 0.998}, {"vout_v": 1.21},
                                    {"vout_la_v": 1.19}])
def test_impossible_figures_raise(change):
    with pytest.raises(trim.TrimError):
        trim.figures(PRINTED | change)


def test_missing_or_garbled_print_raises():
    text = "\n".join(f"{name} = {value}" for name, value in PRINTED.items() if name != "vout_max_v")
    with pytest.raises(extract.ExtractError, match="vout_max_v"):
        extract.read_printed(text, trim.FIGURES)
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.read_printed(text + "\nvout_max_v = 1.2x", trim.FIGURES)


def test_simulator_error_raises(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt qr_rx_analog VDD VSS VREF EN ENLA REFSEL T0 T1 T2 T3 T4 T5 OUT OUTLA\n"
                      "bout OUT VSS v=nosuch(1)\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("\n")
    where = {"name": "broken", "header": header, "vdd": 1.8, "temp": 27, "folder": tmp_path}
    with pytest.raises(extract.ExtractError):
        trim.run(where, broken, vtap="xdut.vtap", nodeset="")


def test_trim_netlist_is_its_generators_output(tmp_path):
    # cells/qr_trim.spice is committed beside cells/qr_trim.py and must be what it types out
    target = tmp_path / "qr_trim.spice"
    done = subprocess.run([sys.executable, str(ROOT / "cells" / "qr_trim.py"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.read_bytes() == (ROOT / "cells" / "qr_trim.spice").read_bytes()


def test_no_temperature_sweep_by_default(tmp_path):
    figures = run_standin(tmp_path, 1.7e-3, 40.3)
    assert "vtap_tc_ppm_k" not in figures
    assert "dc temp" not in (tmp_path / "trim.sp").read_text()


def test_a_failed_run_is_repeated_with_the_next_nodesets(tmp_path, monkeypatch, capsys):
    # the first set names a subcircuit that does not exist, so ngspice stops on it
    monkeypatch.setattr(trim, "nodesets", lambda temp, vdd: ["xbroken a b no_such_cell\n", ""])
    header = tmp_path / "header.spice"
    header.write_text(".param slope=1.7e-3 center=40.3 line=5e-3 bow=1e-6 shift=2e-3\n")
    where = {"name": "standin", "header": header, "vdd": 1.7, "temp": 105, "folder": tmp_path}
    figures = dict(trim.run(where, STANDIN, vtap="xdut.vtap"))
    assert figures["code"] == nearest(1.7e-3, 40.3)
    assert "nodeset 1 of 2 failed" in capsys.readouterr().err


def test_the_last_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "nodesets", lambda temp, vdd: ["xbroken a b no_such_cell\n"] * 2)
    header = tmp_path / "header.spice"
    header.write_text(".param slope=1.7e-3 center=40.3 line=5e-3 bow=1e-6 shift=2e-3\n")
    where = {"name": "standin", "header": header, "vdd": 1.7, "temp": 105, "folder": tmp_path}
    with pytest.raises(extract.ExtractError):
        trim.run(where, STANDIN, vtap="xdut.vtap")


def test_nodesets_at_the_corner_then_at_the_trim_then_none_then_the_holds():
    cold = trim.nodesets(-40, 1.7)
    assert len(cold) == 4 and cold[2] == trim.OUTPUTS and cold[-1] == trim.OUTPUTS + trim.HOLDS
    assert "xopen.a)=0.877" in cold[0] and "xopen.a)=0.750" in cold[1]
    # at the trim's own conditions the first two are one
    assert len(trim.nodesets(trim.TRIM_TEMP, trim.TRIM_SUPPLY)) == 3
