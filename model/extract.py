#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# operating point of the model
VOUT = 1.2
VREF = 1.0
LOAD = 3e-3
LAW_RANGE = (50e-6, 3e-3)

# the pair is driven this far to each side to read the tail current
OVERDRIVE = 0.3

# single frequencies of the small-signal reads
LOW_F = 1e3
CAP_F = 1e6

# a dc short and an ac open above a few hertz, noiseless
CHOKE = 1e6

# wire loads of qr_ldo_open by net, as the model names them
WIRE_NETS = {"GATE": "cw_gate", "OUT": "cw_out", "FBO": "cw_fbo", "FBI": "cw_fbi", "REFF": "cw_reff"}

# ngspice only warns on a model parameter that the module lacks, and drops it
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|failed!$"
                     r"|unrecognized parameter.*")
PRINTED = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class ExtractError(Exception):
    pass


# reading ngspice

def read_printed(text, names):
    """Figures that a deck echoed as 'name = value'; every name must be there once, finite."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name not in names:
            continue
        if name in found:
            raise ExtractError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ExtractError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise ExtractError(f"{name} = {value} is not finite")
    if missing := [name for name in names if name not in found]:
        raise ExtractError(f"the deck printed no {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file: for each vector its scale and value, so 2 * columns numbers a row."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ExtractError(f"no data file {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * columns:
            raise ExtractError(f"{path}:{number}: {len(values)} numbers, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 3:
        raise ExtractError(f"{path}: {len(rows)} rows, too few for a sweep")
    data = np.array(rows)
    return data[:, 0], data[:, 1::2]


def wire_loads(text):
    """Estimated wire loads of qr_ldo_open, net and value in farad."""
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    loads = {}
    for net, value in re.findall(r"(?mi)^x\w+\s+(\S+)\s+VSS\s+cparasitic\s+c=(\S+)", text):
        match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpn]?)", value.lower())
        if not match:
            raise ExtractError(f"wire load {net}: can't read c={value}")
        if net not in WIRE_NETS:
            raise ExtractError(f"wire load on {net}, which the model does not have")
        if net in loads:
            raise ExtractError(f"two wire loads on {net}")
        loads[net] = float(match[1]) * suffix.get(match[2], 1.0)
    if missing := sorted(set(WIRE_NETS) - set(loads)):
        raise ExtractError(f"no wire load on {', '.join(missing)}")
    return loads


# pass device law, EKV form: id = is ln^2(1 + exp((vsg - vt) / (2 n ut)))

def ekv(vsg, current, vt, n, ut):
    u = (np.asarray(vsg) - vt) / (2 * n * ut)
    return current * np.logaddexp(0, u) ** 2


def law_through(vsg, current, gm, n, ut):
    """vt and is of the law with this n that passes through (vsg, current) with slope gm."""
    ratio = gm * n * ut / current
    if not 0 < ratio < 1:
        raise ExtractError(f"gm/id {gm / current:.3g} 1/V is out of reach of n = {n:.3g}")

    # gm n ut / id = sigmoid(u) / ln(1 + exp(u)) falls from 1 as u rises
    low, high = -40.0, 200.0
    for _ in range(200):
        u = (low + high) / 2
        if 1 / (1 + math.exp(-u)) / math.log1p(math.exp(u)) > ratio:
            low = u
        else:
            high = u
    vt = vsg - 2 * n * ut * u
    return vt, current / math.log1p(math.exp(u)) ** 2


def fit_pass_law(vsg, current, vsg_point, current_point, gm_point, ut, fit_range=LAW_RANGE):
    """n by least squares on log current over the range, vt and is exact at the operating point."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    inside = (current >= fit_range[0]) & (current <= fit_range[1])
    if inside.sum() < 10:
        raise ExtractError(f"{inside.sum()} sweep points between {fit_range[0]:g} and {fit_range[1]:g} A")
    highest = current_point / (gm_point * ut)
    if highest <= 0.8:
        raise ExtractError(f"gm/id {gm_point / current_point:.3g} 1/V at the operating point is above weak inversion")

    def error(n):
        vt, scale = law_through(vsg_point, current_point, gm_point, n, ut)
        return float(np.sqrt(np.mean(np.log(ekv(vsg[inside], scale, vt, n, ut) / current[inside]) ** 2)))

    candidates = np.linspace(0.8, 0.9999 * highest, 400)
    errors = [error(n) for n in candidates]
    best = int(np.argmin(errors))
    low, high = candidates[max(best - 1, 0)], candidates[min(best + 1, len(candidates) - 1)]
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if error(a) < error(b):
            high = b
        else:
            low = a
    n = (low + high) / 2
    vt, scale = law_through(vsg_point, current_point, gm_point, n, ut)
    return {"pass_n": n, "pass_vt": vt, "pass_is": scale, "fit_rms": error(n)}


