# quietrail

quietrail is a low-noise linear regulator IP on IHP SG13G2 that turns the on-chip
1.8 V rail (1.7 to 1.9 V) into a quiet 1.2 V supply for the transimpedance amplifier
of an optical-link receiver, from -40 to 105 C. It needs no output capacitor: the
loop is a two-stage Miller amplifier whose second stage is the PMOS pass device,
with the Miller capacitor and its nulling resistor from OUT back to the pass gate.
The load brings its own 100 pF of decoupling. The 1.0 V reference comes either
from outside, through 10 kOhm, or from the on-chip trimmed bandgap of qr_ref,
and is filtered on chip in both cases. qr_rx, the supply of the receiver's front
end, joins qr_ref, the regulator (the TIA channel) and a second channel of up to
6 mA for the limiting amplifier (OUTLA), with power modes and a serial control
port on the chip's 1.2 V digital supply.

```
 VREF --[10k]--+                                  VDD
               |                                   |                |
          +---------+  REFF    +-----------+  GATE +---------+      |
          | qr_rcf  |--------->| qr_ota    |------>| qr_pass |------+--> OUT 1.2 V
          | rhigh + |  (output | NMOS pair |   |   | PMOS CS |      |    up to 3 mA
          | cap_cmim|   side)  | PMOS      |   |   +---------+      |
          +---------+     +--->| mirror    |   |   +-----------+    |
                          |    +-----------+   +---| qr_miller |----+
           +---------+ NB |         ^              | Cc + Rz   |    |
           | qr_bias |----|---------+              +-----------+    |
           | beta    | (tail)  FB (diode side)     +---------+      |
           | multiplier     +----------------------| qr_fb   |<-----+
           | + start-up|                           | 6 x rppd|
           +---------+                             +---------+
           qr_core = qr_bias + qr_ota
```

## Results

### Receiver supply, single testbench runs

The second output, the power modes, the supply-good hold, the bandgap's new
start-up and the redrawn core have not yet been through a whole CI run. A
whole run started at c270db5 was stopped after 28 minutes, still in the dc
testbench (`doc/design_review.rst`, R37). The figures in this subsection come
from single-testbench runs (`signoff sim`, no mismatch unless stated) at every
corner between c270db5 and the final commit, with qr_core extracted from its
layout and the other blocks from their schematics. The table after this
subsection is the last complete CI run, which predates all of these parts.

| Row | Limit | Worst | Corner | Range |
|---|---|---|---|---|
| OUTLA at 6 mA (la_function) | 1.176 to 1.224 V | 1.2011 V | ff_hot | 1.2004 to 1.2011 |
| LA phase margin, 50 uA to 6 mA | >= 50 deg | 62.4 deg | ff_hot, 50 uA | 62.4 to 108.6 |
| LA phase margin, no load | >= 45 deg | 56.9 deg | ff_hot | 56.9 to 75.6 |
| LA crossover at 6 mA | >= 1.2 MHz | 1.63 MHz | ss_hot | 1.63 to 2.62 |
| OUTLA noise, 10 kHz to 10 MHz, 6 mA | <= 300 uVrms | 44.1 uVrms | ss_hot | 33.1 to 44.1 |
| OUTLA PSRR at DC, 6 mA | >= 50 dB | 63.4 dB | ss_hot | 63.4 to 70.5 |
| OUTLA PSRR at 100 kHz, 6 mA | >= 20 dB | 23.1 dB | ss_hot | 23.1 to 27.1 |
| OUT and OUTLA 1 ms after a 10 us ramp (rx_startup, rx_startup_la) | 1.176 to 1.224 V | 1.2013 / 1.2014 V | ss_cold | to 1.2027 |
| Peaks of OUT and OUTLA, 10 us and 1 ms ramps | <= 1.26 V | 1.2027 V | ff_hot | |
| OUTLA undershoot, 0.6 to 6 mA in 1 us | <= 100 mV | 38.6 mV | ss_hot | 22.0 to 38.6 |
| OUT peak deviation during the LA step | <= 1 mV | 0.22 mV | ss_cold | 0.14 to 0.22 |
| Supply current, off / TIA only / both, tt | <= 1 / 220 / 450 uA | 0.17 / 195.7 / 369.7 uA | tt | |
| OUTLA in its band after ENLA rises | <= 50 us | 2.3 us | ss_hot | |
| Supply-good rising and falling trip | 1.35 to 1.62 V, 1.3 to 1.5 V | 1.479 to 1.551 V, 1.365 to 1.447 V | | |
| Output noise on the internal reference | <= 60 uVrms | 49.0 uVrms | ff_hot | 35.5 to 49.0 |
| Bandgap lowest regulating supply, 30 samples | <= 1.5 V | 1.35 V | ss_cold | 1.16 to 1.35 |
| OUTLA over line and load on the VREF pin, mean -/+ 3 sigma (30 samples) | 1.176 to 1.224 V | 1.1973 / 1.2062 V | ss_cold / ss_hot | |
| Core area | <= 23,000 um2 | 21,317 um2 | | |

