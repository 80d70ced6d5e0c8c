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
