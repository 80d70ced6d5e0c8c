quietrail
=========

quietrail is a low-noise linear regulator IP on IHP SG13G2. It turns the
on-chip 1.8 V rail into a quiet 1.2 V supply of up to 3 mA for the
transimpedance amplifier of an optical-link receiver. It needs no output
capacitor of its own: the loop is a two-stage Miller amplifier whose second
stage is the PMOS pass device, and the load brings its own 100 pF of
decoupling. The 1.0 V reference comes from outside through 10 kOhm, or from
the on-chip trimmed bandgap, and is filtered on chip. qr_rx, the supply of
the receiver's front end, adds a second 1.2 V output of up to 6 mA for the
limiting amplifier (OUTLA, 200 pF of decoupling) and power modes.

Operation
---------

The reference filter (qr_rcf, 7.1 MOhm of rhigh and 10.1 pF of MIM, drawn
values at tt)
removes the noise of the reference source above a few kilohertz. The first
stage (qr_ota) is an NMOS pair with a PMOS mirror load, biased by four copies
of the unit of a beta-multiplier reference (qr_bias) that starts itself. Its
output drives the gate of the pass device (qr_pass, 2000/0.45 um), and the
divider (qr_fb, six equal rppd units) feeds 1/1.2 of the output back to the
pair. Cc (8.9 pF) and Rz (2.6 kOhm) of qr_miller split the poles, so the loop
crosses over at 2.1 to 3.4 MHz at 3 mA with the first stage's pole as the
dominant one.
Because the mirror is referred to VDD, the gate follows the supply at low
frequency and the pass device's source-gate voltage moves little with it.
qr_bias and qr_ota together form qr_core, which is drawn.

Trimmed reference and the receiver supply
-----------------------------------------

qr_ref gives the regulator a reference of its own. A current-mode (Banba)
bandgap, qr_bgr, drives its output current IBG, PTAT plus CTAT, into the rppd
trim string of qr_trim, so that VTAP = (R2(code) / R1) (VEB + (R1 / R0) UT
ln 8); all three resistors are rppd, and their common temperature
coefficient cancels. The bandgap's amplifier has PMOS inputs at 3/5 of each
split R1 and a second stage whose output is referred to VDD. In the CI run
at 0c43e3c (schematic) its loop gain reads 114 to 123 dB over the corners
(``tdc_db`` of bgrloop) and VTAP's supply rejection at DC 61.6 to 68.4 dB.
Its start-up compares node A with a replica junction and injects into node A
until the PNPs conduct. qr_refbuf buffers VTAP and low-passes it at about 4.4 kHz,
and qr_refsel passes either the VREF pin (REFSEL low) or the trimmed
reference (REFSEL high) to the regulator's own filter. The bandgap runs
whenever EN is high, in either REFSEL state. qr_rx is qr_ref with the two
channels described below and the control port that sets them.

