#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402

BITS = 6
MIDDLE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
TARGET = 1.2

# conditions of the one-point trim
TRIM_TEMP = 27
TRIM_SUPPLY = 1.8
LOAD = 3e-3

# line and load after trim, a grid of supply by load; the output is monotonic in
# both, so the ends and the middle suffice
SUPPLIES = (1.7, 1.8, 1.9)
LOADS = (50e-6, 1.525e-3, 3e-3)
LOADS_LA = (50e-6, 3.025e-3, 6e-3)

# box method for the reference's temperature coefficient
TEMP_RANGE = (-40, 105)
TEMP_STEP = 14.5

FIGURES = ("vout_untrimmed_v", "code", "vout_trim_v", "vout_v", "vtap_v", "vout_min_v", "vout_max_v",
           "vout_la_v", "vout_la_min_v", "vout_la_max_v")
TEMPERATURE_FIGURES = ("vtap_max_v", "vtap_min_v", "vtap_mean_v")

# Every separate operating point of the bandgap needs gmin stepping (about 3 s), while
# a dc sweep continues from its last point. The code and the line and load grid are
# therefore swept sources, and the code is the nearest of all 64 rather than a binary
# search over separate operating points.
#
# The reference over temperature is run only with --temperature, for the datasheet: its
# eleven operating points took more time than the rest of the deck together.
TEMPERATURE = """\
* reference over temperature at the trim supply and load
alter vgrid dc = {trim_point}
dc temp {temp_low} {temp_high} {temp_step}
let tap = v({vtap})
wrdata trim_vtap.dat tap
let tapmax = vecmax(tap)
let tapmin = vecmin(tap)
let tapmean = mean(tap)
echo "vtap_max_v = $&tapmax"
echo "vtap_min_v = $&tapmin"
echo "vtap_mean_v = $&tapmean"
"""

DECK = """\
* quietrail trim at {corner}
.include "{header}"
{netlist}.include "{cells}"

* grid point k: supply {supplies} by k / {loads_count}, loads {loads} and {loads_la} by k mod {loads_count}
vgrid grid 0 {trim_point}
bvdd vpin 0 v={supply_low} + {supply_step}*floor((v(grid) + 0.5)/{loads_count})
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* control pins at vdd levels through 1 kOhm, the code's bits decoded from vcode
vcode code 0 {middle}
{pins}ben ens 0 v=v(vdd)
ren ens en 1k
renla ens enla 1k
bsel sels 0 v=v(vdd)
rsel sels refsel 1k

xdut vdd 0 vref en enla refsel {taps} out outla qr_rx_analog

* sinks that cannot pull below ground, 1 V on iset is 1 A
bstep step 0 v=v(grid) - {loads_count}*floor((v(grid) + 0.5)/{loads_count})
biset iset 0 v={load_low} + {load_step}*v(step)
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
bisetla isetla 0 v={load_la_low} + {load_la_step}*v(step)
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p
{nodeset}
.control
option temp={trim_temp}

* every code at 27 C and 1.8 V, the nearest to the target kept
dc vcode 0 {top} 1
wrdata trim_codes.dat v(out)
let untrimmed = v(out)[{middle}]
echo "vout_untrimmed_v = $&untrimmed"
let miss = abs(v(out) - {target})
let best = 0
let index = 1
while index < length(miss)
  if miss[index] < miss[best]
    let best = index
  end
  let index = index + 1
end
let trimmed = v(out)[best]
echo "code = $&best"
echo "vout_trim_v = $&trimmed"
set best = $&best

* the trimmed die over line and load at its own corner
alter vcode dc = $best
option temp={temp}
dc vgrid 0 {grid_top} 1
let vout = v(out)[{corner_point}]
let vtap = v({vtap})[{corner_point}]
let outmin = vecmin(v(out))
let outmax = vecmax(v(out))
let voutla = v(outla)[{corner_point}]
let lamin = vecmin(v(outla))
let lamax = vecmax(v(outla))
echo "vout_v = $&vout"
echo "vtap_v = $&vtap"
echo "vout_min_v = $&outmin"
echo "vout_max_v = $&outmax"
echo "vout_la_v = $&voutla"
echo "vout_la_min_v = $&lamin"
echo "vout_la_max_v = $&lamax"

{temperature}.endc
.end
"""

# bit i of the code, with half a count of margin against the sweep's rounding
PIN = "bt{index} t{index}s 0 v=v(vdd)*(floor((v(code) + 0.5)/{weight}) - 2*floor((v(code) + 0.5)/{double}))\n" \
      "rt{index} t{index}s t{index} 1k\n"


NODESET = ".nodeset v(xdut.xtia.xopen.reff)=1.0 v(out)=1.2 v(xdut.xla.xopen.reff)=1.0 v(outla)=1.2\n"


class TrimError(Exception):
    pass


def grid_point(supply, load):
    """Index of a supply and load in the swept grid."""
    matches = [index for index, value in enumerate(SUPPLIES) if math.isclose(value, supply)]
    if not matches:
        raise TrimError(f"the supply {supply:g} V is not in the swept grid {SUPPLIES}")
    return matches[0] * len(LOADS) + LOADS.index(load)


