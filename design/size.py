#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass

import gmid

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# operating point
VOUT = 1.2
GAIN = 1.2
BETA = 1 / GAIN
COMMON_MODE = 1.0
LOAD_C = 100e-12
SOURCE_R = 10e3
IQ_LIMIT = 300e-6

CORNERS = {
    "tt": (1.8, 27.0, "typ"),
    "ss_cold": (1.7, -40.0, "wcs"),
    "ss_hot": (1.7, 105.0, "wcs"),
    "ff_cold": (1.9, -40.0, "bcs"),
    "ff_hot": (1.9, 105.0, "bcs"),
}

# kit mismatch per device, sigma times sqrt(W L / um2)
AVT = {"nmos": 7e-3, "pmos": 4.5e-3}
ABETA = {"nmos": 0.005, "pmos": 0.004}

# kit passives from the model files, checked against ngspice operating points
RESISTORS = {
    "rppd": {"sheet": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}, "width_bias": 0.012, "bend_width_bias": 0.006,
             "end": 35.0, "tc1": 170e-6, "tc2": 0.4e-6, "tc1_end": -950e-6, "tc2_end": 0.0},
    "rhigh": {"sheet": {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, "width_bias": -0.08, "bend_width_bias": -0.04,
              "end": 80.0, "tc1": -2300e-6, "tc2": 2.1e-6, "tc1_end": -2300e-6, "tc2_end": 2.1e-6},
}
BEND_KAPPA = 1.85
BEND_SPACING = 0.18
MIM_AREA = 1.5e-15
MIM_PERIMETER = 40e-18
MIM_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# finger width and resistor length grid
FINGER = 10.0
RESISTOR_STEP = 0.5

# input pair
PAIR_CURRENT = 10e-6
PAIR_GM_ID = 18.0
PAIR_AREA = 140.0
PAIR_L = 2.0
# eight fingers a device split evenly over the common-centroid rows
PAIR_FINGERS = 8
PAIR_FINGER_STEP = 1.0
PAIR_VDS_MIN = 0.4

# mirror load, long for gain and matching
MIRROR_L = 4.0
MIRROR_GM_ID = 7.0
MIRROR_L_MIN = 2.0
MIRROR_GM_ID_MAX = 10.0
MIRROR_VSD_MIN = 0.15

# bias unit, tail and beta multiplier
BIAS_CURRENT = 5e-6
# long unit, so a tail copy at a 0.2 V drain carries what the diode does at 0.7 V
BIAS_L = 6.0
# W/L of 10 holds the tail Vds,sat near 0.12 V at ss_cold
BIAS_ASPECT = 10.0
BIAS_K = 8
TAIL_UNITS = 4
TAIL_VDSAT_MAX = 0.12
# long pmos at low gm/ID, for a branch current that is flat over the supply and well matched
BIAS_PMOS_L = 6.0
BIAS_PMOS_GM_ID = 6.0
# rs is taken as drawn (5 uA a branch at tt), and the estimate from the tables is printed beside it
RS_W = 1.0
RS_LENGTH = 12.45
RS_BENDS = 4
STARTUP_CURRENT = 1e-6

# pass device
PASS_CURRENT = 3e-3
PASS_L = 0.45
PASS_GM_ID = 9.0
PASS_VSD = 0.5
PASS_FINGER = 20.0
# finger count rounded up to tens, for margin on 3 mA at ss_cold
PASS_FINGER_GROUP = 10

# loop
UGF_TARGET = 2.7e6
UGF_FLOOR = 1.5e6
UGF_STRETCH = 2.2e6
# zero at 2.5 times the crossover keeps beta gm1 Rz at 0.4, well below one at 3 mA
ZERO_RATIO = 2.5
RZ_WINDOW = (2e3, 5e3)
# 2 um wide, which halves the relative width error of a 1 um strip
RZ_W = 2.0

# feedback divider
# aimed below the 150 uA end, so a unit on the length grid stays inside the window
DIVIDER_CURRENT = 145e-6
DIVIDER_UNITS = 6
DIVIDER_W = 2.0
DIVIDER_LIMITS = (100e-6, 150e-6)

# reference filter
FILTER_C = 10e-12
FILTER_TAU_LIMIT = 140e-6
# 75 us at tt leaves margin under the limit at ss_cold (rhigh x1.25 wcs and x1.16 at -40 C, MIM x1.1)
FILTER_TAU = 75e-6
FILTER_W = 0.5
FILTER_STEP = 100.0