def crossing(x, y, level):
    """x where y first passes level, linear between samples."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if not len(edges):
        raise ExtractError(f"the sweep never reaches {level:g}")
    k = edges[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# first stage

def tail_current(current_high, current_low, gm1, overdrive=OVERDRIVE):
    """itail of i = itail tanh(gm1 v / itail) from the currents at +- overdrive."""
    target = (current_high - current_low) / 2
    if target <= 0 or gm1 <= 0:
        raise ExtractError("the first stage's output current does not rise with FB")
    if target >= gm1 * overdrive:
        raise ExtractError("the first stage's current at full drive exceeds gm1 times the drive")
    low, high = target, target * 1e3
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(gm1 * overdrive / middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mirror_pole(frequency, transconductance, gm1):
    """Pole of the mirror from gm(f) = gm1 (1 + s / 2 wp) / (1 + s / wp), read where the phase
    first falls 10 degrees."""
    frequency = np.asarray(frequency, float)
    ratio = np.asarray(transconductance, complex) / gm1
    phase = np.degrees(np.angle(ratio))
    if abs(ratio[0] - 1) > 0.01:
        raise ExtractError(f"gm at {frequency[0]:g} Hz is {abs(ratio[0]):.3g} gm1 at {phase[0]:.3g} deg, not flat")
    below = np.nonzero(phase <= -10)[0]
    if not len(below):
        raise ExtractError("the first stage's phase never falls 10 degrees")
    k = below[0]
    h = ratio[k]
    x = (h - 1) / (1j * (0.5 - h))
    return float(frequency[k] / x.real)


def noise_fit(frequency, density):
    """white and flicker of s(f) = white + flicker / f, least squares on s weighted by 1 / s."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 3 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ExtractError("the noise density is short, zero or not finite")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise ExtractError(f"noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


# decks

HEAD = """\
* quietrail model extraction, {part}
.include "{header}"
.include "{netlist}"
"""

PASS_SWEEP = HEAD + """
vs vdd 0 {vdd}
vg gate 0 {gate}
vd out 0 {vout}
xpass vdd gate out qr_pass

.control
dc vg {low} {high} 1m
let id = i(vd)
wrdata pass_sweep.dat id
.endc
.end
"""

PASS_POINT = HEAD + """
vs vdd 0 {vdd}
vg gate 0 {gate} ac 0
vd out 0 {vout} ac 0
xpass vdd gate out qr_pass

* the same device on a choke, for its drain noise
vg2 gate2 0 {gate} ac 0
vd2 out2c 0 {vout}
lchoke out2c out2 {choke}
itest 0 out2 dc 0 ac 0
xpass2 vdd gate2 out2 qr_pass

.control
op
let id = i(vd)
echo "pass_id = $&id"

alter vg acmag = 1
ac lin 1 {low_f} {low_f}
let gm = -real(i(vd))
echo "pass_gm = $&gm"
ac lin 1 {cap_f} {cap_f}
let cgg = -imag(i(vg))/(2*pi*{cap_f})
echo "pass_cgg = $&cgg"
alter vg acmag = 0

alter vd acmag = 1
ac lin 1 {low_f} {low_f}
let gds = -real(i(vd))
echo "pass_gds = $&gds"
ac lin 1 {cap_f} {cap_f}
let cgd = imag(i(vg))/(2*pi*{cap_f})
let cdd = -imag(i(vd))/(2*pi*{cap_f})
echo "pass_cgd_read = $&cgd"
echo "pass_cdd = $&cdd"
alter vd acmag = 0

alter itest acmag = 1
ac dec 10 1k 10meg
let zout = mag(v(out2))
wrdata pass_zout.dat zout
alter itest acmag = 0
noise v(out2) vg2 dec 10 1k 10meg
setplot previous
wrdata pass_noise.dat onoise_spectrum
.endc
.end
"""

