# quietrail

quietrail is a low-noise linear regulator IP on IHP SG13G2 that turns the on-chip
1.8 V rail (1.7 to 1.9 V) into a quiet 1.2 V supply for the transimpedance amplifier
of an optical-link receiver, from -40 to 105 C. It needs no output capacitor: the
loop is a two-stage Miller amplifier whose second stage is the PMOS pass device,
with the Miller capacitor and its nulling resistor from OUT back to the pass gate.
The load brings its own 100 pF of decoupling. The 1.0 V reference comes from
outside through 10 kOhm and is filtered on chip.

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

Every figure below comes from `signoff run signoff/quietrail.toml` (run of
2026-12-25) on the schematic (estimated wire loads, no layout yet), at the
five corners of the
specification: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 105 C),
ff_cold (1.9 V, -40 C) and ff_hot (1.9 V, 105 C), with the passives at their
matching worst or best case. The worst corner is named.

| Row | Limit | Worst | Corner | Range | Source |
|---|---|---|---|---|---|
| Output at 3 mA, typical | 1.176 to 1.224 V | 1.2006 V | tt | | schematic |
| Output at 3 mA | 1.176 to 1.224 V | 1.2010 V | ff_hot | 1.2004 to 1.2010 V | schematic |
| Lowest output over line and load, mean - 3 sigma (30 seeds) | >= 1.176 V | 1.1968 V | ss_cold | | schematic |
| Highest output over line and load, mean + 3 sigma (30 seeds) | <= 1.224 V | 1.2061 V | ff_hot | | schematic |
| Output noise, 10 kHz to 10 MHz, 3 mA | <= 200 uVrms (stretch 120) | 45.5 uVrms | ff_hot | 33.8 to 45.5 uVrms | schematic |
| PSRR at DC, 3 mA | >= 50 dB | 63.8 dB | ss_hot | 63.8 to 71.1 dB | schematic |
| PSRR at 100 kHz, 3 mA | >= 20 dB (stretch 26) | 26.1 dB | ss_hot | 26.1 to 30.2 dB | schematic |
| Phase margin, 50 uA to 3 mA | >= 50 deg | 64.5 deg | ff_hot, 50 uA | 64.5 to 99.4 deg | schematic |
| Phase margin, no load | >= 45 deg | 59.7 deg | ff_hot | 59.7 to 75.4 deg | schematic |
| Loop crossover at 3 mA | >= 1.5 MHz | 2.14 MHz | ss_hot | 2.14 to 3.42 MHz | schematic |
| Output 1 ms after a 10 us supply ramp | 1.176 to 1.224 V | 1.2024 V | ff_hot | 1.2013 to 1.2024 V | schematic |
| Quiescent current, no load | <= 300 uA | 173.9 uA | tt | | schematic |
| Undershoot, 0.3 to 3 mA in 1 us | <= 100 mV | 27.0 mV | ss_hot | 14.4 to 27.0 mV | schematic |
| Reference filter time constant | <= 140 us | 119 us | ss_cold | 42 to 119 us | schematic |
| V(Rs) / T at 20 us and at 1 ms | 230 to 370 uV/K | 274 uV/K | ss_hot | 274 to 320 uV/K | schematic |
| First-stage polarity, GATE rise for FB 0.96 to 1.04 V | >= 0.5 V | 1.28 V | ss_hot | 1.28 to 1.56 V | schematic |
| Model PSRR error at 100 kHz | <= 3 dB | not built | | | |
| Core area | reported | not drawn | | | |

The open items, the model and the drawn core among them, are listed in
`signoff/pending`.

## Use

```
make          # venv, gm/ID tables, first-cut sizes, the core's GDS, every bench at tt
make check    # pytest, layout rules on the core, then signoff run on each configuration
```

`make sim B=loop C=ss_hot` runs one bench at one corner, and `make crossings`
runs the corner crossings outside CI.

The project needs the `signoff` command, the sign-off tool installed on the
machine, together with ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2
PDK under `PDK_ROOT`, and a system Python 3 with its venv module. The
Makefile installs the pinned packages of `requirements.txt` (NumPy, pytest,
gdstk, matplotlib and KLayout's Python module) into `build/venv` before it
uses them. The kit's PCells run under the KLayout Python named by
`PYTHON_EXE`. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, sizes with their reasons |
| benches/ | ngspice testbenches, one a row group |
| design/ | gm/ID tables (`gmid.py`), first-cut sizing (`size.py`), the error budget (`budget.py`) and the corner crossings (`crossings.py`) |
| layout/ | the drawn core (`core.py`, with `pcell.py` for the kit's rppd), its own LU.b and wide-metal checks (`rules.py`) and its plot (`plot.py`) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review, design notes, error budget, crossings record and the layout plot |