# device physics

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def slope_factor(peak_gm_id, temp_c):
    return 1 / (peak_gm_id * thermal_voltage(temp_c))


def table_slope_factor(table, temp_c):
    return slope_factor(float(max(curve["gm_id"].max() for curve in table.curves.values())), temp_c)


def vds_sat(gm_id):
    return 2 / gm_id


def source_voltage(gate, vgs, n):
    """Source of a device whose body is at VSS, from its Vgs with the body at the source."""
    return (gate - vgs) / n


def pair_offset_sigma(pair_area, mirror_area, pair_gm_id, mirror_gm_id):
    """Input-referred offset sigma of an NMOS pair with a PMOS mirror load."""
    pair = AVT["nmos"] ** 2 / pair_area + (ABETA["nmos"] / pair_gm_id) ** 2 / pair_area

    # mirror errors reach the input through gm_mirror / gm1
    ratio = mirror_gm_id / pair_gm_id
    mirror = ratio ** 2 * AVT["pmos"] ** 2 / mirror_area + (ABETA["pmos"] / pair_gm_id) ** 2 / mirror_area
    return math.sqrt(2 * (pair + mirror))


# loop

def miller_cap(gm1, ugf, gain=GAIN):
    return gm1 / (2 * math.pi * gain * ugf)


def unity_gain_frequency(gm1, cc, gain=GAIN):
    return gm1 / (2 * math.pi * gain * cc)


def psrr_estimate_db(ugf, frequency=100e3):
    return 20 * math.log10(1 + ugf / frequency)


def nulling_resistor(gm1, beta=BETA, zero_ratio=ZERO_RATIO):
    """Rz for a left-half-plane zero at zero_ratio times the crossover."""
    return 1 / (zero_ratio * beta * gm1)


def nulling_limit(gm1, beta=BETA):
    return 1 / (beta * gm1)


def zero_frequency(rz, cc, gm_pass):
    return 1 / (2 * math.pi * cc * (rz - 1 / gm_pass))


def output_pole(gm_pass, cc, cgate, load_c=LOAD_C):
    return gm_pass / (2 * math.pi * load_c) * cc / (cc + cgate)


# passives

def temperature_factor(tc1, tc2, temp_c):
    delta = temp_c - 27.0
    return 1 + tc1 * delta + tc2 * delta ** 2


def bend_length(kind, w_um):
    """Length that the kit adds to the body for each bend of a serpentine."""
    return 2 / BEND_KAPPA * (w_um + RESISTORS[kind]["bend_width_bias"]) + BEND_SPACING


def resistance(kind, w_um, l_um, passive="typ", temp_c=27.0, bends=0):
    kit = RESISTORS[kind]
    length = (bends + 1) * l_um + bends * bend_length(kind, w_um)
    body = kit["sheet"][passive] * temperature_factor(kit["tc1"], kit["tc2"], temp_c)
    ends = 2 * kit["end"] / w_um * temperature_factor(kit["tc1_end"], kit["tc2_end"], temp_c)
    return body * length / (w_um + kit["width_bias"]) + ends


def resistor_length(kind, r, w_um):
    """Drawn l of a straight resistor that gives r at tt."""
    kit = RESISTORS[kind]
    body = r - 2 * kit["end"] / w_um
    if body <= 0:
        raise ValueError(f"{r:g} ohm is below the end resistance of a {w_um:g} um {kind}")
    return body * (w_um + kit["width_bias"]) / kit["sheet"]["typ"]


def on_grid(length, step=RESISTOR_STEP):
    return round(length / step) * step


def mim_capacitance(w_um, l_um, passive="typ"):
    return MIM_AREA * MIM_FACTOR[passive] * w_um * l_um + MIM_PERIMETER * 2 * (w_um + l_um)


def mim_side(c, step=0.5):
    """Square side on a step, rounded down, so the capacitance stays at or below c."""
    return math.floor(math.sqrt(c / MIM_AREA) / step + 1e-9) * step


def divider_unit(current, vout=VOUT, units=DIVIDER_UNITS):
    return vout / (units * current)


def filter_resistor(tau, c, source_r=SOURCE_R):
    return tau / c - source_r


def filter_tau(length, side, passive="typ", temp_c=27.0, w_um=FILTER_W):
    r = resistance("rhigh", w_um, length, passive, temp_c)
    return (r + SOURCE_R) * mim_capacitance(side, side, passive)


