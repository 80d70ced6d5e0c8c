Design notes
============

Each failure met while building the regulator is kept here with its cause and
its fix. A note with figures names their source and the commit of their run.
The sources are the schematic, the extracted core (qr_core from its layout,
the other blocks from their schematics), the Verilog-A model, and the kit's
equations or gm/ID tables as ``design/size.py`` reads them. A figure of the
circuit before its fix was recorded with the commit that holds the fix.

Bias reference
--------------

Rs from the weak-inversion formula
   The first Rs, sized from n UT ln K, gave 7.96 uA instead of 5 uA. The
   multiplier devices run in moderate inversion, where the voltage across Rs
   is larger than n UT ln K (86.7 mV at tt against 72.0 mV). Rs was then
   set by simulation to 17.4 kOhm (67 squares of rppd, four bends).
   The first current and Rs are from the schematic at 38ea660. The 86.7 mV
   is the psrr testbench's V(Rs) on the extracted core at 13e4232, and
   72.0 mV is n UT ln K from the gm/ID tables at 13e4232.

Tail copy short at a 0.2 V drain
   With 2 um long units, a tail copy with its drain at 0.2 V carried only 93
   to 95 % of the branch current at ss_cold, against a diode at 0.7 to 0.8 V.
   The cause is DIBL and channel-length modulation, not loss of saturation.
   The unit was lengthened to 6 um (97.4 % at ss_cold). Schematic, 38ea660.

Unit on the knee at hot corners
   A 40/8 unit had a saturation voltage of 0.14 V at ss_cold and 0.20 V at
   the hot corners, so a copy at 0.2 V sat on the knee there. The unit is
   now 60/6, with 0.120 V at ss_cold and 0.176 to 0.182 V hot. The 40/8
   figures are from the schematic at 38ea660. Those of the 60/6 unit are
   2 / (gm/ID) from the gm/ID tables at 13e4232.

Start-up sense too weak
   After the unit change a one-finger sense device left the sense node at
   39 mV at ff_cold, only twice the pull-up current. Two unit fingers bring
   it to 6 to 12 mV. Schematic, 38ea660.

Start-up not visible to .op
   An operating point lands on the running state even with the injection
   device removed, so .op proves nothing about the start-up. The start-up is
   shown by the transient from 0 V. Without injection the hot corners still
   start on junction leakage, after 95 us (ff_hot) and 0.61 ms (ss_hot), so
   the output at 1 ms alone would pass a broken start-up. The rows
   ``bias_start_20u`` and ``bias_settled_1m`` hold the voltage across Rs at
   20 us and at 1 ms. Schematic, 38ea660.

Regulation loop
---------------

Divider current over its budget
   Six rppd units of 2 um by 10 um give 1.33 kOhm each by the kit's sheet
   and end resistance (``design/size.py``), so the divider would carry
   150.7 uA at tt, above the 100 to 150 uA band that ``design/size.py``
   checks. The units are 10.5 um long: 1.39 kOhm each and 144 uA, which
   keeps the no-load phase margin at 59.4 degrees at ff_hot
   (``phase_margin_noload``). The 10 um figures are from the kit's
   equations at b8364a1, and those of the 10.5 um units at 13e4232. The
   phase margin is from the loop testbench on the extracted core at
   13e4232.

Loop sign invisible to the operating point
   With REF and FB swapped at the pair, the dc bench still reported
   1.199 V at tt: the operating point of a loop with the wrong sign is an
   unstable equilibrium that .op finds all the same. The ota bench sweeps FB
   and holds the polarity in ``ota_polarity``, and the planted fault
   ``swapped_pair_inputs`` checks that row. Schematic, 38ea660.

Drawn core
----------

PCell run on a clean tree
   On a tree without ``build/layout``, ``layout/pcell.py`` stopped with
   "Unable to open file" when it wrote the rppd, because the folder was made
   only when the core's GDS was written. The folder is now made before the
   PCell runs.

