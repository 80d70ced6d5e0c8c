import math

import pytest

import gmid
import size
from conftest import EKV, N_UT, VA_PER_UM, ekv, vgs_at


def vgs_for_density(l_um, id_per_w):
    low, high = -1.0, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if ekv(l_um, middle)["id_per_w"] < id_per_w:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# loop

def test_miller_cap():
    assert size.miller_cap(180e-6, 2.7e6) == pytest.approx(8.842e-12, rel=1e-3)
    assert size.unity_gain_frequency(180e-6, 8.842e-12) == pytest.approx(2.7e6, rel=1e-3)


def test_psrr_estimate():
    assert size.psrr_estimate_db(1e6) == pytest.approx(20.83, abs=0.01)
    assert size.psrr_estimate_db(1.8e6) == pytest.approx(25.58, abs=0.01)
    assert size.psrr_estimate_db(2.7e6) == pytest.approx(28.94, abs=0.01)


def test_nulling_resistor():
    assert size.nulling_limit(180e-6) == pytest.approx(6666.7, rel=1e-4)
    assert size.nulling_resistor(180e-6) == pytest.approx(2666.7, rel=1e-4)
    assert size.nulling_resistor(180e-6, zero_ratio=2.0) == pytest.approx(3333.3, rel=1e-4)
    assert size.zero_frequency(3333.3, 8.842e-12, 30e-3) == pytest.approx(5.456e6, rel=1e-3)


def test_output_pole():
    assert size.output_pole(3.2e-3, 9e-12, 2.5e-12) == pytest.approx(3.986e6, rel=1e-3)


def test_slow_corner_ugf():
    # rppd wcs lowers gm1 by 9 % and MIM wcs adds 10 % to Cc
    cc = size.miller_cap(180e-6, 2.7e6)
    ugf = size.unity_gain_frequency(180e-6 * 260 / 286, 1.1 * cc)
    assert ugf == pytest.approx(2.231e6, rel=1e-3)


# devices

def test_thermal_voltage():
    assert size.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert size.thermal_voltage(-40.0) == pytest.approx(20.092e-3, rel=1e-4)


def test_vds_sat():
    assert size.vds_sat(20.0) == pytest.approx(0.1)
    assert size.vds_sat(10.0) == pytest.approx(0.2)


def test_source_voltage():
    # a pair at 1.0 V with 0.7 V of Vgs, body at VSS
    assert size.source_voltage(1.0, 0.7, 1.5) == pytest.approx(0.2)
    assert size.source_voltage(1.0, 0.7, 1.0) == pytest.approx(0.3)


def test_beta_multiplier_rs():
    assert size.beta_multiplier_rs(5e-6, 4, 1.34, 27.0) == pytest.approx(9608, rel=1e-3)
    assert size.beta_multiplier_rs(5e-6, 8, 1.34, 27.0) == pytest.approx(14412, rel=1e-3)


def test_slope_factor():
    assert size.slope_factor(28.9, 27.0) == pytest.approx(1.338, rel=1e-3)


def test_pair_offset_sigma():
    assert size.pair_offset_sigma(140, 96, 18, 10) == pytest.approx(0.9123e-3, rel=1e-3)
    assert size.pair_offset_sigma(96, 140, 18, 10) == pytest.approx(1.0544e-3, rel=1e-3)
    assert size.pair_offset_sigma(560, 1e9, 18, 10) == pytest.approx(0.4184e-3, rel=1e-3)


# passives, against ngspice operating points of the kit's devices

