#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import size

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = size.BOLTZMANN
CHARGE = size.CHARGE
ZERO_CELSIUS = size.ZERO_CELSIUS

# operating range
GAIN = 1.2
SUPPLY_RANGE = (1.7, 1.9)
LOAD_RANGE = (50e-6, 3e-3)
NOISE_BAND = (10e3, 10e6)

# kit mismatch, one sigma, from the model cards: sg13_hv_nmos and sg13_hv_pmos
# delvto_mm (V um) and factuo_mm (um) over sqrt(W L), dl_mm and dw_mm (m) per device;
# rppd (r3_cmc) smm_rsh (% um) over sqrt(w l), smm_w (um^1.5) over sqrt(l), smm_l over sqrt(w)
MOS_MISMATCH = {
    "nmos": {"delvto": 7e-3, "factuo": 5e-3, "dl_um": 3e-3, "dw_um": 3e-3},
    "pmos": {"delvto": 4.5e-3, "factuo": 4e-3, "dl_um": 3e-3, "dw_um": 3e-3},
}
RPPD_MISMATCH = {"rsh_pct": 1.5, "w": 0.01, "l": 0.01}
# rppd subcircuit widens w by 0.006 um for the model, whose xw adds 0.006 um more
RPPD_WIDTH_BIAS = (0.006, 0.006)

# drawn sizes, um
PAIR = {"w": 96.0, "l": 2.0}
MIRROR = {"w": 40.0, "l": 4.0}
DIVIDER_UNIT = {"w": 2.0, "l": 10.5}
DIVIDER_TOP, DIVIDER_BOTTOM = 1, 5
RS = {"w": 1.0, "l": 12.45, "bends": 4}
TAIL_UNITS = 4
FILTER = {"w": 0.5, "l": 2200.0, "side": 82.0}
SOURCE_R = 10e3

BLOCKS = {"xcore": "amplifier", "xfb": "divider", "xrcf": "filter", "rsrc": "filter"}
TERMS = ("amplifier", "divider", "filter")


class BudgetError(Exception):
    pass


def thermal_energy(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS)


# accuracy

def unit_mismatch(w_um, l_um):
    """Relative sigma of one rppd unit, as r3_cmc draws it."""
    wide = w_um + RPPD_WIDTH_BIAS[0]
    sheet = 0.01 * RPPD_MISMATCH["rsh_pct"] / math.sqrt(wide * l_um)
    width = RPPD_MISMATCH["w"] / math.sqrt(l_um) / (wide + RPPD_WIDTH_BIAS[1])
    length = RPPD_MISMATCH["l"] / math.sqrt(wide) / l_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def divider_spread(vout, unit_sigma, top=DIVIDER_TOP, bottom=DIVIDER_BOTTOM):
    """Three sigma of the output from the divider ratio, beta = bottom / (top + bottom)."""
    share = top / (top + bottom)
    return 3 * vout * share * unit_sigma * math.sqrt(1 / top + 1 / bottom)


def device_mismatch(kind, w_um, l_um, gm_id):
    """Input-referred variance of one device: threshold, then current factor over gm/ID."""
    kit = MOS_MISMATCH[kind]
    area = w_um * l_um
    threshold = kit["delvto"] ** 2 / area
    factor = kit["factuo"] ** 2 / area + (kit["dl_um"] / l_um) ** 2 + (kit["dw_um"] / w_um) ** 2
    return threshold, factor / gm_id ** 2


def offset_spread(pair_gm_id, mirror_gm_id, pair=PAIR, mirror=MIRROR, gain=GAIN):
    """Three sigma of the output from the first stage's offset, pair and mirror, both sides."""
    pair_vt, pair_factor = device_mismatch("nmos", pair["w"], pair["l"], pair_gm_id)
    mirror_vt, _ = device_mismatch("pmos", mirror["w"], mirror["l"], mirror_gm_id)
    _, mirror_factor = device_mismatch("pmos", mirror["w"], mirror["l"], pair_gm_id)

    # a mirror threshold error reaches the input through gm_mirror / gm1
    ratio = mirror_gm_id / pair_gm_id
    variance = 2 * (pair_vt + pair_factor + ratio ** 2 * mirror_vt + mirror_factor)
    return 3 * gain * math.sqrt(variance)


