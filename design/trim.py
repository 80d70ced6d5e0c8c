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
# the check's path through the grid, from the trim's point, one of supply and load changed
# at a time: a jump from 1.9 V and 3 mA to 1.7 V and 50 uA lost the continuation at ss_cold
PATH = ((1.8, 2), (1.8, 1), (1.8, 0), (1.9, 0), (1.9, 1), (1.9, 2), (1.7, 2), (1.7, 1), (1.7, 0))
SUBSTEPS = 2

# box method for the reference's temperature coefficient
TEMP_RANGE = (-40, 105)
TEMP_STEP = 14.5

FIGURES = ("vout_untrimmed_v", "code", "vout_trim_v", "vout_v", "vtap_v", "vout_min_v", "vout_max_v",
           "vout_la_v", "vout_la_min_v", "vout_la_max_v")
TEMPERATURE_FIGURES = ("vtap_max_v", "vtap_min_v", "vtap_mean_v")

# Every separate operating point of the bandgap needs gmin stepping (about 3 s), while
# a dc sweep continues from its last point. The code and the line and load grid are
# therefore driven by one swept source (see DECK), and the code is the nearest of all 64
# rather than a binary search over separate operating points.
#
# The reference over temperature is run only with --temperature, for the datasheet: its
# eleven operating points took more time than the rest of the deck together.
TEMPERATURE = """\
* reference over temperature at the trim supply and load
alter vsweep dc = $steps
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

* One swept source drives the code and the grid point. A fresh operating point of the
* whole supply failed in some mismatch samples at some codes and grid points, so each
* sweep starts at the reset code at the trim's point, with the nodesets below, and the
* rest follows by continuation.
* search (phase 0): the code from the reset code round to the one below it, at the trim's point
* check (phase 1): the code walked from the reset code to the trimmed one, then the grid's
* points along a path from the trim's point that changes the supply or the load alone,
* with a point halfway between each two
vsweep sweep 0 0
vphase phase 0 0
vdist dist 0 0
bcode code 0 v=(1 - v(phase))*(v(sweep) + {middle} - {codes}*floor((v(sweep) + {middle} + 0.5)/{codes}))
+ + v(phase)*({middle} + sgn(v(dist))*min(v(sweep), abs(v(dist))))
bwalk walk 0 v=v(phase)*max(v(sweep) - abs(v(dist)), 0)/{substeps}

* the grid: supplies {supplies}, loads {loads} on OUT and {loads_la} on OUTLA
bvdd vpin 0 v=pwl(v(walk), {supply_path})
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* control pins at vdd levels through 1 kOhm, the code's bits decoded from v(code)
{pins}ben ens 0 v=v(vdd)
ren ens en 1k
renla ens enla 1k
bsel sels 0 v=v(vdd)
rsel sels refsel 1k

xdut vdd 0 vref en enla refsel {taps} out outla qr_rx_analog

* sinks that cannot pull below ground, 1 V on iset is 1 A
bstep step 0 v=pwl(v(walk), {load_path})
biset iset 0 v={load_low} + {load_step}*v(step)
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
bisetla isetla 0 v={load_la_low} + {load_la_step}*v(step)
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p
{nodeset}
.control
* gmin and source stepping, but no transient operating point: where the stepping fails,
* the transient fallback ran for over ten minutes, so the run ends and the next nodesets
* are tried
optran 1 1 1 0 0 0
option temp={trim_temp}

* every code at 27 C and 1.8 V, the nearest to the target kept
dc vsweep 0 {top} 1
wrdata trim_codes.dat v(code) v(out)
let untrimmed = v(out)[0]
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
let code = v(code)[best]
echo "code = $&code"
echo "vout_trim_v = $&trimmed"

* the trimmed die over line and load at its own corner
let dist = code - {middle}
let steps = abs(dist)
let stop = steps + {path_end}
let at = steps + {corner_point}
* shell variables, since vectors stay behind in the search's plot
set dist = $&dist
set stop = $&stop
set steps = $&steps
set at = $&at
alter vdist dc = $dist
alter vphase dc = 1
option temp={temp}
dc vsweep 0 $stop 1
let vout = v(out)[$at]
let vtap = v({vtap})[$at]
let voutla = v(outla)[$at]
* the extremes over the grid's points, after the walk and without the halfway points
let outmin = vout
let outmax = vout
let lamin = voutla
let lamax = voutla
let index = $steps
while index <= $stop
  let outmin = min(outmin, v(out)[index])
  let outmax = max(outmax, v(out)[index])
  let lamin = min(lamin, v(outla)[index])
  let lamax = max(lamax, v(outla)[index])
  let index = index + {substeps}
end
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


# The outputs in regulation, and the bandgap in its working state at its levels of the
# nominal run at tt, its junctions moved by -1.9 mV/K and its mirror gate and tail kept
# below VDD. The operating point of the whole supply is marginal in some mismatch
# samples, and one set of nodesets failed samples that another passed (tt samples 21 and
# 26; ss_cold samples with the levels of 27 C), so a run that fails is repeated with the
# bandgap's levels at the trim's 27 C, and then without them.
BANDGAP = "xdut.xref.xbgr"
OUTPUTS = ".nodeset v(xdut.xtia.xopen.reff)=1.0 v(out)=1.2 v(xdut.xla.xopen.reff)=1.0 v(outla)=1.2\n"
# Both supply-good holds released: the samples that failed the three tries above from
# neither state of the detectors' hysteresis converge from this one, and the holds set on
# every try failed two samples that the others pass (ss_cold 4, ff_cold 11), so it is last.
HOLDS = ".nodeset v(xdut.xtia.xopen.hold)=0 v(xdut.xla.xopen.hold)=0\n"


def bandgap_nodeset(temp, vdd):
    junction = -1.9e-3 * (temp - TRIM_TEMP)
    return (f".nodeset v({BANDGAP}.xopen.a)={0.75 + junction:.3f} v({BANDGAP}.xopen.b)={0.75 + junction:.3f} "
            f"v({BANDGAP}.xopen.c)={0.69 + junction:.3f} v({BANDGAP}.mg)={vdd - 0.93:.3f} "
            f"v({BANDGAP}.xopen.o1)=0.70 v({BANDGAP}.xopen.tail)={vdd - 0.51:.3f} "
            "v(xdut.xref.ibg)=1.03 v(xdut.xref.vtap)=1.0\n")


def nodesets(temp, vdd):
    """The nodesets of each try: the bandgap at the corner, at the trim's conditions, none,
    then the supply-good holds."""
    tries = [OUTPUTS + bandgap_nodeset(temp, vdd), OUTPUTS + bandgap_nodeset(TRIM_TEMP, TRIM_SUPPLY), OUTPUTS,
             OUTPUTS + HOLDS]
    return list(dict.fromkeys(tries))


class TrimError(Exception):
    pass


def grid_point(supply, load):
    """Index of a supply and load on the check's path through the grid."""
    if not any(math.isclose(value, supply) for value in SUPPLIES):
        raise TrimError(f"the supply {supply:g} V is not in the swept grid {SUPPLIES}")
    return next(index for index, (point_supply, point_load) in enumerate(PATH)
                if math.isclose(point_supply, supply) and LOADS[point_load] == load)