The OUTLA accuracy comes from the dc testbench's 30 samples at every corner in
the stopped run at c270db5, on its former grid of 55 points of line and load,
which holds the 9 points of the present grid. The minimum supply comes from
30-sample runs of the present testbench at both cold corners (1.343 to
1.351 V at ss_cold). rxmodes ran in its present form at tt, ss_cold and
ff_cold, and at ss_hot and ff_hot before its restart after EN was removed.
rxstep ran in its present form at every corner. The drawn core ended SIGNOFF PASS in its own
configuration at 60b09a1 (DRC clean, LVS match, core start-up 8.39 us worst
over 30 samples at every corner). The new fault (pgood_sense_inverted),
bgr_inputs_swapped (VTAP at 1.698 V) and the three faults that patch the
drawn core were each shown caught at one corner; every patch applies to the
final tree, but the faults check of a whole run has not been made since
0c43e3c.

### Last complete CI run

Every figure below comes from the CI run of 2026-12-25 at commit 0c43e3c
(`bash .ci/run` in a fresh clone, which calls `signoff run` on
`signoff/quietrail.toml` and `signoff/quietrail_core.toml`). The core's
configuration ended SIGNOFF PASS. The regulator's ended SIGNOFF OPEN: every
row that fails is one of the ten in `signoff/pending`, whose parts (the second
output, the receiver's start-up and the control register) are not built, and
they read "not measured" below. The runs are at the five corners of the
specification: tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C), ss_hot (1.7 V, 105 C), ff_cold (1.9 V, -40 C) and ff_hot
(1.9 V, 105 C), with the passives at their matching worst or best case. The
table is printed by `doc/results.py --markdown` from the reports of that run,
and the datasheet (`doc/datasheet.rst`) holds the same table. In the Source
column, "extracted" means that qr_core ran as the netlist extracted from its
layout (capacitance only), while qr_rcf, qr_pass, qr_miller and qr_fb, and on
the internal reference the reference's blocks, ran from their schematics with
estimated wire loads between the blocks. "schematic" marks the bandgap's own
benches, which hold no drawn cell. "model" is the Verilog-A model with its
parameters extracted from those blocks at the same corner.