@pytest.mark.parametrize("kind, w_um, l_um, bends, passive, temp_c, ohms", [
    ("rppd", 2.0, 10.0, 0, "typ", 27.0, 1327.26),
    ("rppd", 1.0, 12.0, 0, "typ", 27.0, 3153.03),
    ("rppd", 2.0, 10.0, 0, "wcs", -40.0, 1445.08),
    ("rppd", 2.0, 20.0, 0, "typ", 27.0, 2619.51),
    ("rppd", 2.0, 10.0, 2, "typ", 27.0, 4518.76),
    ("rppd", 1.0, 12.45, 4, "typ", 27.0, 17365.75),
    ("rppd", 1.0, 12.45, 4, "wcs", -40.0, 18917.25),
    ("rppd", 1.0, 12.45, 4, "bcs", 105.0, 15875.28),
    ("rhigh", 0.5, 100.0, 0, "typ", 27.0, 324130.0),
    ("rhigh", 0.5, 100.0, 0, "wcs", -40.0, 471324.0),
    ("rhigh", 0.5, 100.0, 3, "typ", 27.0, 1302140.0),
    ("rhigh", 0.5, 2200.0, 0, "typ", 27.0, 7124141.0),
    ("rhigh", 0.5, 2200.0, 0, "wcs", -40.0, 10361320.0),
])
def test_resistance(kind, w_um, l_um, bends, passive, temp_c, ohms):
    assert size.resistance(kind, w_um, l_um, passive, temp_c, bends) == pytest.approx(ohms, rel=2e-3)


@pytest.mark.parametrize("kind, w_um, ohms, l_um", [
    ("rppd", 2.0, 1333.3, 10.05),
    ("rppd", 2.0, 2666.7, 20.37),
    ("rhigh", 0.5, 7.4e6, 2285.0),
])
def test_resistor_length(kind, w_um, ohms, l_um):
    length = size.resistor_length(kind, ohms, w_um)
    assert length == pytest.approx(l_um, rel=1e-3)
    assert size.resistance(kind, w_um, length) == pytest.approx(ohms, rel=1e-9)


def test_resistor_shorter_than_its_ends_raises():
    with pytest.raises(ValueError, match="end resistance"):
        size.resistor_length("rhigh", 100.0, 0.5)


def test_mim():
    assert size.mim_capacitance(77, 77, "wcs") == pytest.approx(9.7929e-12, rel=1e-3)
    assert size.mim_capacitance(77, 77) == pytest.approx(8.9058e-12, rel=1e-4)

    # the side rounds down, which keeps the crossover at or above its target
    assert size.mim_side(8.98e-12) == pytest.approx(77.0)
    assert size.mim_side(8.842e-12) == pytest.approx(76.5)
    assert size.mim_side(8.8935e-12) == pytest.approx(77.0)


def test_divider_unit():
    assert size.divider_unit(150e-6) == pytest.approx(1333.33, rel=1e-5)
    assert size.divider_unit(100e-6) == pytest.approx(2000.0, rel=1e-5)


def test_filter():
    assert size.filter_resistor(88e-6, 10e-12) == pytest.approx(8.79e6, rel=1e-6)
    assert size.filter_noise_above(10e3, 87.5e-6, 10e-12, 27.0) == pytest.approx(6.89e-6, rel=3e-3)

    side, length = size.size_filter(10e-12, 75e-6, 0.5, 100.0)
    assert (side, length) == (82.0, 2200.0)
    assert size.mim_capacitance(side, side) >= 10e-12
    assert size.size_filter(10e-12, 88e-6, 0.5, 100.0) == (82.0, 2600.0)

    # one step more would pass the tt target
    assert size.filter_tau(length, side) <= 75e-6 < size.filter_tau(length + 100.0, side)

    taus = {corner: size.filter_tau(length, side, passive, temp)
            for corner, (_, temp, passive) in size.CORNERS.items()}
    assert max(taus, key=taus.get) == "ss_cold"
    assert taus["tt"] == pytest.approx(72.05e-6, rel=2e-3)
    assert taus["ss_cold"] == pytest.approx(115.2e-6, rel=2e-3)
    assert taus["ff_hot"] == pytest.approx(40.6e-6, rel=3e-3)


def test_round_up():
    assert size.round_up(1.72, 0.05) == pytest.approx(1.75)
    assert size.round_up(1.75, 0.05) == pytest.approx(1.75)
    assert size.round_up(1851, 10) == 1860


# sizing on the case table

@pytest.fixture(scope="module")
def table():
    return gmid.load_table("nmos", "tt", EKV)