def size_filter(c_min=FILTER_C, tau=FILTER_TAU, w_um=FILTER_W, step=FILTER_STEP):
    """MIM side for c_min, then one rhigh for tau at tt, rounded down to a step."""
    side = mim_side(c_min)
    while mim_capacitance(side, side) < c_min:
        side += 0.5

    r = filter_resistor(tau, mim_capacitance(side, side))
    length = math.floor(resistor_length("rhigh", r, w_um) / step + 1e-9) * step
    return side, length


def filter_noise_above(frequency, tau, c, temp_c):
    """kT/C noise of a one-pole RC above a frequency, in V rms."""
    corner = 1 / (2 * math.pi * tau)
    total = BOLTZMANN * (temp_c + ZERO_CELSIUS) / c
    return math.sqrt(total * (1 - 2 / math.pi * math.atan(frequency / corner)))


def beta_multiplier_rs(current, k, n, temp_c):
    """Rs of a weak-inversion beta multiplier, V(Rs) = n UT ln K."""
    return n * thermal_voltage(temp_c) * math.log(k) / current


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


# devices from the tables

@dataclass
class Device:
    w_um: float
    l_um: float
    current: float
    point: gmid.Point
    fingers: int = 1

    @property
    def gm(self):
        return self.point.gm_id * self.current

    @property
    def cgg(self):
        return self.point.cgg_per_w * self.w_um


def operate(table, w_um, l_um, current, fingers=1):
    return Device(w_um, l_um, current, gmid.lookup_density(table, l_um, current / w_um), fingers)


def device_at(table, l_um, gm_id, current, finger=FINGER, gm_id_at_most=False):
    """Whole fingers for a current at a gm/ID, then the point of the rounded width.

    Adding width raises gm/ID, so a gm/ID that is a ceiling rounds the finger
    count down instead of up.
    """
    point = gmid.lookup(table, l_um, gm_id)
    count = current / point.id_per_w / finger
    count = math.floor(count + 1e-9) if gm_id_at_most else math.ceil(count - 1e-9)
    if count < 1:
        raise ValueError(f"less than one {finger:g} um finger at gm/ID {gm_id:g} /V")
    return operate(table, count * finger, l_um, current, count)


def size_pair(table, current=PAIR_CURRENT, gm_id=PAIR_GM_ID, min_area=PAIR_AREA, l_um=PAIR_L,
              fingers=PAIR_FINGERS, step=PAIR_FINGER_STEP):
    """Fixed finger count, each finger rounded up to a step, which keeps gm/ID at or above its floor."""
    point = gmid.lookup(table, l_um, gm_id)
    finger = round_up(current / point.id_per_w / fingers, step)
    device = operate(table, fingers * finger, l_um, current, fingers)
    if device.w_um * device.l_um < min_area:
        raise ValueError(f"pair W L of {device.w_um * device.l_um:g} um2 is below {min_area:g} um2 "
                         f"at L = {l_um:g} um")
    return device


def size_pass(table, current=PASS_CURRENT, l_um=PASS_L, gm_id=PASS_GM_ID, finger=PASS_FINGER,
              group=PASS_FINGER_GROUP):
    point = gmid.lookup(table, l_um, gm_id)
    count = round_up(current / point.id_per_w / finger, group)
    return operate(table, count * finger, l_um, current, count)


def branch_current(table, w_um, l_um, k, rs, n, low=1e-6, high=50e-6):
    """Branch current of a beta multiplier whose K device has its source on Rs and its body at VSS."""
    def excess(current):
        unit = operate(table, w_um, l_um, current)
        bank = operate(table, k * w_um, l_um, current)
        return source_voltage(unit.point.vgs, bank.point.vgs, n) - current * rs

    if not excess(low) > 0 > excess(high):
        raise ValueError(f"no beta-multiplier current between {low:g} and {high:g} A "
                         f"for Rs = {rs:g} ohm ({table.device} {table.corner})")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def copy_current(copy, drain_drop):
    """Current of a mirror copy whose drain sits drain_drop below the diode's."""
    return copy.current * (1 - copy.point.gm_id / copy.point.gm_gds * drain_drop)


def load_tables(corners=CORNERS, folder=None):
    folder = gmid.TABLE_FOLDER if folder is None else folder
    return {(device, corner): gmid.load_table(device, corner, folder)
            for device in gmid.DEVICES for corner in corners}


