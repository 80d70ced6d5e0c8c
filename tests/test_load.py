import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import load

RECORD = load.draw()


def segments(points):
    return list(zip(points, points[1:]))


# record

def test_same_seed_same_record():
    assert load.draw(load.SEED) == RECORD
    assert load.draw(7) == load.draw(7)


def test_other_seed_other_record():
    assert load.draw(load.SEED + 1) != RECORD


def test_levels_within_range():
    levels = [level for _, level in RECORD]
    assert min(levels) >= 300_000
    assert max(levels) <= 3_000_000


def test_every_edge_is_one_microsecond():
    edges = segments(RECORD)[1::2]
    assert len(edges) >= 5
    assert all(end[0] - start[0] == 1_000 for start, end in edges)


def test_flats_hold_their_level():
    assert all(start[1] == end[1] for start, end in segments(RECORD)[0::2])


def test_record_spans_the_duration():
    assert RECORD[0][0] == 0
    assert RECORD[-1][0] == 100_000
    assert len(RECORD) % 2 == 0


def test_times_strictly_increase():
    assert all(end[0] > start[0] for start, end in segments(RECORD))


def test_dwell_bounds():
    lengths = [end - start for start, end, _ in load.flats(RECORD)]
    assert all(1_000 <= length <= 10_000 for length in lengths[:-1])
    assert lengths[-1] >= 1_000


@pytest.mark.parametrize("seed", range(20))
def test_shape_holds_for_many_seeds(seed):
    points = load.draw(seed, duration_ns=37_123, dwell_ns=(500, 3_000))
    assert points[-1][0] == 37_123
    assert all(end[0] > start[0] for start, end in segments(points))
    assert all(end[0] - start[0] == 1_000 for start, end in segments(points)[1::2])


def test_short_record_is_one_flat():
    points = load.draw(duration_ns=500)
    assert [time for time, _ in points] == [0, 500]
    assert points[0][1] == points[1][1]


def test_level_at_interpolates():
    (start, level), (end, next_level) = RECORD[1], RECORD[2]
    middle = load.level_at(RECORD, (start + end) / 2)
    assert middle == pytest.approx((level + next_level) / 2 * 1e-9, rel=1e-12)


# pwl text

def test_pwl_round_trip():
    assert load.read_pwl(load.source(RECORD)) == RECORD


def test_pwl_numbers():
    assert load.microseconds(100_000) == "100.000u"
    assert load.microseconds(5_606) == "5.606u"
    assert load.milliamps(300_000) == "0.300000m"
    assert load.milliamps(3_000_000) == "3.000000m"


def test_cli_writes_the_default_record(tmp_path):
    output = tmp_path / "load.spice"
    assert load.main([str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* pseudo-random load, seed 1")
    assert "\nvload iset 0 pwl(" in text
    assert load.read_pwl(text) == RECORD


def test_cli_units(tmp_path):
    output = tmp_path / "load.spice"
    assert load.main([str(output), "--seed", "3", "--duration-us", "20", "--low-ma", "1", "--high-ma", "2"]) == 0
    assert load.read_pwl(output.read_text()) == load.draw(3, duration_ns=20_000, low_na=1_000_000, high_na=2_000_000)


# bad input

@pytest.mark.parametrize("arguments", [
    {"duration_ns": -100_000},
    {"duration_ns": 0},
    {"low_na": 3_000_000, "high_na": 300_000},
    {"low_na": -1},
    {"edge_ns": 0},
    {"edge_ns": -1_000},
    {"dwell_ns": (10_000, 1_000)},
    {"dwell_ns": (0, 1_000)},
    {"dwell_ns": (1_000,)},
    {"seed": -1},
    {"duration_ns": 100e3},
    {"low_na": 0.3e-3},
    {"seed": True},
])
def test_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        load.draw(**arguments)


@pytest.mark.parametrize("text", [
    "vload iset 0 dc 1m",
    "vload iset 0 pwl(0 1m 1u)",
    "vload iset 0 pwl(0 1m 1u one)",
    "vload iset 0 pwl(0 1m 1.0005u 1m)",
    "vload iset 0 pwl()",
])
def test_bad_pwl_raises(text):
    with pytest.raises(ValueError):
        load.read_pwl(text)


@pytest.mark.parametrize("arguments", [
    ["--duration-us", "-1"],
    ["--duration-us", "10.0005"],
    ["--low-ma", "2", "--high-ma", "1"],
    ["--low-ma", "x"],
])
def test_cli_rejects_bad_input(tmp_path, arguments, capsys):
    output = tmp_path / "load.spice"
    assert load.main([str(output)] + arguments) == 2
    assert "load: " in capsys.readouterr().err
    assert not output.exists()
