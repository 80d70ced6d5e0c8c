Error budget
============

``design/budget.py`` gives the output accuracy and noise of quietrail as
equations in the cells' sizes, the kit's mismatch coefficients and a few block
figures. The ``budget`` testbench of ``signoff/quietrail.toml`` simulates every
term at the corner through signoff's header and netlist, prints the budget and
the simulated figure side by side, and prints their ratio, which a row of the
project's own holds in a band.

The mismatch coefficients are those of the kit's model cards: ``delvto_mm``,
``factuo_mm``, ``dl_mm`` and ``dw_mm`` of sg13_hv_nmos and sg13_hv_pmos, and
``smm_rsh``, ``smm_w`` and ``smm_l`` of rppd. The block figures come from the
same ngspice run. A Middlebrook probe between FBO and FBI gives the loop gain
and the crossover at 3 mA. The loop is then opened for AC and kept closed at
DC (1 GH in series, 1 kF to ground), and the supply's gain to the output at
10 Hz gives the open-loop supply gain at each end of the supply range. The
closed-loop output resistance is read at 10 Hz at 50 uA and at 3 mA. The
branch current comes from v(rs) and the drawn Rs, and the gm/ID of the pair
and the mirror comes from replica devices fed with that current. A third
replica at a thousandth of the current gives the slope factor n. No device is
probed.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 16 46 38

   * - Term
     - Budget
     - Simulated as
   * - line
     - 0.2 V times the open-loop supply gain As over 1 + T0, averaged over
       1.7 V and 1.9 V
     - output at 1.7 V less output at 1.9 V, 3 mA
   * - load
     - closed-loop output resistance integrated from 50 uA to 3 mA, taken as
       a power of the load current through its two end values
     - output at 50 uA less output at 3 mA
   * - first-stage offset
     - 3 x 1.2 x the pair's input offset sigma from the threshold and current
       factor mismatch of the pair and the mirror, the mirror referred to the
       input by gm,mirror / gm1
     - 3 sigma over 30 samples of 1.2 (V(FB) - V(REFF))
   * - divider ratio
     - 3 x 1.2 x (1/6) x the unit's sigma x sqrt(1 + 1/5)
     - 3 sigma over 30 samples of V(REFF) (V(OUT) / V(FB) - 1.2)
   * - amplifier noise
     - 1.2 x the thermal noise of the pair and the mirror, over the
       closed-loop noise bandwidth B
     - generators of qr_core in the ngspice noise listing
   * - divider noise
     - 1.2 x sqrt(4kT (5/6) Runit B)
     - generators of qr_fb
   * - filter noise
     - 1.2 x sqrt(kT/C) over the part of the band above the filter's corner,
       with the 10 kOhm source
     - generators of qr_rcf and the source resistor

B is the noise bandwidth of a one-pole closed loop at the simulated crossover,
limited to 10 kHz to 10 MHz. The channel-noise factor runs from n/2 in weak
inversion to 2n/3 in strong inversion. The offset and divider shares are taken
at one operating point at 3 mA. The first stage's share is the voltage between
FB and REFF times V(OUT) / V(FB), the divider's is the rest, and the two add
up exactly to V(OUT) - 1.2 V(REFF). The rows hold the spread of each share
over the mismatch samples. Their common mean is the systematic offset.

Figures
-------