# first-cut sizes

def first_cut(tables):
    tt = {device: tables[(device, "tt")] for device in gmid.DEVICES}
    slow = {device: tables[(device, "ss_cold")] for device in gmid.DEVICES}
    sizes = {}

    # input pair
    pair = size_pair(tt["nmos"])
    sizes["pair"] = pair

    # bias unit and tail
    unit_w = BIAS_ASPECT * BIAS_L
    unit = operate(tt["nmos"], unit_w, BIAS_L, BIAS_CURRENT, round(unit_w / FINGER))
    sizes["bias_unit"] = unit
    sizes["tail"] = operate(tt["nmos"], TAIL_UNITS * unit.w_um, BIAS_L, TAIL_UNITS * BIAS_CURRENT,
                            TAIL_UNITS * unit.fingers)

    # the unit sits in moderate inversion, where its Vgs step over the K device
    # exceeds n UT ln K, so the step is read from the table; the K device's body
    # is at VSS rather than its source, which divides its source rise by n
    n = table_slope_factor(tt["nmos"], 27.0)
    sizes["slope_factor"] = n
    sizes["rs_weak"] = beta_multiplier_rs(BIAS_CURRENT, BIAS_K, n, 27.0)
    k_device = operate(tt["nmos"], BIAS_K * unit.w_um, BIAS_L, BIAS_CURRENT, BIAS_K * unit.fingers)
    sizes["bias_k"] = k_device
    sizes["rs_step"] = unit.point.vgs - k_device.point.vgs
    sizes["rs_tables"] = source_voltage(unit.point.vgs, k_device.point.vgs, n) / BIAS_CURRENT
    sizes["rs"] = resistance("rppd", RS_W, RS_LENGTH, bends=RS_BENDS)

    # mirror load and bias pmos
    sizes["mirror"] = device_at(tt["pmos"], MIRROR_L, MIRROR_GM_ID, PAIR_CURRENT, gm_id_at_most=True)
    sizes["bias_pmos"] = device_at(tt["pmos"], BIAS_PMOS_L, BIAS_PMOS_GM_ID, BIAS_CURRENT, gm_id_at_most=True)

    # pass device, sized where its gate has the least room
    sizes["pass"] = size_pass(slow["pmos"])

    # miller capacitor and nulling resistor
    gm1 = pair.gm
    cc_target = miller_cap(gm1, UGF_TARGET)
    side = mim_side(cc_target)
    sizes["cc_target"] = cc_target
    sizes["cc_side"] = side
    sizes["cc"] = mim_capacitance(side, side)
    sizes["rz_target"] = nulling_resistor(gm1)
    sizes["rz_length"] = on_grid(resistor_length("rppd", sizes["rz_target"], RZ_W))
    sizes["rz"] = resistance("rppd", RZ_W, sizes["rz_length"])

    # feedback divider
    sizes["divider_target"] = divider_unit(DIVIDER_CURRENT)
    sizes["divider_length"] = on_grid(resistor_length("rppd", sizes["divider_target"], DIVIDER_W))
    sizes["divider_unit"] = resistance("rppd", DIVIDER_W, sizes["divider_length"])

    # reference filter
    side, length = size_filter()
    sizes["filter_side"] = side
    sizes["filter_length"] = length
    sizes["filter_r"] = resistance("rhigh", FILTER_W, length)
    return sizes


