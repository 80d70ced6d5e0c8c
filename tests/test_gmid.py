import importlib.util
import math

import numpy as np
import pytest

import gmid
from conftest import EKV, LENGTHS, N_UT, VA_PER_UM, ekv, specific_current, threshold, vgs_at


@pytest.fixture(scope="module")
def table():
    return gmid.load_table("nmos", "tt", EKV)


# case table

def test_case_table_follows_its_curve(table):
    assert table.lengths == list(LENGTHS)
    for l_um, curve in table.curves.items():
        expected = ekv(l_um, curve["vgs"])
        for name in gmid.QUANTITIES:
            assert curve[name] == pytest.approx(expected[name], rel=1e-6)


def test_case_table_is_its_generators_output(tmp_path):
    spec = importlib.util.spec_from_file_location("write_table", EKV / "write_table.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    written = generator.write(tmp_path)
    assert written.read_bytes() == (EKV / "nmos_tt.csv").read_bytes()


# lookups

def test_lookup_on_a_grid_point(table):
    expected = ekv(2.0, 0.70)
    point = gmid.lookup(table, 2.0, float(expected["gm_id"]))
    assert point.vgs == pytest.approx(0.70, abs=1e-6)
    assert point.id_per_w == pytest.approx(expected["id_per_w"], rel=1e-5)
    assert point.gm_gds == pytest.approx(expected["gm_gds"], rel=1e-5)


@pytest.mark.parametrize("l_um", LENGTHS)
@pytest.mark.parametrize("gm_id", [24.0, 18.0, 10.0, 5.0, 2.5])
def test_lookup_follows_the_curve(table, l_um, gm_id):
    vgs = vgs_at(l_um, gm_id)
    expected = ekv(l_um, vgs)
    point = gmid.lookup(table, l_um, gm_id)
    assert point.gm_id == gm_id
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.id_per_w == pytest.approx(expected["id_per_w"], rel=0.01)
    assert point.gm_gds == pytest.approx(gm_id * VA_PER_UM * l_um, rel=1e-4)
    assert point.ft_hz == pytest.approx(expected["ft_hz"], rel=0.01)


def test_weak_inversion_end_is_exponential(table):
    point = gmid.lookup(table, 1.0, 24.9)
    lower = gmid.lookup(table, 1.0, 24.0)
    assert point.id_per_w < lower.id_per_w < 0.2 * specific_current(1.0)
    assert point.vgs < lower.vgs < threshold(1.0)


def test_strong_inversion_end_is_square_law(table):
    # far above threshold gm/ID approaches 2/(Vgs - Vt)
    point = gmid.lookup(table, 4.0, 2.0)
    overdrive = point.vgs - threshold(4.0)
    assert 2 / overdrive == pytest.approx(2.0, rel=0.1)
    assert point.id_per_w == pytest.approx(specific_current(4.0) * (overdrive / (2 * N_UT)) ** 2, rel=0.15)


@pytest.mark.parametrize("l_um", [1.5, 2.8, math.sqrt(2)])
def test_lookup_between_lengths(table, l_um):
    vgs = vgs_at(l_um, 18.0)
    expected = ekv(l_um, vgs)
    point = gmid.lookup(table, l_um, 18.0)
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.id_per_w == pytest.approx(expected["id_per_w"], rel=0.01)
    assert point.cgg_per_w == pytest.approx(2e-15 * l_um, rel=1e-4)


def test_longer_device_carries_less_current(table):
    short = gmid.lookup(table, 1.0, 18.0)
    long = gmid.lookup(table, 4.0, 18.0)
    assert long.id_per_w == pytest.approx(short.id_per_w / 4, rel=0.01)
    assert long.vgs - short.vgs == pytest.approx(0.03 * math.log(4), abs=1e-3)


@pytest.mark.parametrize("vgs", [0.35, 0.55, 0.9])
def test_lookup_by_density(table, vgs):
    expected = ekv(4.0, vgs)
    point = gmid.lookup_density(table, 4.0, float(expected["id_per_w"]))
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.gm_id == pytest.approx(expected["gm_id"], rel=0.005)


def test_lookup_out_of_range_raises(table):
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, 2.0, 26.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, 2.0, 1.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, 0.45, 18.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, 8.0, 18.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup_density(table, 2.0, 1.0)


def test_branch_drops_the_rising_part():
    curve = {"vgs": np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5]),
             "gm_id": np.array([20.0, 24.0, 22.0, 22.0, 15.0, 9.0])}
    part = gmid.branch(curve)
    assert list(part["vgs"]) == [0.1, 0.2, 0.4, 0.5]
    assert list(part["gm_id"]) == [24.0, 22.0, 15.0, 9.0]


# missing or broken tables

def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.load_table("nmos", "tt", tmp_path)


def test_empty_table_raises(tmp_path):
    (tmp_path / "nmos_tt.csv").write_text("")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.load_table("nmos", "tt", tmp_path)
    (tmp_path / "nmos_tt.csv").write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.load_table("nmos", "tt", tmp_path)


