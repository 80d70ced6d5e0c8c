#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402

# serial port at 20 MHz: SDI changes on SCK's falling edge, CSB falls 25 ns before the
# first rising edge and rises 45 ns after the last
PERIOD = 50e-9
EDGE = 2e-9
CSB_HOLD = 45e-9

RAMP = 10e-6
RESET_END = 20e-6

# frames and the time each leaves OUT to settle: five filter time constants and more
FRAMES = (
    ("internal", 1.0e-3, {"en": 1, "enla": 1, "refsel": 1, "trim": 32}),
    ("up", 1.5e-3, {"en": 1, "enla": 1, "refsel": 1, "trim": 40}),
    ("down", 2.0e-3, {"en": 1, "enla": 1, "refsel": 1, "trim": 24}),
)
STOP = 2.5e-3
SETTLED = 20e-6
RESET_WORD = {"en": 1, "enla": 1, "refsel": 0, "trim": 32}
POWER_UP_STOP = 1e-3

DECK = """\
* quietrail rxcosim at {corner}, {case}
.include "{header}"
{netlist}.include "{cells}"
.model qr_ctrl_logic d_cosim simulation="ivlng" sim_args=["{image}"]

* supply pin of the receiver, through its rail, and the digital supply, both ramped
vdd vpin 0 pwl(0 0 {ramp} {{vdd}})
rpin vpin vdd 0.5
cpin vdd 0 1n
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd_level})
vref vr 0 1.0
rsrc vr vref 10k

* host pins at DVDD levels; RSTB is high for the first nanosecond only to give the
* register's model the falling edge that an RTL reset needs
vrstb rstbs 0 pwl({rstb})
rrstb rstbs rstb 1k
vcsb csbs 0 pwl({csb})
rcsb csbs csb 1k
vsck scks 0 pwl({sck})
rsck scks sck 1k
vsdi sdis 0 pwl({sdi})
rsdi sdis sdi 1k
csdo sdo 0 2p

xdut vdd 0 dvdd vref out outla csb sck sdi sdo rstb qr_rx
cl out 0 100p
cla outla 0 200p

.control
save v(out) v(outla) v(sdo) v(vdd) v(dvdd)
* trapezoidal steps of at most 1 us, as in rxstart
option reltol=1e-4 method=trap
tran 0.1u {stop} 0 1u
{measures}.endc
.end
"""


class CosimError(Exception):
    pass


def word_bits(word):
    """The frame's nine bits, first shifted first: en, enla, refsel, trim[5:0]."""
    return [word["en"], word["enla"], word["refsel"]] + [(word["trim"] >> bit) & 1 for bit in range(5, -1, -1)]


def pwl(points):
    return " ".join(f"{time:.12g} {level}" for time, level in points)


def host_waves(frames, level):
    """CSB, SCK and SDI as pwl points at the given high level; each frame starts with CSB falling."""
    csb, sck, sdi = [(0, level)], [(0, 0)], [(0, 0)]
    samples = []
    for start, word in frames:
        csb += [(start, level), (start + EDGE, 0)]
        for index, bit in enumerate(word_bits(word)):
            change = start + index * PERIOD
            value = level * bit
            sdi += [(max(change, sdi[-1][0] + EDGE), sdi[-1][1]), (change + EDGE, value)]
            rise = change + PERIOD / 2
            sck += [(rise, 0), (rise + EDGE, level), (rise + PERIOD / 2, level), (rise + PERIOD / 2 + EDGE, 0)]
            samples.append(rise - EDGE)
        end = start + 8 * PERIOD + PERIOD / 2 + CSB_HOLD
        csb += [(end, 0), (end + EDGE, level)]
    return csb, sck, sdi, samples


def deck(where, case, image, frames, stop, dvdd_on, measures):
    level = "{dvdd}" if dvdd_on else "0"
    csb, sck, sdi, _ = host_waves(frames, level)
    rstb = [(0, level), (1e-9, level), (2e-9, 0), (RESET_END, 0), (RESET_END + EDGE, level)]
    for wave in (csb, sck, sdi, rstb):
        wave.append((stop, wave[-1][1]))
    netlist = where.get("netlist")
    return DECK.format(corner=where["name"], case=case, header=where["header"],
                       netlist=f'.include "{netlist}"\n' if netlist else "", cells=ROOT / "cells" / "qr_rx.spice",
                       image=image, ramp=f"{RAMP:g}", dvdd_level=level, rstb=pwl(rstb), csb=pwl(csb), sck=pwl(sck),
                       sdi=pwl(sdi), stop=f"{stop:g}", measures=measures)


