Design review
=============

Each row below is a hazard of the regulator or of its verification: the case
that fails without the fix, its severity, the fix as built, and the row, test
or run that covers it. Figures in the Failing case column are estimates of the
unfixed design unless a run is named. Figures in the Covered by column of R1
to R33 come from the CI run at commit 0c43e3c unless another run is named;
those of the receiver supply's rows (R32, R34 to R39) from the CI run at
f356952, and R31's from the CI run at 1879727. These runs are ``bash .ci/run``
in a fresh clone, which runs ``signoff run`` on ``signoff/quietrail.toml``
(SIGNOFF OPEN, at f356952 and 1879727 on the trim's five sampled rows alone)
and on ``signoff/quietrail_core.toml`` (SIGNOFF PASS), with qr_core extracted
from its layout and the other blocks from their schematics. A row covered by
reading alone says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 36 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With gm1 near 180 uS and a Miller capacitor of 4 pF or less, the
       crossover lands at 6 to 24 MHz, beyond the light-load output pole,
       and the 50 uA phase margin falls to 30 to 48 degrees. An Rz tuned to
       that pole makes the 3 mA loop cross unity again near 30 MHz.
     - Cc is derived from the crossover, Cc = gm1 / (2 pi 1.2 UGF), and is
       8.9 pF of cap_cmim (77 x 77 um). Rz is 2.6 kOhm of rppd, below
       1 / (beta gm1), so its zero stays in the left half plane above the
       crossover.
     - ``phase_margin`` at 50 uA, 300 uA, 1 mA and 3 mA at every corner,
       64.1 degrees worst (ff_hot, 50 uA), CI run at 0c43e3c.
       ``tests/test_size.py`` holds the Cc and Rz equations of
       ``design/size.py``.
   * - R2
     - medium
     - With a 20 uA divider the pass device idles at 20 uA with no load.
       Its output pole falls toward the crossover, and the unloaded loop
       rings with about 20 degrees of margin at ff_hot. The start-up run does
       not excite the loop, so it cannot show this.
     - The divider carries 144 uA at tt (six 1.39 kOhm rppd units), the
       least current of the pass device.
     - ``phase_margin_noload`` (at least 45 degrees at iload = 0, every
       corner), 59.4 degrees worst (ff_hot), CI run at 0c43e3c.
   * - R3
     - medium
     - A 1 kHz reference filter becomes a 255 us time constant at ss_cold
       (rhigh at wcs and cold, MIM at wcs), and OUT is still 24 mV low at
       1 ms.
     - The filter is 7.1 MOhm of rhigh and 10.1 pF of cap_cmim, with a time
       constant of at most 140 us at every corner.
     - ``filter_tau``, 119.5 us worst (ss_cold), and ``startup``, 1.2013 to
       1.2024 V at 1 ms, CI run at 0c43e3c.
   * - R4
     - high
     - PSRR at 100 kHz is about 20 log(1 + UGF / 100 kHz). A 1 MHz crossover
       at tt drops to 0.82 MHz at the slow corners and gives 18.4 to 19 dB
       against 20 dB.
     - The crossover is at least 1.5 MHz at the slowest corner and aimed at
       2.7 MHz at tt. The constant-gm bias holds gm1 over temperature. The
       2.2 MHz aimed for at the slowest corner for the 26 dB stretch row is
       not reached (2.14 MHz at ss_hot).
     - ``psrr_100k`` and ``psrr_100k_stretch``, 26.2 dB worst (ss_hot), and
       ``ugf_floor`` (at least 1.5 MHz at 3 mA), 2.14 MHz worst (ss_hot), CI
       run at 0c43e3c.
   * - R5
     - medium
     - An ammeter inside qr_core is an ideal element that LVS refuses, and a
       device probe names nothing once the core is extracted, so the figure
       that shows the bias started would be void or lost.
     - Bias health is read from nets of qr_core itself: the voltage across
       Rs (net ``rs``) and the tail node (net ``tail``). No ammeter sits
       inside qr_core, and no testbench holds a device probe.
     - ``bias_start_20u``, ``bias_settled_1m`` and the operating-point bias
       rows of the noise, psrr and loop testbenches, all read from
       ``v(xdut.xopen.xcore.rs)`` on the extracted core, 274 uV/K worst
       (ss_hot), CI run at 0c43e3c.
   * - R6
     - medium
     - Without locked limits of its own, the drawn core's DRC and LVS would
       be judged under limits that the project writes itself.
     - The lock holds the core's limits (kind analog, the five corners,
       ``core_startup`` and ``core_area`` on qr_core alone), and
       ``signoff/quietrail_core.toml`` includes their copy.
     - ``signoff run signoff/quietrail_core.toml``, CI run at 0c43e3c: zero
       DRC errors, LVS match, ``core_startup`` 8.07 us worst (ss_hot, 30
       samples).
   * - R7
     - low
     - The noise budget blamed pair area for the band noise. With a pair
       sized for offset, flicker noise falls below thermal noise above about
       30 kHz, so gm1 sets the band noise.
     - The budget gives 40 uVrms to the first stage, 15 to the divider, 15
       to the filter and 10 to the pass device and bias.
     - ``noise`` and ``noise_stretch``, 45.4 uVrms worst (ff_hot), and
       ``budget_amplifier_noise``, 1.04 to 1.08, CI run at 0c43e3c.
   * - R8
     - medium
     - A loop probe cannot be placed inside qr_ldo, where FB is no port, and
       a loop deck rebuilt from the blocks loses the wire loads on FB and
       GATE, so ``phase_margin`` would judge a netlist that no other
       testbench uses.
     - qr_ldo_open holds every block and wire load with the feedback net
       split into FBO and FBI. qr_ldo is qr_ldo_open with FBO and FBI
       joined.
     - The loop rows on qr_ldo_open, CI run at 0c43e3c. Every other
       whole-regulator testbench instantiates qr_ldo or qr_ldo_open from the
       same cell files.
   * - R9
     - medium
     - With REF on the mirror's diode side a rise in FB lowers GATE, and the
       loop latches near VDD in any transient. The DC operating point still
       sits at 1.2 V, so ``function_tt`` alone cannot see it.
     - FB drives the diode-side device and REF the output-side device.
     - ``ota_polarity`` (GATE rises by at least 0.5 V as FB sweeps 0.96 to
       1.04 V), 1.2816 V worst (ss_hot), and the planted fault
       ``swapped_pair_inputs``, caught, CI run at 0c43e3c.
   * - S1
     - medium
     - A weak start-up that leaves the bias at 0.1 uA instead of 5 uA, or a
       bias that starts only at 500 us, still lets the unloaded output reach
       1.2 V by 1 ms. The AC testbenches start from an operating point that
       finds the healthy state, so PSRR would fall to about 2 dB unnoticed.
     - The voltage across Rs over absolute temperature is held between 230
       and 370 uV/K at 20 us and at 1 ms of the start-up run. A 0.1 uA bias
       reads below 10 uV/K.
     - ``bias_start_20u`` and ``bias_settled_1m`` at every corner, 274 to
       320 uV/K, CI run at 0c43e3c.
   * - R10
     - high
     - The extracted core is one flat netlist. A probe through qr_ldo such as
       ``v(xdut.xopen.xcore.xota.tail)`` names no vector once the core is
       extracted, so every whole-regulator run would be void.
     - qr_ota brings its tail out as port TAIL and qr_bias its Rs node as
       port RS. qr_core wires them to its own nets ``tail`` and ``rs``, the
       layout labels ``tail``, ``rs`` and ``NB`` in its top cell, and every
       testbench probes ``v(xdut.xopen.xcore.tail)`` and
       ``v(xdut.xopen.xcore.rs)``.
     - Every whole-regulator row of ``signoff/quietrail.toml`` on the
       extracted core, CI run at 0c43e3c.
   * - R11
     - high
     - The planted fault ``swapped_pair_inputs`` patched only the
       schematic, which the testbenches no longer simulate once qr_core has
       its layout, so the fault would go uncaught.
     - The patch also swaps the pair's gate straps in ``layout/core.py``,
       and the fault's build step remakes the GDS.
     - The fault ``swapped_pair_inputs`` on ``ota_polarity``, caught, CI run
       at 0c43e3c.
   * - R12
     - medium
     - A pair finger moved out of the centroid but still wired to its own
       device passes LVS and moves no figure, because the kit's mismatch is
       random per device. A tie ring opened by a few microns leaves every N+
       point within 20 um of a tie.
     - The layout fault is a finger of the FB device whose drain is strapped
       to GATE, which LVS sees as 9 fingers against 7.
     - The fault ``pair_finger_strapped`` on ``lvs`` of
       ``signoff/quietrail_core.toml``, caught, CI run at 0c43e3c.
   * - R13
     - medium
     - A circuit fault cannot fail the model's error row, because the model
       takes its parameters from the same faulted blocks.
     - The model testbench prints its own UGF and PSRR at 100 kHz, held by
       rows at 1.5 MHz and 20 dB, and the circuit fault is aimed at the UGF
       row.
     - ``model_ugf``, 2.15 MHz worst (ss_hot), ``model_psrr_floor``,
       26.2 dB worst (ss_hot), and the fault ``tail_units_dropped`` on
       ``model_ugf``, caught, CI run at 0c43e3c.
   * - R14
     - low
     - A start-up inject NMOS placed in the PMOS n-well extracts as a well
       tie, so the extracted core would lose its start-up pull-down.
     - The inject device sits in the NMOS unit array beside the sense
       device, inside the substrate-tie ring.
     - LVS of qr_core, and ``core_startup`` over 30 samples at every corner,
       8.07 us worst (ss_hot), CI run at 0c43e3c.
   * - R15
     - medium
     - The noise, psrr and loop testbenches start from .op. Printing the
       bias figures without holding them lets an operating point in the dead
       bias state read a quiet output and pass.
     - Each of these testbenches holds its output at the operating point
       within 1.176 to 1.224 V and the voltage across Rs within 230 to
       370 uV/K.
     - ``noise_op_out``, ``noise_op_bias``, ``psrr_op_out``,
       ``psrr_op_bias``, ``loop_op_out`` and ``loop_op_bias`` at every
       corner, outputs 1.2004 to 1.2024 V and 274 to 320 uV/K, CI run at
       0c43e3c.
   * - R16
     - low
     - Rz's rppd body in qr_miller tied to the global node 0 is a hidden
       connection that a drawn top level or another ground would not see.
     - qr_miller has a VSS port like the other blocks, and Rz's body is on
       it.
     - Reading only (``cells/qr_miller.spice``). Every testbench grounds VSS
       at node 0, so no row or test would fail with the body back on node 0.
   * - R17
     - low
     - ``make check`` stops on a missing pytest on a machine with only the
       system's Python.
     - ``requirements.txt`` pins the packages, and the Makefile installs
       them into ``build/venv`` before it uses them. ``.ci/run`` calls the
       same targets.
     - CI run at 0c43e3c, in which ``.ci/run`` installs no Python package
       itself (only make, patch, python3 and python3-venv) and ``make
       check`` runs pytest from ``build/venv``.
   * - R18
     - low
     - Above the crossover the supply reaches the output with slight gain,
       down to about -1.5 dB near 20 MHz, and no row covers that band.
     - None, as it is not a fault of the design. The psrr testbench prints
       the worst rejection (``worst_db``) and its frequency
       (``worst_mhz``), and the datasheet shows the whole curve with its
       worst point marked.
     - Reading only. No row judges ``worst_db``. The datasheet's PSRR curve
       marks the worst point of its own run.
   * - R19
     - high
     - The measurement code behind locked rows had no test: the model's
       PSRR error and its worst-difference pick, the signed peak and rms of
       the load record, the worst, corner and range cells of the results
       table, the crossings script, and the extremum loops inside the dc and
       psrr testbenches. A swapped sign or a factor of 2 in any of them
       would pass CI.
     - Each has pytest tests on a known answer, with the worst value placed
       first and last, unequal grids, and missing and garbled inputs. The
       loops of ``benches/dc.sp`` and ``benches/psrr.sp`` are read from the
       decks and run on stand-ins with a known minimum, maximum and notch.
       The trim search of ``design/trim.py`` is tested the same way.
     - ``tests/test_psrr_errors.py``, ``test_records.py``,
       ``test_results.py``, ``test_crossings.py``, ``test_deck_loops.py``
       and ``test_trim.py``, and the planted fault ``psrr_worst_swapped``,
       CI run at 0c43e3c.
   * - R20
     - medium
     - This table told of reviewers and of a plan that the repository does
       not hold, and some rows were untrue of the built design.
     - The table lists hazards alone, each with the row, test or run that
       covers it and the commit of that run.
     - Reading only, against the CI run at 0c43e3c.
   * - R21
     - medium
     - ``doc/results.py`` wrote "extracted" into the Source column by hand,
       so a run with the core on its schematic would be published as
       extracted.
     - The label is read from each run's own netlist, and the script stops
       where the runs of one row disagree.
     - ``tests/test_results.py`` with netlists of a schematic run and of an
       extracted run, CI run at 0c43e3c.
   * - R22
     - medium
     - The loop, load-step and start-up curves were drawn at tt alone, while
       the worst cases lie at ff_hot, ss_hot and ss_cold, and no limit was
       drawn.
     - Each curve is drawn at the corner nearest its limit in its own run,
       beside tt, with the limit.
     - The datasheet's curves (``make plots``), ``tests/test_plots.py``.
   * - R23
     - medium
     - Skipped or unmet items were not written down (antenna and density
       rules, the kit PMOS of the corestart testbench, the 2.2 MHz aim
       missed at ss_hot), and the crossings left out the psrr, noise and
       load-step testbenches.
     - Each item is listed with its reason under Not run or not met. The
       crossings run those testbenches and list what they leave out.
     - ``doc/crossings.rst`` (``make crossings``), README and datasheet.
   * - R24
     - low
     - A patch leftover was committed, a generated test table named no
       generator, and figures in the design notes named no run, two of them
       stale.
     - The leftover is removed and ``*.orig`` and ``*.rej`` are ignored. The
       table's generator is committed beside it and a test rebuilds it byte
       for byte. Each figure in the design notes names its commit and
       source.
     - ``tests/test_gmid.py``, reading of ``doc/design_notes.rst``.
   * - R25
     - medium
     - The single-row PMOS mirrors gave both end fingers, whose diffusion
       edge is 0.35 um from the gate, to the diode side: a length-of-diffusion
       stress of 0.285 against 0.157 per um (first-stage mirror) and 0.343
       against 0.164 (bias mirror). The kit's model has no such term, so no
       testbench would show the systematic mirror error of silicon.
     - Both mirrors are drawn in two rows, ABBA over BAAB for the first stage
       and AB over BA for the bias, so the matched devices hold end and inner
       fingers equally.
     - ``tests/test_layout_rows.py`` reads the rows of the built GDS and
       fails on the former single-row mirror (pytest, run at 60b09a1).
   * - R26
     - medium
     - A fifth of the core's box was empty (x 194 to 317 um, y 43 to 91 um),
       because the 305 um unit array set the box.
     - The unit array is four rows with tie strips between them, and the
       core is 187.7 by 113.6 um.
     - ``core_area_max`` (at most 23,000 um2): 21,317 um2, ``signoff run
       signoff/quietrail_core.toml`` at 60b09a1 (SIGNOFF PASS).
   * - R27
     - low
     - The pair's tail track ran the array's length between pb, which
       follows VDD, and NB: 29 fF to pb and 24 fF to NB of its 107 fF.
     - The tail track runs only over the tail units, with a VSS track on
       each side.
     - The extracted netlist of 60b09a1: 0.5 fF to pb and 18.3 fF to NB,
       the rest from the tail units' own drain straps beside their gates.
   * - R28
     - low
     - The layout plot could not show the matched rows: every finger looked
       alike and the labels overprinted.
     - ``layout/plot.py`` colours each finger by its device, names the
       regions and adds insets of the pair and mirror rows.
     - The committed ``doc/qr_core_layout.png``, read.
   * - R29
     - high
     - A bandgap start-up that releases on branch current, as qr_bias's
       does, leaves the loop nothing to correct: below about 60 % of the
       final current the PNPs barely conduct, both nodes sit at R1 times the
       current, and the amplifier sees only its own offset. Every sample
       whose offset has the wrong sign falls back.
     - The start-up compares node A with a replica junction at about
       0.1 uA, injects up to 0.2 uA into node A and kicks the amplifier's
       tail while A is low, and releases once A nears the replica's level;
       with EN low it is off. The tail (1 uA) stays below the second
       stage's current at every corner, so the Miller capacitor cannot drag
       the mirror's gates down after an overshoot and re-arm the start-up
       (doc/design_notes.rst, Bandgap start-up ringing at ss_cold).
     - ``bgr_startup``, 30 mismatch samples at every corner, ss_cold at
       -40 C among them, CI run at 0c43e3c.
   * - R30
     - high
     - An amplifier whose output is referred to VSS moves the mirror's
       gates with the supply only through an input error, and VTAP's supply
       gain becomes about R2 / (k dZ A): near -26 dB for a gain of 365, so
       OUT on the internal reference would move some 12 mV over the line
       range. Above the bandgap loop's crossover VTAP follows the supply
       whatever the gain, and OUT's rejection at 100 kHz read 18.1 dB at
       ff_hot with VTAP wired straight to the selector (rxpsrr, schematic
       variant of 2c309d1).
     - The amplifier's second stage is an NMOS on a PMOS load from VDD, so
       AMP is referred to VDD; a cascoded first stage gives a loop gain of
       114 to 123 dB over the corners (``tdc_db``). The mirror drains are cascoded. qr_refbuf ends in a
       10 kHz low-pass before the selector, and VTAP stays unfiltered for
       the trim.
     - ``bgr_psrr_dc`` (at least 60 dB at DC), ``rx_psrr_dc`` and
       ``rx_psrr_100k`` on the internal reference, the trim rows over 1.7 to
       1.9 V, and the loop gain printed by bgrloop (``tdc_db``), CI run at
       0c43e3c.
   * - R31
     - medium
     - On a 1 ms supply ramp with the reference already present, OUT
       followed VDD to 1.272 V at ff_hot (1.250 V at tt) before the first
       stage could pull GATE up near 1.28 V.
     - Each channel has a supply-good detector (qr_pgood, rising trip 1.5
       times the reference, falling 1.43 times, R43) that holds the filter
       node REFF at VSS until it trips, so a power-up on a supply ramp of
       10 us or longer is the filter's soft start; no row covers faster
       ramps. A hold switch on GATE was tried and removed, because it
       broke the operating point; with REFF at VSS the first stage lifts
       GATE itself (``doc/design_notes.rst``).
     - ``rx_peak_fast``, ``rx_peak_la_fast``, ``rx_peak_slow`` and
       ``rx_peak_la_slow`` (at most 1.26 V) and the pgood rows at every
       corner: 1.2027 V at most (ff_hot), CI run at 1879727.
   * - R32
     - medium
     - A reset of the latch alone would leave the shift register, and so
       SDO, unknown after reset; a reset to zeros would let a bare CSB pulse
       copy en = 0 into the latch; and a frame of eight or ten edges would
       shift every bit one place.
     - RSTB sets the latch and the shift register alike to the reset word,
       and CSB rising writes the latch only after exactly nine SCK edges, the
       count saturating so that a long frame never wraps round to nine.
     - ``ctrl_failures`` and ``ctrl_unknowns`` (2,017 frames against a
       reference model, frames of 0, 8, 10, 16 and more edges, reset in a
       frame), the planted fault ``ctrl_count_wraps`` caught by
       ``ctrl_failures``, and ``cosim_readback`` in the mixed-signal run.
   * - R33
     - medium
     - The bandgap's two paths around the mirror differ by about 2.8 in
       impedance (Z_A about 12 kOhm, Z_B about 34 kOhm). If the path through
       R0 and the eight PNPs is the positive one the core latches. Once the
       bandgap is drawn, its amplifier output and mirror gate would be one
       extracted net and no loop bench could break it.
     - The b tap drives the first stage's output side, which makes that path
       the negative one. qr_bgr_open keeps AMP and MG as ports, and qr_bgr
       joins them, as qr_ldo joins FBO and FBI.
     - ``bgr_stability`` and ``bgrloop_op`` at every corner on the
       schematic; the planted fault ``bgr_inputs_swapped`` (the inputs
       exchanged: VTAP at 1.70 V, no crossover), caught by ``bgrloop_op``,
       CI run at 0c43e3c. The extracted bandgap is not drawn yet.
   * - R34
     - high
     - At ss_cold on a 1 ms ramp some samples held both PNPs nearly off
       until VDD reached about 1.55 V, and stayed there with VDD held at
       1.5 V. The start-up's sense device has its source on node A, so the
       injection switch lacked the headroom to conduct at -40 C.
     - A second injection path turns the start-up's k into a gate that
       swings to VSS and steers a quarter mirror unit into A until k is
       released, so the injection scales with the core's current.
     - ``bgr_min_supply`` (at most 1.5 V, 30 samples at ss_cold and
       ff_cold): 1.351 V at worst (ss_cold), CI run at f356952.
   * - R35
     - low
     - The reference added 34 uVrms in quadrature to OUT's noise at ff_hot
       (56.6 against 45.5 uVrms on the VREF pin), above its planned share.
     - The buffer's low-pass is 3 MOhm of rhigh with 12 pF.
     - ``rx_noise_plan`` (at most 60 uVrms at every corner): 49.0 uVrms at
       ff_hot, CI run at f356952.
   * - R36
     - low
     - The trim curves named five corners but showed three, and the spread
       of VTAP's temperature coefficient over the samples was not drawn.
     - One corner of each process in the trim curve, and VTAP against
       temperature for the 30 trimmed samples at tt with the spread of the
       box coefficient.
     - ``trim.png`` (``make plots`` at 3ec1876) and ``vtap.png`` (``make
       plots`` at 5947d97: 8.3 to 19.2 ppm/K over the 30 samples).
   * - R37
     - medium
     - CI went from 7 to 38 minutes, and the LA channel's sampled rows as
       first planned would add 150 to 300 simulator runs.
     - OUTLA's sampled figures come from the dc and trim testbenches' own
       runs on the same netlists; the minimum-supply check runs at the two
       cold corners alone, with its reason in the row; the README states
       CI's duration and its number of simulator runs.
     - The whole CI run at c270db5 was stopped after 28 minutes in the dc
       testbench, and the one at ed22071 did not finish within two hours.
       The dc grid was cut to its ends and middle, the trim's temperature
       sweep moved out of CI, and rxstart and rxstep run on longer steps.
       The CI run at f356952 took 68 minutes on eight cores for about 690
       simulator runs of the regulator and 150 of the core, a trim run
       whose operating point fails being repeated up to three times; the
       README states the cost.
   * - R39
     - high
     - bgr_startup's figure, the time to come within 1 % of the run's own
       final value, passes a die that stalls, because a stalled VTAP reaches
       its own final value at the end of the ramp.
     - bgrstart's final VTAP is held in every sample, and the minimum
       supply is a row of its own (R34).
     - ``bgr_final`` (0.95 to 1.05 V, 30 samples at every corner): 1.0222 V
       at worst (ff_cold), CI run at f356952.
   * - R43
     - high
     - At ss_hot_bcs the first qr_pgood tripped at 1.721 V; neither output
       started at 1.7 V.
     - Divided VDD against the channel's reference; trips are rhigh
       ratios.
     - ``pgood_rise_samples``, ``rx_startup`` at the crossings: 1.517 V,
       1.2027 V at worst (``make crossings``, 06ae436).