| Row | Limit | Worst | Corner | Range | Source |
|---|---|---|---|---|---|
| Output at 3 mA, typical | 1.176 to 1.224 V | 1.2006 V | tt |  | extracted |
| Output at 3 mA | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| Lowest output over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1970 V | ss_cold |  | extracted |
| Highest output over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2066 V | ff_hot |  | extracted |
| Output noise, 10 kHz to 10 MHz, 3 mA | <= 200 uVrms (stretch 120) | 45.4 uVrms | ff_hot | 33.7 to 45.4 | extracted |
| PSRR at DC, 3 mA | >= 50 dB | 63.8 dB | ss_hot | 63.8 to 71.1 | extracted |
| PSRR at 100 kHz, 3 mA | >= 20 dB (stretch 26) | 26.2 dB | ss_hot | 26.2 to 30.2 | extracted |
| Phase margin, 50 uA to 3 mA | >= 50 deg | 64.1 deg | ff_hot, 50 uA | 64.1 to 99.0 | extracted |
| Output 1 ms after a 10 us supply ramp | 1.176 to 1.224 V | 1.2024 V | ff_hot | 1.2013 to 1.2024 | extracted |
| Quiescent current, no load | <= 300 uA | 173.8 uA | tt |  | extracted |
| Undershoot, 0.3 to 3 mA in 1 us | <= 100 mV | 27.1 mV | ss_hot | 14.4 to 27.1 | extracted |
| Model PSRR error at 100 kHz, 3 mA | <= 3 dB | 0.04 dB | ff_cold | 0.01 to 0.04 | model and extracted |
| Output at 3 mA on the trimmed internal reference, typical | 1.176 to 1.224 V | 1.2003 V | tt |  | extracted |
| Output at 3 mA on the trimmed internal reference | 1.176 to 1.224 V | 1.1979 V | ss_cold | 1.1979 to 1.2003 | extracted |
| Bandgap start-up from a 10 us ramp (30 seeds) | <= 20 us | 16.41 us | ss_hot |  | schematic |
| Bandgap loop phase margin | >= 45 deg | 75.8 deg | ff_cold | 75.8 to 81.2 | schematic |
| OUTLA at 6 mA, typical | 1.176 to 1.224 V | not measured |  |  | not run |
| OUTLA at 6 mA | 1.176 to 1.224 V | not measured |  |  | not run |
| LA channel phase margin, 50 uA to 6 mA | >= 50 deg | not measured |  |  | not run |
| OUT 1 ms after a 10 us supply ramp, internal reference | 1.176 to 1.224 V | not measured |  |  | not run |
| OUTLA 1 ms after a 10 us supply ramp, internal reference | 1.176 to 1.224 V | not measured |  |  | not run |
| Control register testbench failures | <= 0 | not measured |  |  | not run |
| Control register outputs unknown after reset | <= 0 | not measured |  |  | not run |
| Control logic routing, DRC and antenna violations | <= 0 | not measured |  |  | not run |
| Control logic setup slack, slow and fast corners | >= 0 ns | not measured |  |  | not run |
| Control logic hold slack, slow and fast corners | >= 0 ns | not measured |  |  | not run |
| Phase margin, no load | >= 45 deg | 59.4 deg | ff_hot, no load | 59.4 to 75.1 | extracted |
| Loop crossover at 3 mA | >= 1.5 MHz | 2.14 MHz | ss_hot, 3 mA | 2.14 to 3.41 | extracted |
| First-stage polarity, GATE rise for FB 0.96 to 1.04 V | >= 0.5 V | 1.2816 V | ss_hot | 1.2816 to 1.5567 | extracted |
| Reference filter time constant | <= 140 us | 119.5 us | ss_cold | 42.29 to 119.5 | extracted |
| V(Rs) / T 20 us after the supply ramp | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| V(Rs) / T at 1 ms | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| Noise testbench operating point, output | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| Noise testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| PSRR testbench operating point, output | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| PSRR testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| Loop testbench operating point, output | 1.176 to 1.224 V | 1.2024 V | ff_hot, no load | 1.2004 to 1.2024 | extracted |
| Loop testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot, no load | 274 to 320 | extracted |
| Model loop crossover at 3 mA | >= 1.5 MHz | 2.15 MHz | ss_hot | 2.15 to 3.42 | model |
| Model PSRR at 100 kHz, 3 mA | >= 20 dB | 26.2 dB | ss_hot | 26.2 to 30.2 | model |
| Line shift over its budget | 0.8 to 1.25 | 0.94 | ff_hot | 0.94 to 1.01 | extracted |
| Load shift over its budget | 0.8 to 1.4 | 1.08 | ss_cold | 1.08 to 1.11 | extracted |
| First-stage offset share, sigma (30 seeds) | 0.6 to 1.5 | 0.96 | tt |  | extracted |
| Divider mismatch share, sigma (30 seeds) | 0.6 to 1.5 | 1.01 | tt |  | extracted |
| First-stage noise over its budget | 0.8 to 1.4 | 1.04 | ff_hot | 1.04 to 1.08 | extracted |
| Divider noise over its budget | 0.8 to 1.25 | 1.01 | ff_cold | 1.01 to 1.02 | extracted |
| Filter noise over its budget | 0.8 to 1.25 | 0.96 | ff_hot | 0.96 to 0.97 | extracted |
| Total noise over the budgeted terms | 0.9 to 1.5 | 1.10 | ff_hot | 1.10 to 1.18 | extracted |
| Bandgap VTAP supply rejection at DC, code 32 | >= 60 dB | 61.6 dB | ss_hot | 61.6 to 68.4 | schematic |
| Bandgap loop testbench operating point, VTAP | 0.95 to 1.05 V | 0.9950 V | ss_cold | 0.9950 to 1.0015 | schematic |
| Bandgap supply testbench operating point, VTAP | 0.95 to 1.05 V | 0.9950 V | ss_cold | 0.9950 to 1.0015 | schematic |
| Reference supply current, EN low | <= 0.1 uA | 0.0018 uA | ff_hot | 0.0000 to 0.0018 | schematic |
| Trimmed lowest output over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1937 V | ss_cold |  | extracted |
| Trimmed highest output over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2052 V | ss_hot |  | extracted |
| Trim codes left to the nearer end of the range (30 seeds) | >= 2 | 13 | ss_cold |  | extracted |
| Output noise, 10 kHz to 10 MHz, 3 mA, internal reference | <= 200 uVrms | 56.4 uVrms | ff_hot | 34.2 to 56.4 | extracted |
| PSRR at DC, 3 mA, internal reference | >= 50 dB | 57.5 dB | ss_hot | 57.5 to 64.2 | extracted |
| PSRR at 100 kHz, 3 mA, internal reference | >= 20 dB | 27.2 dB | ss_hot | 27.2 to 36.9 | extracted |
| Internal-reference noise testbench operating point, output | 1.1 to 1.3 V | 1.1945 V | ss_cold | 1.1945 to 1.2027 | extracted |
| Internal-reference PSRR testbench operating point, output | 1.1 to 1.3 V | 1.1945 V | ss_cold | 1.1945 to 1.2027 | extracted |
| Core start-up from a 10 us ramp (30 seeds) | <= 20 us | 8.07 us | ss_hot |  | extracted, core alone |
| Core area | reported | 28,836 um2 |  |  | layout |

