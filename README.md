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

Every figure below comes from the CI run of 2026-12-27 at commit 005d3bb
(`bash .ci/run` in a fresh clone with an empty HOME, which calls `signoff run`
on `signoff/quietrail.toml` and `signoff/quietrail_core.toml`). Its
regulator's configuration took 59 minutes on eight cores (3532 s), 57 of them
in the spec check. Every row was met, trim's five sampled rows among them, and
its faults check caught 12 of 12 planted faults; it ended SIGNOFF FAIL only
because those five rows still stood in `signoff/pending`, where nothing failed
under them; they are no longer listed there. The run stopped before the
core's configuration, so that was run by hand in the same clone (`signoff run
signoff/quietrail_core.toml`): SIGNOFF PASS, with its fault caught. The runs
are at the five corners of the specification: tt (1.8 V, 27 C), ss_cold (1.7
V, -40 C), ss_hot (1.7 V, 105 C), ff_cold (1.9 V, -40 C) and ff_hot (1.9 V,
105 C), with the passives and bipolars at their matching worst or best case
and DVDD at 1.2, 1.08 and 1.32 V; the level shifters' rows also run DVDD at
both ends at every corner. The table is printed by `doc/results.py --markdown`
from the reports of that run, and the datasheet (`doc/datasheet.rst`) holds
the same table. In the Source column, "extracted" means that qr_core ran as
the netlist extracted from its layout (capacitance only), while the other
blocks ran from their schematics with estimated wire loads between them.
"schematic" marks benches that hold no drawn cell; the control register's
rows, so marked, come from Icarus and the OpenROAD flow. "model" is the
Verilog-A model with its parameters extracted at the same corner.

| Row | Limit | Worst | Corner | Range | Source |
|---|---|---|---|---|---|
| Output at 3 mA, typical | 1.176 to 1.224 V | 1.2006 V | tt |  | extracted |
| Output at 3 mA | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| Lowest output over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1975 V | ss_cold |  | extracted |
| Highest output over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2053 V | ff_hot |  | extracted |
| Output noise, 10 kHz to 10 MHz, 3 mA | <= 200 uVrms (stretch 120) | 45.4 uVrms | ff_hot | 33.8 to 45.4 | extracted |
| PSRR at DC, 3 mA | >= 50 dB | 63.8 dB | ss_hot | 63.8 to 71.1 | extracted |
| PSRR at 100 kHz, 3 mA | >= 20 dB (stretch 26) | 26.2 dB | ss_hot | 26.2 to 30.2 | extracted |
| Phase margin, 50 uA to 3 mA | >= 50 deg | 63.9 deg | ff_hot, 50 uA | 63.9 to 98.8 | extracted |
| Output 1 ms after a 10 us supply ramp | 1.176 to 1.224 V | 1.2024 V | ff_hot | 1.2013 to 1.2024 | extracted |
| Quiescent current, no load | <= 300 uA | 174.3 uA | tt |  | extracted |
| Undershoot, 0.3 to 3 mA in 1 us | <= 100 mV | 27.2 mV | ss_hot | 14.5 to 27.2 | extracted |
| Model PSRR error at 100 kHz, 3 mA | <= 3 dB | 0.03 dB | ff_cold | 0.00 to 0.03 | model and extracted |
| Output at 3 mA on the trimmed internal reference, typical | 1.176 to 1.224 V | 1.2003 V | tt |  | extracted |
| Output at 3 mA on the trimmed internal reference | 1.176 to 1.224 V | 1.1979 V | ss_cold | 1.1979 to 1.2003 | extracted |
| Bandgap start-up from a 10 us ramp (30 seeds) | <= 20 us | 14.71 us | ss_hot |  | schematic |
| Bandgap loop phase margin | >= 45 deg | 75.6 deg | ff_cold | 75.6 to 81.1 | schematic |
| OUTLA at 6 mA, typical | 1.176 to 1.224 V | 1.2006 V | tt |  | extracted |
| OUTLA at 6 mA | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| LA channel phase margin, 50 uA to 6 mA | >= 50 deg | 62.4 deg | ff_hot, 50 uA | 62.4 to 108.6 | extracted |
| OUT 1 ms after a 10 us supply ramp, qr_rx on the VREF pin | 1.176 to 1.224 V | 1.2024 V | ff_hot | 1.2013 to 1.2024 | extracted |
| OUTLA 1 ms after a 10 us supply ramp, qr_rx on the VREF pin | 1.176 to 1.224 V | 1.2027 V | ff_hot | 1.2014 to 1.2027 | extracted |
| Control register testbench failures | <= 0 | 0.00 | tt |  | schematic |
| Control register outputs unknown after reset | <= 0 | 0.00 | tt |  | schematic |
| Control logic routing, DRC and antenna violations | <= 0 | 0.00 | tt |  | schematic |
| Control logic setup slack, slow and fast corners | >= 0 ns | 7.636 ns | tt |  | schematic |
| Control logic hold slack, slow and fast corners | >= 0 ns | 0.137 ns | tt |  | schematic |
| Phase margin, no load | >= 45 deg | 59.1 deg | ff_hot, no load | 59.1 to 74.9 | extracted |
| Loop crossover at 3 mA | >= 1.5 MHz | 2.14 MHz | ss_hot, 3 mA | 2.14 to 3.40 | extracted |
| First-stage polarity, GATE rise for FB 0.96 to 1.04 V | >= 0.5 V | 1.2816 V | ss_hot | 1.2816 to 1.5567 | extracted |
| Reference filter time constant | <= 140 us | 119.4 us | ss_cold | 42.29 to 119.4 | extracted |
| V(Rs) / T 20 us after the supply ramp | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| V(Rs) / T at 1 ms | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| Noise testbench operating point, output | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| Noise testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| PSRR testbench operating point, output | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| PSRR testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| Loop testbench operating point, output | 1.176 to 1.224 V | 1.2024 V | ff_hot, no load | 1.2004 to 1.2024 | extracted |
| Loop testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot, no load | 274 to 320 | extracted |
| Model loop crossover at 3 mA | >= 1.5 MHz | 2.14 MHz | ss_hot | 2.14 to 3.41 | model |
| Model PSRR at 100 kHz, 3 mA | >= 20 dB | 26.2 dB | ss_hot | 26.2 to 30.2 | model |
| Line shift over its budget | 0.8 to 1.25 | 0.94 | ff_hot | 0.94 to 0.96 | extracted |
| Load shift over its budget | 0.8 to 1.4 | 1.08 | ss_cold | 1.08 to 1.11 | extracted |
| First-stage offset share, sigma (30 seeds) | 0.6 to 1.5 | 1.04 | tt |  | extracted |
| Divider mismatch share, sigma (30 seeds) | 0.6 to 1.5 | 1.08 | tt |  | extracted |
| First-stage noise over its budget | 0.8 to 1.4 | 1.04 | ff_hot | 1.04 to 1.08 | extracted |
| Divider noise over its budget | 0.8 to 1.25 | 1.01 | ff_cold | 1.01 to 1.02 | extracted |
| Filter noise over its budget | 0.8 to 1.25 | 0.96 | ff_hot | 0.96 to 0.97 | extracted |
| Total noise over the budgeted terms | 0.9 to 1.5 | 1.10 | ff_hot | 1.10 to 1.18 | extracted |
| Bandgap VTAP supply rejection at DC, code 32 | >= 60 dB | 61.6 dB | ss_hot | 61.6 to 68.4 | schematic |
| Bandgap loop testbench operating point, VTAP | 0.95 to 1.05 V | 0.9950 V | ss_cold | 0.9950 to 1.0015 | schematic |
| Bandgap supply testbench operating point, VTAP | 0.95 to 1.05 V | 0.9950 V | ss_cold | 0.9950 to 1.0015 | schematic |
| Reference supply current, EN low | <= 0.1 uA | 0.0018 uA | ff_hot | 0.0000 to 0.0018 | schematic |
| Trimmed lowest output over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1952 V | ff_hot |  | extracted |
| Trimmed highest output over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2034 V | ss_hot |  | extracted |
| Trim codes left to the nearer end of the range (30 seeds) | >= 2 | 16 | ff_cold |  | extracted |
| Output noise, 10 kHz to 10 MHz, 3 mA, internal reference | <= 200 uVrms | 48.7 uVrms | ff_hot | 33.9 to 48.7 | extracted |
| PSRR at DC, 3 mA, internal reference | >= 50 dB | 57.5 dB | ss_hot | 57.5 to 64.1 | extracted |
| PSRR at 100 kHz, 3 mA, internal reference | >= 20 dB | 26.6 dB | ss_hot | 26.6 to 33.7 | extracted |
| Internal-reference noise testbench operating point, output | 1.1 to 1.3 V | 1.1945 V | ss_cold | 1.1945 to 1.2027 | extracted |
| Internal-reference PSRR testbench operating point, output | 1.1 to 1.3 V | 1.1945 V | ss_cold | 1.1945 to 1.2027 | extracted |
| Lowest OUTLA over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1980 V | ss_cold |  | extracted |
| Highest OUTLA over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2062 V | ff_hot |  | extracted |
| Trimmed lowest OUTLA over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1920 V | ff_hot |  | extracted |
| Trimmed highest OUTLA over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2059 V | ss_hot |  | extracted |
| Peak of OUT, 10 us supply ramp | <= 1.26 V | 1.2024 V | ff_hot | 1.2013 to 1.2024 | extracted |
| Peak of OUTLA, 10 us supply ramp | <= 1.26 V | 1.2027 V | ff_hot | 1.2014 to 1.2027 | extracted |
| Peak of OUT, 1 ms supply ramp | <= 1.26 V | 1.2024 V | ff_hot | 1.1985 to 1.2024 | extracted |
| Peak of OUTLA, 1 ms supply ramp | <= 1.26 V | 1.2027 V | ff_hot | 1.1987 to 1.2027 | extracted |
| OUT 0.6 ms after a 1 ms supply ramp | 1.176 to 1.224 V | 1.2024 V | ff_hot | 1.1985 to 1.2024 | extracted |
| OUTLA 0.6 ms after a 1 ms supply ramp | 1.176 to 1.224 V | 1.2027 V | ff_hot | 1.1987 to 1.2027 | extracted |
| OUTLA undershoot, 0.6 to 6 mA in 1 us | <= 100 mV | 38.7 mV | ss_hot | 22.0 to 38.7 | extracted |
| OUT peak deviation during the LA step | <= 1 mV | 0.220 mV | ss_cold | 0.141 to 0.220 | extracted |
| Supply current, off (EN low) | <= 1 uA | 0.1669 uA | tt |  | extracted |
| Supply current, TIA only, no load | <= 220 uA | 195.7 uA | tt |  | extracted |
| Supply current, both outputs, no load | <= 450 uA | 369.7 uA | tt |  | extracted |
| OUTLA in its band after ENLA rises | <= 50 us | 2.50 us | ss_cold | 1.18 to 2.50 | extracted |
| Peak of OUTLA after ENLA rises | <= 1.26 V | 1.2104 V | ff_hot | 1.1942 to 1.2104 | extracted |
| OUTLA below 50 mV after ENLA falls | <= 100 us | 1.46 us | ss_hot | 0.66 to 1.46 | extracted |
| OUT peak deviation while ENLA changes | <= 1 mV | 0.441 mV | ff_cold | 0.275 to 0.441 | extracted |
| Highest OUT with EN low | <= 0.05 V | 0.0001 V | ff_hot | 0.0000 to 0.0001 | extracted |
| Highest OUTLA with EN low | <= 0.05 V | 0.0001 V | ff_hot | -0.0000 to 0.0001 | extracted |
| Supply-good rising threshold | 1.35 to 1.62 V | 1.4990 V | tt | 1.4990 to 1.4990 | schematic |
| Supply-good falling threshold | 1.3 to 1.5 V | 1.4290 V | tt | 1.4290 to 1.4290 | schematic |
| Supply-good rising threshold (30 seeds) | 1.35 to 1.62 V | 1.5170 V | ss_cold |  | schematic |
| Supply-good falling threshold (30 seeds) | 1.3 to 1.5 V | 1.4450 V | tt |  | schematic |
| Supply-good hysteresis | >= 50 mV | 70.0 mV | tt | 70.0 to 70.0 | schematic |
| Supply-good detector current, EN high | <= 1 uA | 0.8 uA | ff_hot | 0.3 to 0.8 | schematic |
| Supply-good detector current, EN low | <= 1 nA | 0.1744 nA | ff_hot | 0.0000 to 0.1744 | schematic |
| LA channel phase margin, no load | >= 45 deg | 56.9 deg | ff_hot, no load | 56.9 to 75.1 | extracted |
| LA channel loop crossover at 6 mA | >= 1.2 MHz | 1.63 MHz | ss_hot, 6 mA | 1.63 to 2.62 | extracted |
| LA loop testbench operating point, OUTLA | 1.176 to 1.224 V | 1.2027 V | ff_hot, no load | 1.2004 to 1.2027 | extracted |
| LA loop testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot, no load | 274 to 320 | extracted |
| OUTLA noise, 10 kHz to 10 MHz, 6 mA | <= 300 uVrms | 44.1 uVrms | ss_hot | 33.1 to 44.1 | extracted |
| OUTLA PSRR at DC, 6 mA | >= 50 dB | 63.4 dB | ss_hot | 63.4 to 70.5 | extracted |
| OUTLA PSRR at 100 kHz, 6 mA | >= 20 dB | 23.1 dB | ss_hot | 23.1 to 27.1 | extracted |
| LA testbench operating point, OUT | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 | extracted |
| LA testbench operating point, V(Rs) / T | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 | extracted |
| Bandgap lowest regulating supply on a 1 ms ramp (30 seeds) | <= 1.5 V | 1.3510 V | ss_cold |  | schematic |
| Bandgap VTAP at the end of the start-up run (30 seeds) | 0.95 to 1.05 V | 1.0222 V | ff_cold |  | schematic |
| Output noise on the internal reference, planned share | <= 60 uVrms | 48.7 uVrms | ff_hot | 33.9 to 48.7 | extracted |
| Control register testbench frames | >= 2000 | 2017.0 | tt |  | schematic |
| Level shifter resting high, rising delay | <= 20 ns | 5.488 ns |  | 2.311 to 5.488 | schematic |
| Level shifter resting high, falling delay | <= 20 ns | 1.833 ns |  | 0.760 to 1.833 | schematic |
| Level shifter resting high, static current | <= 20 nA | 1.122 nA |  | 0.006 to 1.122 | schematic |
| Level shifter resting high, OUT from VDD without DVDD | <= 0.1 V | 0.000000 V |  | 0.000000 to 0.000000 | schematic |
| Level shifter resting high, OUT from its level with DVDD first | <= 0.1 V | 0.000000 V |  | 0.000000 to 0.000000 | schematic |
| Level shifter resting low, rising delay | <= 20 ns | 5.703 ns |  | 2.397 to 5.703 | schematic |
| Level shifter resting low, falling delay | <= 20 ns | 1.857 ns |  | 0.768 to 1.857 | schematic |
| Level shifter resting low, static current | <= 20 nA | 1.154 nA |  | 0.008 to 1.154 | schematic |
| Level shifter resting low, OUT from VSS without DVDD | <= 0.1 V | 0.000000 V |  | 0.000000 to 0.000000 | schematic |
| Level shifter resting low, OUT from its level with DVDD first | <= 0.1 V | 0.000000 V |  | 0.000000 to 0.000000 | schematic |
| OUT after reset over the serial port's power-up | 1.176 to 1.224 V | 1.2019 V | tt |  | extracted |
| OUTLA after reset over the serial port's power-up | 1.176 to 1.224 V | 1.2020 V | tt |  | extracted |
| OUT on VTAP at code 32, loaded over the serial port | 1.146 to 1.254 V | 1.2015 V | tt |  | extracted |
| OUT step per code, code 32 to 40 over the serial port | 1.45 to 1.97 mV | 1.6 mV | tt |  | extracted |
| OUT step per code, code 32 to 24 over the serial port | 1.45 to 1.97 mV | 1.5 mV | tt |  | extracted |
| SDO read-back bit errors, three frames | <= 0 | 0.00 | tt |  | extracted |
| SDO read-back bits | >= 27 | 27.00 | tt |  | extracted |
| OUT 1 ms after a supply ramp with DVDD at 0 V | 1.176 to 1.224 V | 1.2019 V | tt |  | extracted |
| OUTLA 1 ms after a supply ramp with DVDD at 0 V | 1.176 to 1.224 V | 1.2020 V | tt |  | extracted |
| Core start-up from a 10 us ramp (30 seeds) | <= 20 us | 8.39 us | ss_hot |  | extracted, core alone |
| Core area, floorplan bound | <= 23000 um2 | 21,317 um2 |  |  | layout |

The budget rows are ratios of simulated terms to the equations of
`design/budget.py`, described in `doc/budget.rst`. The drawn core has zero DRC
errors and matches its schematic in LVS. `layout/rules.py` measures the core's
worst distance from N+ to a substrate tie as 15.03 um (LU.b allows 20 um) and
finds no wide-metal spacing violation.

CI's cost: the regulator's configuration makes about 840 simulator runs (dc,
trim and pgood 155 each, bgrstart 150, bgrmin 60, budget 35, loop and laloop 25
each, ls 10, fourteen other testbenches at the five corners, and rxcosim, ctrl
and flow once), and the core's 150 (corestart, 30 samples at five corners).
The longest single runs are rxcosim (4 minutes), rxstart (3.5 minutes a
corner) and bgrmin (2 minutes a sample). A trim run whose operating point
fails is repeated with other nodesets, up to four tries of about a minute
each (three at tt, where the corner's temperature is the trim's): in the CI
run at 005d3bb, 15 of the 150 sampled runs needed a second try, 7 a third
and 2 a fourth, and every run gave figures.

### Not run or not met

These checks are not run, or these targets are missed:

- Antenna and density rules are not run on the drawn core. signoff's DRC
  check runs the kit's KLayout deck with the antenna rules aside, and
  density is met by the chip's fill, not by a block.
- The corestart testbench judges the core alone and loads GATE with a kit
  PMOS of the pass device's size (2000/0.45 um in 100 fingers, its drain
  driven to 1.2 V). That device is in no layout, because qr_pass is not
  drawn.
- Only qr_core is drawn. qr_rcf, qr_pass, qr_miller, qr_fb, qr_pgood,
  qr_miller_la, the reference's blocks (qr_bgr_open, qr_trim, qr_refbuf,
  qr_refsel) and the level shifters run from their schematics with
  estimated wire loads, and the core is extracted with capacitance only. The
  bandgap's loop is therefore judged on the schematic alone.
- The control logic is placed and routed by the OpenROAD flow on its own
  (100 by 100 um, 100 cells, about two minutes), not drawn into the analog
  layout. Its wiring corners scale the kit's one extraction model by 1.11
  and 0.89, only the platform's KLayout deck with the density rules off is
  run on it, and no LVS (the flow's `make lvs` fails as installed).
- The plan aimed for a 2.2 MHz crossover at the slowest corner to give the
  26 dB PSRR stretch row some margin. The crossover reaches 2.14 MHz at
  ss_hot, where the stretch row still reads 26.2 dB.
- Mismatch (30 fixed seeds) runs on the accuracy rows of both outputs, the
  core's and the bandgap's start-up, the bandgap's final VTAP, the
  supply-good trips and the trim rows at every corner, on the bandgap's
  minimum supply at ss_cold and ff_cold, and on the budget's offset and
  divider shares at tt alone. Every
  other row, the bandgap's loop and supply rejection, OUT's noise and
  rejection on the internal reference, the LA channel's loop, noise and
  rejection, the mode changes, the level shifters and the mixed-signal run
  among them, runs without mismatch.
- The dc and la testbenches run the two channels of the receiver supply on
  one supply pin and one VREF pin without qr_ref, because the operating
  point of the whole supply on the VREF pin fails at ss_hot and ff_hot
  (`doc/design_notes.rst`). rxnoise and rxpsrr turn the LA channel off at
  the 1.9 V corners alone, where the operating point with both channels on
  fails; OUT's figures moved by less than 0.05 dB and 0.01 uVrms between the
  two states at tt and ff_hot. rxstart, rxstep and rxcosim start from a
  supply ramp and need no operating point of the whole supply.
- The supply-good hold holds the filter node REFF at VSS but not GATE at
  VDD: a switch on GATE broke the operating point, and with REFF at VSS the
  first stage lifts GATE itself (`doc/design_notes.rst`).
- The supply ramps use trapezoidal integration where the other testbenches
  use gear: bgrmin on steps of at most 0.1 us (with 0.25 us, 9 of 30 samples
  stopped at ff_cold), rxstart on 1 us steps for its 10 us ramp and 0.25 us
  for its 1 ms ramp, rxstep and rxcosim on 1 us steps. rxstep's figures on
  1 us steps are within 0.3 mV of those on 0.1 us steps at every corner.
- rxmodes does not restart the supply after EN falls. On gear the restart
  stopped at ff_cold on 'timestep too small' in a bandgap PNP, and on
  trapezoidal steps it ran for more than 24 minutes; the start-up of every
  block is judged by rxstart's power-up instead.
- rxcosim fails in a clone whose path holds capital letters: ngspice
  lowercases the d_cosim model line that names the Icarus image, so Icarus
  never starts (`doc/design_notes.rst`). CI runs here from folders with
  lowercase names.
- The mixed-signal run (rxcosim) runs at tt alone, because it takes minutes;
  the register has no process corner of its own, and the analog paths that
  it drives are held at every corner by rxstart, trim and ls. The level
  shifters run without mismatch and were checked on 1 us DVDD and 10 us VDD
  ramps only; DVDD resting at an intermediate level was not run.
- The corner crossings (`make crossings`, outside CI) run ten testbenches
  at six crossings: the TIA channel's, the supply-good detector's with 30
  mismatch samples, and rxstart on the whole receiver supply. The
  testbenches of the reference's blocks, of the LA channel's own loop and of
  the control port run at the five locked corners only. In the run at
  06ae436 recorded in `doc/crossings.rst` (qr_core extracted, the other
  blocks from their schematics) no row was missed: the supply-good
  detector's rising trip read 1.499 V at every crossing (1.485 to 1.517 V
  over the samples), both outputs of qr_rx started at every crossing, and
  PSRR at 100 kHz was 26.5 dB at its worst crossing
  (ff_hot_wcs). Skewed MOS corners (sf, fs), the other supply end, split
  passives, the model and budget testbenches and the accuracy rows are left
  out there, each for the reason given in the record.
- The first-cut budget of qr_bgr_open, 20 uA with its 5 uA output, is
  exceeded at the ff corners (21.9 uA at ff_cold and 23.7 uA at ff_hot on the schematic, bgrloop's `iq_ua`,
  `doc/design_notes.rst`): the second stage's current, which keeps the
  start-up from ringing, runs high there. No row holds this budget.
- The trim bench sweeps all 64 codes in one dc sweep and keeps the nearest,
  rather than a binary search with its neighbours; both end on the nearest
  code, and the sweep is faster in ngspice. VTAP's temperature coefficient
  after trim is printed by the trimtc bench (`vtap_tc_ppm_k`), which runs
  outside CI, and limited by no row.
- The curves of the LA step, the wake-up and the trimmed VTAP over
  temperature: the LA step and the wake-up are drawn from the run folders of the CI run at 295416c (`lastep.png`, `wake.png`); VTAP of the 30 trimmed samples at tt (`vtap.png`, box coefficient 8.3 to 19.2 ppm/K) is drawn by `make plots` at 5947d97 with qr_core extracted; before that commit the trimtc testbench lacked its cell list and none of its runs simulated.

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
| qr_pgood | VDD VSS EN REF HOLD | supply-good detector: a comparator of a rhigh divider of VDD against the channel's reference REF, with hysteresis; HOLD is high while VDD is below 1.5 times REF (1.43 times on a falling supply) or EN is low, and holds the channel's filter node at VSS |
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
most 0.0018 uA (`bgr_off_current`, CI run at f356952, schematic).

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
to 1.9 V and 50 uA to 3 mA. One swept source drives the code and the grid of
supply and load: every sweep starts at code 32 at 1.8 V and 3 mA, the check
walks the code to the trimmed one before it visits the grid's nine points one
change at a time, and a run whose operating point fails is repeated with the
bandgap's nodesets at 27 C and then without them, three tries at most
(`doc/design_notes.rst`). It prints the
untrimmed output (code 32), the code,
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