CORE = HEAD + """
vdd vdd 0 {vdd} ac 0
vref ref 0 {vref} ac 0
vfb fb 0 {vref} ac 0
vg gate 0 {gate} ac 0
ren vdd en 1k
xcore vdd 0 en ref fb gate qr_core

* a failed op falls back to a transient that starts the bias
.control
optran 1 1 1 1u 200u 0
op
let short = i(vg)
let supply = -i(vdd)
echo "core_short = $&short"
echo "core_supply = $&supply"

alter vfb dc = {high}
op
let ihigh = i(vg)
echo "core_high = $&ihigh"
alter vfb dc = {low}
op
let ilow = i(vg)
echo "core_low = $&ilow"
alter vfb dc = {vref}

alter vfb acmag = 1
ac dec 40 {low_f} 1g
let gm_real = real(i(vg))
let gm_imag = imag(i(vg))
wrdata core_gm.dat gm_real gm_imag
alter vfb acmag = 0

alter vg acmag = 1
ac lin 1 {low_f} {low_f}
let go = -real(i(vg))
echo "core_go = $&go"
ac lin 1 {cap_f} {cap_f}
let cout = -imag(i(vg))/(2*pi*{cap_f})
let crefg = imag(i(vref))/(2*pi*{cap_f})
echo "core_c = $&cout"
echo "core_c_ref_gate = $&crefg"
alter vg acmag = 0

alter vdd acmag = 1
ac lin 1 {low_f} {low_f}
let gs = real(i(vg))
echo "core_gs = $&gs"
ac lin 1 {cap_f} {cap_f}
let cvdd = imag(i(vg))/(2*pi*{cap_f})
let crefv = imag(i(vref))/(2*pi*{cap_f})
echo "core_c_vdd = $&cvdd"
echo "core_c_ref_vdd = $&crefv"
alter vdd acmag = 0

* the reference input, which sits on the filter's high impedance
alter vref acmag = 1
ac lin 1 {cap_f} {cap_f}
let cref = -imag(i(vref))/(2*pi*{cap_f})
echo "core_c_ref = $&cref"
alter vref acmag = 0
.endc
.end
"""

CORE_NOISE = HEAD + """
vdd vdd 0 {vdd}
vref ref 0 {vref}
vfb fb 0 {vref} ac 1
vg gatec 0 {gate}
lchoke gatec gate {choke}
ren vdd en 1k
xcore vdd 0 en ref fb gate qr_core

.control
optran 1 1 1 1u 200u 0
noise v(gate) vfb dec 10 1k 1meg
setplot previous
wrdata core_noise.dat inoise_spectrum
.endc
.end
"""

PASSIVES = HEAD + """
* reference filter between two sources
vfin fin 0 {vref} ac 0
vfout fout 0 {vref} ac 0
xrcf fin fout 0 qr_rcf

* divider from the output
vdiv dout 0 {vout}
xfb dout dfb 0 qr_fb

* miller branch between the output and the gate
vmout mout 0 {vout} ac 0
vmgate mgate 0 {gate}
xmiller mout mgate 0 qr_miller

{wires}
.control
op
let idiv = -i(vdiv)
let vdfb = v(dfb)
echo "divider_i = $&idiv"
echo "divider_fb = $&vdfb"

alter vfin acmag = 1
ac lin 1 10 10
let gf = real(i(vfout))
echo "filter_g = $&gf"
alter vfin acmag = 0
alter vfout acmag = 1
ac lin 1 {low_f} {low_f}
let cf = -imag(i(vfout))/(2*pi*{low_f})
echo "filter_c = $&cf"
alter vfout acmag = 0

alter vmout acmag = 1
{wire_drive}ac lin 1 {cap_f} {cap_f}
let zm = 1/i(vmgate)
let rz = real(zm)
let cc = -1/(2*pi*{cap_f}*imag(zm))
echo "miller_rz = $&rz"
echo "miller_cc = $&cc"
{wire_read}.endc
.end
"""


def ngspice(folder, name, deck):
    path = Path(folder) / name
    path.write_text(deck)
    log, errors = path.with_suffix(".log"), path.with_suffix(".err")
    # the two streams in files of their own: written to one file, ngspice's notes on
    # stderr land in the middle of a printed line on stdout
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ExtractError(f"ngspice stopped with exit code {done.returncode}, see {log} and {errors}")
    for stream in (text, errors.read_text(errors="replace")):
        if failure := FAILURE.search(stream):
            raise ExtractError(f"ngspice: {failure[0].strip()}, see {log} and {errors}")
    return text


def print_figures(tool, lines):
    """Prints a command bench's figures as `name = value` for signoff; 1 if one is not finite."""
    for name, value in lines:
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def corner():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise ExtractError(f"{error.args[0]} is not set: extraction runs under signoff") from None
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": vdd, "temp": temp,
            "name": os.environ.get("SIGNOFF_CORNER", "?")}