The budget rows are ratios of simulated terms to the equations of
`design/budget.py`, described in `doc/budget.rst`. The drawn core has zero DRC
errors and matches its schematic in LVS. `layout/rules.py` measures the core's
worst distance from N+ to a substrate tie as 16.99 um (LU.b allows 20 um) and
finds no wide-metal spacing violation.

### Not run or not met

These checks are not run, or these targets are missed:

- Antenna and density rules are not run on the drawn core. signoff's DRC
  check runs the kit's KLayout deck with the antenna rules aside, and
  density is met by the chip's fill, not by a block.
- The corestart testbench judges the core alone and loads GATE with a kit
  PMOS of the pass device's size (2000/0.45 um in 100 fingers, its drain
  driven to 1.2 V). That device is in no layout, because qr_pass is not
  drawn.
- Only qr_core is drawn. qr_rcf, qr_pass, qr_miller, qr_fb, qr_pgood and
  qr_miller_la run from their schematics with estimated wire loads, and the
  core is extracted with capacitance only.
- The plan aimed for a 2.2 MHz crossover at the slowest corner to give the
  26 dB PSRR stretch row some margin. The crossover reaches 2.14 MHz at
  ss_hot, where the stretch row still reads 26.2 dB.
- Mismatch (30 fixed seeds) runs on the accuracy rows of both outputs, the
  core's and the bandgap's start-up and the trim rows at every corner, on
  the bandgap's minimum supply at ss_cold and ff_cold, and on the budget's
  offset and divider shares at tt alone. Every other row, the bandgap's loop
  and supply rejection, OUT's noise and rejection on the internal reference,
  the LA channel's loop, noise and rejection and the mode changes among
  them, runs without mismatch.