def corner_figures(tables, sizes, corner):
    """Headroom and loop estimates of the first-cut sizes at one corner."""
    vdd, temp, passive = CORNERS[corner]
    nmos, pmos = tables[("nmos", corner)], tables[("pmos", corner)]
    pair, unit, tail, mirror, pass_device = (sizes[name] for name in ("pair", "bias_unit", "tail", "mirror", "pass"))

    # constant-gm bias with the drawn rs at this corner
    n = table_slope_factor(nmos, temp)
    rs = resistance("rppd", RS_W, RS_LENGTH, passive, temp, RS_BENDS)
    branch = branch_current(nmos, unit.w_um, unit.l_um, BIAS_K, rs, n)
    diode = operate(nmos, unit.w_um, unit.l_um, branch)
    copy = operate(nmos, tail.w_um, tail.l_um, TAIL_UNITS * branch)

    # the tail copies sit below the diode's drain voltage and carry a little
    # less. The tail node moves little with that current, so a few passes settle it
    tail_current = copy.current
    for _ in range(3):
        pair_here = operate(nmos, pair.w_um, pair.l_um, tail_current / 2)
        tail_node = source_voltage(COMMON_MODE, pair_here.point.vgs, n)
        tail_current = copy_current(copy, diode.point.vgs - tail_node)
    pair_here = operate(nmos, pair.w_um, pair.l_um, tail_current / 2)
    tail_here = operate(nmos, tail.w_um, tail.l_um, tail_current)

    mirror_here = operate(pmos, mirror.w_um, mirror.l_um, tail_current / 2)
    pass_here = operate(pmos, pass_device.w_um, pass_device.l_um, PASS_CURRENT)
    gate = vdd - pass_here.point.vgs

    gm1 = pair_here.gm
    cc = mim_capacitance(sizes["cc_side"], sizes["cc_side"], passive)
    ugf = unity_gain_frequency(gm1, cc)

    unit_r = resistance("rppd", DIVIDER_W, sizes["divider_length"], passive, temp)
    divider_current = VOUT / (DIVIDER_UNITS * unit_r)
    idle = operate(pmos, pass_device.w_um, pass_device.l_um, divider_current)
    pole = output_pole(idle.gm, cc, idle.cgg)

    tau = filter_tau(sizes["filter_length"], sizes["filter_side"], passive, temp)
    c_filter = mim_capacitance(sizes["filter_side"], sizes["filter_side"], passive)

    return {
        "vdd": vdd,
        "branch": branch,
        "rs_voltage": branch * rs,
        "tail_current": tail_current,
        "pair_vgs": COMMON_MODE - tail_node,
        "pair_gm_id": pair_here.point.gm_id,
        "tail_node": tail_node,
        "tail_vdsat": vds_sat(tail_here.point.gm_id),
        "mirror_vsg": mirror_here.point.vgs,
        "pass_vsg": pass_here.point.vgs,
        "pass_vdsat": vds_sat(pass_here.point.gm_id),
        "pass_cgg": pass_here.cgg,
        "gate": gate,
        "pair_vds": gate - tail_node,
        "mirror_vsd_idle": idle.point.vgs,
        "gm1": gm1,
        "cc": cc,
        "ugf": ugf,
        "psrr_100k": psrr_estimate_db(ugf),
        "divider_current": divider_current,
        "idle_pole": pole,
        "tau": tau,
        "filter_noise": GAIN * filter_noise_above(10e3, tau, c_filter, temp),
    }