def line_shift(loop_gains_db, supply_gains, supply_range=SUPPLY_RANGE):
    """Supply step times the open-loop supply gain at the output over the DC loop gain,
    averaged over the two ends of the supply range."""
    sensitivity = [gain / (1 + 10 ** (loop / 20)) for loop, gain in zip(loop_gains_db, supply_gains, strict=True)]
    return (supply_range[1] - supply_range[0]) * sum(sensitivity) / len(sensitivity)


def load_shift(z_light, z_heavy, load_range=LOAD_RANGE):
    """Load current times the closed-loop output resistance, which is taken as a power of
    the current between its two ends and integrated."""
    light, heavy = load_range
    slope = math.log(z_light / z_heavy) / math.log(heavy / light)
    if math.isclose(slope, 1, abs_tol=1e-9):
        return z_heavy * heavy * math.log(heavy / light)
    return z_heavy * heavy * (1 - (light / heavy) ** (1 - slope)) / (1 - slope)


def output_shifts(vout, vfb, vref):
    """This operating point's output error split into the divider's and the first stage's parts."""
    divider = vref * (vout / vfb - GAIN)
    offset = (vfb - vref) * vout / vfb
    return divider, offset


# noise

def closed_loop_band(crossover, band=NOISE_BAND):
    """Noise bandwidth of a one-pole closed loop at the crossover, within the band."""
    low, high = band
    return crossover * (math.atan(high / crossover) - math.atan(low / crossover))


def slope_factor(weak_gm_id, temp_c):
    return CHARGE / (weak_gm_id * thermal_energy(temp_c))


def excess_factor(gm_id, n, temp_c):
    """Channel noise gamma, n/2 in weak inversion rising to 2n/3 in strong inversion."""
    inversion = gm_id * n * thermal_energy(temp_c) / CHARGE
    return n * (2 / 3 - inversion / 6)


def amplifier_noise(gm1, pair_gm_id, mirror_gm_id, n, temp_c, bandwidth, gain=GAIN):
    """Thermal noise of pair and mirror, input-referred, over the closed-loop band."""
    four_kt = 4 * thermal_energy(temp_c)
    gm_mirror = gm1 * mirror_gm_id / pair_gm_id
    pair = four_kt * excess_factor(pair_gm_id, n, temp_c) / gm1
    mirror = four_kt * excess_factor(mirror_gm_id, n, temp_c) * gm_mirror / gm1 ** 2
    return gain * math.sqrt(2 * (pair + mirror) * bandwidth)


def divider_noise(unit_r, temp_c, bandwidth, top=DIVIDER_TOP, bottom=DIVIDER_BOTTOM, gain=GAIN):
    parallel = unit_r * top * bottom / (top + bottom)
    return gain * math.sqrt(4 * thermal_energy(temp_c) * parallel * bandwidth)


def filter_noise(r, c, temp_c, band=NOISE_BAND, source_r=SOURCE_R, gain=GAIN):
    """kT/C of the reference filter with its source, above the band's lower edge."""
    corner = 1 / (2 * math.pi * (r + source_r) * c)
    above = 1 - 2 / math.pi * math.atan(band[0] / corner)
    return gain * math.sqrt(thermal_energy(temp_c) / c * above)


def noise_split(text):
    """Integrated output noise of each block from ngspice's per-generator listing.

    A device's own total is unreliable for OSDI models, so only the generators are
    summed: a name that prefixes another name is a total and is dropped.
    """
    total = re.search(r"(?m)^onoise_total = (\S+)", text)
    if not total:
        raise BudgetError("the noise run printed no onoise_total")
    entries = {}
    for name, value in re.findall(r"(?m)^onoise_total_(.+?) = (\S+)$", text):
        entries.setdefault(name, []).append(float(value))
    if not entries:
        raise BudgetError("the noise run printed no contribution table")

    totals = {name[:end] for name in entries for end, mark in enumerate(name) if mark in "_ "}
    generators = [name for name in entries if name not in totals]
    power = dict.fromkeys(TERMS + ("other",), 0.0)
    for name in generators:
        path = name.split(".")
        block = path[2] if len(path) > 2 and path[1] == "xdut" else path[0].split("_")[0]
        power[BLOCKS.get(block, "other")] += sum(value ** 2 for value in entries[name])

    if missing := [term for term in TERMS if power[term] <= 0]:
        raise BudgetError(f"no noise generator of the {', '.join(missing)} in the contribution table")
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, float(total[1]), rel_tol=0.01):
        raise BudgetError(f"the generators add up to {summed:.4g} V, onoise_total is {total[1]}")
    return {term: math.sqrt(value) for term, value in power.items()}