- The dc and la testbenches run the two channels of qr_rx on one supply pin
  and one VREF pin without qr_ref. With REFSEL low the selector only passes
  the pin through a transmission gate into the 7.1 MOhm filters, and the
  operating point of the whole qr_rx with REFSEL low failed at ss_hot and
  ff_hot (`doc/design_notes.rst`). rxmodes runs the whole qr_rx on its
  internal reference at code 32, and rxstart runs it on the VREF pin
  from 0 V. The operating point of qr_rx fails at ff_cold with both
  channels on and at ss_cold with the LA channel off, so rxnoise and rxpsrr
  turn the LA channel off at the 1.9 V corners alone, and rxstep
  starts from a 10 us supply ramp on the VREF pin and steps the LA load
  1.2 ms later.
- The supply-good hold holds the filter node REFF at VSS but not GATE at
  VDD: a switch on GATE broke the operating point, and with REFF at VSS the
  first stage lifts GATE itself (`doc/design_notes.rst`).
- bgrmin, rxstart and rxstep use trapezoidal integration with steps of at
  most 0.1 us, where the other testbenches use gear: with gear or longer
  steps the bandgap's PNPs stop slow ramps on 'timestep too small' at the
  cold corners.
- rxmodes does not restart qr_rx after EN falls. On gear the restart stopped
  at ff_cold on 'timestep too small' in a bandgap PNP, and on trapezoidal
  steps it ran for more than 24 minutes; the start-up of every block is
  judged by rxstart's power-up instead.
- CI's duration with these testbenches has not been measured: no whole run
  finished in the session that built them. It makes about 860 simulator
  runs (dc, trim and bgrstart 155 each, corestart 155, bgrmin 60, loop and
  laloop 25 each), and the estimate from the single runs' times is 85 to
  105 minutes on eight cores, most of it in the trim testbench (about two
  minutes a sample) and bgrmin (about two minutes a sample).
- The corner crossings (below) do not run the reference's or the receiver
  supply's benches, which came after their run; their rows are judged at the
  five locked corners only.
- The corner crossings (`make crossings`, outside CI) run eight testbenches
  at six crossings. In the run of 2026-12-25 recorded in
  `doc/crossings.rst` no row was missed, and PSRR at 100 kHz was 26.5 dB at
  its worst crossing (ff_hot_wcs). Skewed MOS corners (sf, fs), the other
  supply end, split passives, the model and budget testbenches and the
  accuracy rows are left out there, each for the reason given in the record.
- The reference's blocks (qr_bgr_open, qr_trim, qr_refbuf, qr_refsel), the
  supply-good detector and the LA channel's own parts are not drawn. They run from their schematics with estimated wire loads, so
  the bandgap's loop is judged on the schematic alone.