def checks(sizes, figures):
    """Each row: what is checked, the figure, and whether it is a stretch goal."""
    pair, mirror = sizes["pair"], sizes["mirror"]
    tt, cold = figures["tt"], figures["ss_cold"]
    every = figures.values()
    slowest = min(f["ugf"] for f in every)
    offset = pair_offset_sigma(pair.w_um * pair.l_um, mirror.w_um * mirror.l_um,
                               pair.point.gm_id, mirror.point.gm_id)
    filter_c = mim_capacitance(sizes["filter_side"], sizes["filter_side"])
    iq = 2 * tt["branch"] + STARTUP_CURRENT + tt["tail_current"] + tt["divider_current"]
    tail_margin = min(f["tail_node"] - f["tail_vdsat"] for f in every)

    return [
        ("pair W L >= 140 um2", f"{pair.w_um * pair.l_um:.0f} um2", pair.w_um * pair.l_um >= PAIR_AREA, False),
        ("pair gm/ID >= 18 /V at tt", f"{pair.point.gm_id:.2f} /V", pair.point.gm_id >= PAIR_GM_ID, False),
        ("input offset sigma <= 1 mV", f"{offset * 1e3:.2f} mV", offset <= 1e-3, False),
        ("mirror L >= 2 um and gm/ID <= 10 /V", f"{mirror.l_um:g} um, {mirror.point.gm_id:.2f} /V",
         mirror.l_um >= MIRROR_L_MIN and mirror.point.gm_id <= MIRROR_GM_ID_MAX, False),
        ("tail Vds,sat <= 0.12 V at ss_cold", f"{cold['tail_vdsat']:.3f} V", cold["tail_vdsat"] <= TAIL_VDSAT_MAX, False),
        ("tail node above tail Vds,sat", f"{tail_margin * 1e3:.0f} mV least margin", tail_margin > 0, False),
        ("pair Vds >= 0.4 V at 3 mA", f"{min(f['pair_vds'] for f in every):.3f} V",
         all(f["pair_vds"] >= PAIR_VDS_MIN for f in every), False),
        ("mirror output Vsd >= 0.15 V at no load", f"{min(f['mirror_vsd_idle'] for f in every):.3f} V",
         all(f["mirror_vsd_idle"] >= MIRROR_VSD_MIN for f in every), False),
        ("pass Vds,sat below 0.5 V at ss_cold", f"{cold['pass_vdsat']:.3f} V", cold["pass_vdsat"] < PASS_VSD, False),
        ("pass Cgg 2..3 pF at 3 mA", f"{min(f['pass_cgg'] for f in every) * 1e12:.2f}.."
         f"{max(f['pass_cgg'] for f in every) * 1e12:.2f} pF",
         all(2e-12 <= f["pass_cgg"] <= 3e-12 for f in every), False),
        ("UGF >= 1.5 MHz at the slowest corner", f"{slowest / 1e6:.2f} MHz", slowest >= UGF_FLOOR, False),
        ("UGF >= 2.2 MHz at the slowest corner", f"{slowest / 1e6:.2f} MHz", slowest >= UGF_STRETCH, True),
        ("Rz in 2..5 kOhm and below 1/(beta gm1)", f"{sizes['rz'] / 1e3:.2f} kOhm",
         RZ_WINDOW[0] <= sizes["rz"] <= RZ_WINDOW[1] and sizes["rz"] < nulling_limit(pair.gm), False),
        ("divider 100..150 uA at tt", f"{tt['divider_current'] * 1e6:.1f} uA",
         DIVIDER_LIMITS[0] <= tt["divider_current"] <= DIVIDER_LIMITS[1], False),
        ("filter C >= 10 pF", f"{filter_c * 1e12:.2f} pF", filter_c >= FILTER_C, False),
        ("filter tau <= 140 us at every corner", f"{max(f['tau'] for f in every) * 1e6:.1f} us",
         all(f["tau"] <= FILTER_TAU_LIMIT for f in every), False),
        ("quiescent current <= 300 uA at tt", f"{iq * 1e6:.0f} uA", iq <= IQ_LIMIT, False),
    ]


# printing

def print_table(rows):
    widths = [max(len(row[column]) for row in rows if column < len(row))
              for column in range(max(len(row) for row in rows))]
    for row in rows:
        print("  ".join(cell.ljust(widths[column]) for column, cell in enumerate(row)).rstrip())


def conductance(gm):
    return f"gm {gm * 1e3:.2f} mS" if gm >= 1e-3 else f"gm {gm * 1e6:.1f} uS"


def device_row(name, kind, device, units=1):
    shape = f"{units} x " if units > 1 else ""
    return (name, kind, f"{shape}W = {device.w_um / units:g} um", f"L = {device.l_um:g} um",
            f"ng = {device.fingers // units}", f"{device.current * 1e6:g} uA",
            f"gm/ID {device.point.gm_id:.2f} /V", f"|Vgs| {device.point.vgs:.3f} V", conductance(device.gm))


CORNER_COLUMNS = (
    ("bias uA", "branch", "{:.2f}", 1e6),
    ("V(Rs) mV", "rs_voltage", "{:.1f}", 1e3),
    ("tail uA", "tail_current", "{:.1f}", 1e6),
    ("pair Vgs", "pair_vgs", "{:.3f}", 1),
    ("pair gm/ID", "pair_gm_id", "{:.1f}", 1),
    ("tail node", "tail_node", "{:.3f}", 1),
    ("tail Vdsat", "tail_vdsat", "{:.3f}", 1),
    ("mirror Vsg", "mirror_vsg", "{:.3f}", 1),
    ("pass Vsg", "pass_vsg", "{:.3f}", 1),
    ("GATE", "gate", "{:.3f}", 1),
    ("pass Cgg pF", "pass_cgg", "{:.2f}", 1e12),
    ("gm1 uS", "gm1", "{:.0f}", 1e6),
    ("Cc pF", "cc", "{:.2f}", 1e12),
    ("UGF MHz", "ugf", "{:.2f}", 1e-6),
    ("PSRR100k dB", "psrr_100k", "{:.1f}", 1),
    ("Idiv uA", "divider_current", "{:.0f}", 1e6),
    ("pole0 MHz", "idle_pole", "{:.2f}", 1e-6),
    ("tau us", "tau", "{:.1f}", 1e6),
    ("filter uVrms", "filter_noise", "{:.1f}", 1e6),
)


