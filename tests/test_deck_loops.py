import math
import re
import subprocess

import pytest

from conftest import ROOT

PRINTED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")

# the dc bench's grid, as its sweep steps it
SUPPLIES = (1.7, 1.75, 1.8, 1.85, 1.9)
LOADS = [50e-6 + 295e-6 * step for step in range(11)]
LOADS_LA = [50e-6 + 595e-6 * step for step in range(11)]


def block(deck, first, last):
    """The deck's own lines from the first that starts with first to the last that starts with last."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith(first)]
    ends = [index for index, line in enumerate(lines) if line.strip().startswith(last)]
    assert starts and ends and starts[0] < ends[-1], f"benches/{deck} has no lines from {first} to {last}"
    return "\n".join(lines[starts[0]:ends[-1] + 1])


def simulate(folder, deck):
    (folder / "stand_in.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|no such vector|syntax error", log), log
    return {name: float(value) for name, value in PRINTED.findall(done.stdout)}


def amps(text):
    return float(text.replace("m", "e-3").replace("u", "e-6"))


# dc: lowest and highest output over line and load

def spot(point, height, load="iset"):
    """A narrow bump of height volts at one (supply, load step) point of the grid, nothing at the others."""
    supply, step = point
    return f"{height}*exp(-((v(vdd)-{supply})/0.005)**2-(v(step)-{step})**2/0.04)"


DC_STAND_IN = """\
stand-in for qr_rx: both outputs known functions of supply and load
.param vdd=1.8
{grid}
bout out 0 v=1.2+0.0004*(v(vdd)-1.8)-0.02*v(iset)+{low}+{high}
rload out 0 1k
boutla outla 0 v=1.2-0.0003*(v(vdd)-1.8)-0.01*v(isetla)+{low_la}+{high_la}
rloadla outla 0 1k

.control
{sweep}
.endc
.end
"""


def dc_deck(lowest, highest, lowest_la, highest_la):
    grid = block("dc.sp", ".param first", "bisetla") + "\n" + block("dc.sp", "rpin", "cpin")
    sweep = block("dc.sp", "dc vgrid", 'echo "vout_la_max_v')
    return DC_STAND_IN.format(grid=grid, sweep=sweep, low=spot(lowest, -0.02), high=spot(highest, 0.012),
                              low_la=spot(lowest_la, -0.015), high_la=spot(highest_la, 0.01))


@pytest.mark.parametrize("lowest, highest", [
    ((1.7, 0), (1.9, 10)),
    ((1.9, 10), (1.7, 0)),
    ((1.8, 4), (1.75, 8)),
])
def test_dc_extremes_over_line_and_load(tmp_path, lowest, highest):
    found = simulate(tmp_path, dc_deck(lowest, highest, highest, lowest))

    def plain(point):
        return 1.2 + 0.0004 * (point[0] - 1.8) - 0.02 * LOADS[point[1]]

    def plain_la(point):
        return 1.2 - 0.0003 * (point[0] - 1.8) - 0.01 * LOADS_LA[point[1]]

    # echo prints six digits
    assert found["vout_min_v"] == pytest.approx(plain(lowest) - 0.02, abs=1e-5)
    assert found["vout_max_v"] == pytest.approx(plain(highest) + 0.012, abs=1e-5)
    assert found["vout_la_min_v"] == pytest.approx(plain_la(highest) - 0.015, abs=1e-5)
    assert found["vout_la_max_v"] == pytest.approx(plain_la(lowest) + 0.01, abs=1e-5)


def test_dc_grid_covers_line_and_load(tmp_path):
    # a bump at every grid point in turn would be slow; the sweep's own vectors are read instead
    deck = dc_deck((1.8, 0), (1.8, 0), (1.8, 0), (1.8, 0)).replace(
        "let outmin", "wrdata grid.dat v(vdd) v(iset) v(isetla)\nlet outmin")
    simulate(tmp_path, deck)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "grid.dat").read_text().splitlines()]
    points = {(round(row[1], 4), round(row[3] * 1e6), round(row[5] * 1e6)) for row in rows}
    expected = {(supply, round(load * 1e6), round(load_la * 1e6))
                for supply in SUPPLIES for load, load_la in zip(LOADS, LOADS_LA)}
    assert points == expected


# psrr: worst rejection and its frequency

# a parallel LC of 1 ohm reactance at the notch behind 10 ohm from the supply, then a gain of 4:
# the output follows the supply four times over at the notch, a rejection of -12.04 dB
PSRR_STAND_IN = """\
stand-in for qr_ldo: supply rejection with one notch at {notch:g} Hz
vdd vdd 0 1.8 ac 1
rfeed vdd tank 10
ltank tank 0 {reactance}
ctank tank 0 {reactance}
eout out 0 tank 0 4
rload out 0 1k

.control
{sweep}
.endc
.end
"""


@pytest.mark.parametrize("notch", [10.0, 10 ** 1.05, 1e3, 1e8])
def test_psrr_worst_rejection_and_its_frequency(tmp_path, notch):
    sweep = block("psrr.sp", "ac dec", 'echo "worst_mhz')
    deck = PSRR_STAND_IN.format(notch=notch, reactance=f"{1 / (2 * math.pi * notch):.12g}", sweep=sweep)
    found = simulate(tmp_path, deck)
    assert found["worst_db"] == pytest.approx(-20 * math.log10(4), abs=1e-3)
    # echo prints six digits, and the next point of the sweep is 12 % away
    assert found["worst_mhz"] == pytest.approx(notch / 1e6, rel=1e-5)
    # away from the notch the tank is a short
    assert found["f100k_db"] > 30


# a loop that cannot run

def test_loop_missing_from_the_deck_fails():
    with pytest.raises(AssertionError, match="no lines from"):
        block("psrr.sp", "dc vgrid", 'echo "vout_la_max_v')


def test_stand_in_without_an_output_fails(tmp_path):
    deck = dc_deck((1.8, 0), (1.8, 0), (1.8, 0), (1.8, 0)).replace("bout out 0", "bout other 0").replace(
        "rload out 0", "rload other 0")
    with pytest.raises(AssertionError):
        simulate(tmp_path, deck)