# budget from block figures

FIGURES = ("temp", "passive", "capacitor", "vrs", "vout_heavy", "vout_light", "vout_low", "vout_high", "vfb", "vreff",
           "z_heavy", "z_light", "loop_gain_db", "loop_gain_db_low", "loop_gain_db_high", "supply_gain_low",
           "supply_gain_high", "crossover", "pair_gm_id", "mirror_gm_id", "weak_gm_id")


def budget(figures):
    """Budget terms from block figures; voltages in V."""
    if missing := [name for name in FIGURES if name not in figures]:
        raise BudgetError(f"block figures missing: {', '.join(missing)}")
    temp, passive, capacitor = figures["temp"], figures["passive"], figures["capacitor"]

    # bias and first stage
    rs = size.resistance("rppd", RS["w"], RS["l"], passive, temp, RS["bends"])
    pair_current = TAIL_UNITS * figures["vrs"] / rs / 2
    gm1 = figures["pair_gm_id"] * pair_current
    n = slope_factor(figures["weak_gm_id"], temp)
    bandwidth = closed_loop_band(figures["crossover"])

    unit_r = size.resistance("rppd", DIVIDER_UNIT["w"], DIVIDER_UNIT["l"], passive, temp)
    filter_r = size.resistance("rhigh", FILTER["w"], FILTER["l"], passive, temp)
    filter_c = size.mim_capacitance(FILTER["side"], FILTER["side"], capacitor)

    terms = {
        "line": line_shift((figures["loop_gain_db_low"], figures["loop_gain_db_high"]),
                           (figures["supply_gain_low"], figures["supply_gain_high"])),
        "load": load_shift(figures["z_light"], figures["z_heavy"]),
        "offset": offset_spread(figures["pair_gm_id"], figures["mirror_gm_id"]),
        "divider": divider_spread(figures["vout_heavy"], unit_mismatch(DIVIDER_UNIT["w"], DIVIDER_UNIT["l"])),
        "amplifier_noise": amplifier_noise(gm1, figures["pair_gm_id"], figures["mirror_gm_id"], n, temp, bandwidth),
        "divider_noise": divider_noise(unit_r, temp, bandwidth),
        "filter_noise": filter_noise(filter_r, filter_c, temp),
    }
    terms["accuracy"] = sum(terms[name] for name in ("line", "load", "offset", "divider"))
    terms["noise"] = math.sqrt(sum(terms[name] ** 2 for name in ("amplifier_noise", "divider_noise", "filter_noise")))
    return terms, {"gm1": gm1, "n": n, "bandwidth": bandwidth, "pair_current": pair_current}


def simulated(figures, noise):
    divider, offset = output_shifts(figures["vout_heavy"], figures["vfb"], figures["vreff"])
    found = {
        "line": abs(figures["vout_high"] - figures["vout_low"]),
        "load": abs(figures["vout_light"] - figures["vout_heavy"]),
        "offset": offset,
        "divider": divider,
        "amplifier_noise": noise["amplifier"],
        "divider_noise": noise["divider"],
        "filter_noise": noise["filter"],
        "other_noise": noise["other"],
    }
    found["noise"] = math.sqrt(sum(value ** 2 for value in noise.values()))
    return found


# bench

