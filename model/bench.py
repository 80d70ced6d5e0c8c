#!/usr/bin/env python3
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

import extract

ROOT = extract.ROOT
SOURCE = ROOT / "model" / "quietrail.va"

LOAD_LINES = """\
vload{tag} iset{tag} 0 3m
bload{tag} out{tag} 0 i=v(iset{tag})*tanh(v(out{tag})/0.1)
cl{tag} out{tag} 0 100p
"""

MODEL = """\
* quietrail model at {corner}, 3 mA
.include "{header}"
{card}{open_card}
* regulator for psrr and noise
vdd vdd 0 {vdd} ac 1
vref vr 0 1.0 ac 0
rsrc vr vref 10k
nreg vdd 0 vref out qr_model
{load}
* a second copy with its loop opened for the middlebrook probe
vdd2 vdd2 0 {vdd}
vref2 vr2 0 1.0
rsrc2 vr2 vref2 10k
nopen vdd2 0 vref2 out2 fbo fbi qr_model_open
vprobe fbi fbo dc 0 ac 0
iprobe 0 fbo dc 0 ac 0
{load2}
.nodeset v(out)=1.2 v(out2)=1.2

.control
pre_osdi {osdi}
op
let vop = v(out)
let vop2 = v(out2)
echo "vout_v = $&vop"
echo "vout_open_v = $&vop2"

ac dec 20 10 100meg
let rej = -db(v(out))
meas ac rejdc find rej at=10
meas ac rej100k find rej at=100k
meas ac rejmin min rej
echo "psrr_dc_db = $&rejdc"
echo "psrr100k_db = $&rej100k"
echo "psrr_worst_db = $&rejmin"
wrdata model_psrr.dat rej

{loop}
noise v(out) vref dec 50 10k 10meg
let vn = onoise_total*1e6
echo "noise_uvrms = $&vn"
.endc
.end
"""

TRANSISTORS = """\
* quietrail transistors at {corner}, 3 mA
.include "{header}"
.include "{netlist}"
.include "{root}/cells/qr_ldo.spice"

vdd vdd 0 {vdd} ac 1
vref vr 0 1.0 ac 0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out qr_ldo
{load}
* a second copy with its loop opened for the middlebrook probe
vdd2 vdd2 0 {vdd}
vref2 vr2 0 1.0
rsrc2 vr2 vref2 10k
ren2 vdd2 en2 1k
xopen vdd2 0 vref2 en2 out2 fbo fbi qr_ldo_open
vprobe fbi fbo dc 0 ac 0
iprobe 0 fbo dc 0 ac 0
{load2}
.nodeset v(xdut.xopen.reff)=1.0 v(out)=1.2 v(xopen.reff)=1.0 v(out2)=1.2

.control
optran 1 1 1 1u 2m 0
op
let vop = v(out)
echo "transistor_vout_v = $&vop"

ac dec 20 10 100meg
let rej = -db(v(out))
meas ac rejdc find rej at=10
meas ac rej100k find rej at=100k
echo "transistor_psrr_dc_db = $&rejdc"
echo "transistor_psrr100k_db = $&rej100k"
wrdata transistor_psrr.dat rej

{loop}
noise v(out) vref dec 50 10k 10meg
let vn = onoise_total*1e6
echo "transistor_noise_uvrms = $&vn"
.endc
.end
"""

# middlebrook double injection, voltage run then current run
LOOP = """\
alter vdd acmag = 0
alter vprobe acmag = 1
ac dec 40 100 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let tv = -{{$voltage_run}}.v(fbo)/{{$voltage_run}}.v(fbi)
let ib = -i(vprobe)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
meas ac tlow find tdb at=100
let pm = 180 + phase_ugf
let ugfm = ugf/1e6
echo "{prefix}ugf_mhz = $&ugfm"
echo "{prefix}pm_deg = $&pm"
echo "{prefix}tdc_db = $&tlow"
alter iprobe acmag = 0
"""

