import math
import re
import subprocess

import pytest

from conftest import ROOT

PRINTED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")

# the dc bench's grid, as its loops step it
SUPPLIES = (1.7, 1.8, 1.9)
LOADS = ("50u", "1.525m", "3m")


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

def spot(point, height):
    """A narrow bump of height volts at one (supply, load) point of the grid, nothing at the others."""
    supply, load = point
    return f"{height}*exp(-((v(vdd)-{supply})/0.005)**2-((v(iset)-{amps(load)})/30e-6)**2)"


DC_STAND_IN = """\
stand-in for the two channels: both outputs known functions of supply and load
{supply}
{loads}
bout out 0 v=1.2+0.0004*(v(vdd)-1.8)-0.02*v(iset)+{low}+{high}
rload out 0 1k
boutla outla 0 v=1.2-0.0003*(v(vdd)-1.8)-0.01*v(isetla)+{low_la}+{high_la}
rloadla outla 0 1k

.control
{loop}
.endc
.end
"""


def dc_deck(lowest, highest, lowest_la, highest_la):
    supply = block("dc.sp", "vdd vpin", "cpin").replace("{vdd}", "1.8")
    loads = block("dc.sp", "vload", "bisetla")
    loop = block("dc.sp", "set outmin", 'echo "vout_la_max_v')
    return DC_STAND_IN.format(supply=supply, loads=loads, loop=loop, low=spot(lowest, -0.02),
                              high=spot(highest, 0.012), low_la=spot(lowest_la, -0.015),
                              high_la=spot(highest_la, 0.01))


@pytest.mark.parametrize("lowest, highest", [
    ((1.7, "50u"), (1.9, "3m")),
    ((1.9, "3m"), (1.7, "50u")),
    ((1.8, "1.525m"), (1.9, "50u")),
])
def test_dc_extremes_over_line_and_load(tmp_path, lowest, highest):
    found = simulate(tmp_path, dc_deck(lowest, highest, highest, lowest))

    def plain(point):
        return 1.2 + 0.0004 * (point[0] - 1.8) - 0.02 * amps(point[1])

    def plain_la(point):
        return 1.2 - 0.0003 * (point[0] - 1.8) - 0.01 * (2 * amps(point[1]) - 50e-6)

    # the loop keeps its extremes as strings of six digits
    assert found["vout_min_v"] == pytest.approx(plain(lowest) - 0.02, abs=1e-5)
    assert found["vout_max_v"] == pytest.approx(plain(highest) + 0.012, abs=1e-5)
    assert found["vout_la_min_v"] == pytest.approx(plain_la(highest) - 0.015, abs=1e-5)
    assert found["vout_la_max_v"] == pytest.approx(plain_la(lowest) + 0.01, abs=1e-5)


def test_dc_grid_is_the_stand_in_grid():
    loop = block("dc.sp", "set outmin", 'echo "vout_la_max_v')
    assert re.search(r"foreach supply " + " ".join(f"{value:g}" for value in SUPPLIES) + r"\s*$", loop, re.M)
    assert re.search(r"foreach load " + " ".join(LOADS) + r"\s*$", loop, re.M)
    assert re.search(r"^\s*alter vdd dc = \$supply\s*$", loop, re.M)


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
        block("psrr.sp", "set outmin", 'echo "vout_la_max_v')


def test_stand_in_without_an_output_fails(tmp_path):
    deck = dc_deck((1.8, "3m"), (1.8, "3m"), (1.8, "3m"), (1.8, "3m")).replace("bout out 0", "bout other 0").replace(
        "rload out 0", "rload other 0")
    with pytest.raises(AssertionError):
        simulate(tmp_path, deck)
