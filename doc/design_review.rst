Design review
=============

The plan (block diagram, budgets and locked limits) was reviewed before any
circuit existed by reviewers who had only the specification and the plan. They
worked concrete cases by hand and reported only faults they could show. A second
reading of the plan and the specification added the start-up case S1. Each
finding below is held by a test or a signoff row, named in the last column.
Simulated figures in the Fix column come from ``signoff run
signoff/quietrail.toml`` (run of 2026-12-25) on the schematic; the figures of
the Failing case column are the reviewers' hand estimates of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A Miller capacitor of 4 pF or less with gm1 near 180 uS puts the
       crossover at 6 to 24 MHz, beyond the light-load output pole, so the
       50 uA phase margin falls to 30 to 48 degrees. Tuning Rz to that pole
       makes the 3 mA loop cross unity again near 30 MHz.
     - Cc is derived from the crossover, Cc = gm1 / (2 pi 1.2 UGF), giving
       8.9 pF (77 x 77 um cap_cmim). Rz is 2.6 kOhm, below 1 / (beta gm1), so
       its zero stays in the left half plane above the crossover.
     - ``phase_margin`` at 50u, 300u, 1m and 3m at every corner;
       ``design/size.py``
   * - R2
     - medium
     - With a 20 uA divider the pass device idles at 20 uA, its output pole
       falls below the crossover and the unloaded loop rings with about
       20 degrees of margin at ff_hot. The start-up run does not excite the loop, so
       it cannot show this.
     - The divider carries 144 uA (six 1.39 kOhm rppd units), the least pass
       current, which holds the no-load output pole above the crossover.
     - ``phase_margin_noload`` (at least 45 degrees at iload = 0, every
       corner)
   * - R3
     - medium
     - A 1 kHz reference filter becomes a 255 us time constant at ss_cold
       (rhigh wcs and cold, MIM wcs), and OUT is still 24 mV low at 1 ms.
     - The filter is 7.1 MOhm of rhigh and 10.1 pF of cap_cmim, 75 us at tt
       and 119 us at ss_cold against a 140 us ceiling.
     - ``startup`` at every corner; ``filter_tau`` (at most 140 us)
   * - R4
     - high
     - PSRR at 100 kHz is about 20 log(1 + UGF / 100 kHz). A 1 MHz crossover
       at tt drops to 0.82 MHz at the slow corners and gives 18.4 to 19 dB
       against 20 dB.
     - The crossover is at least 1.5 MHz at the slowest corner (2.7 MHz at
       tt). The constant-gm bias holds gm1 over temperature.
     - ``psrr_100k``, ``psrr_100k_stretch`` and ``ugf_floor`` (at least
       1.5 MHz at 3 mA) at every corner
   * - R5
     - medium
     - An ammeter or a device probe inside qr_core names nothing once the
       core is extracted, so the figure that shows the bias started would be
       lost or void.
     - Bias health is read from nets: the voltage across Rs (net ``rs`` of
       qr_bias) and the tail node (net ``tail`` of qr_ota).
     - every bench prints ``vrs_mv`` and ``tail_v``; the decks use no device
       probe
   * - R6
     - medium
     - The drawn core has no locked limits of its own yet, so its DRC and
       LVS would be judged under limits the project writes itself.
     - The core's analog configuration waits for its own locked limits file.
     - listed in ``signoff/pending`` under ``quietrail_core``
   * - R7
     - low
     - The noise budget blamed pair area for the band noise. With an
       offset-sized pair, flicker noise falls below thermal noise above
       about 30 kHz, so gm1 sets the band noise.
     - Noise budget rewritten: first stage 40, divider 15, filter 15, pass
       and bias 10 uVrms.
     - ``noise`` and ``noise_stretch`` at every corner
   * - R8
     - medium
     - A loop probe cannot be placed inside qr_ldo, and a loop deck rebuilt
       from the blocks loses the wire loads on FB and GATE.
     - qr_ldo_open holds every block and wire load with the feedback net
       split into FBO and FBI. qr_ldo joins them, so every bench shares one
       netlist.
     - ``benches/loop.sp`` on qr_ldo_open; every other bench on qr_ldo
   * - R9
     - medium
     - With REF on the mirror's diode side a rise in FB lowers GATE. The
       loop latches near VDD in any transient, yet the DC operating point
       still sits at 1.2 V, so ``function_tt`` alone cannot see it.
     - FB drives the diode-side device and REF the output-side device.
     - ``ota_polarity`` (GATE rises by at least 0.5 V as FB sweeps 0.96 to
       1.04 V), with the planted fault ``swapped_pair_inputs``
   * - S1
     - medium
     - A weak start-up that leaves the bias at 0.1 uA instead of 5 uA, or a
       bias that starts only at 500 us, still lets the unloaded output reach
       1.2 V by 1 ms. The AC benches start from an operating point that finds
       the healthy state, so PSRR would fall to about 2 dB unnoticed.
     - The voltage across Rs over absolute temperature is held between 230
       and 370 uV/K at 20 us and at 1 ms of the start-up run. The design
       value is 274 to 320 uV/K over the corners, and a 0.1 uA bias reads
       below 10 uV/K.
     - ``bias_start_20u`` and ``bias_settled_1m`` at every corner