def settled(name, net, at):
    return f"meas tran {name} avg v({net}) from={at - SETTLED:.12g} to={at:.12g}\n" + echo(name)


def echo(name):
    return f'echo "{name} = $&{name}"\n'


def compile_register(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on the PATH")
    image = Path(folder) / "qr_ctrl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "logic" / "qr_ctrl.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CosimError(f"iverilog stopped: {done.stderr.strip()}")
    return image


def run_loaded(where, image):
    """Reset, then the frames; OUT before each frame and at the end, SDO at each rising edge."""
    starts = [start for _, start, _ in FRAMES]
    words = [word for _, _, word in FRAMES]
    _, _, _, samples = host_waves(list(zip(starts, words)), 1)
    ends = starts + [STOP]
    names = ["reset"] + [name for name, _, _ in FRAMES]
    measures = "".join(settled(f"out_{name}", "out", end) + settled(f"outla_{name}", "outla", end)
                       for name, end in zip(names, ends))
    measures += "".join(f"meas tran sdo_{index} find v(sdo) at={time:.12g}\n" + echo(f"sdo_{index}")
                        for index, time in enumerate(samples))
    measures += "meas tran dvdd_level avg v(dvdd) from=0.9m to=1m\n" + echo("dvdd_level")
    text = extract.ngspice(where["folder"], "rxcosim.sp",
                           deck(where, "frames over the serial port", image, list(zip(starts, words)), STOP, True,
                                measures))
    wanted = [f"out_{name}" for name in names] + [f"outla_{name}" for name in names]
    wanted += [f"sdo_{index}" for index in range(len(samples))] + ["dvdd_level"]
    printed = extract.read_printed(text, wanted)

    # each frame shifts out the word before it, the reset word first
    expected = [bit for word in [RESET_WORD] + words[:-1] for bit in word_bits(word)]
    half = printed["dvdd_level"] / 2
    read = [int(printed[f"sdo_{index}"] > half) for index in range(len(samples))]
    errors = sum(bit != want for bit, want in zip(read, expected))

    up = words[1]["trim"] - words[0]["trim"]
    down = words[0]["trim"] - words[2]["trim"]
    return [("vout_reset_v", printed["out_reset"]), ("vout_la_reset_v", printed["outla_reset"]),
            ("vout_internal_v", printed["out_internal"]), ("vout_la_internal_v", printed["outla_internal"]),
            ("step_up_mv", (printed["out_up"] - printed["out_internal"]) / up * 1e3),
            ("step_down_mv", (printed["out_internal"] - printed["out_down"]) / down * 1e3),
            ("readback_errors", errors), ("readback_bits", len(read))]


def run_without_dvdd(where, image):
    """VDD alone: the shifters' rest levels must give the reset state."""
    measures = settled("out_end", "out", POWER_UP_STOP) + settled("outla_end", "outla", POWER_UP_STOP)
    text = extract.ngspice(where["folder"], "rxcosim_off.sp",
                           deck(where, "DVDD held at 0 V", image, [], POWER_UP_STOP, False, measures))
    printed = extract.read_printed(text, ["out_end", "outla_end"])
    return [("vout_no_dvdd_v", printed["out_end"]), ("vout_la_no_dvdd_v", printed["outla_end"])]


def main(argv=None):
    argparse.ArgumentParser(description="qr_rx with its control register in d_cosim: reset, frames over the "
                                        "serial port, and a power-up without DVDD").parse_args(argv)
    try:
        where = extract.corner()
        image = compile_register(where["folder"])
        lines = run_loaded(where, image) + run_without_dvdd(where, image)
    except (CosimError, extract.ExtractError, OSError, ValueError) as error:
        print(f"rxcosim: {error}", file=sys.stderr)
        return 1
    return extract.print_figures("rxcosim", lines)


if __name__ == "__main__":
    sys.exit(main())
