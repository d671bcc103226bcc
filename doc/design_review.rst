=============================
Skova-Shaper design review
=============================

1. Scope
========

The plan of the front end was reviewed before design work by reviewers who
had only the specification, its locked limits and the plan. Each finding was
worked as a concrete failing case, the plan was then fixed, and every finding
is tied to the bench, test or run that covers it. A second reading of the
plan added cases S1 to S3. Status reflects the runs listed in section 4.

2. Findings of the first review
===============================

The first review's findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A six-pole fit keeps the half-bit ratios within 0.08 of d only between
       0.93 and 1.08 times its time constants, and the chain's own poles add
       0.02 to r+, so ss_hot (R*C +7 %) misses.
     - serious
     - The fit holds the measured chain poles fixed and minimises the worst E
       over the locked corners' time-constant factors. Shaping capacitors are
       nmos devices in inversion, so R*C moves with the oxide and not with the
       cmim corner.
     - fit bench (row fit_ratio_error), pulse bench at every corner (worst
       0.066 at ff_cold).
   * - R2
     - The block gain minima multiply to 61 dBOhm, below the 62 dBOhm limit.
     - serious
     - Minima raised. The stage gains as built are listed in the README.
     - ac bench at every corner, Cpd 0.2 and 0.4 pF (worst 67.0 dBOhm at
       ff_cold).
   * - R3
     - The buffer output falls below its sinks' saturation at ss_cold, and an
       nmos sense pair would be off there.
     - serious
     - Gain-stage load drop kept below 0.2 V, low-density followers, pmos
       sense pair.
     - Operating point at ss_cold in the design notes, eye bench at ss_cold.
   * - R4
     - With a coupled booster the input DC level is open-loop and the input
       sink leaves saturation at ss_cold.
     - moderate
     - M1's gate bias comes from a replica of M1 at the target input level.
     - rgc bench operating point (sink margin) at every corner.
   * - R5
     - Reading the eye reference without its zero level makes a 45 % eye
       read 71 %.
     - moderate
     - h(t) is always the output minus the mean of the 8 bits before a pulse.
     - Tcl tests with a shifted baseline (pulse and eye), eye bench.
   * - R6
     - A 0 V slicer decides at the data mean, not at d.
     - moderate
     - The decision threshold is the zero level plus d*h(t_s); errors and
       width at 0 V are printed beside it.
     - eye bench figures at both thresholds, Tcl test of a shifted baseline.
   * - R7
     - Transients started away from the loop's settled state step the mean
       and let the zero level drift.
     - moderate
     - DC source at the pattern mean plus a zero-mean PWL that starts at 0;
       the integrator drift is printed.
     - Rows pulse_drift and eye_drift (at most 1 mV).
   * - R8
     - Fast transistors with wcs passives miss the ratio row.
     - moderate
     - Run outside CI and listed.
     - Not run yet (pending row corner_crossings).
   * - R9
     - The offset-loop tail adds ISI.
     - minor
     - Loop corner 20 to 100 kHz, tail counted in isi_pct.
     - loop bench corner at every corner, pulse bench.
   * - R10
     - The RGC loop gain is band-pass and crosses unity twice.
     - minor
     - Phase margin taken at the last crossing, both printed.
     - Tcl test of a two-crossing loop gain, rgc bench.
   * - R11
     - The offset relies on a DC loop gain the plan did not budget.
     - minor
     - DC loop gain of at least 10 budgeted, pmos sense pair of large area.
     - offset bench, 30 samples. The DC loop gain reached is 3.2 to 6.7
       (pending row offset_loop_dc_gain), and the offset row holds.
   * - R12
     - The noise figure and its budget disagree.
     - minor
     - in_rms_na is the literal inoise integral, the output noise over the
       30 MHz transimpedance is printed beside it.
     - noise bench at every corner. The per-source budget is not extracted
       yet (pending row noise_contributions).
   * - R13
     - The current ceilings exceed the power budget.
     - minor
     - Ceilings adding up to 6.2 mA with the references.
     - power bench at tt.
   * - R14
     - The CPU estimate missed the runs per Cpd.
     - minor
     - Estimate corrected.
     - CI log of the whole sign-off run with its wall time.

3. Cases of the second reading
==============================

The second reading of the plan gave three cases, listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Transimpedance, ratios, ISI and noise are held on extracted transistors,
       but the plan judged them on schematics only, with one row on the drawn
       core alone. Wiring that slows the drawn RGC and shaper1 by 10 % more
       than estimated would pass both configurations and miss the ratio row.
     - serious
     - The core configuration must run the extracted core inside the full
       chain, with the other blocks as schematics, for those four rows at all
       four corners.
     - Not built yet, the core is not drawn (pending row layout_core).
   * - S2
     - The plan's tolerance study assumed three complex pairs, while the
       blocks make two pairs and three real poles.
     - serious
     - The study was repeated for two pairs and three real poles (structure B)
       with the measured chain poles held fixed. It reaches a worst ratio
       error of 0.060 over the corner factors, so no third pair is needed.
     - fit bench and row fit_ratio_error; fit/report.txt.
   * - S3
     - The bias currents had no stated law, yet they set the gm of every
       shaper. With constant references a gm-set pole moves about 12 % at
       ff_cold.
     - moderate
     - The iref pins are specified as 50 uA at 27 C, rising 1670 ppm/K (the
       mean of a PTAT and a constant reference) and inverse to the rppd
       sheet, within +-5 %. Every bench uses that law through one fixture.
       The shapers set Q through gm*R products, and the slope was chosen
       on the pulse bench: a full PTAT slope left ss_cold at a ratio error
       of 0.091, a constant current left ff_cold at 0.082, and the half
       slope gives 0.053 and 0.066.
     - Every bench. The tolerance sweep is not run yet (pending row
       iref_tolerance).

4. Status
=========

Figures above come from the schematic sign-off run named in the README. Every
locked row that has a bench is met on the schematic at the four corners. R1
is covered on the schematic only; its extracted form waits for the drawn core
(S1), and R8 for the crossing runs.