DECK = """\
* quietrail budget at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/cells/qr_ldo_open.spice"

vdd vdd 0 {vdd}
vref vr 0 1.0 ac 0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out fbo fbi qr_ldo_open

* sink that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 {heavy}
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
itest 0 out dc 0 ac 0

* middlebrook probe, a plain short outside the loop-gain runs
vprobe fbi fbreak dc 0 ac 0
iprobe 0 fbo dc 0 ac 0

* loop break for the open-loop supply gain, negligible until altered
lbreak fbreak fbo 1e-12
cbreak fbi 0 1e-18

* replicas of a pair and a mirror device at the pair's current, which is read from v(rs)
bpair 0 dpair i=v(xdut.xcore.rs)*{pair_per_volt}
ipair 0 dpair dc 0 ac 0
xpair dpair dpair 0 0 sg13_hv_nmos w={pair_w}u l={pair_l}u ng=8
bweak 0 dweak i=v(xdut.xcore.rs)*{pair_per_volt}*1e-3
iweak 0 dweak dc 0 ac 0
xweak dweak dweak 0 0 sg13_hv_nmos w={pair_w}u l={pair_l}u ng=8
bmirror dmirror 0 i=v(xdut.xcore.rs)*{pair_per_volt}
imirror dmirror 0 dc 0 ac 0
xmirror dmirror dmirror vdd vdd sg13_hv_pmos w={mirror_w}u l={mirror_l}u ng=4

* the supply is good at every point of this bench: without hold's nodeset the detector's
* positive feedback fails Newton at 1.7 V, and the 2 ms transient fallback leaves the
* filter some 50 uV short, a third of the line shift
.nodeset v(xdut.reff)=1.0 v(out)=1.2 v(xdut.hold)=0

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

op
let vout_heavy = v(out)
let vfb = v(fbi)
let vreff = v(xdut.reff)
let vrs = v(xdut.xcore.rs)
print vout_heavy
print vfb
print vreff
print vrs

* load and line ends
alter vload dc = {light}
op
let vout_light = v(out)
print vout_light
alter vload dc = {heavy}
alter vdd dc = {low}
op
let vout_low = v(out)
print vout_low
alter vdd dc = {high}
op
let vout_high = v(out)
print vout_high
alter vdd dc = {vdd}

* closed-loop output resistance at both load ends
alter itest acmag = 1
alter vload dc = {light}
op
ac lin 1 10 10
let z_light = mag(v(out))
print z_light
alter vload dc = {heavy}
op
ac lin 1 10 10
let z_heavy = mag(v(out))
print z_heavy
alter itest acmag = 0

* line: open-loop supply gain and loop gain at 10 hz at both supply ends
{line_runs}alter vdd dc = {vdd}

* replica gm, 1 A of ac current into each diode
alter ipair acmag = 1
alter iweak acmag = 1
alter imirror acmag = 1
ac lin 1 1k 1k
let pair_z = mag(v(dpair))
let weak_z = mag(v(dweak))
let mirror_z = mag(v(dmirror))
print pair_z
print weak_z
print mirror_z
alter ipair acmag = 0
alter iweak acmag = 0
alter imirror acmag = 0

* loop gain at 3 mA, voltage then current injection
alter vprobe acmag = 1
ac dec 40 10 100meg
let tv = -v(fbo)/v(fbi)
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100meg
let ib = -i(vprobe)
let ti = (1 - ib)/ib
let tv = {{$voltage_run}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
meas ac crossover when tdb=0 fall=1
let loop_gain_db = tdb[0]
print loop_gain_db
print crossover
alter iprobe acmag = 0

* output noise with every generator listed
alter vref acmag = 1
noise v(out) vref dec 50 {band_low} {band_high} 1
print onoise_total
print all
.endc
.end
"""

# the break keeps the loop closed at dc and opens it at 10 hz
LINE_RUN = """\
alter vdd dc = {supply}
alter lbreak = 1e9
alter cbreak = 1e3
alter vdd acmag = 1
ac lin 1 10 10
let supply_gain_{end} = mag(v(out))
print supply_gain_{end}
alter vdd acmag = 0
alter lbreak = 1e-12
alter cbreak = 1e-18
alter vprobe acmag = 1
ac lin 1 10 10
let tv = -v(fbo)/v(fbi)
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac lin 1 10 10
let ib = -i(vprobe)
let ti = (1 - ib)/ib
let tv = {{$voltage_run}}.tv
let loop_gain_db_{end} = db((tv*ti - 1)/(tv + ti + 2))
print loop_gain_db_{end}
alter iprobe acmag = 0
"""

FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|failed!$")


PRINTED = ("vrs", "vout_heavy", "vout_light", "vout_low", "vout_high", "vfb", "vreff", "z_heavy", "z_light",
           "loop_gain_db", "loop_gain_db_low", "loop_gain_db_high", "supply_gain_low", "supply_gain_high", "crossover", "pair_z", "weak_z", "mirror_z")


def read_figures(text):
    printed = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in PRINTED:
            try:
                printed[name] = float(value)
            except ValueError:
                raise BudgetError(f"{name} = {value} is not a number") from None
    if missing := [name for name in PRINTED if name not in printed]:
        raise BudgetError(f"the budget deck printed no {', '.join(missing)}")
    if not all(math.isfinite(value) and value != 0 for value in printed.values()):
        raise BudgetError("the budget deck printed a zero or non-finite figure")
    return printed