The trim code T5..T0 (code 32 in the middle) moves VTAP in steps of
0.14 % over about +-4.5 % by design (qr_trim's segments); the trim curve below
shows the same on OUT. Each die is trimmed once, at 27 C and 1.8 V with
3 mA on OUT, to the code whose OUT is nearest 1.200 V, which removes the
bandgap's error, the first stage's offset and the divider's error together.
The ``trim`` bench does this for each mismatch sample at each corner on one
netlist, then measures the trimmed die at the corner's temperature and
supply; the rows ``ref_function``, ``trim_accuracy_low`` and
``trim_accuracy_high`` and ``trim_code_margin`` below come from it. The
``trimtc`` bench is the same trim followed by VTAP's temperature coefficient
by the box method over -40 to 105 C at 1.8 V (``vtap_tc_ppm_k``), which no
row limits, so it runs for the datasheet's curves and not in CI.

Second output and power modes
-----------------------------

The LA channel (qr_ldo_la) repeats the TIA channel's loop for the limiting
amplifier: its own reference filter, the same drawn qr_core, two qr_pass
devices in parallel (3 mA each at full load), the divider qr_fb and
qr_miller_la (12.4 pF with 3.5 kOhm). Twice the current and twice the
decoupling leave the output pole at full load where the TIA channel has it,
while at light load it is half as high, so Cc is larger and light load sets
the phase margin. Both channels draw from one VDD pin, which the testbenches
of qr_rx feed through 0.5 Ohm with 1 nF, so a step of the LA load reaches OUT
only through the TIA channel's supply rejection.

Each channel has a supply-good detector (qr_pgood), a comparator between the
channel's reference and a rhigh divider of VDD. While VDD is below 1.5 times
the reference, or the channel is disabled, HOLD holds the channel's filter
node REFF at VSS, so the first stage drives GATE to VDD and the pass device
is off. Once the supply is good a switch in the divider lowers the threshold
to 1.43 times the reference. Both thresholds are ratios of one resistor
material, so process and temperature move them only through the
comparator's offset. With the reference at 1.0 V the rising trip reads
1.499 V and the falling 1.429 V at each of the five corners and the six
corner crossings, 1.485 to 1.517 V and 1.415 to 1.445 V over 30 mismatch
samples at each, with 68 to 72 mV of hysteresis, and the detector draws at
most 0.76 uA (ff_hot); pgood testbench on the schematic, signoff sim at
797a023 for the corners and ``make crossings`` at 06ae436.
The switch on REFF is a long, narrow NMOS that leaks about 1.4 pA at ff_hot
(a cut-down schematic deck before the cell's first commit); in the LA
channel it is stacked with a device gated by EN, so that the LA filter stays
charged while ENLA is low.

A power-up on a supply ramp of 10 us or longer is the filter's
soft start, and neither output rises above its final value on the way
(rxstart's peak rows on 10 us and 1 ms ramps). No row covers faster ramps;
runs of qr_ldo outside CI on 1 and 3 us ramps with the VREF pin already at
1.0 V are described in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 34 34

   * - Mode
     - EN
     - ENLA
     - Supply current at tt, no load (limit)
     - Outputs
   * - off
     - 0
     - x
     - 1 uA
     - OUT and OUTLA pulled to VSS
   * - TIA only
     - 1
     - 0
     - 220 uA
     - OUT regulated, OUTLA pulled to VSS
   * - both
     - 1
     - 1
     - 450 uA
     - both regulated

EN rising is a start-up: bias, bandgap, then the filters, as on a supply
ramp, where both outputs are within 2 % 1 ms later (``rxstart``). ENLA rising
wakes the LA channel from a filter that is already charged. ENLA falling
turns the LA channel's core off and its pull-down discharges OUTLA. The
currents, the wake and discharge times and OUT's deviation are rows of
``signoff/quietrail.toml`` (``rxmodes``).

Control port
------------

EN, ENLA, REFSEL and the trim code are held in qr_ctrl, a 9-bit shift
register with a parallel latch in the chip's 1.2 V digital domain (DVDD,
1.08 to 1.32 V), and reach the analog blocks through nine hv level
shifters. While CSB is low, SDI is shifted in on SCK's rising edge, first
bit first, and SDO shifts out the register's previous contents. CSB rising
copies the shift register into the latch only if exactly nine SCK rising
edges came since CSB fell, so a bare CSB pulse or a frame of eight or ten
edges changes nothing. RSTB low, from the chip's power-on reset, sets the
latch and the shift register alike to the reset word. After reset, qr_rx is
on the VREF pin with both outputs on, and SDO is known.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 50

   * - Bit (first in)
     - Name
     - Reset value
     - Function
   * - 8
     - en
     - 1
     - EN
   * - 7
     - enla
     - 1
     - ENLA
   * - 6
     - refsel
     - 0
     - REFSEL, 0 the VREF pin
   * - 5:0
     - trim[5:0]
     - 32 (100000)
     - the trim code, bit 5 the most significant

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Frame timing
     - Value
     - Testbench
   * - SCK frequency
     - 20 MHz at most
     - 50 ns period
   * - CSB falling to the first SCK rising edge (set-up)
     - 20 ns at least
     - 25 ns
   * - Last SCK rising edge to CSB rising (hold)
     - 45 ns at least
     - 45 ns
   * - CSB high between frames
     - 50 ns at least
     - 50 ns or more
   * - SDI set-up to SCK rising
     - 20 ns at least
     - 23 ns
   * - SDO after the SCK rising edge that moves it
     - valid within 40 ns
     - sampled 48 ns later

The host samples SDO on SCK's rising edge, before the register moves it.
``logic/qr_ctrl_tb.sv`` runs 2,017 frames against a reference model with
these timings (0 failures, 0 unknown outputs), and the OpenROAD flow closes
SCK at 20 MHz at the slow and fast corners with a 5 % derate (7.64 ns of setup
and 0.137 ns of hold slack on the routed gates), both in the CI run at
f356952. Each level shifter latches its input with a
cross-coupled PMOS pair over NMOS pull-downs driven at DVDD, draws only
leakage in either state, and while DVDD is absent a detector that conducts
only when VDD exceeds DVDD by two PMOS thresholds pulls its latch to the rest
level: high for en, enla and trim[5] (qr_ls_h), low for the others
(qr_ls_l). A chip whose digital rail comes up late therefore starts on the
VREF pin with both outputs on.

Ports
-----

qr_ldo has VDD, VSS, VREF, EN and OUT. qr_rx has VDD, VSS, DVDD, VREF, OUT,
OUTLA and the serial port. qr_rx_analog is qr_rx without qr_ctrl and the
level shifters, with EN, ENLA, REFSEL and T0..T5 as VDD-level pins, and is
what the testbenches of the analog paths run.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.7 to 1.9 V, the source and n-well of the pass device
   * - VSS
     - ground
     - substrate and return of every block
   * - VREF
     - input
     - 1.0 V reference, driven through 10 kOhm and filtered inside
   * - OUT
     - output
     - 1.2 V, 0 to 3 mA, with the load's 100 pF to VSS
   * - OUTLA
     - output, qr_rx
     - 1.2 V, 0 to 6 mA, with the load's 200 pF to VSS
   * - EN
     - input, qr_ldo and qr_rx_analog
     - VDD level; high runs the whole of qr_rx (in qr_ldo, the channel),
       low turns every block off and pulls the outputs to VSS
   * - ENLA
     - input, qr_rx_analog
     - VDD level; high runs the LA channel while EN is high
   * - REFSEL
     - input, qr_ref and qr_rx_analog
     - VDD level; low takes the VREF pin, high the trimmed reference
   * - T0..T5
     - input, qr_ref and qr_rx_analog
     - VDD levels; the trim code, T5 the most significant bit
   * - DVDD
     - supply, qr_rx
     - 1.08 to 1.32 V, the control register and the level shifters' inputs;
       may be absent
   * - CSB, SCK, SDI
     - input, qr_rx
     - DVDD levels; frame select (low active), clock and data
   * - SDO
     - output, qr_rx
     - DVDD level; the register's previous contents
   * - RSTB
     - input, qr_rx
     - DVDD level; asynchronous reset, low active

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners
   * - Supply VDD
     - 1.7 to 1.9 V
     - 1.7 V at ss, 1.9 V at ff
   * - Digital supply DVDD
     - 1.08 to 1.32 V, or absent
     - 1.08 V at ss, 1.32 V at ff; the level shifters at both ends at every
       corner
   * - Junction temperature
     - -40 to 105 C
     - both ends at ss and ff
   * - Reference
     - 1.0 V through 10 kOhm
     -
   * - Load current
     - 0 to 3 mA (OUT), 0 to 6 mA (OUTLA)
     - 3 mA and 6 mA unless stated
   * - Load capacitance
     - 100 pF (OUT), 200 pF (OUTLA)
     -
   * - Process
     - tt, ss, ff
     - resistors, capacitors and bipolars at wcs with ss, bcs with ff

The five corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot
(1.7 V, 105 C), ff_cold (1.9 V, -40 C) and ff_hot (1.9 V, 105 C). Mismatch
runs use 30 fixed seeds, on the rows listed under Not run or not met.

Electrical characteristics
--------------------------

Every row of the specification and of the project is listed with its limit,
its worst figure and the corner of that figure. The figures come from the CI
run named above the table (``bash .ci/run`` in a fresh clone, which
runs ``signoff run`` on ``signoff/quietrail.toml`` and
``signoff/quietrail_core.toml``). The source column says what was simulated:

- extracted: qr_core ran as the netlist extracted from its layout
  (capacitance only), and qr_rcf, qr_pass, qr_miller and qr_fb, and on the
  internal reference the reference's blocks, ran from their schematics with
  estimated wire loads between the blocks;
- schematic: the bandgap's own benches (bgrloop, bgrstart, bgrpsrr), which
  hold no drawn cell, ran from the schematics;
- extracted, core alone: qr_core's own configuration, its extracted netlist
  without the other blocks;
- model: the Verilog-A model with its parameters extracted at the same
  corner from the blocks above;
- layout: measured on the drawn GDS.

The range is the spread over the corners. The budget rows are ratios of the
simulated terms of ``design/budget.py`` to their equations, described in
``doc/budget.rst``.

.. include:: results.rst

The drawn core has zero DRC violations and matches its schematic in LVS.
``layout/rules.py`` measures its largest distance from N+ to a substrate tie
as 16.99 um, against the 20 um of LU.b, and finds no wide-metal spacing
violation.

Not run or not met
^^^^^^^^^^^^^^^^^^

These checks are not run, or these targets are missed:

- Antenna and density rules are not run on the drawn core. The DRC check of
  the sign-off tool runs the kit's KLayout deck with the antenna rules
  aside, and density is met by the chip's fill, not by a block.
- The core's own start-up testbench (corestart) loads GATE with a kit PMOS
  of the pass device's size (2000/0.45 um in 100 fingers, its drain driven
  to 1.2 V). That device is in no layout, because qr_pass is not drawn.
- Only qr_core is drawn. qr_rcf, qr_pass, qr_miller and qr_fb run from their
  schematics with estimated wire loads, and the core is extracted with
  capacitance only.
- The design aimed for a 2.2 MHz crossover at the slowest corner to give the
  26 dB PSRR stretch row some margin. The crossover reaches 2.14 MHz at
  ss_hot, where the stretch row still reads 26.2 dB.
- Mismatch runs on the accuracy rows of both outputs, the core's and the
  bandgap's start-up, the bandgap's final VTAP, the supply-good trips and
  the trim rows at every corner, on the bandgap's minimum supply at the two
  cold corners, and on the error budget's offset and divider shares at tt
  alone. Every other row, the
  bandgap's loop and supply rejection, OUT's noise and rejection on the
  internal reference, the LA channel's loop, the modes, the level shifters
  and the mixed-signal run among them, runs without mismatch.
- The dc and la testbenches run the two channels on one supply pin and one
  VREF pin without qr_ref, because the operating point of the whole
  receiver supply on the VREF pin fails at the hot corners
  (``doc/design_notes.rst``). rxnoise and rxpsrr run the LA channel off at
  the 1.9 V corners, where the operating point with both channels on fails;
  OUT's figures moved by less than 0.05 dB and 0.01 uVrms between the two
  states at tt and ff_hot.
- The mixed-signal run (rxcosim) runs at tt alone, because it takes minutes;
  the register has no process corner of its own, and the analog paths that
  it drives are held at every corner by rxstart, trim and ls.
- The control logic is not drawn into the analog layout. The OpenROAD flow
  places and routes it on its own (100 by 100 um, 100 cells), and its
  wiring corners scale the kit's one extraction model by 1.11 and 0.89.
  Only the platform's KLayout deck with the density rules off was run on
  it, and no LVS (the flow's ``make lvs`` fails as installed).
- The level shifters are not drawn, run without mismatch, and were checked
  on 1 us DVDD and 10 us VDD ramps only; DVDD resting at an intermediate
  level was not run.
- The corner crossings (``make crossings``, outside CI) run ten
  testbenches at six crossings of the supply, temperature and process
  ranges: the TIA channel's, the supply-good detector's with 30 mismatch
  samples, and rxstart on the whole receiver supply. The testbenches of the
  reference's blocks, of the LA channel's own loop and of the control port
  run at the five locked corners only. In the run at 06ae436 recorded in
  ``doc/crossings.rst`` (qr_core extracted, the other blocks from their
  schematics) no row was missed, both outputs of qr_rx started at
  every crossing, and PSRR at 100 kHz was 26.5 dB at its worst crossing
  (ff_hot_wcs). Skewed MOS corners (sf, fs), the other supply end, split
  passives, the model and budget testbenches and the accuracy rows are left
  out there, each for the reason given in the record.
- The reference's blocks (qr_bgr_open, qr_trim, qr_refbuf, qr_refsel) are
  not drawn. They run from their schematics with estimated wire loads, so
  the bandgap's loop is judged on the schematic alone.
- The first-cut budget of qr_bgr_open, 20 uA with its 5 uA output, is
  exceeded at the ff corners (21.8 uA at ff_cold and 23.7 uA at ff_hot on
  the schematic, CI run at 0c43e3c, ``doc/design_notes.rst``):
  the second stage's current, which keeps the start-up from ringing, runs
  high there.
- The trim bench sweeps all 64 codes in one dc sweep and keeps the nearest,
  rather than a binary search with its neighbours; both end on the nearest
  code, and the sweep is faster in ngspice.
- VTAP's temperature coefficient after trim is printed by the trimtc bench
  (``vtap_tc_ppm_k``), which runs outside CI, and limited by no row.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``, outside CI) from
the testbenches of ``signoff/quietrail.toml`` at the corners named on each
plot, with qr_core extracted. The LA step and the wake-up can be read from
the run folders of a whole ``signoff run`` (``doc/plots.py --run``). The
footnote of each plot names the commit and says which of the two made it.

Supply rejection
^^^^^^^^^^^^^^^^

.. image:: psrr.png

The rejection is flat up to the loop's dominant pole and falls with the loop
gain above it. At tt the model testbench of the CI run reads 81.5 dB of loop
gain and a 2.70 MHz crossover on the transistors, which puts that pole near
230 Hz. The shelf near 50 dB between 2 and 10 kHz
is the gate's supply ripple coupled into the filtered reference by the input
pair's gate-drain capacitance. Above the crossover the supply reaches the
output with slight gain. In the runs of this plot (``make plots`` at commit
354c469 with uncommitted changes, extracted) the worst rejection is -1.5 dB
at 22.4 MHz (tt), -1.4 dB at 20 MHz (ss_hot) and -1.0 dB at 20 MHz (ff_hot).
No row of the specification covers that band. The dashed curve is the model at tt.

Output noise
^^^^^^^^^^^^

.. image:: noise.png

The density falls as flicker noise does up to about 100 kHz, is nearly flat
up to the crossover and falls above it. The share of each block in the
integrated noise is given in ``doc/budget.rst``.

Loop gain
^^^^^^^^^

.. image:: loop.png

The loop gain is measured with a Middlebrook probe between FBO and FBI. At no
load only the divider's 144 uA flows in the pass device, so the output pole
is lowest and the phase margin is least. The plot runs the loop testbench at
every corner and draws tt beside the corner where each phase-margin row
comes nearest its limit in that run: ff_hot, with 59.4 degrees at no load
and 64.1 degrees at 50 uA. The dashed and dotted red lines are the phases at
which the margin would meet its limit (50 degrees from 50 uA to 3 mA,
45 degrees at no load).

Load step
^^^^^^^^^

.. image:: loadstep.png

The load steps from 0.3 to 3 mA and back with 1 us edges. The plot runs the
load-step testbench at every corner and draws tt beside the corner with the
largest undershoot in that run (ss_hot, 27.1 mV), against the 100 mV limit
below the settled 0.3 mA output.

Start-up
^^^^^^^^

.. image:: startup.png

The supply ramps from 0 V in 10 us with no load. The bias reference starts
within 10 us. The output follows the filtered reference, so the start-up is
soft. While REFF is below the pair's input range the output rests near
0.45 V, and from about 50 us at tt it rises as 1.2 times REFF with the
filter's time constant. The plot runs the start-up testbench at every corner
and draws tt beside the corner with the largest filter time constant in that
run (ss_cold, 119.5 us). The dotted red curve is REFF of an ideal filter at
the 140 us limit, and the red bar is the 1.176 to 1.224 V window at 1 ms.

Trim
^^^^

.. image:: trim.png

Left, OUT at 3 mA against the code at 27 C and 1.8 V, one corner of each
process (tt, ss_cold, ff_cold) without mismatch; the dot is the code kept,
the nearest to 1.200 V. The cold and hot corners of a process are trimmed at
the same 27 C, so each would repeat its process's curve. One step moves OUT
by about 1.7 mV, and the range spans about 1.14 to 1.26 V, so the 1.176 to
1.224 V window (dashed) lies well inside it. Right, VTAP of the trimmed die
over -40 to 105 C at 1.8 V, with its box coefficient: 10 to 13 ppm/K in the
runs of this plot (``make plots`` at commit 3ec1876, whose circuits and
testbenches were committed, extracted qr_core with the reference's blocks
from their schematics). The curvature is the bandgap's own. Over the 30
mismatch samples at every corner of the CI run at 0c43e3c, before the
bandgap's second injection path, the coefficient read 6.7 to 33.6 ppm/K, and
no row limits it.

.. image:: vtap.png

VTAP of the 30 trimmed mismatch samples at tt over -40 to 105 C at 1.8 V,
each trimmed at 27 C: the box coefficient spans 8.3 to 19.2 ppm/K (mean
13.4, sigma 3.0). At 27 C the trimmed VTAPs spread over about 6 mV, since
the trim sets OUT and so also takes out the first stage's offset and the
divider's error. Extracted qr_core with the reference's
blocks from their schematics, ``make plots`` at commit 5947d97; 5 of the 30
runs needed the trim's second try of nodesets. Before 5947d97 the trimtc
testbench lacked its cell list and none of its runs simulated.

LA load step
^^^^^^^^^^^^

.. image:: lastep.png

OUTLA steps from 0.6 to 6 mA in 1 us while OUT carries 3 mA, both on one
supply pin through 0.5 Ohm with 1 nF. The plot reads the rxstep runs of the
CI run at 295416c (``doc/plots.py --run``) and draws tt beside the corner
with the largest undershoot, ss_hot with 38.8 mV against the 100 mV limit.
OUT moves by at most 0.22 mV (ss_cold) against its 1 mV limit, through the
shared supply pin and reference.

Wake-up of the LA channel
^^^^^^^^^^^^^^^^^^^^^^^^^

.. image:: wake.png

ENLA rises 30 us into the rxmodes run and falls 100 us later, with OUT on
and no load on OUTLA. The plot reads the rxmodes runs of the CI run at
295416c and draws tt beside the slowest wake, ss_cold, where OUTLA is within
its band 2.5 us after ENLA rises (limit 50 us); after ENLA falls the
pull-down takes OUTLA below 50 mV within 1.5 us at every corner.

Core layout
^^^^^^^^^^^

.. image:: qr_core_layout.png

qr_core measures 187.7 x 113.6 um (21,317 um2). The input pair is a
common-centroid array in two rows, ABBA over BAAB, and so are the mirrors
(the bias mirror AB over BA). The bias and tail units share one NMOS array
of four rows, with the diode unit central, inside its substrate-tie ring
and two tie strips. The tail track runs only over the tail units, between
two VSS tracks. The enable's switches sit beside the mirror (PMOS) and at
the end of the array's third row (NMOS).

Verilog-A model
---------------

``model/quietrail.va`` holds the regulator as its small-signal equations
around the 3 mA operating point, with a large-signal law for the pass device.
Its parameters come from block testbenches at the same corner
(``model/extract.py``), and the ``model`` testbench compares its PSRR sweep,
loop gain and noise with those of the transistors at 3 mA. The README shows
how to use it in a system deck. The table gives model / transistors at every
corner of the same CI run.

.. include:: model_results.rst

The model does not model the bias start-up, the pass device below
saturation or the kit's mismatch. The white and flicker noise of the first
stage are fitted from 1 kHz to 1 MHz and those of the pass device from
1 kHz to 10 MHz. The model reads 3 to 4 % less integrated noise than the
transistors.

The 100 us pseudo-random load record (``make records``, outside CI) runs on
the model at every corner and on the transistors at tt for its first 10 us.
In the run at commit c3f4ef0 the model's output moved by at most +24.0 mV
(ss_hot, at the step from 2.34 to 0.39 mA) with 3.45 mV rms, and over the
first 10 us at tt the model and the transistors differed by 0.04 mV at peak
and 0.011 mV rms. Every run completed, and the whole record is in
``doc/records.rst``.