- The first-cut budget of qr_bgr_open, 20 uA with its 5 uA output, is
  exceeded at the ff corners (21.9 uA at ff_cold and 23.7 uA at ff_hot on
  the schematic, bgrloop's `iq_ua`, `doc/design_notes.rst`): the second
  stage's current, which keeps the start-up from ringing, runs high there.
  No row holds this budget.
- The trim bench sweeps all 64 codes in one dc sweep and keeps the nearest,
  rather than a binary search with its neighbours; both end on the nearest
  code, and the sweep is faster in ngspice.
- VTAP's temperature coefficient after trim is printed by the trim bench
  (`vtap_tc_ppm_k`) and limited by no row.
- The rows of the control register (ctrl_*) and its flow (flow_*) are
  locked but their parts are not built, so they stand in `signoff/pending`,
  together with the level shifters, qr_ctrl, qr_rx's serial port and the
  design-review fault R32.

![qr_core layout](doc/qr_core_layout.png)

## Receiver supply (qr_rx) and the trimmed reference

```
                 VDD 1.7 to 1.9 V (one pin)
 VREF pin ----------------------------------+
  +-------------+ IBG +---------+ VTAP +----------+ +-----------+ REFIN +--> qr_ldo    --> OUT   3 mA
  | qr_bgr      |---->| qr_trim |----->|qr_refbuf |-| qr_refsel |-------+
  | Banba core, |     | R2 taps |      |buffer and| | VREF pin  |       +--> qr_ldo_la --> OUTLA 6 mA
  | pnpMPA 1:8  |     | 64:1 mux|      |4 kHz RC  | | or VTAP   |            (EN and ENLA)
  +-------------+     +---------+      +----------+ +-----------+
        EN              T0..T5             EN          REFSEL
          ^ EN, ENLA, REFSEL, T0..T5 at VDD levels
  +-----------------+   +--------------------+
  | qr_ls_h, qr_ls_l|<--| qr_ctrl (DVDD)     |<-- CSB SCK SDI RSTB, --> SDO
  | nine, hv        |   | 9-bit shift + latch|
  +-----------------+   +--------------------+
  qr_ref = qr_bgr + qr_trim + qr_refbuf + qr_refsel
  qr_rx_analog = qr_ref + qr_ldo + qr_ldo_la;  qr_rx = qr_rx_analog + qr_ctrl + level shifters
```

| cell | ports | content |
|---|---|---|
| qr_bgr_open | VDD VSS EN IBG AMP MG | current-mode bandgap: pnpMPA 1 and 8 units, rppd R0 and split R1, cascoded PMOS mirror, a PMOS-input amplifier whose output AMP is referred to VDD, and a start-up that injects into node A and releases on PNP conduction; the loop is split between AMP and the mirror's gates MG |
| qr_bgr | VDD VSS EN IBG | qr_bgr_open with AMP and MG joined |
| qr_trim | VDD VSS IBG T0..T5 VTAP | rppd string R2 of a base and 64 segments, a binary tree of hv transmission gates, one level a bit; generated by `cells/qr_trim.py` |
| qr_refbuf | VDD VSS EN IN OUT | unity buffer of VTAP, then a low-pass that removes the bandgap's supply ripple and noise above its loop band |
| qr_refsel | VDD VSS VREF VTAP REFSEL REFIN | two hv transmission gates: REFSEL low takes the VREF pin, high the trimmed reference |
| qr_ref | VDD VSS VREF EN REFSEL T0..T5 REFIN | the four blocks above |
| qr_pgood | VDD VSS EN HOLD | supply-good detector with hysteresis: HOLD is high while VDD is below about 1.5 V or EN is low, and holds the channel's filter node at VSS |
| qr_ldo_open, qr_ldo | VDD VSS VREF EN OUT (FBO FBI) | the TIA channel with its supply-good hold and the pull-down of OUT |
| qr_miller_la | OUT GATE VSS | 12.4 pF of cap_cmim with 3.5 kOhm of rppd |
| qr_ldo_la_open, qr_ldo_la | VDD VSS VREF EN OUT (FBO FBI) | the LA channel: its own qr_rcf, the drawn qr_core, two qr_pass, qr_miller_la, qr_fb, its own hold and pull-down |
| qr_rx_analog | VDD VSS VREF EN ENLA REFSEL T0..T5 OUT OUTLA | qr_ref and both channels, the LA channel enabled by EN and ENLA through an hv AND |
| qr_ls_h, qr_ls_l | VDD DVDD VSS IN OUT | hv level shifters from DVDD to VDD that rest high (en, enla, trim[5]) or low (the others) while DVDD is absent, and draw only leakage |
| qr_ctrl | DVDD domain: RSTB CSB SCK SDI, SDO trim[5:0] refsel en enla | `logic/qr_ctrl.sv`; `cells/qr_ctrl.spice` is its mixed-signal view, Icarus through d_cosim |
| qr_rx | VDD VSS DVDD VREF OUT OUTLA CSB SCK SDI SDO RSTB | qr_rx_analog behind qr_ctrl and nine level shifters |

| mode | EN | ENLA | supply current at tt, no load | outputs |
|---|---|---|---|---|
| off | 0 | x | at most 1 uA | OUT and OUTLA pulled to VSS |
| TIA only | 1 | 0 | at most 220 uA | OUT regulated, OUTLA pulled to VSS |
| both | 1 | 1 | at most 450 uA | both regulated |

Inside qr_rx the control nets EN, ENLA, REFSEL and T0..T5 are at VDD levels,
from the level shifters. The analog benches run qr_rx_analog and drive them
through 1 kOhm; `rxcosim` runs the whole qr_rx with the register. With EN low
the bandgap, its start-up and the buffer are off, and the reference draws at
most 0.0018 uA (`bgr_off_current`, CI run at 0c43e3c, schematic).

The serial port: while CSB is low, SDI is shifted in on SCK's rising edge
(up to 20 MHz), first bit first, and SDO shifts out the previous contents.
CSB rising copies the word into the latch only after exactly nine SCK edges.
RSTB low sets both registers to the reset word (en = 1, enla = 1, refsel = 0,
trim = 32), so after reset and while DVDD is absent qr_rx is on the VREF pin
with both outputs on. The word is, first bit first, en, enla, refsel and
trim[5:0]; the datasheet gives the frame's timing.

| logic bench | what it runs |
|---|---|
| `ctrl` (`logic/ctrl.py`) | `logic/qr_ctrl_tb.sv` in Icarus: 2,017 frames against a reference model, with fixed seed, frames of 0, 8, 10 and over 16 edges, reset inside a frame, and unknown outputs after reset |
| `flow` (`logic/flow.py`) | the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on qr_ctrl into `build/flow`: SCK at 20 MHz, slow and fast corners with a 5 % derate, then KLayout DRC, antennas and OpenSTA at each corner; about two minutes |
| `rxcosim` (`benches/rxcosim.py`) | qr_rx with qr_ctrl in d_cosim at tt: reset, three frames that select VTAP and move the code up and down by 8, the read-back on SDO, and a power-up with DVDD held at 0 V |

Trim: each die is trimmed once, at 27 C and 1.8 V with 3 mA on OUT, to the
code whose OUT is nearest 1.200 V; the trim thus removes the bandgap's error,
the first stage's offset and the divider's error together. The `trim` bench
(`design/trim.py`) does this for one mismatch sample at one corner on one
netlist: it sweeps every code at 27 C and 1.8 V, keeps the nearest code, and
measures the trimmed die at the corner's own temperature and supply, over 1.7
to 1.9 V and 50 uA to 3 mA. It prints the untrimmed output (code 32), the code,
its distance from the nearer end of the range, OUT and OUTLA. The `trimtc`
bench (`design/trim.py --temperature`, outside CI) adds VTAP's temperature
coefficient by the box method over -40 to 105 C at 1.8 V.

The reference's benches are `bgrloop` (the bandgap's loop broken between AMP
and MG), `bgrstart` (a 10 us supply ramp, 30 mismatch samples), `bgrpsrr`
(VTAP's supply rejection and the off current), `trim`, and `rxnoise` and
`rxpsrr` (OUT's noise and supply rejection on the internal reference at
code 32). The planted fault `bgr_inputs_swapped` exchanges the bandgap
amplifier's inputs, which `bgrloop_op` catches.

## Use

```
make          # venv, gm/ID tables, first-cut sizes, the core's GDS, the model
make check    # pytest, layout rules on the core, then signoff run on each configuration
```

`make characterise` runs every bench once at tt, side by side, and `make sim B=loop C=ss_hot`
runs one bench at one corner. Outside CI,
`make crossings` runs the corner crossings, `make records` the load record on
the model, and `make plots` draws the datasheet's curves into `doc/`
(`RUN=build/signoff/quietrail` reads the LA step and the wake-up from a whole
sign-off run instead of simulating them again).

The project needs the `signoff` command, the sign-off tool installed on the
machine, together with ngspice 45 (with its d_cosim library for Icarus),
Icarus Verilog, OpenROAD with the stock flow under `FLOW_HOME`, Yosys,
KLayout, Magic and Netgen, the IHP SG13G2 PDK under `PDK_ROOT`, and a system Python 3 with its venv module. The
Makefile installs the pinned packages of `requirements.txt` (NumPy, pytest,
gdstk, matplotlib and KLayout's Python module) into `build/venv` before it
uses them. The kit's PCells run under the KLayout Python named by
`PYTHON_EXE`. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Verilog-A model

`model/quietrail.va` is the regulator written as its small-signal equations
around the 3 mA operating point: the reference filter and the divider as
resistors and capacitors, the first stage as gm1 into the gate node with its
output conductance, capacitance, mirror pole, offset, input noise and supply
gain, and the pass device as a law exact at 3 mA and fitted from 50 uA to
3 mA, with Cc and Rz as elements. It does not model the bias start-up or the
pass device below saturation, so it holds for VDD - OUT above about 0.3 V and
from the moment the supply is up. `make model` compiles it with OpenVAF into
`build/model/quietrail.osdi`.

The parameters belong to one corner. The model testbench writes them:

```
signoff sim signoff/quietrail.toml model --corner ss_hot --out build/model_ss_hot
```

runs `model/extract.py` on the block testbenches of that corner (qr_core
extracted, the other blocks from their schematics) and leaves the `.model`
card in `build/model_ss_hot/spec/model/ss_hot/model.spice`, with the source of
every parameter in `params.json` beside it. A system deck then uses it as
follows:

```
.include build/model_ss_hot/spec/model/ss_hot/model.spice
nreg vdd 0 vref out qr_model
.control
pre_osdi build/model/quietrail.osdi
...
.endc
```

VREF is the pin before the on-chip filter, so the deck keeps its own 10 kOhm
source resistance. Two more terminals, FBO and FBI, are optional. Left off,
they are shorted inside. With `probe=1` on the card the loop is open between
them, and the model testbench measures the model's own crossover with a
Middlebrook probe there.

`make records` runs 100 us of pseudo-random receiver load on the model at
every corner and the first 10 us on the transistors at tt, and writes
`doc/records.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, sizes with their reasons; `qr_trim.spice` is generated by `qr_trim.py` beside it |
| benches/ | ngspice testbenches, one a row group, and the mixed-signal run (`rxcosim.py`) |
| logic/ | the control register (`qr_ctrl.sv`), its Icarus testbench and runner (`qr_ctrl_tb.sv`, `ctrl.py`), and the OpenROAD flow (`flow.py`, `qr_ctrl.mk`, `qr_ctrl.sdc`) |
| model/ | the Verilog-A model, its parameter extraction (`extract.py`), its testbench (`bench.py`) and the load record (`load.py`, `records.py`) |
| design/ | gm/ID tables (`gmid.py`), first-cut sizing (`size.py`), the error budget (`budget.py`), the corner crossings (`crossings.py`), the trim bench (`trim.py`) and the reader of a run's values (`values.py`) |
| layout/ | the drawn core (`core.py`, with `pcell.py` for the kit's rppd), its own LU.b and wide-metal checks (`rules.py`) and its plot (`plot.py`) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet with its tables (`results.py`) and curves (`plots.py`), design review, design notes, error budget, crossings and load records |