def replica_figures(printed, pair_per_volt):
    """gm/ID of the replicas, each fed 1 A of ac current at the pair's current (the weak one at a thousandth)."""
    current = printed["vrs"] * pair_per_volt
    return {"pair_gm_id": 1 / printed["pair_z"] / current,
            "weak_gm_id": 1 / printed["weak_z"] / (current * 1e-3),
            "mirror_gm_id": 1 / printed["mirror_z"] / current}


def run_bench():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        corner, vdd, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BudgetError(f"{error.args[0]} is not set: the bench runs under signoff") from None
    passive, capacitor = (os.environ.get(f"SIGNOFF_{name}") or "typ" for name in ("RES", "CAP"))
    if unknown := {passive, capacitor} - set(size.MIM_FACTOR):
        raise BudgetError(f"no passive case {', '.join(unknown)}: the budget knows {', '.join(size.MIM_FACTOR)}")

    rs = size.resistance("rppd", RS["w"], RS["l"], passive, temp, RS["bends"])
    pair_per_volt = TAIL_UNITS / rs / 2
    line_runs = "".join(LINE_RUN.format(end=end, supply=supply) for end, supply in zip(("low", "high"), SUPPLY_RANGE))
    deck = DECK.format(line_runs=line_runs, corner=corner, header=header, netlist=netlist, root=ROOT, vdd=vdd,
                       heavy=LOAD_RANGE[1], light=LOAD_RANGE[0], low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1],
                       pair_per_volt=pair_per_volt, pair_w=PAIR["w"], pair_l=PAIR["l"],
                       mirror_w=MIRROR["w"], mirror_l=MIRROR["l"], band_low=NOISE_BAND[0], band_high=NOISE_BAND[1])
    path = Path(folder) / "budget.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BudgetError(f"ngspice stopped with exit code {done.returncode}, see {log}")
    if failure := FAILURE.search(text):
        raise BudgetError(f"ngspice: {failure[0].strip()}, see {log}")

    printed = read_figures(text)
    figures = printed | replica_figures(printed, pair_per_volt) | {"temp": temp, "passive": passive, "capacitor": capacitor}
    return figures, noise_split(text)


def report(figures, noise):
    terms, inner = budget(figures)
    found = simulated(figures, noise)
    lines = [
        ("loop_gain_db", figures["loop_gain_db"]),
        ("crossover_mhz", figures["crossover"] / 1e6),
        ("pair_gm_id", figures["pair_gm_id"]),
        ("mirror_gm_id", figures["mirror_gm_id"]),
        ("slope_factor", inner["n"]),
        ("gm1_us", inner["gm1"] * 1e6),
        ("noise_band_mhz", inner["bandwidth"] / 1e6),
    ]

    # accuracy, mV
    for name in ("line", "load"):
        lines += [(f"{name}_budget_mv", terms[name] * 1e3), (f"{name}_sim_mv", found[name] * 1e3),
                  (f"{name}_ratio", found[name] / terms[name])]

    # mismatch: each sample prints its own shift, and its share of a third of the
    # 3-sigma budget, whose spread over the samples is the ratio
    for name in ("offset", "divider"):
        lines += [(f"{name}_budget_mv", terms[name] * 1e3), (f"{name}_sim_mv", found[name] * 1e3),
                  (f"{name}_share", 3 * found[name] / terms[name])]
    lines.append(("accuracy_budget_mv", terms["accuracy"] * 1e3))

    # noise, uVrms
    for name in ("amplifier", "divider", "filter"):
        key = f"{name}_noise"
        lines += [(f"{key}_budget_uv", terms[key] * 1e6), (f"{key}_sim_uv", found[key] * 1e6),
                  (f"{key}_ratio", found[key] / terms[key])]
    lines += [("other_noise_sim_uv", found["other_noise"] * 1e6),
              ("noise_budget_uv", terms["noise"] * 1e6), ("noise_sim_uv", found["noise"] * 1e6),
              ("noise_ratio", found["noise"] / terms["noise"])]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="accuracy and noise budgets against the simulated terms")
    parser.add_argument("--bench", action="store_true", help="simulate at the corner that signoff sets")
    parser.add_argument("--figures", type=Path, help="block figures from a JSON file instead of a simulation")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            figures, noise = run_bench()
        elif args.figures:
            case = json.loads(args.figures.read_text())
            figures, noise = case["figures"], case["noise"]
        else:
            parser.error("give --bench or --figures")
        lines = report(figures, noise)
    except (BudgetError, OSError, ValueError, KeyError, subprocess.SubprocessError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