def report(sizes, figures):
    pair, unit = sizes["pair"], sizes["bias_unit"]
    print("devices (tt tables, pass device at ss_cold)")
    print_table([
        device_row("pair", "sg13_hv_nmos x 2", pair),
        device_row("tail", "bias unit", sizes["tail"], TAIL_UNITS),
        device_row("bias unit", "sg13_hv_nmos", unit),
        device_row("bias K device", "bias unit", sizes["bias_k"], BIAS_K),
        device_row("mirror", "sg13_hv_pmos x 2", sizes["mirror"]),
        device_row("bias pmos", "sg13_hv_pmos x 2", sizes["bias_pmos"]),
        device_row("pass", "sg13_hv_pmos", sizes["pass"]),
    ])
    print()

    rz, cc = sizes["rz"], sizes["cc"]
    print("passives (tt, drawn value from the kit's equations)")
    print_table([
        ("Cc", f"{sizes['cc_target'] * 1e12:.2f} pF for {UGF_TARGET / 1e6:g} MHz",
         f"cap_cmim w = l = {sizes['cc_side']:g} um", f"{cc * 1e12:.2f} pF drawn"),
        ("Rz", f"{sizes['rz_target'] / 1e3:.2f} kOhm for a zero at {ZERO_RATIO:g} x UGF",
         f"rppd w = {RZ_W:g} um l = {sizes['rz_length']:g} um",
         f"{rz / 1e3:.2f} kOhm drawn, limit {nulling_limit(pair.gm) / 1e3:.2f} kOhm, "
         f"zero {zero_frequency(rz, cc, sizes['pass'].gm) / 1e6:.2f} MHz at 3 mA"),
        ("divider unit", f"{sizes['divider_target']:.1f} Ohm x {DIVIDER_UNITS}",
         f"rppd w = {DIVIDER_W:g} um l = {sizes['divider_length']:g} um",
         f"{sizes['divider_unit']:.1f} Ohm drawn, {sizes['divider_length'] / DIVIDER_W:g} squares"),
        ("filter R", f"tau {FILTER_TAU * 1e6:g} us at tt with the 10 kOhm source",
         f"rhigh w = {FILTER_W:g} um l = {sizes['filter_length']:g} um",
         f"{sizes['filter_r'] / 1e6:.3f} MOhm drawn, tau {figures['tt']['tau'] * 1e6:.1f} us"),
        ("filter C", f"{FILTER_C * 1e12:g} pF at least",
         f"cap_cmim w = l = {sizes['filter_side']:g} um",
         f"{mim_capacitance(sizes['filter_side'], sizes['filter_side']) * 1e12:.2f} pF drawn"),
        ("beta multiplier Rs", f"{sizes['rs_tables'] / 1e3:.2f} kOhm from the tables, K = {BIAS_K}",
         f"rppd w = {RS_W:g} um l = {RS_LENGTH:g} um b = {RS_BENDS}",
         f"{sizes['rs'] / 1e3:.2f} kOhm drawn, V(Rs) {sizes['rs_tables'] * BIAS_CURRENT * 1e3:.1f} mV "
         f"= Vgs step {sizes['rs_step'] * 1e3:.1f} mV / n, "
         f"n = {sizes['slope_factor']:.2f} (n UT ln K {sizes['rs_weak'] * BIAS_CURRENT * 1e3:.1f} mV)"),
    ])
    print()

    print("corners (constant-gm bias with the drawn Rs, pair at half the tail and its body at VSS, "
          "pass 3 mA, pole0 at no load)")
    rows = [("corner", "vdd") + tuple(column[0] for column in CORNER_COLUMNS)]
    for corner, values in figures.items():
        rows.append((corner, f"{values['vdd']:.2f}")
                    + tuple(form.format(values[key] * scale) for _, key, form, scale in CORNER_COLUMNS))
    print_table(rows)
    print()

    results = checks(sizes, figures)
    print("checks")
    print_table([(name, value, ("stretch, " if stretch else "") + ("met" if ok else "not met"))
                 for name, value, ok, stretch in results])
    return all(ok or stretch for _, _, ok, stretch in results)


def main():
    try:
        tables = load_tables()
    except gmid.TableError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    sizes = first_cut(tables)
    figures = {corner: corner_figures(tables, sizes, corner) for corner in CORNERS}
    return 0 if report(sizes, figures) else 1


if __name__ == "__main__":
    sys.exit(main())