def deck(where, cells, netlist=None, vtap="xdut.xref.vtap", nodeset=None, temperature=False):
    sweep = TEMPERATURE.format(trim_point=grid_point(TRIM_SUPPLY, LOAD), vtap=vtap, temp_low=TEMP_RANGE[0],
                               temp_high=TEMP_RANGE[1], temp_step=TEMP_STEP) if temperature else ""
    return DECK.format(temperature=sweep,
        corner=where["name"], header=where["header"], cells=cells, temp=where["temp"],
        netlist=f'.include "{netlist}"\n' if netlist else "", trim_temp=TRIM_TEMP,
        pins="".join(PIN.format(index=index, weight=1 << index, double=2 << index) for index in range(BITS)),
        taps=" ".join(f"t{index}" for index in range(BITS)), middle=MIDDLE, top=TOP, target=TARGET,
        nodeset=nodeset if nodeset is not None else NODESET,
        supplies=" ".join(map(str, SUPPLIES)), loads=" ".join(f"{load:g}" for load in LOADS),
        loads_la=" ".join(f"{load:g}" for load in LOADS_LA),
        loads_count=len(LOADS), supply_low=SUPPLIES[0], supply_step=SUPPLIES[1] - SUPPLIES[0],
        load_low=LOADS[0], load_step=LOADS[1] - LOADS[0], load_la_low=LOADS_LA[0],
        load_la_step=LOADS_LA[1] - LOADS_LA[0], grid_top=len(SUPPLIES) * len(LOADS) - 1,
        trim_point=grid_point(TRIM_SUPPLY, LOAD), corner_point=grid_point(where["vdd"], LOAD), vtap=vtap)


def nearest_code(codes, outputs):
    """The code whose output is nearest the target; the lower code on a tie."""
    codes, outputs = np.asarray(codes, dtype=float), np.asarray(outputs, dtype=float)
    if codes.shape != (TOP + 1,) or outputs.shape != codes.shape:
        raise TrimError(f"{codes.size} codes in the sweep, not {TOP + 1}")
    if not (codes == np.arange(TOP + 1)).all():
        raise TrimError("the sweep does not step the codes 0 to 63 in order")
    return int(np.argmin(abs(outputs - TARGET)))


def figures(printed, curve=None):
    """The bench's figures from what the deck printed; curve is the code sweep, which
    must agree with the printed code."""
    code = printed["code"]
    if code != int(code) or not 0 <= code <= TOP:
        raise TrimError(f"the search ended on code {code:g}, outside 0 to {TOP}")
    code = int(code)
    if curve is not None and nearest_code(*curve) != code:
        raise TrimError(f"the deck kept code {code}, the sweep's nearest is {nearest_code(*curve)}")
    for name in ("vout", "vout_la"):
        if not printed[f"{name}_min_v"] <= printed[f"{name}_v"] <= printed[f"{name}_max_v"]:
            raise TrimError(f"{name} at the corner lies outside its own line and load extremes")
    lines = [("vout_v", printed["vout_v"]), ("vout_min_v", printed["vout_min_v"]),
            ("vout_max_v", printed["vout_max_v"]), ("vout_la_v", printed["vout_la_v"]),
            ("vout_la_min_v", printed["vout_la_min_v"]), ("vout_la_max_v", printed["vout_la_max_v"]),
            ("vout_untrimmed_v", printed["vout_untrimmed_v"]),
            ("vout_trim_v", printed["vout_trim_v"]), ("code", code), ("code_margin", min(code, TOP - code)),
            ("vtap_v", printed["vtap_v"])]
    if "vtap_mean_v" in printed:
        mean = printed["vtap_mean_v"]
        if not 0 < printed["vtap_min_v"] <= mean <= printed["vtap_max_v"]:
            raise TrimError("the temperature sweep of VTAP is not ordered min <= mean <= max")
        span = TEMP_RANGE[1] - TEMP_RANGE[0]
        lines.append(("vtap_tc_ppm_k", (printed["vtap_max_v"] - printed["vtap_min_v"]) / (mean * span) * 1e6))
    return lines


def run(where, cells=ROOT / "cells" / "qr_rx_analog.spice", temperature=False, **options):
    folder = Path(where["folder"])
    text = extract.ngspice(folder, "trim.sp", deck(where, cells, where.get("netlist"), temperature=temperature,
                                                   **options))
    codes, outputs = extract.read_table(folder / "trim_codes.dat", 1)
    names = FIGURES + TEMPERATURE_FIGURES if temperature else FIGURES
    return figures(extract.read_printed(text, names), (codes, outputs[:, 0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim at 27 C and 1.8 V, then the trimmed die at the corner "
                                                 "that signoff sets")
    parser.add_argument("--temperature", action="store_true",
                        help="also sweep VTAP over -40 to 105 C at the trim supply and load")
    args = parser.parse_args(argv)
    try:
        lines = run(extract.corner(), temperature=args.temperature)
    except (TrimError, extract.ExtractError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return extract.print_figures("trim", lines)


if __name__ == "__main__":
    sys.exit(main())