def test_size_pair(table):
    # eight fingers, each rounded up to a whole micron
    density = ekv(2.0, vgs_at(2.0, 18.0))["id_per_w"]
    pair = size.size_pair(table, 10e-6, 18.0, 140.0, 2.0, 8, 1.0)
    assert pair.fingers == 8
    assert pair.l_um == 2.0
    assert pair.w_um == pytest.approx(8 * math.ceil(10e-6 / density / 8))
    assert pair.w_um * pair.l_um >= 140
    assert pair.gm == pytest.approx(180e-6, rel=0.01)
    assert pair.point.gm_id >= 18


def test_pair_below_its_area_raises(table):
    with pytest.raises(ValueError, match="below 500 um2"):
        size.size_pair(table, 10e-6, 18.0, 500.0, 2.0, 8, 1.0)


def test_size_pass(table):
    # 114.1 fingers of 20 um round up to 120
    width = 3e-3 / ekv(1.0, vgs_at(1.0, 9.0))["id_per_w"]
    device = size.size_pass(table, 3e-3, 1.0, 9.0, 20.0, 10)
    assert device.fingers == 10 * math.ceil(width / 200)
    assert device.fingers == 120
    assert device.w_um == pytest.approx(2400.0)
    assert device.point.gm_id > 9


def test_rounding_keeps_gm_id_on_its_side(table):
    floor = size.device_at(table, 2.0, 10.0, 10e-6, finger=2.0)
    ceiling = size.device_at(table, 2.0, 10.0, 10e-6, finger=2.0, gm_id_at_most=True)
    assert floor.point.gm_id >= 10 >= ceiling.point.gm_id
    assert (floor.fingers, ceiling.fingers) == (11, 10)
    assert floor.w_um - ceiling.w_um == pytest.approx(2.0)


def test_table_slope_factor(table):
    # the case curve tops out just under 1/N_UT
    assert size.table_slope_factor(table, 27.0) == pytest.approx(1 / (25 * size.thermal_voltage(27.0)), rel=2e-3)


def test_branch_current_in_weak_inversion(table):
    # V(Rs) = n UT ln K / n with n UT = N_UT
    current = size.branch_current(table, 10.0, 4.0, 8, 100e6, 1.3, 1e-10, 1e-6)
    assert current == pytest.approx(N_UT * math.log(8) / (1.3 * 100e6), rel=0.02)


def test_branch_current_in_moderate_inversion(table):
    current = size.branch_current(table, 10.0, 4.0, 8, 20e3, 1.3)
    step = vgs_for_density(4.0, current / 10.0) - vgs_for_density(4.0, current / 80.0)
    assert step / 1.3 == pytest.approx(current * 20e3, abs=1e-3)
    assert step > N_UT * math.log(8) * 1.5


def test_branch_current_outside_its_bracket_raises(table):
    with pytest.raises(ValueError, match="no beta-multiplier current"):
        size.branch_current(table, 10.0, 4.0, 8, 1.0, 1.3)


def test_copy_current(table):
    # gds/ID = 1/(VA L) on the case curve
    copy = size.operate(table, 40.0, 4.0, 20e-6)
    assert size.copy_current(copy, 0.0) == pytest.approx(20e-6, rel=1e-9)
    assert size.copy_current(copy, 0.4) == pytest.approx(20e-6 * (1 - 0.4 / (VA_PER_UM * 4.0)), rel=1e-6)


def test_operate_in_weak_inversion(table):
    device = size.operate(table, 100.0, 4.0, 1e-9)
    assert device.point.gm_id == pytest.approx(1 / N_UT, rel=0.01)
    assert device.gm == pytest.approx(1e-9 / N_UT, rel=0.01)
    assert device.cgg == pytest.approx(100 * 2e-15 * 4, rel=1e-6)


def test_missing_table_stops_sizing(tmp_path, monkeypatch, capsys):
    with pytest.raises(gmid.TableError, match="missing"):
        size.load_tables(folder=tmp_path)

    (tmp_path / "nmos_tt.csv").write_text((EKV / "nmos_tt.csv").read_text())
    with pytest.raises(gmid.TableError, match="pmos at tt"):
        size.load_tables(corners=("tt",), folder=tmp_path)

    monkeypatch.setattr(gmid, "TABLE_FOLDER", tmp_path)
    assert size.main() != 0
    assert "missing" in capsys.readouterr().err