def extract(where):
    folder, vdd = where["folder"], where["vdd"]
    ut = BOLTZMANN * (where["temp"] + ZERO_CELSIUS) / CHARGE
    common = {"header": where["header"], "netlist": where["netlist"], "vdd": vdd, "vout": VOUT, "vref": VREF,
              "low_f": LOW_F, "cap_f": CAP_F, "choke": CHOKE}
    params, sources = {}, {}

    def keep(name, value, source):
        if not math.isfinite(value):
            raise ExtractError(f"{name} = {value} is not finite ({source})")
        params[name], sources[name] = value, source

    # pass device law at the model's output
    ngspice(folder, "pass_sweep.sp", PASS_SWEEP.format(part="pass device law", gate=vdd - 0.8,
                                                       low=vdd - 1.3, high=vdd - 0.3, **common))
    gate, current = read_table(Path(folder) / "pass_sweep.dat", 1)
    vsg, current = vdd - gate[::-1], current[::-1, 0]
    gate_point = vdd - crossing(vsg, current, LOAD)

    text = ngspice(folder, "pass_point.sp", PASS_POINT.format(part="pass device at 3 mA", gate=gate_point, **common))
    point = read_printed(text, ["pass_id", "pass_gm", "pass_gds", "pass_cgg", "pass_cgd_read", "pass_cdd"])
    if not math.isclose(point["pass_id"], LOAD, rel_tol=0.01):
        raise ExtractError(f"the pass device carries {point['pass_id']:.4g} A at its 3 mA gate voltage")
    law = fit_pass_law(vsg, current, vdd - gate_point, point["pass_id"], point["pass_gm"], ut)
    sweep = "qr_pass, dc sweep of vsg at vsd {:.3f} V, 50 uA to 3 mA".format(vdd - VOUT)
    keep("pass_n", law["pass_n"], sweep + f", least squares on log id, rms {100 * law['fit_rms']:.2f} %")
    keep("pass_vt", law["pass_vt"], sweep + ", exact at 3 mA")
    keep("pass_is", law["pass_is"], sweep + ", exact at 3 mA")
    keep("pass_vsd", vdd - VOUT, "the model's output")
    gds = point["pass_gds"]
    keep("pass_lambda", gds / point["pass_id"], "qr_pass, ac drain conductance at 3 mA over id")
    keep("pass_cgd", point["pass_cgd_read"], f"qr_pass, gate current with the drain driven at {CAP_F:g} Hz")
    keep("pass_cgs", point["pass_cgg"] - point["pass_cgd_read"], f"qr_pass, gate capacitance less cgd at {CAP_F:g} Hz")
    keep("pass_cdb", point["pass_cdd"] - point["pass_cgd_read"], f"qr_pass, drain capacitance less cgd at {CAP_F:g} Hz")

    frequency, zout = read_table(Path(folder) / "pass_zout.dat", 1)
    noise_frequency, onoise = read_table(Path(folder) / "pass_noise.dat", 1)
    if len(noise_frequency) != len(frequency) or not np.allclose(noise_frequency, frequency, rtol=1e-6):
        raise ExtractError("the pass device's noise and impedance sweeps differ in frequency")
    white, flicker = noise_fit(frequency, (onoise[:, 0] / zout[:, 0]) ** 2)
    keep("pass_noise", white, "qr_pass, drain noise on a choke over its output impedance, 1 kHz to 10 MHz")
    keep("pass_flicker", flicker, "qr_pass, the same fit, flicker term")

    # first stage at the pass device's 3 mA gate voltage
    text = ngspice(folder, "core.sp", CORE.format(part="first stage", gate=gate_point, high=VREF + OVERDRIVE,
                                                  low=VREF - OVERDRIVE, **common))
    core = read_printed(text, ["core_short", "core_supply", "core_high", "core_low", "core_go", "core_c",
                               "core_gs", "core_c_vdd", "core_c_ref", "core_c_ref_gate", "core_c_ref_vdd"])
    frequency, gm = read_table(Path(folder) / "core_gm.dat", 2)
    transconductance = gm[:, 0] + 1j * gm[:, 1]
    gm1 = float(transconductance[0].real)
    held = f"qr_core, GATE held at {gate_point:.4f} V, REF and FB at {VREF} V"
    keep("gm1", gm1, held + f", ac short-circuit current at {LOW_F:g} Hz")
    keep("mirror_pole", mirror_pole(frequency, transconductance, gm1), held + ", phase of gm against a pole-zero doublet")
    keep("itail", tail_current(core["core_high"], core["core_low"], gm1),
         held + f", dc current at FB {VREF} +- {OVERDRIVE} V against itail tanh(gm1 v / itail)")
    keep("vos", -core["core_short"] / gm1, held + ", dc short-circuit current over gm1")
    keep("go1", core["core_go"], held + f", GATE driven at {LOW_F:g} Hz")
    keep("c1", core["core_c"], held + f", GATE driven at {CAP_F:g} Hz")
    keep("supply_gain", core["core_gs"] / core["core_go"], held + f", VDD driven at {LOW_F:g} Hz, current over go1")
    keep("c1_vdd", core["core_c_vdd"], held + f", VDD driven at {CAP_F:g} Hz")
    keep("gate_rest", gate_point - params["supply_gain"] * vdd, "GATE at rest, so the model's short-circuit current is zero there")
    keep("iq_core", core["core_supply"], held + ", dc supply current")
    keep("c_ref", core["core_c_ref"], held + f", REF driven at {CAP_F:g} Hz")
    keep("c_ref_gate", core["core_c_ref_gate"], held + f", current into REF with GATE driven at {CAP_F:g} Hz")
    keep("c_ref_vdd", core["core_c_ref_vdd"], held + f", current into REF with VDD driven at {CAP_F:g} Hz")
    if params["c_ref_gate"] + params["c_ref_vdd"] > params["c_ref"]:
        raise ExtractError("the reference input's couplings exceed its capacitance")
    if params["c1_vdd"] > params["c1"] or params["go1"] <= 0:
        raise ExtractError("the first stage's output admittance is not passive")

    ngspice(folder, "core_noise.sp", CORE_NOISE.format(part="first stage noise", gate=gate_point, **common))
    frequency, density = read_table(Path(folder) / "core_noise.dat", 1)
    white, flicker = noise_fit(frequency, density[:, 0] ** 2)
    keep("noise_white", white, "qr_core, GATE on a choke, input-referred noise 1 kHz to 1 MHz")
    keep("noise_flicker", flicker, "qr_core, the same fit, flicker term")

    # passives and wire loads
    loads = wire_loads((ROOT / "cells" / "qr_ldo_open.spice").read_text())
    wires = "* wire loads, each on its own source\n" + "".join(
        f"vw{k} w{k} 0 0 ac 0\nxw{k} w{k} 0 cparasitic c={value:.6g}\n" for k, value in enumerate(loads.values()))
    drive = "".join(f"alter vw{k} acmag = 1\n" for k in range(len(loads)))
    read = "".join(f"let cw{k} = -imag(i(vw{k}))/(2*pi*{CAP_F})\necho \"wire_{k} = $&cw{k}\"\n" for k in range(len(loads)))
    text = ngspice(folder, "passives.sp", PASSIVES.format(part="passives", gate=gate_point, wires=wires,
                                                          wire_drive=drive, wire_read=read, **common))
    passive = read_printed(text, ["divider_i", "divider_fb", "filter_g", "filter_c", "miller_rz", "miller_cc"]
                           + [f"wire_{k}" for k in range(len(loads))])
    keep("rf", 1 / passive["filter_g"], "qr_rcf, ac transfer conductance at 10 Hz")
    keep("cf", passive["filter_c"], f"qr_rcf, output capacitance at {LOW_F:g} Hz")
    keep("rtop", (VOUT - passive["divider_fb"]) / passive["divider_i"], f"qr_fb, dc at {VOUT} V")
    keep("rbot", passive["divider_fb"] / passive["divider_i"], f"qr_fb, dc at {VOUT} V")
    keep("rz", passive["miller_rz"], f"qr_miller, impedance at {CAP_F:g} Hz")
    keep("cc", passive["miller_cc"], f"qr_miller, impedance at {CAP_F:g} Hz")
    for k, (net, value) in enumerate(loads.items()):
        keep(WIRE_NETS[net], passive[f"wire_{k}"], f"cparasitic c={value:g} of qr_ldo_open on {net}, at {CAP_F:g} Hz")

    if negative := [name for name, value in params.items() if value < 0 and name not in ("vos", "gate_rest", "pass_vt", "c_ref_vdd")]:
        raise ExtractError(f"negative parameters: {', '.join(negative)}")
    return params, sources


def model_card(params, name="qr_model"):
    fields = " ".join(f"{key}={value:.8g}" for key, value in params.items())
    return f".model {name} quietrail {fields}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters at the corner that signoff sets")
    parser.parse_args(argv)
    try:
        where = corner()
        params, sources = extract(where)
    except (ExtractError, OSError, ValueError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    folder = Path(where["folder"])
    (folder / "params.json").write_text(json.dumps({"corner": where["name"], "params": params, "sources": sources}, indent=1))
    (folder / "model.spice").write_text(model_card(params))
    for name, value in params.items():
        print(f"{name} = {value:.6g}    * {sources[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