The figures below come from ``signoff sim signoff/quietrail.toml budget
--corner C --samples 0`` at each corner and, for the two mismatch terms, the
same bench at tt over the configuration's 30 fixed seeds (runs of 2026-12-25
at commit 6f424d9). qr_core is extracted from its layout (C only), and the
other blocks are schematics. Voltages are in mV and noise in uVrms.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Term, budget / simulated
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - line
     - 0.085 / 0.086
     - 0.043 / 0.041
     - 0.096 / 0.091
     - 0.092 / 0.088
     - 0.155 / 0.146
   * - load
     - 1.04 / 1.14
     - 1.06 / 1.15
     - 1.34 / 1.44
     - 0.87 / 0.97
     - 1.17 / 1.29
   * - first-stage offset, 3 sigma
     - 2.70 / 2.58
     - 2.70
     - 2.73
     - 2.69
     - 2.73
   * - divider ratio, 3 sigma
     - 2.42 / 2.43
     - 2.41
     - 2.42
     - 2.42
     - 2.42
   * - accuracy, linear sum of the budget
     - 6.25
     - 6.22
     - 6.57
     - 6.07
     - 6.46
   * - amplifier noise
     - 31.5 / 33.1
     - 26.7 / 28.7
     - 35.2 / 36.9
     - 28.1 / 29.6
     - 37.0 / 38.3
   * - divider noise
     - 9.87 / 9.97
     - 8.43 / 8.56
     - 10.6 / 10.8
     - 9.02 / 9.09
     - 11.4 / 11.5
   * - filter noise
     - 9.04 / 8.71
     - 6.04 / 5.83
     - 9.06 / 8.74
     - 9.43 / 9.07
     - 14.0 / 13.5
   * - Rz and pass device, not budgeted
     - 15.5
     - 14.4
     - 19.0
     - 12.4
     - 16.6
   * - noise, RSS
     - 34.2 / 38.9
     - 28.7 / 33.7
     - 37.8 / 43.8
     - 31.0 / 34.6
     - 41.2 / 45.4

The mismatch terms are simulated at tt alone, as the rows' samples run there.
The accuracy total of 6.1 to 6.6 mV leaves most of the 24 mV window to the
systematic offset and the corner spread, which the locked accuracy rows hold
directly.

Bands
-----

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Row
     - Band
     - Reason
   * - ``budget_line``
     - 0.8 to 1.25
     - The mean of the two small-signal ends reads the large-signal shift
       within 6 % at every corner (0.94 to 1.01). A factor of 2 in the supply
       gain or the loop gain falls outside.
   * - ``budget_load``
     - 0.8 to 1.4
     - The power law through the two end values of the output resistance
       reads 7 to 11 % low at every corner.
   * - ``budget_offset``
     - 0.6 to 1.5
     - A sigma from 30 samples has a relative standard error of 13 %, so the
       band is about three standard errors wide on each side of 1. A factor
       of 2 in the mismatch, or in the gm/ID that refers the mirror to the
       input, falls outside. The tt run reads 0.96.
   * - ``budget_divider``
     - 0.6 to 1.5
     - The same 30-sample error as the offset. The tt run reads 1.01.
   * - ``budget_amplifier_noise``
     - 0.8 to 1.4
     - The equation holds the thermal noise of the pair and the mirror only.
       Flicker noise and the bias and tail devices add 4 to 8 %.
   * - ``budget_divider_noise``
     - 0.8 to 1.25
     - Resistor thermal noise, 1 to 2 % above the equation.
   * - ``budget_filter_noise``
     - 0.8 to 1.25
     - The equation's corner comes from the kit's sheet values and sits about
       4 % above the simulated one, so the simulation reads 3 to 4 % low.
   * - ``budget_noise``
     - 0.9 to 1.5
     - The three budgeted terms leave out Rz of qr_miller and the pass
       device, which add 10 to 18 % in RSS.

Rz (2.6 kOhm of rppd in qr_miller) gives 12 to 19 uVrms at the output, more
than the divider or the filter. It is not one of the budget's three noise
terms. The total stays below 46 uVrms at every corner, against 200 uVrms and
the 120 uVrms stretch row.

The budget's tests (``tests/test_budget.py``) work on block figures typed in
from the tt run (``tests/cases/budget_tt.json``) with terms worked out apart
from the code. A sign swapped in the split of the output error and a block
missing from the noise listing are planted as the faults
``budget_swapped_sign`` and ``budget_missing_table``.