def test_garbled_table_raises(tmp_path):
    lines = (EKV / "nmos_tt.csv").read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    (tmp_path / "nmos_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="garbled"):
        gmid.load_table("nmos", "tt", tmp_path)

    lines = (EKV / "nmos_tt.csv").read_text().splitlines()
    lines[0] = lines[0].replace("gm_id", "gmid")
    (tmp_path / "nmos_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="lacks columns gm_id"):
        gmid.load_table("nmos", "tt", tmp_path)


def test_write_and_load_agree(tmp_path, table):
    gmid.write_table(gmid.table_path("pmos", "ss_cold", tmp_path), table.curves)
    again = gmid.load_table("pmos", "ss_cold", tmp_path)
    assert again.lengths == table.lengths
    for l_um in table.lengths:
        for name in gmid.QUANTITIES:
            assert again.curves[l_um][name] == pytest.approx(table.curves[l_um][name], rel=1e-7)


# sweep reduction

def sweep(device, sign_of_current=1.0):
    gate = gmid.POLARITY[device] * np.arange(gmid.SWEEP_POINTS) * gmid.VGS_STEP
    vgs = np.abs(gate)
    curve = ekv(2.0, vgs)
    ids = sign_of_current * curve["id_per_w"] * gmid.WIDTH_UM
    gm = sign_of_current * curve["gm_id"] * curve["id_per_w"] * gmid.WIDTH_UM
    gds = gm / curve["gm_gds"]
    cgg = np.full_like(vgs, curve["cgg_per_w"] * gmid.WIDTH_UM)
    return gate, ids, gm, gds, cgg, curve


@pytest.mark.parametrize("device, sign_of_current", [("nmos", 1.0), ("pmos", 1.0), ("pmos", -1.0)])
def test_curve_from_sweep(device, sign_of_current):
    gate, ids, gm, gds, cgg, expected = sweep(device, sign_of_current)
    curve = gmid.curve_from_sweep(device, gate, ids, gm, gds, cgg)
    assert np.all(curve["vgs"] >= 0)
    assert curve["vgs"][-1] == pytest.approx(gmid.VGS_STOP)
    for name in gmid.QUANTITIES:
        assert curve[name] == pytest.approx(expected[name], rel=1e-9)
    gmid.check_gm(curve)


def test_square_law_sweep():
    vgs = np.linspace(0.6, 1.5, 181)
    vt, k = 0.5, 1e-4
    ids = k * (vgs - vt) ** 2
    gm = 2 * k * (vgs - vt)
    curve = gmid.curve_from_sweep("nmos", vgs, ids, gm, ids / 50, np.full_like(vgs, 1e-14))
    assert curve["gm_id"] == pytest.approx(2 / (vgs - vt), rel=1e-12)
    assert curve["gm_gds"] == pytest.approx(100 / (vgs - vt), rel=1e-12)
    gmid.check_gm(curve)


def test_check_gm_catches_a_wrong_gm():
    gate, ids, gm, gds, cgg, _ = sweep("nmos")
    curve = gmid.curve_from_sweep("nmos", gate, ids, 2 * gm, gds, cgg)
    with pytest.raises(gmid.TableError, match="disagrees"):
        gmid.check_gm(curve)


def test_read_sweep(tmp_path):
    gate, ids, gm, gds, cgg, _ = sweep("pmos")
    per_length = np.column_stack([ids, gm, gds, cgg])
    data = np.column_stack([gate] + [per_length] * len(gmid.LENGTHS_UM))
    header = ["v-sweep"] + [gmid.probe("pmos", index, name)
                            for index in range(len(gmid.LENGTHS_UM)) for name in gmid.PROBES]
    path = tmp_path / "sweep.txt"
    np.savetxt(path, data, header=" ".join(header), comments="", fmt="%.9e")

    read_gate, columns = gmid.read_sweep(path)
    assert read_gate == pytest.approx(gate)
    assert len(columns) == len(gmid.LENGTHS_UM)
    assert columns[-1][:, 1] == pytest.approx(gm, rel=1e-8)

    np.savetxt(path, data[:-1], header=" ".join(header), comments="", fmt="%.9e")
    with pytest.raises(gmid.TableError, match="sweep points"):
        gmid.read_sweep(path)

    np.savetxt(path, data[:, :-1], header=" ".join(header), comments="", fmt="%.9e")
    with pytest.raises(gmid.TableError, match="columns"):
        gmid.read_sweep(path)

    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="unreadable"):
        gmid.read_sweep(path)


def test_deck():
    text = gmid.deck("pmos", "ss_cold", "pmos_ss_cold.txt")
    assert "cornerMOShv.lib mos_ss\n" in text
    assert ".temp -40\n" in text
    assert "vd d 0 -0.6\n" in text
    assert "dc vg 0 -1.5 -0.005\n" in text
    for index, l_um in enumerate(gmid.LENGTHS_UM):
        assert f"xm{index} d g 0 0 sg13_hv_pmos w=10u l={l_um:g}u ng=1\n" in text
    assert "@n.xm4.nsg13_hv_pmos[cgg]" in text

    text = gmid.deck("nmos", "ff_hot", "nmos_ff_hot.txt")
    assert "vd d 0 0.6\n" in text
    assert "dc vg 0 1.5 0.005\n" in text
    assert ".temp 105\n" in text


def test_build_fails_without_ngspice(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(gmid.shutil, "which", lambda name: None)
    assert gmid.main(["--corner", "tt", "--folder", str(tmp_path)]) != 0
    assert "ngspice" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("script, says", [
    ("exit 1", "ngspice failed"),
    ("exit 0", "wrote no data"),
    ("printf 'v-sweep a\\n0 1\\n' > \"$2\"; exit 0", "columns"),
])
def test_build_fails_when_ngspice_does(monkeypatch, tmp_path, capsys, script, says):
    # a stand-in ngspice; the deck name is its second argument and the data
    # file is named after it
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nset -- \"$1\" \"${2%.sp}.txt\"\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    folder = tmp_path / "gmid"
    assert gmid.main(["--corner", "tt", "--device", "nmos", "--folder", str(folder)]) != 0
    assert says in capsys.readouterr().err
    assert not gmid.table_path("nmos", "tt", folder).exists()