PCell runs racing on one temporary file
   In a CI run at 4c39c1e the build of the tail_units_dropped fault failed
   in ``layout/core.py``, so the fault counted as not caught. A local run of
   the faults at the same commit failed the same way in swapped_pair_inputs
   and showed the cause: on import the kit's PCell library writes
   ``via_stack_code_pre.py`` to the temporary folder and deletes it, the
   planted faults are built side by side, and one build deleted the file
   under the other ("No such file or directory:
   '/tmp/via_stack_code_pre.py'"). ``layout/core.py`` now gives each PCell
   run its own temporary folder through TMPDIR. Four builds started at once
   each wrote a GDS equal to the one from a build alone. Recorded with
   45030c6.

Core area of the first floorplan
   The first floorplan stacked the PMOS mirrors above the input pair, with
   one Metal3 channel on the left for every shared net. The core was 316 um
   by 120 um (37,876 um2), and about 40 % of it was empty. The mirrors could
   not simply move beside the pair, because the Metal2 tracks of both regions
   would have entered one channel from opposite sides at the same height.
   The mirrors now have their own channel between the pair and the n-well,
   and two Metal2 bridges (dfb and GATE) under both regions join the two
   channels. The core is 316 um by 91 um (28,836 um2). DRC and LVS passed
   on both floorplans. The first floorplan's figures were recorded with
   11b2369. The present size is the layout's box in the run of
   ``signoff run signoff/quietrail_core.toml`` at 13e4232, which passed DRC
   and LVS. That box left a fifth of its area empty beside the 305 um unit
   array. The unit array is now four rows with the diode unit central, and
   the core is 187.7 um by 113.6 um (21,317 um2, layout at 60b09a1).

Dummies beside drains and rs
   Shared tail sources in the ABBA rows leave a drain (dfb or GATE) at each
   end of the pair and mirror rows, and the multiplier units at the ends of
   the NMOS rows have rs on their outer diffusions. A dummy finger sharing
   one of these diffusions would keep one terminal off its rail, and LVS
   would count it as a device. Every dummy is a separate island 1 um from
   its row, with all its terminals on VSS (NMOS) or VDD (PMOS). Layout at
   13e4232. A single PMOS mirror row then gave both end fingers, whose
   diffusion edge is 0.35 um from the gate, to the diode side. The mirrors
   are now two rows, ABBA over BAAB for the first stage and AB over BA for
   the bias, so matched devices hold end and inner fingers equally
   (``tests/test_layout_rows.py``, layout at 60b09a1).

GATE wire load counted twice
   The schematic's 60 fF estimate on GATE covered the pair drain, the mirror
   and the pass device's gate fingers. With the core extracted, its own GATE
   wiring comes from the layout, so the estimate in qr_ldo_open was cut to
   40 fF for the route to the pass device and its 100 gate fingers. The
   GATE wiring of the core is 34 fF to other nets, summed from the netlist
   extracted at 13e4232.

Tie strips against the ring's contact columns
   The first build of the four-row unit array (the floorplan that brings the
   core to 21,317 um2) failed DRC on CntB.a, CntB.b2, Cnt.b and M1.c1. Each
   new substrate-tie strip ran its row of contacts through the ring's side
   columns, and the two merged into contact bars. The strips' contacts now
   stop at the ring's inner edges. DRC clean at 60b09a1.

Middle rows of the unit array out of LU.b reach
   With four rows of 60/6 units, the N+ of the two middle rows would lie more
   than 20 um from the ring. A tie strip above the first row and below the
   fourth brings the worst distance that ``layout/rules.py`` measures to
   15.03 um. Layout at 60b09a1.

GATE wiring of the redrawn core
   In the first extraction of the redrawn core GATE carried 70 fF to other
   nets (34 fF before), because the enable's GATE clamp sat at the far end of
   the lower mirror row and the dfb and GATE tracks ran side by side along
   it. The enable switches now sit beside the mirror, and a VDD track runs
   between dfb and GATE, which gives 61 fF. The rest comes from the second
   mirror row and the 0.7 um channel pitch, and is under 1 % of the pass
   device's gate. Netlist extracted at 60b09a1.

Layout plot without nets
   KLayout's netlist extraction in ``layout/plot.py`` returned every finger
   without a net until each layer was connected to itself as well as to the
   next layer. Layout at 60b09a1.

Error budget
------------

Line term over the loop gain alone
   The first line term was 0.2 V over the DC loop gain, which takes the
   output's open-loop supply gain as one. The simulated shift was 2.4 to 9.9
   times larger (0.086 mV against 0.015 mV at tt), because the pass gate
   tracks the supply only through the first stage's own output resistances.
   The budget testbench now opens the loop for AC with the DC path kept
   (1 GH in series, 1 kF to ground), reads the open-loop supply gain at 10 Hz
   (4.7 to 5.9 at tt), and averages the closed-loop sensitivity over 1.7 V and
   1.9 V. The ratio is 0.94 to 1.01 over the five corners. All figures are
   from the budget testbench on the extracted core. The first term's
   figures and the supply gains were recorded with ba2973b, and the ratios
   come from the CI run at 45030c6.

Supply branch in the control language
   The first version of the two-ended line run switched the supply inside a
   ``foreach`` with ``if $end eq 'low'``, and both ends read the same supply.
   The script now writes the two runs out in full, one for each supply.

Verilog-A model
---------------

Model PSRR high below the filter corner
   The first model met the 100 kHz row within 0.1 dB but read up to 10 dB
   more rejection than the transistors between 300 Hz and 10 kHz (66 dB
   against 55 dB at 1 kHz, tt). The gate follows the supply, and the input
   pair's gate-drain capacitance (about 25 fF) couples it into REFF, which
   sits on the filter's 7 MOhm. Above the filter corner the ripple on REFF
   is that capacitance over the filter's 10 pF, so the rejection flattens
   near 50 dB. The extraction now drives REF, GATE and VDD in turn and
   gives the model the reference input's capacitance and its two
   couplings. The largest difference over the sweep is 1.3 to 1.8 dB, near
   1 to 2.5 kHz. Every figure here compares the model with the extracted
   core. The first model's figures were recorded with f09877a, and the
   present difference comes from the CI run at 45030c6.

Noise spectrum read from the wrong plot
   The first extraction decks read the noise spectrum from plot ``noise1``
   and stopped with "no such plot". ngspice numbers a noise run's plots on
   the same counter as the AC runs before it, so after four AC runs the
   spectrum of the pass device was ``noise5``. Each deck now steps back to
   the previous plot after its noise run, whose current plot holds the
   integrated noise.

Noise input without an AC value
   The pass device's noise run aborted with "ac input not found" because its
   input source had no AC value. The source carries AC 0, which names it as
   the input without driving the circuit.

Model parameter dropped without an error
   The first model card carried ``pass_flicker`` before the module declared
   it. ngspice printed "unrecognized parameter - ignored" and ran on with
   the default. The extraction and the model testbench now stop on that
   warning.

Trimmed reference
-----------------

Bandgap loop short of margin at the cold corners
   The first compensation of qr_bgr_open, 5.4 pF with 52 kOhm, left 40.9
   degrees of phase margin at ss_cold and 40.3 degrees at ff_cold against
   45 (bgrloop, schematic, at 3b7878a). Its left-half-plane zero, 1 / (2 pi
   Rz Cc), sat at 570 kHz, twice the crossover, where it returned little
   phase before the second pole at AMP and MG (the whole mirror's gates).
   Cc is now 6.5 pF with 78 kOhm, a zero at 310 kHz: 61.0 degrees at
   ff_cold and 65.0 at ss_cold (bgrloop, schematic, at 2c309d1). The
   present margins come from the CI run at 0c43e3c.

Bandgap start-up ringing at ss_cold
   With the 6.5 pF compensation every one of the 30 bgrstart samples at
   ss_cold settled in 20.5 to 24.4 us against 20 us, and one sample at tt
   took 21.4 us (schematic, at 2c309d1). At ss_cold the second stage's load
   carried 1.33 uA and the first stage's tail 1.86 uA (operating point,
   schematic, at 2c309d1). After the supply ramp the core overshot (VTAP up
   to 1.58 V); the first stage's output then fell at the tail's current, and
   the Miller capacitor pulled AMP down faster than the load could lift it,
   so the mirror's gates fell further and the tail, a mirror copy, grew.
   VTAP rang between 0.39 and 1.58 V, and each dip of node A re-armed the
   start-up. The tail is now one mirror unit (1 uA) and the load 18/5 um
   (2.0 uA at ss_cold and 3.5 uA at tt at the operating point, schematic,
   with the sizes of a13cebb), so the load outruns the tail at every
   corner: 13.3 to 13.8 us at ss_cold (schematic variant of 2c309d1 with
   the sizes of a13cebb). The present figures come from
   the CI run at 0c43e3c.

Faster start-up release against supply rejection
   The start-up's comparator reference, below a nanoampere, lets k rise at
   about 0.2 V/us after release, so the injection runs on for some 3 us
   after node A reaches its level. A reference and a sense device eight
   times wider released sooner but did not cure the ringing above (26 of 30
   samples still above 20 us at ss_cold, 13.7 to 22.4 us), and with the
   present tail and load they cost VTAP's supply rejection: 53.6 dB at
   ss_cold and 54.4 to 59.98 dB at the other corners against 60 (bgrpsrr,
   schematic variants of 2c309d1). The wider sense device leaks eight
   times more into node A once released, a few nanoamperes, and that leak
   scales with the resistor-biased replica current, which follows the
   supply; this path is read from the circuit and was not isolated in a
   run. The first sizes were kept: 65.1 dB and 13.3 to 13.8 us at ss_cold
   (schematic variant of 2c309d1 with the sizes of a13cebb).

Bandgap current over its budget at the ff corners
   The architecture's first-cut budget for qr_bgr_open is 20 uA in all. The
   bgrloop bench's supply current, which includes the 5 uA IBG into the trim
   string, reads 19.0 uA at tt but 21.8 uA at ff_cold and 23.7 uA at ff_hot
   (schematic, CI run at 0c43e3c), where the resistor-biased second stage
   and the PTAT mirror both run high. The second stage's current is what
   keeps the start-up from ringing (above), so the budget is left over at
   the ff corners and written down here and in ``signoff/pending``.

Internal reference's ripple at 100 kHz
   With VTAP wired straight to the selector, OUT's supply rejection at
   100 kHz on the internal reference was 18.1 dB at ff_hot against 20 dB
   (rxpsrr, schematic variant of 2c309d1): above the bandgap loop's
   crossover VTAP follows the supply, and the channel's filter removes only
   part of it. A buffer alone did not help: its output amplified the supply
   ripple by 9.9 dB at 100 kHz, and the row read 17.5 dB (same variant, with
   the buffer). qr_refbuf then ended in a 10 kHz low-pass (2 MOhm of rhigh,
   8 pF of cap_cmim) before the selector, and VTAP itself stays unfiltered
   for the trim (CI run at 0c43e3c). The filter is now larger, see Reference
   noise at ff_hot below.

Trim run lost to a line broken by the solver's notes
   In the first 30-sample trim run at tt (3b7878a), sample 25 stopped with
   "the deck printed no vtap_v". ngspice's gmin stepping notes, written to
   standard error, landed inside a line of standard output in the one log
   both streams shared. ``model/extract.py`` now writes the two streams to
   separate files and looks for failures in both.

A code search by separate operating points
   Each separate operating point of the bandgap needs gmin stepping, about
   3 s at tt, so a binary search with its neighbours took some 30 s a sample
   before any line or load point. The trim bench now sweeps the code source
   in one dc sweep, which continues from its last point, and keeps the
   nearest of all 64 codes; the line and load grid is swept the same way.

Bandgap held off at low supply and -40 C
   On a 1 ms supply ramp at ss_cold, 2 of 30 samples stayed with both PNPs
   nearly off until VDD reached 1.553 and 1.557 V, and four samples held at
   1.5 V stayed there (schematic at 214aa14). Node A sat at 0.680 to
   0.685 V with B within 1 mV of it, and k at 0.73 to 0.77 V. The sense
   device xmc has its source on A, so k can never fall below A, and the
   injection switch xsi had only 0.72 to 0.75 V of source-gate voltage
   against its 0.77 to 0.79 V threshold: it injected 18 to 29 nA, while its
   limit xli would have allowed 88 nA. The loop then settled where the
   mirror legs' mismatch (xma 1.2 % below xmb) cancelled the injection. The
   cause is the switch's headroom, about V(A) plus the PMOS threshold, near
   1.55 V at -40 C, not the limit's bias. A second path now turns k into a
   gate g2 that swings to VSS and steers a quarter mirror unit (about 6 % of
   the A leg) into A until k is released. Because that injection scales
   with the core's current, the legs' mismatch cannot balance it at any
   supply: the lowest regulating supply reads 1.34 to 1.35 V at ss_cold and
   1.16 to 1.22 V at ff_cold over 30 samples (bgrmin, schematic at b10f5a7).

Slow ramp stopped by the solver
   With gear integration and 1 us steps, 6 to 10 of 30 slow ramps stopped on
   'timestep too small', near 0.7 V, where the start-up lifts A, and near
   0.9 to 1.0 V, where the supply-limited core pulls VTAP up and the
   buffer's first stage swings fast. A gmin of 1e-10, 20 fF on A and B,
   trapezoidal integration with 0.5 us steps and either method with 0.25 us
   steps did not cure it (9 of 30 stopped at ff_cold). Trapezoidal
   integration with steps of at most 0.1 us ran 30 of 30, and bgrmin uses
   it (0.25 us was tried again after ed22071, and again 9 of 30 stopped at
   ff_cold). rxstart and rxstep, which run no samples, now take longer
   steps (LA step from a ramped operating point, and Supply ramps on longer
   steps, below). rxmodes on gear with 0.2 us steps stopped the
   same way at ff_cold, 2 us after EN rose again, and on trapezoidal steps
   of 0.1 us it ran for more than 24 minutes, so rxmodes ends in the off
   state and the power-up of every block is rxstart's. The 20 fF stay in qr_bgr_open as estimated wire loads.
   Schematic, before b10f5a7. rxstart had stopped the same way at ss_cold
   and ff_cold with 1 us steps (c270db5).

Reference noise at ff_hot
   On the internal reference OUT's noise read 56.6 uVrms at ff_hot against
   45.5 uVrms on the VREF pin, so the reference added 34 uVrms in
   quadrature, where rhigh is lowest and the buffer's 10 kHz corner highest.
   The buffer's low-pass is now 3 MOhm with 12 pF (about 4.4 kHz at tt),
   which leaves 50.0 uVrms at ff_hot (the reference's share 20.8 uVrms),
   against the 60 uVrms row. Schematic, TIA channel alone, before b10f5a7.

Second output and power modes
-----------------------------

Supply-good trip rising with heat
   The first detector of qr_pgood tripped at 1.48 V at ff_cold and 1.71 V at
   ff_hot, above the minimum supply. Its rhigh pull-down draws about 40 %
   more current hot, and the detector PMOS sat just above its
   zero-temperature point, so its source-gate voltage rose with that
   current. At 0.75/20 the PMOS sits just below that point, where its
   source-gate voltage falls with heat and cancels the rise: the rising trip
   spans 1.48 to 1.55 V over the corners (pgood testbench, schematic, before
   the first commit of the cell).

Hold switch on GATE against the operating point
   A PMOS that held GATE at VDD while the supply was low made the TIA loop
   testbench fall back to its transient operating point at tt and ff_hot,
   and the operating point of qr_rx failed outright. Gmin stepping drags the
   switch's gate low, so it turns on partway through the stepping. The
   switch was removed: with REFF held at VSS the first stage lifts GATE by
   itself, and on 10 us and 1 ms ramps with the reference already present
   neither output rose above its final value (1.2027 V at most, ff_hot,
   schematic). The hysteresis moved from the divider to a small current onto
   the detector node, and the cell starts its operating point from the good
   state with a .nodeset. Schematic, before the first commit of the cell.

Supply-good trip at the corner crossings
   The detector that followed the two notes above compared the source-gate
   voltage of a PMOS on its divider's tap with the current of a 10 MOhm
   rhigh pull-up. Slow MOS raise that voltage and low-sheet rhigh raises
   that current, and the locked corners pair slow MOS with high-sheet
   passives, where the two cancel. At the crossing ss_hot_bcs (slow MOS,
   bcs passives, 105 C, 1.7 V) the rising trip read 1.721 V and the falling
   trip 1.639 V (1.761 and 1.675 V in the worst of 30 samples), so neither
   channel started and the startup testbench ended with OUT at 0.129 V. At
   ff_hot_wcs the trips fell to 1.261 and 1.203 V, below the first stage's
   working range. Runs of the pgood and startup testbenches at the
   crossings, 8b3e135 with the cell of db25869, schematic blocks with the
   extracted core.

   The detector now compares a rhigh divider of VDD with the channel's own
   reference, so its trips are the reference times a ratio of one resistor
   material: 1.497 to 1.499 V rising and 1.429 V falling at the five corners
   and the six crossings, 1.485 to 1.517 V and 1.415 to 1.445 V over 30
   samples at each (pgood testbench on the schematic, signoff sim on the
   crossings' configuration before the commit that wires REF through
   10 MOhm). Failures on the way, each on the schematic:

   - With d1 held low while EN was low, both devices of the pair conducted
     from the mirror into that pull-down: 3.7 to 8.6 uA with EN low. The
     mirror's diode and good are now held at VDD instead, and d1 floats.
   - With the mirror's supply switched off while EN was low, its diode node
     sat at VSS, and at a wake the mirror turned fully on before the bias
     had started, so HOLD pulsed and emptied the LA channel's filter:
     rxmodes read an LA wake of 54 us at tt and 100 us at ss_cold, and OUT
     moved by 4.1 to 5.4 mV.
   - A 2/10 um mirror lagged a 10 us supply ramp by its own gate charge:
     d1 read good at 1.29 V, and HOLD fell at about 1.25 V at tt. With a
     1/4 um mirror HOLD stays high from 1.1 to 1.6 V on that ramp.
   - The operating point: with REF wired straight to its device, gmin
     stepping pulled the tap (2.1 MOhm source) below REF, so the comparator
     crossed its threshold during the stepping and the hysteresis loop
     folded the path. In the CI run at 96f43c7 the dc testbench's operating
     points failed gmin stepping at every corner but ss_cold and fell back
     to the transient operating point at ff_cold in 30 of 31 runs (none
     with the earlier detector), and 2 of 150 trim runs failed all three
     tries of nodesets (tt sample 20, ff_cold sample 16); each converged
     with the hysteresis switch's gate tied to VSS. Three changes did worse
     on the trim's decks: 2.1 MOhm of rhigh in series with REF failed the
     nominal run at ff_cold, a PMOS hysteresis switch whose gate followed
     HOLD through 5 MOhm failed 4 of 150 samples, and HOLD raised through
     5 MOhm and released by an NMOS failed the nominal runs at ss_cold,
     ss_hot and ff_cold. REF now reaches its device through 10 MOhm, which
     sinks further than the tap under gmin, so the comparator reads good
     throughout the stepping: the nominal dc decks of that CI run then
     passed without the transient fallback, and both failing trim decks
     converged (5 MOhm left ff_cold sample 16 failing). Over the whole
     testbenches the gain is smaller, because a device added to the netlist
     moves every later mismatch draw and so makes other dies: the dc
     testbench fell back to the transient operating point in 9 of 155 runs
     (the detector of db25869 in 4 of 62 runs at ss_cold and ff_cold), and
     5 of 150 trim samples failed all three tries (tt 4 and 20, ss_hot 23,
     ff_cold 19, ff_hot 19), with every nominal run met. A 5 MOhm gate
     resistor on the hysteresis switch as well failed the trim's nominal
     deck at ff_cold on its first try and was left out.

   - With the second stage loaded by a copy of the bias current, good
     floated near half the supply until the bias had started, so HOLD was
     not asserted below about 0.56 V on a slow ramp. In qr_rx at ff_cold on
     rxstart's 1 ms ramp the filters charged from the VREF pin meanwhile and
     were emptied later, OUT followed them to 0.51 V and stayed there while
     held, and at the trip the run stopped on 'timestep too small' in a
     bandgap PNP (CI run at 608a1d1). The second stage's load is now 20 MOhm
     of rhigh, opened with EN low, and rxstart at ff_cold runs through.

   Fast supply ramps with the VREF pin already at 1.0 V for 1 ms, in a
   cut-down qr_ldo deck with 400 Ohm and 100 pF on OUT (signoff sim, not
   kept): with the first detector of db25869, OUT rose to 1.253 V on a 1 us
   ramp at ff_hot, where HOLD never rose. With the second stage on a copy of
   the bias (4da56e2), HOLD asserted only after the charged filter had
   lifted OUT, to 1.220 to 1.245 V on a 1 us ramp at tt, ss_cold, ff_cold,
   ss_cold_bcs and ff_hot_wcs and to 1.219 and 1.231 V on a 3 us ramp at
   ss_cold and ff_cold. With the resistor-loaded second stage, HOLD follows
   VDD from about 0.5 V on a 10 us ramp, and on ramps of 1, 3 and 10 us OUT
   stayed at its final value at the five corners, ss_hot_bcs, ff_hot_wcs and
   ss_cold_bcs. No row limits the peak on ramps faster than 10 us.

Operating point of qr_rx on the VREF pin
   With REFSEL low, the operating point of the whole qr_rx failed at ss_hot
   and ff_hot: gmin and source stepping failed, and the 2 ms transient
   fallback either stalled in a bandgap PNP or took about 5 minutes. The same
   deck with REFSEL high converges at once, and so do the two channels
   without qr_ref. With REFSEL low the selector only passes the VREF pin
   through a transmission gate into the 7.1 MOhm filters, so the dc and la
   testbenches run the two channels on one supply pin and one VREF pin
   without qr_ref (20 s for the dc testbench at ss_hot). The LA step and the
   mode changes run the whole qr_rx on its trimmed reference at code 32.
   rxstart runs qr_rx on the VREF pin from 0 V, which needs no operating
   point. Schematic runs at 60b09a1 with the extracted core.

Operating point of qr_rx with both channels on at ff_cold
   At ff_cold the operating point of the whole qr_rx with both channels on
   failed its gmin and source stepping even on the trimmed reference, and the
   transient fallback ran for more than 20 minutes in rxnoise, rxpsrr and
   rxstep (runs at c270db5). With ENLA low it converges by gmin stepping in
   seconds: at ff_cold rxnoise and rxpsrr then read 35.5 uVrms, 64.1 dB and
   32.1 dB (schematic blocks with the extracted core, commit after c270db5).
   At ss_cold it is the other way round: with the LA channel off the second
   operating point, for the noise and ac analyses, failed its transient
   fallback on 'timestep too small'. rxnoise and rxpsrr, whose figures are
   OUT's, therefore run with the LA channel on except at the 1.9 V corners;
   between the two states OUT's noise moved by 0.0005 uVrms and its
   rejection by less than 0.04 dB at tt and ff_hot. rxstep, started
   from the TIA-only state with ENLA raised 1 us into the run, failed its
   transient fallback at ss_cold ('timestep too small' in a bandgap PNP), so
   it now starts from a 10 us supply ramp with both channels on the VREF pin,
   as rxstart does, and steps the LA load 1.2 ms later, ten filter time
   constants after the start.

LA step on longer steps
   With 0.1 us steps over the whole 1.28 ms, rxstep took 232 s at tt and was
   among the longest runs of CI. An operating point from ngspice's transient
   operating point with the sources ramped (``optran`` over 1.2 ms on 1 us
   steps) matched the ramped run at tt, ss_cold, ss_hot and ff_hot but ran
   for over 20 minutes at ff_cold, and a plain operating point with nodesets
   on the bandgap and both filters fell into a wrong state at ss_hot (OUT at
   0.33 V). The ramped run on steps of at most 1 us took 39 to 47 s a corner
   with five runs side by side, and its figures are within 0.3 mV of those
   on 0.1 us steps (undershoot 28.874 against 28.865 mV at tt, 38.84 against
   38.56 mV at ss_hot). Schematic blocks with the extracted core, after
   ed22071.

Supply ramps on longer steps
   rxstart's two ramps on steps of at most 0.1 us took 549 s at tt. On 1 us
   steps the 10 us ramp ran at every corner, and so did the 1 ms ramp except
   at ff_cold, where it stopped on 'timestep too small' in a bandgap PNP near
   0.8 V (421 us), with trapezoidal and with gear integration alike. Steps of
   0.5 us and 0.25 us ran through; the slow ramp now takes 0.25 us, and the
   bench about 200 s a corner with the same figures to the printed digit at
   tt. Schematic blocks with the extracted core, after ed22071.

Control port
------------

Unknown outputs counted on known bits
   The first run of the control register's testbench counted 28,841 unknown
   outputs on a correct register. In Icarus 13, ``$isunknown`` applied to a
   concatenation returned 1 although every bit was known. The testbench now
   tests the reduction XOR of the outputs with ``=== 1'bx``, which catches x
   and z alike.

Delay buffers on CSB
   CSB first rose 425 ns into its clock period, as in a frame. The clock
   tree builder took that offset for latency and inserted 4,562 delay
   buffers, and detailed placement then failed (DPL-0036). CSB now rises at
   0 ns and SCK is shifted by half a period, which leaves 4 buffers.

Hold path through the counter's clear untimed
   The latch is clocked by CSB and reads the edge count that the same edge
   clears. OpenSTA leaves preset and clear arcs out by default, so that path
   was never checked. ``logic/qr_ctrl.sdc`` sets
   ``sta_preset_clear_arcs_enabled``, and the flow script passes it to every
   stage, because the SDC written between stages drops it. The path then
   holds with 0.53 ns at the fast corner (flow bench, after ed22071).

Density rules on a 100 um block
   The platform's KLayout deck reported 15 violations, all of them chip-level
   density and fill rules that a 100 um block cannot meet alone. The flow
   script runs the deck with density rules off.

Flow writing into its install folder
   Run as ``make -C $FLOW_HOME``, the final extraction wrote a scratch file
   into the flow's own folder. The script runs ``make -f`` from
   ``build/flow`` instead.

Level shifter slow to rise
   The first latch of qr_ls_h and qr_ls_l used 0.5/4 um cross-coupled PMOS,
   which charged the latch node slowly (8.3 ns rise at tt). At 0.5/2 um the
   rise is 3.7 ns, and the pull-downs keep 18 times the PMOS W/L.

Absent-DVDD detector leaking
   A detector made of one PMOS gated by DVDD with its source at VDD drew
   342 nA at ff_hot with DVDD at 1.08 V, because 0.82 V of gate drive made
   it fight the NMOS holding its output low. A diode-connected PMOS in series
   shares that voltage between two devices below threshold, and the current
   fell to about 1 nA.

Latch without a rest level
   A plain latch left OUT 1.9 V from its rest rail after DVDD fell at
   ff_hot, and on a VDD ramp with DVDD at 0 V the latch of qr_ls_l came up
   mid-rail and drew 16 uA. A pull on the latch's low side, on only while
   the detector sees DVDD absent, sets the rest level and fixes both.

Level shifter fall at low DVDD
   At ss_cold the DVDD inverter's PMOS has little overdrive, and the latch's
   fall slowed to 77 to 200 ns at a DVDD of 0.8 V. Widening that PMOS to
   2 um took the fall at 1.08 V from 1.97 to 1.67 ns.

Register model without a reset edge
   In the mixed-signal run, RSTB low from the first instant left the
   register unknown: the RTL resets on RSTB's falling edge, and a signal that
   starts low has none. The testbench holds RSTB high for the first
   nanosecond. On silicon the reset is asynchronous and acts on the level.

Initial time point with the register in the deck
   With the register's d_cosim instance in the deck, ngspice lowers trtol to
   1, and the transient started with 'uic' stopped at its initial time point
   in a bandgap PNP. Started from the operating point at 0 V, which is
   trivial, the run goes through.

Host waveforms with rounded times
   The host's PWL waveforms were first written with six significant digits,
   which rounded neighbouring SCK edges of a frame 1 ms into the run to the
   same time, and the transient produced no data. They are written with
   twelve.

Benches
-------

Operating points falling back to a short transient
   In the mismatch runs of the dc bench, a few operating points at ss_cold and
   ff_cold reported 0.64 V or even negative outputs. With reltol = 1e-4
   Newton's method failed on the kit's r3_cmc resistors of the divider, and
   gmin and source stepping failed after it. ngspice then took its default 10
   us transient operating point, which leaves the 75 to 120 us reference
   filter barely charged (REFF at 0.16 V). The options now keep the default
   reltol, the decks set nodes REFF and OUT with .nodeset, and a failed
   operating point falls back to a 2 ms transient (``optran``) that charges
   the filter, to within 49 uV in the budget's case below. The first point of
   a .dc sweep ignores .nodeset, so the line and load grid is run as separate
   operating points. No mismatch run then fell back to the transient
   (schematic, 38ea660); the supply-good detectors brought the fallback
   back, see below.

Budget's line shift on the transient fallback
   In the CI run at 752b20c the budget's line row read 1.321 at ff_hot
   (limit 1.25; 0.942 with the detector of db25869). The operating point at
   1.7 V failed Newton, gmin and source stepping, because the supply-good
   detector's hysteresis loop started from neither state, and the 2 ms
   transient fallback left REFF 49 uV short of its final value: a third of
   the 0.15 mV line shift. The bench runs with the supply good throughout,
   so it now sets HOLD to VSS with .nodeset; no operating point of the
   nominal decks or of their 30 samples falls back to the transient any
   more (some still need gmin stepping at tt, ss_cold and ff_cold), and the
   line row reads 0.942 to 0.960 at the five corners (signoff sim of
   budget, schematic, before the commit of the bench).

Cold operating points of the two channels
   In the CI run at c270db5 the dc testbench took about 20 s a run at tt but
   90 to 140 s at ss_cold, where every one of its 56 operating points of the
   two channels needed gmin stepping, so its 150 runs took about half an
   hour of the run. Both outputs are monotonic in supply and load, so the
   grid is now the ends and the middle of each (1.7, 1.8 and 1.9 V against
   50 uA, 1.525 mA and 3 mA), whose extremes are those of the full grid.

Load sink below ground
   An ideal current sink on OUT lets Newton's method drive the output
   tens of volts negative during iteration. The load is a sink of the set
   current times tanh(V(OUT) / 0.1 V), which is exact above 0.5 V and cannot
   pull below ground.

Noise analysis aborted
   The noise bench stopped with "too many iterations" while the reference
   source had no AC value. The reference source now carries AC 1, which
   names it as the noise input.

Worst PSRR frequency lost
   The psrr bench first looked up the frequency of its worst rejection by
   comparing each point with the value from ``meas ... min``. At tt no point
   compared equal and ``worst_mhz`` read 0. The bench now tracks the minimum
   itself over the sweep (22.4 MHz at tt, extracted core at 13e4232).

Results table stopped on the statistic rows
   Run on the reports of the CI run at 0c43e3c, ``doc/results.py`` stopped
   with "no run folder .../dc/tt,_3sigma_of_30_samples": it looked for the
   netlist behind each value in a folder named after the value's place, and
   a statistic over 30 samples has no folder of its own. A statistic now
   stands for the folders of all its samples, each of which must exist and
   hold the same netlist.

Temperature sweep in every trim run
   The whole CI run at ed22071 did not finish within its two hours. At tt
   one trim run took 75 s, of which VTAP's sweep over eleven temperatures,
   each a fresh operating point of the bandgap, took 42 s, and the trim runs
   150 times. No row reads that sweep, so ``design/trim.py`` runs it only
   with ``--temperature`` (the ``trimtc`` bench, which ``doc/plots.py`` runs
   for the trim and VTAP curves).

Code window against a fresh operating point
   A search that swept every eighth code and then the codes round the
   nearest of those cut the code sweep from 64 points to 25, but its second
   sweep starts from a fresh operating point of the whole receiver supply.
   In the CI run at cfe0920 that operating point failed in some mismatch
   samples at tt (gmin and source stepping, then the transient fallback, on
   'timestep too small' in a bandgap PNP at code 24), and each such run went
   on for minutes without figures. The run was stopped, and the search is
   again one sweep of all 64 codes, which continues from point to point.

Operating point of the trim in mismatch samples
   In the CI run at 229442f, 8 of the first 30 trim runs at tt stopped
   without figures: the fresh operating point of the whole qr_rx with both
   channels on failed gmin and source stepping, and the transient fallback
   ran for over ten minutes. The runs without mismatch pass at every corner.
   Three changes were tried on the failing samples, each after 229442f:

   - The code search with the LA channel off and a grid sweep that raises
     ENLA over its first points passed the eight samples at tt, but failed
     others at ss_cold (the search's operating point, where the nodesets
     put OUTLA in regulation) and at ff_cold (the grid's first point).
     Without those nodesets ff_cold failed without mismatch.
   - KLU in place of Sparse, on the deck of the first change, still
     failed samples at tt, ss_cold and ss_hot in gmin and source stepping.
   - Two transients from 0 V, a code search on VTAP's steps and the grid on
     held points, stopped on 'timestep too small' in a bandgap PNP when the
     code stepped, and read OUT at code 32 2 mV below the operating point
     1 ms after the ramp at tt.

   The trim's sampled rows stand in ``signoff/pending``; the bench runs as at
   229442f, with a four-minute time-out that ends a stuck run as a failure.
   The cause lies in the operating point of qr_rx itself, whose gmin
   stepping reports singular matrices at the bandgap's mirror and at the
   LA channel's Miller node. On the deck of tt sample 3 with qr_pgood
   replaced by a hold tied low, the operating point converged at once and
   the trim ran through, while the cell without its own nodeset still
   failed (runs after 6392298). The detector's node det is set by
   nanoampere currents and closed in a positive loop through the 140 um
   hysteresis device, so a detector with a stiffer node is the change to
   try next.

   The detector was redrawn (next note). With it, 29 of the 30 trim runs at
   tt passed; the one left, sample 8, failed the fresh operating point of the
   line and load grid at its first point (1.7 V, 50 uA), while the grid
   started at the trim's own point (1.8 V, 3 mA), where the code search had
   just converged, ran through. With the grid started there, samples 21 and
   29 failed: 21 at its trimmed code 24 at the trim's point (a plain ``op``
   there failed too, though the code search had passed through code 24), 29
   at the search's first point, code 0; both converge at the reset code 32.
   A deck that starts every sweep at code 32 and reaches the rest by
   continuation then lost 10 of 30 samples at ss_cold, in the grid's jumps
   from 3 mA to 50 uA and from 1.9 V with 6 mA to 1.7 V with 50 uA, and on a
   path that changes one of them at a time with a point halfway between,
   sample 3 at ss_cold failed its first operating point at code 32.
   Nodesets on the bandgap's nodes, at their levels of the nominal run at
   tt, made the failing operating points of samples 3 (ss_cold), 8 and 21
   (tt) converge, but failed tt sample 26, which converges without them,
   and at ss_cold, where the check's first point sits at -40 C, 9 of 30
   samples. The trim now holds all of these: one swept source for code and
   grid starting at code 32 at the trim's point, the code walked to the
   trimmed one by continuation, the grid's path, and three tries of
   nodesets (the bandgap at the corner's temperature, at 27 C, and none),
   each without the transient fallback, which had run for over ten minutes.
   All 30 samples at tt then gave figures; at ss_cold samples 17, 23 and 24
   failed all three tries at the search's first point (27 C, 1.8 V, code
   32). Sample 17 converges there with qr_pgood replaced by a released hold,
   and with the LA channel off: in the redrawn detector the mirror's gate m
   carries tens of nanoamperes at about 0.6 V, and gmin pulled low steals
   that current, towards bad. A mirror node stiff against gmin is the next
   change to try (runs before the commit of the deck). In the CI run at
   f356952, 5 of the 150 sampled runs failed all three tries, each at the
   search's first point: ss_cold samples 17, 23 and 24, ff_cold sample 28
   and ff_hot sample 25 (35 of 150 in the CI run at 295416c); 21 needed a
   second try and 10 a third. On the decks of the third try at ss_cold, a
   mirror of 10/2 and 20/2 um in place of 1/10 and 2/10 um, which puts m
   lower, let samples 17 and 24 converge but not 23 (runs after e8734e5;
   the change is not in the cell, and its trip points were not measured).
   With the detector that compares the divided supply with the reference,
   in the CI run at 1879727, 3 of the 150 sampled runs failed every try,
   again at the search's first point (tt sample 10, ss_cold sample 1,
   ff_cold sample 17); 15 needed a second try and 6 a third. Each of the
   three converged from its last try's nodesets with both supply-good holds
   set to VSS, as the budget's deck does (below). With the holds set on
   every try, ss_cold sample 4 and ff_cold sample 11 failed instead (signoff
   sim of trim, schematic, before the commit of the bench), so the holds are
   a fourth try after the other three. The dc testbench, which runs both
   channels in the good state, sets the holds too: its runs that fell back
   to the transient operating point went from 22 to 15 of 155 in the same
   signoff sim, with every dc row met. In the CI run at 005d3bb every one
   of the 150 sampled trim runs gave figures (15 needed a second try, 7 a
   third and 2 the fourth), and the five sampled trim rows were met.

   The retries of the trim bench stand in for an operating point of qr_rx
   that converges from any start; they are a testbench's measure, not the
   circuit's fix.

Co-simulation in a folder with capitals
   In the CI run at 96f43c7, made in a clone under a folder whose name held
   capital letters, every rxcosim row but the run without DVDD failed: OUT
   stayed at 0 V and 12 of 27 bits read back wrong. ngspice lowercases the
   d_cosim model line, so the absolute path of the Icarus image named a
   folder that does not exist, and Icarus never ran. Not mended: CI runs
   here from folders with lowercase names.

trimtc without its cells
   The trimtc testbench, the trim with VTAP over temperature that draws
   ``vtap.png``, had no cell list in ``signoff/quietrail.toml`` from
   295416c on, so every run stopped on the unknown subcircuit qr_trim, and
   the README blamed the trim's failing operating points for the missing
   curve. It now lists the trim's cells; its 30 samples at tt ran through
   (``make plots`` at 5947d97).

Supply-good detector against the operating point
   Gmin stepping pulls every weak node towards VSS. In the first detector,
   a PMOS pulled det high against 8 MOhm while the supply was good, so gmin
   pulled det, and the hold with it, to the bad side, and the hysteresis
   loop made the return a jump of the whole channel from held to
   regulating. Without the hysteresis device the operating point of tt
   sample 3 converged at once.

   - An NMOS detector, det low while good, passed 27 of 30 trim runs at tt
     (the samples that failed changed): its gate sat on the divider's tap,
     which gmin pulls low, towards bad. Without its hysteresis switch the
     failing sample converged.
   - The detector is now a PMOS whose gate sits on the tap, its current
     mirrored 1:2 into det against a 10 MOhm pull-up: a tap pulled low turns
     the PMOS further on, and det pulled low reads good, so every weak node
     moves towards good under gmin. The hysteresis switch shorts the foot
     of the divider.
   - A series NMOS that opened the PMOS's branch with EN low had its gate at
     VDD and its source at the mirror's 0.73 V, and starved the mirror at
     ss_cold: the falling trip read 1.495 V with 26 mV of hysteresis. The
     divider's top switch now feeds the PMOS's source as well.
   - With the pull-up's switch between resistor and det, the resistor's
     0.15 pF to substrate, charged to VDD while off, was shared onto det at
     a wake: HOLD rose for up to 5.6 us (ss_cold), long enough to empty the
     LA channel's filter, which must stay charged for a fast wake. The
     switch sits at VDD now; det stays below 0.3 V at the wake.

   Rising trip 1.45 to 1.53 V, falling 1.38 to 1.46 V, hysteresis 66 to
   70 mV, at most 0.78 uA (ff_hot), pgood testbench on the schematic at the
   five corners, before the commit of the cell.