def path(values):
    """The pwl pairs of a value along the path, one grid point each SUBSTEPS of the sweep."""
    return ", ".join(f"{index}, {value:g}" for index, value in enumerate(values))


def deck(where, cells, netlist=None, vtap="xdut.xref.vtap", nodeset=None, temperature=False):
    if PATH[0] != (TRIM_SUPPLY, LOADS.index(LOAD)):
        raise TrimError("the check's path must start at the trim's supply and load")
    sweep = TEMPERATURE.format(vtap=vtap, temp_low=TEMP_RANGE[0],
                               temp_high=TEMP_RANGE[1], temp_step=TEMP_STEP) if temperature else ""
    return DECK.format(temperature=sweep,
        corner=where["name"], header=where["header"], cells=cells, temp=where["temp"],
        netlist=f'.include "{netlist}"\n' if netlist else "", trim_temp=TRIM_TEMP,
        pins="".join(PIN.format(index=index, weight=1 << index, double=2 << index) for index in range(BITS)),
        taps=" ".join(f"t{index}" for index in range(BITS)), middle=MIDDLE, top=TOP, codes=TOP + 1, target=TARGET,
        nodeset=nodeset if nodeset is not None else nodesets(where["temp"], where["vdd"])[0],
        supplies=" ".join(map(str, SUPPLIES)), loads=" ".join(f"{load:g}" for load in LOADS),
        loads_la=" ".join(f"{load:g}" for load in LOADS_LA),
        supply_path=path(supply for supply, _ in PATH), load_path=path(load for _, load in PATH),
        load_low=LOADS[0], load_step=LOADS[1] - LOADS[0], load_la_low=LOADS_LA[0],
        load_la_step=LOADS_LA[1] - LOADS_LA[0], substeps=SUBSTEPS, path_end=SUBSTEPS * (len(PATH) - 1),
        corner_point=SUBSTEPS * grid_point(where["vdd"], LOAD), vtap=vtap)


def nearest_code(codes, outputs):
    """The code whose output is nearest the target; the lower code on a tie. The sweep
    visits the codes from the reset code round, so they come in any order, each once."""
    codes, outputs = np.asarray(codes, dtype=float), np.asarray(outputs, dtype=float)
    if codes.shape != (TOP + 1,) or outputs.shape != codes.shape:
        raise TrimError(f"{codes.size} codes in the sweep, not {TOP + 1}")
    order = np.argsort(codes, kind="stable")
    if not (codes[order] == np.arange(TOP + 1)).all():
        raise TrimError(f"the sweep does not visit each of the codes 0 to {TOP} once")
    return int(np.argmin(abs(outputs[order] - TARGET)))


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


def run(where, cells=ROOT / "cells" / "qr_rx_analog.spice", temperature=False, nodeset=None, **options):
    folder = Path(where["folder"])
    # a given nodeset is the only try; by default each of nodesets() in turn, until one converges
    tries = [nodeset] if nodeset is not None else nodesets(where["temp"], where["vdd"])
    for number, attempt in enumerate(tries, 1):
        try:
            text = extract.ngspice(folder, "trim.sp", deck(where, cells, where.get("netlist"),
                                                           temperature=temperature, nodeset=attempt, **options))
            break
        except extract.ExtractError as error:
            if number == len(tries):
                raise
            print(f"trim: the run with nodeset {number} of {len(tries)} failed ({error}); the next is tried",
                  file=sys.stderr)
    _, columns = extract.read_table(folder / "trim_codes.dat", 2)
    names = FIGURES + TEMPERATURE_FIGURES if temperature else FIGURES
    return figures(extract.read_printed(text, names), (columns[:, 0], columns[:, 1]))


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