MODEL_FIGURES = ["vout_v", "vout_open_v", "psrr_dc_db", "psrr100k_db", "psrr_worst_db", "ugf_mhz", "pm_deg",
                 "tdc_db", "noise_uvrms"]
TRANSISTOR_FIGURES = ["transistor_vout_v", "transistor_psrr_dc_db", "transistor_psrr100k_db", "transistor_ugf_mhz",
                      "transistor_pm_deg", "transistor_tdc_db", "transistor_noise_uvrms"]


def compile_model(folder):
    target = Path(folder) / "quietrail.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise extract.ExtractError(f"openvaf failed on {SOURCE.name}: {(done.stderr or done.stdout).strip()}")
    return target


def psrr_errors(model_100k_db, transistor_100k_db, model_curve, transistor_curve):
    """The model's PSRR error at 100 kHz, and its largest error over the sweep with the frequency of it.

    The curves are the wrdata files of both runs, or (frequency, rejection) arrays.
    """
    curves = []
    for curve in (model_curve, transistor_curve):
        if isinstance(curve, (str, Path)):
            frequency, values = extract.read_table(curve, 1)
            curve = (frequency, values[:, 0])
        frequency, values = (np.asarray(part, dtype=float) for part in curve)
        if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 3:
            raise extract.ExtractError(f"a psrr curve of {frequency.shape} and {values.shape} points")
        if not (np.all(np.isfinite(values)) and np.all(frequency > 0)):
            raise extract.ExtractError("a psrr curve holds a value that is not finite or a frequency not above 0")
        curves.append((frequency, values))
    (frequency, model), (other, transistors) = curves
    if len(frequency) != len(other) or not np.all(np.abs(frequency / other - 1) < 1e-6):
        raise extract.ExtractError("the two psrr sweeps differ in frequency")

    # the whole sweep, point by point
    difference = np.abs(model - transistors)
    worst = int(difference.argmax())
    return {"psrr100k_err_db": abs(model_100k_db - transistor_100k_db),
            "psrr_sweep_err_db": float(difference[worst]), "psrr_sweep_err_khz": float(frequency[worst] / 1e3)}


def run(where):
    folder = Path(where["folder"])
    osdi = compile_model(folder)
    params, sources = extract.extract(where)
    (folder / "params.json").write_text(json.dumps({"corner": where["name"], "params": params, "sources": sources},
                                                   indent=1))
    card = extract.model_card(params)
    (folder / "model.spice").write_text(card)

    deck = MODEL.format(corner=where["name"], header=where["header"], card=card,
                        open_card=extract.model_card(params | {"probe": 1}, "qr_model_open"), vdd=where["vdd"],
                        load=LOAD_LINES.format(tag=""), load2=LOAD_LINES.format(tag="2"), osdi=osdi,
                        loop=LOOP.format(prefix=""))
    model = extract.read_printed(extract.ngspice(folder, "model.sp", deck), MODEL_FIGURES)

    deck = TRANSISTORS.format(corner=where["name"], header=where["header"], netlist=where["netlist"], root=ROOT,
                              vdd=where["vdd"], load=LOAD_LINES.format(tag=""),
                              load2=LOAD_LINES.format(tag="2"), loop=LOOP.format(prefix="transistor_"))
    transistors = extract.read_printed(extract.ngspice(folder, "transistors.sp", deck), TRANSISTOR_FIGURES)

    for name, value in (("model", model["vout_v"]), ("transistors", transistors["transistor_vout_v"])):
        if not 1.1 < value < 1.3:
            raise extract.ExtractError(f"the {name} settle at {value:.4g} V, not in regulation")
    errors = psrr_errors(model["psrr100k_db"], transistors["transistor_psrr100k_db"], folder / "model_psrr.dat",
                         folder / "transistor_psrr.dat")
    return list(errors.items()) + list(model.items()) + list(transistors.items()) + [
        ("noise_ratio", model["noise_uvrms"] / transistors["transistor_noise_uvrms"])]


def main():
    try:
        lines = run(extract.corner())
    except (extract.ExtractError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return extract.print_figures("model", lines)


if __name__ == "__main__":
    sys.exit(main())