Second round
------------

The first circuit was read as netlists, decks and waveforms, and the plan's
sections on the drawn core, the error budget and the model were read against
the specification and the sign-off tool's manual. The findings below were
fixed in the plan before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - The extracted core is one flat netlist, and a probe through qr_ldo
       such as ``v(xdut.xopen.xcore.xota.tail)`` names no vector once it is
       extracted, so every whole-regulator run would be void.
     - qr_ota brings its tail out as port TAIL and qr_bias its Rs node as
       port RS. qr_core wires them to its own nets ``tail`` and ``rs``, the
       layout labels ``tail``, ``rs`` and ``NB`` in its top cell, and every
       bench probes ``v(xdut.xopen.xcore.tail)`` and
       ``v(xdut.xopen.xcore.rs)``.
     - every whole-regulator bench of ``signoff/quietrail.toml`` on the
       extracted core; the ota bench at tt gave 1.433 V with and without
       ``--schematic``
   * - R11
     - high
     - The planted fault ``swapped_pair_inputs`` patched only the schematic,
       which the benches no longer simulate once qr_core has its layout, so
       it would go uncaught.
     - The patch also swaps the pair's gate straps in ``layout/core.py``, and
       the fault's build step remakes the GDS.
     - the fault ``swapped_pair_inputs`` on ``ota_polarity``
   * - R12
     - medium
     - A pair finger moved out of the centroid but still wired to its own
       device passes LVS and moves no figure, because the kit's mismatch is
       random per device. A tie ring opened by a few microns leaves every N+
       point within 20 um of a tie.
     - The layout fault is a finger of the FB device whose drain is strapped
       to GATE, which LVS sees as 9 fingers against 7.
     - the fault ``pair_finger_strapped`` on ``lvs`` in
       ``signoff/quietrail_core.toml``
   * - R13
     - medium
     - A circuit fault cannot fail the model's error row, because the model
       takes its parameters from the same faulted blocks.
     - The model bench prints its own UGF and PSRR at 100 kHz, held by rows
       at 1.5 MHz and 20 dB, and the circuit fault is aimed at one of them.
       With two of the four tail units dropped, ``signoff sim`` of the model
       bench at ss_hot gave a model UGF of 1.21 MHz against 2.15 MHz, while
       the error row read 0.03 dB.
     - the fault ``tail_units_dropped`` on ``model_ugf``
   * - R14
     - low
     - A start-up inject NMOS placed in the PMOS n-well extracts as a well
       tie, so the extracted core would lose its start-up pull-down.
     - The inject device sits in the NMOS unit array beside the sense
       device, inside the substrate-tie ring.
     - LVS of qr_core; ``core_startup`` in 30 samples at every corner
   * - R15
     - medium
     - The noise, psrr and loop benches start from .op and print the bias
       figures without holding them. An operating point in the dead bias
       state reads a quiet output and passes.
     - Each of these benches holds its output at the operating point within
       1.176 to 1.224 V and the voltage across Rs within 230 to 370 uV/K.
     - ``noise_op_out``, ``noise_op_bias``, ``psrr_op_out``,
       ``psrr_op_bias``, ``loop_op_out`` and ``loop_op_bias`` at every
       corner
   * - R16
     - low
     - Rz's rppd body in qr_miller was tied to the global node 0, a hidden
       connection that a drawn top level or another ground would not see.
     - qr_miller has a VSS port like the other blocks.
     - the dc and loop benches
   * - R17
     - low
     - ``make check`` stopped on a missing pytest on a machine with only the
       system's Python.
     - ``requirements.txt`` pins the packages, and the Makefile installs them
       into ``build/venv`` before it uses them. ``.ci/run`` calls the same
       targets.
     - ``.ci/run`` in a fresh clone with an empty HOME
   * - R18
     - low
     - Above the crossover the supply reaches the output with slight gain,
       which no row covers. ``signoff sim`` of the psrr bench on the
       extracted core gave -1.52 dB at 22.4 MHz (tt) and -1.35 dB at
       20.0 MHz (ss_hot).
     - Not a fault of the design. The psrr bench prints the worst rejection
       (``worst_db``) and its frequency (``worst_mhz``), and the datasheet
       shows the whole curve with its worst point marked.
     - the psrr bench's figures; ``doc/psrr.png`` in the datasheet
