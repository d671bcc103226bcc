=============================
Skova-Shaper design review
=============================

1. Scope
========

The plan of the front end was reviewed before design work by reviewers who
had only the specification, its locked limits and the plan. Each finding was
worked as a concrete failing case, the plan was then fixed, and every finding
is tied to the bench, test or run that covers it. A second reading of the
plan added cases S1 to S3. The landed circuit was reviewed again by reading
its netlists and waveforms and by runs outside CI, which gave findings L1 to
L10. The review of the second landing, with the drawn core and the model,
gave M1 to M8, the review of the third landing N1 to N10, and the review of
the calibrated-mode plan T1 to T5, and the review of the calibrated-mode
landing P1 to P10. Status reflects the runs named in section 10.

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
     - `make operating-points`: input sink margin 56 to 297 mV over the
       corners.
   * - R5
     - Reading the eye reference without its zero level makes a 45 % eye
       read 71 %.
     - moderate
     - h(t) is always the output minus the mean of the 8 bits before a pulse.
     - Tcl tests with a shifted baseline (pulse and eye), eye bench.
   * - R6
     - A 0 V slicer decides at the data mean, not at d.
     - moderate
     - Superseded by L2. The limiting amplifier slices at 0 V, where the
       eye of the landed chain is 0.87 UI wide at ss_cold. Errors and width
       at the zero level plus d*h(t_s) are printed beside.
     - eye bench figures at both thresholds, Tcl tests eye-1.6 to eye-1.9.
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
     - The reference law no longer follows the rppd sheet (L5), and the
       crossings are run as a configuration of their own.
     - signoff/crossings.toml, run by CI, every row met at six crossings.
   * - R9
     - The offset-loop tail adds ISI.
     - minor
     - Tail counted in isi_pct. The loop corner is 190 to 310 kHz, below
       the specification's 1 MHz.
     - loop bench corner at every corner, pulse bench (isi at most 4.7 %).
   * - R10
     - The RGC loop gain is band-pass and crosses unity twice.
     - minor
     - Phase margin taken at the last crossing, both printed.
     - Tcl test of a two-crossing loop gain, rgc bench.
   * - R11
     - The offset relies on a DC loop gain the plan did not budget.
     - minor
     - DC loop gain of at least 10 budgeted, pmos sense pair of large area.
     - loop bench at every corner: DC loop gain 48 to 106 once each copy
       has its own reference (L3). offset bench, 30 samples at every corner.
   * - R12
     - The noise figure and its budget disagree.
     - minor
     - in_rms_na is the literal inoise integral, the output noise over the
       30 MHz transimpedance is printed beside it.
     - noise bench at every corner, 100 points a decade (L7); per-source
       budget by `make noise-budget`, recorded in the design notes.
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
     - Built. rgc_pair and shaper1 are drawn and carry their layout keys in
       signoff/frontend.toml and signoff/crossings.toml, so every row runs
       on the extracted core inside the chain at every corner.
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
       mean of a PTAT and a constant reference), within +-5 %. The first
       landing made the current inverse to the rppd sheet; since L5 it is
       independent of the sheet. Every bench uses the law through one
       fixture.
     - Every bench; the tolerance sweep by `make sweep-iref`, recorded in
       the design notes.

4. Findings of the review of the first landing
===============================================

The findings on the landed circuit are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - At ss_cold the injection devices drained into the RGC inputs at
       0.34 V and left saturation. The offset reached 17.7 mV dark and
       57.8 mV at the data mean, and the range ended at 17.5 uA.
     - serious
     - The loop injects at the RGC outputs (0.87 to 1.07 V). The injection
       pair has resistor tails and the integrator a lower level, so the
       pair and the sense device stay saturated to 50 uA at ss_cold. The
       sense pair has 32 um2 a device.
     - offset row (30 samples) and own row offset_data_mean at the four
       corners; `make sweep-photocurrent`, 0 to 50 uA at tt and ss_cold.
   * - L2
     - A die with +47 mV offset decided all zeros wrong at 0 V, while
       bit_errors, taken at a threshold from the same run, read 0.
     - serious
     - bit_errors counts errors at 0 V at the phase a 0 V slicer would
       pick. Errors at the zero level plus d*h(t_s) are printed beside as
       errors_depressed.
     - rows function_typical and function; Tcl tests eye-1.6 (32 errors
       with the baseline 1.1 amplitudes low) and eye-1.8 (every zero wrong
       with the baseline 0.6 amplitudes high).
   * - L3
     - The loop bench's two chains shared one reference, so each ran at half
       current and the DC loop gain read 3.2 to 6.7.
     - serious
     - One reference per copy. The copy's transimpedance is printed
       (zt_copy_dbohm) and equals the ac bench's within 0.1 dB. The pending
       item on the DC loop gain is dropped. The loop is now broken by a
       series voltage at the sense inputs, because the inductor and 1 F
       break became ill-conditioned with the extracted core.
     - loop bench at the four corners: DC loop gain 48 to 106, margin 70 to
       82 deg, corner 190 to 310 kHz.
   * - L4
     - The dummy returned to vss, so 10 mV on the photodiode cathode net
       reached the input alone, 1.2 to 2.2 uA at 90 MHz.
     - moderate
     - New port pdref for the dummy's return, tied to the cathode net. Every
       bench returns Cpd and pdref to one net.
     - pdref bench, own row pdref_rejection (at most 10 uA, Cpd 0.2, 0.3 and
       0.4 pF, every corner). The limit is explained in the design notes.
   * - L5
     - The ratio row missed at ff 1.14 V 85 C wcs (0.090) and at ss 1.26 V
       -40 C bcs (0.083), where R and C_mos spreads add.
     - serious
     - The reference current no longer follows the rppd sheet, so each
       feedback pair's w0 = sqrt(1 + L0)/tau moves less with the sheet than
       R*C does. That first attempt met the row at every crossing, so no
       second attempt was needed.
     - signoff/crossings.toml: pulse, ac, rgc and eye rows at six
       crossings on the extracted core, run by CI.
   * - L6
     - t_s on a 5 ps grid moved each ratio by up to 0.004.
     - minor
     - t_s and h(t_s) come from a least-squares parabola through the
       simulated points within 10 ps of the highest.
     - pulse bench; Tcl tests pulse-2.8 (peak 2.3 ps past a grid point) and
       pulse-2.9.
   * - L7
     - 20 points a decade read the noise integral 4 % high.
     - minor
     - 100 points a decade.
     - noise bench.
   * - L8
     - The offset-loop sense tail ran in triode, against its comment.
     - minor
     - Comment and budget corrected. The tail is a triode pmos of about
       30 kOhm, 1.5 uA a leg, which the loop tolerates because only the
       pair's current matters.
     - `make operating-points` table in the design notes.
   * - L9
     - Before the references arrive the input sink is off, and the
       photocurrent charges the input far above the kit's limits.
     - minor
     - A pmos clamp (input_clamp) opens above about 0.8 V, with its gate
       at 0.25 V from a divider on the supply. It stays at least 0.16 V
       below threshold in use (164 nA at ff 1.26 V 85 C bcs).
     - `make powerup` at tt and ss_cold: input at most 0.92 V, settled 5
       to 6 us after the references.
   * - L10
     - `make plots` failed on a new machine, and `make` printed no progress
       and no limits.
     - minor
     - tools/setup.sh (`make setup`) installs every distribution package,
       gnuplot included, and .ci/run calls it. `make` prints a line per
       bench and joins signoff's own tables, with limit and status.
     - CI on a fresh clone.

5. Findings of the review of the second landing
================================================

The drawn core, the model and the records gave the findings in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Block fits with poles only put the model's pulse peak 9.7 % above
       the transistors' at tt (cursor error 0.097 against 0.03).
     - serious
     - Each block is fitted as N/D with its zero: the shapers' right-half-
       plane zero near 16 GHz, the RGC's left-half-plane zero near 6 GHz,
       the buffer's feedthrough, and three real poles for the gain stage.
     - model bench (model_agreement at the four corners); tests model-4.1
       to 4.4.
   * - M2
     - With linear blocks the model read 2.5 % high at tt and 7.5 % at
       ss_cold, because the gain stage limits at 40 uA.
     - serious
     - The gain stage limits as VL tanh(x / VL), VL from a DC block
       simulation of the stage loaded by the buffer.
     - model bench; tests model-2.3 and model-5.1 to 5.5.
   * - M3
     - offset_data_mean was judged at tt only, since a row with samples
       and no corners key runs at the typical corner, while L1 counted it
       at four corners.
     - moderate
     - The row names the four corners.
     - `signoff run signoff/frontend.toml`.
   * - M4
     - A slip of shaper2's input-node capacitors to a tenth of their size
       (w=1.73u) kept ratio_error at 0.073 at tt (pulse bench, outside CI),
       inside its 0.08, because the target is tolerant of pole placement.
     - note
     - The planted fault is the opposite slip, ten times the size (w=173u),
       which both the pulse rows and the model's shaper2 pair row catch.
       The tenth-size slip was run at tt only.
     - faults shaping_capacitor_pulse and shaping_capacitor_model.
   * - M5
     - Coupling inside the signal arm of the drawn rgc_pair (8.4 fF between
       the bgs and g1s columns) lowers the booster's loop gain from 3.22 to
       2.98 at ss_cold.
     - minor
     - Not shielded. Removing it trades ratio_spread -0.002 against
       ratio_error +0.004 at tt.
     - design notes, section 3.7.

   * - M6
     - The shapers gave 315 of the 500 nA of input noise at ss_hot, Cpd
       0.4 pF, so the stretch row (450 nA) was missed.
     - minor
     - shaper1 is drawn as two slices joined at their ports, shaper2 is
       doubled at the same current density, the RGC shaping capacitors are
       removed and the injection devices halved: 443 nA at ss_hot. Power
       rose from 6.9 to 9.8 mW, inside its 11 mW.
     - noise and noise_stretch rows; design notes, section 3.10.
   * - M7
     - The output common mode reached 0.661 V at ff_cold against the
       interface's 0.6 V, and two shaper tails sat 5 and 8 mV in triode at
       ss_hot.
     - moderate
     - Tails and buffer sinks on a second nmos line at half the current
       density (iref_p); output followers at 2.8 uA a square. The common
       mode is 0.37 to 0.58 V and every tail has 48 mV or more. The
       followers exceed the plan's 1 uA a square, and the buffer's pole
       fell from 15.8 to 7.3 GHz, which the built network absorbs.
     - `make operating-points`; design notes, sections 1 and 3.11.
   * - M8
     - The RGC input pair reads about 2.5 GHz at Cpd 0.4 pF on the
       extracted cell, against the plan's 4 GHz.
     - minor
     - None kept. A faster booster gave 2.8 GHz; 4 GHz needs twice the
       M1 current and a lower R_D, which fails the transimpedance row.
       The ratio rows hold with the pair where it is.
     - rgc bench (input_bw_ghz); design notes, section 3.10;
       signoff/pending.

6. Findings of the review of the third landing
===============================================

The third landing was reviewed by a clean-clone CI run, runs at corners that
no configuration ran, a recomputation of the figures with code written apart
from the project's, and a reading of every cell and script. Its findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - At 50 uA of DC photocurrent the offset reached +16.1 mV at ss_hot
       (30 samples, extracted core), because the loop's DC gain was only
       17 to 40.
     - serious
     - Sense pair and mirror twice as long and wide, the prefilter's
       common-mode divider from a third down to 3 % loss, integrating
       capacitor doubled: DC loop gain 74 to 189, phase margin 66 to 79
       deg. The range is not cut.
     - own row offset_photocurrent_max at the four corners (30 samples);
       loop rows; `make sweep-photocurrent` at the four corners.
   * - N2
     - The ratio row held only with a reference that ignores the rppd
       sheet; with the on-chip law ratio_error reached 0.085.
     - moderate
     - Calibrated mode (section 7 below); the fixture offers the three laws
       (iref_kind), and the on-chip law has its own fixture.
     - signoff/calibrated.toml; `make sweep-iref` (laws and +-5 %).
   * - N3
     - Worst points of noise, offset and power lay outside the corners that
       sign-off ran.
     - moderate
     - Noise rows at the crossings in CI; offset at the crossings and power
       over supply and temperature recorded; the datasheet prints the worst
       points and the stretch row as missed where it misses.
     - signoff/crossings.toml (noise, noise_stretch); `make conditions`.
   * - N4
     - The RGC arms differed by 7.1 fF at in/inr and 2.7 fF at sig/rep in
       the extraction; shaper1's inputs by 3.7 fF.
     - minor
     - The dummy's tab moved, matching metal on the in column, symmetric
       track orders: in/inr within 0.2 fF, sig/rep within 0.8 fF, shaper1's
       inputs within 0.3 fF and outputs within 0.5 fF.
     - extraction of signoff/core.toml; pdref bench and row.
   * - N5
     - No substrate ring around the MOS arrays; shaper1's tails side by
       side.
     - minor
     - A substrate ring around every MOS row of both drawn cells; shaper1's
       input tails interleaved between dummies, mirrored.
     - DRC and LVS of signoff/core.toml; offset rows.
   * - N6
     - Comments and review text contradicted by the runs (M1 current, loop
       currents, clamp margin, bias law, a fit identity, the notes on
       zeros, the loop's DC gain).
     - minor
     - Corrected from operating-point, loop and rgc runs.
     - Reading; design notes, section 1.
   * - N7
     - 200 uA peaks drift the integrator by 1.9 to 3.2 mV over the window.
     - minor
     - Recorded with the overload case; the eye_drift row stays judged at
       the specified photocurrent.
     - `make overload`.
   * - N8
     - Integration facts missing from the datasheet.
     - moderate
     - Datasheet section 2: level of `in`, cathode bias, photocurrent range,
       supply rejection (own bench and row), power over conditions, pin
       compliance, no power-down, pins, scale bars, the output range, the
       pulse-peak condition. README and datasheet tables from one generator.
     - supply bench and supply_rejection row; `make conditions`; datasheet.
   * - N9
     - `make` used every core, omitted benches, printed no verdict.
     - minor
     - JOBS knob (default 4), durations printed, a closing verdict line;
       the README lists what `make` runs.
     - tests/results.test; a run of `make` (section 8 of the README).
   * - N10
     - Output common mode 0.373 V at ss_cold, too low for an nmos-input
       limiting amplifier on 1.14 V.
     - note
     - The datasheet states the range that the next stage must accept.
     - datasheet section 2.3.

7. Findings of the review of the calibrated-mode plan
=====================================================

The plan of the calibrated mode was reviewed before design work. Its
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With late references, a 156.25 MHz or a 100 MHz clock the logic
       ended at a wrong code with cal_done high.
     - serious
     - Start delay of 2500 reference cycles, a proof that the oscillator
       runs (retried), a final check within one step, cal_error with the
       middle code on an end stop, an off-target count or a dead
       oscillator. The logic is timed at 156.25 MHz.
     - logic bench (logic_failures): dead oscillator, 100 and 156.25 MHz,
       late references, reset mid-way, override; fault taucal_compare.
   * - T2
     - An off part's floating channel breaks the binary weights.
     - serious
     - Off parts pulled to vdd through a pmos, depleted; switches sized
       with their parts (omega R C about 0.005).
     - trim_bank bench and row trim_step_error at the four corners; fault
       trim_bits.
   * - T3
     - All codes at every corner do not fit CI.
     - serious
     - CI calibrates at the four corners and runs the chain at the chosen
       code; the pulse runs at the chosen code, its two neighbours and on
       to the nearest local best. The all-code search and the crossings
       are records.
     - CI time in the closing note; `make trim-search`,
       `make calibrated-crossings`.
   * - T4
     - The best ratio_error lies near +5 % of R*C, so a logic aiming at
       nominal lands two steps off; the RGC output pole is not trimmed.
     - moderate
     - The target count is taken from the trim search at tt, where the
       ratio rows are best. The RGC output pole stays untrimmed: a bank
       that follows the law raises the node from 90 to at least 141 fF at
       the middle code, which would need R_D 36 % lower (4 dB of gain) or
       a refit; listed in signoff/pending.
     - trim row cal_code_distance at the four corners; signoff/pending
       (rgc_output_trim).
   * - T5
     - The clk_ref receiver keeps toggling during data and couples into
       `in`.
     - moderate
     - Own supply pins (dvdd, dvss), the clock gated at the receiver, and
       the receiver with its gate as kit cells on transistors in the
       calibrated eye bench, clk_ref through 50 Ohm with 100 ps edges and
       2 fF to `in`.
     - cal_eye and cal_function rows; clock_gated_edges row.

8. Findings of the review of the calibrated-mode landing
=========================================================

The landing of the calibrated mode was reviewed by a clean-clone CI run,
runs at points that no configuration holds, probes of the logic and a
reading of the documents (*Design review of the architecture*, section 14).
Its findings are listed in the following table. Only P9 is repaired; every
other finding stands open in signoff/pending under the key named in its
row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - CI costs more than a 2-core machine can give inside the 120-minute
       cut: 54 min and 274 CPU-minutes on 8ef1939; the eye runs at the 5 ps
       step ceiling dominate.
     - serious
     - None yet: no step study has been run and no run was cut.
       Pending: review_ci_cost.
     - CI CPU time printed by .ci/run (342 CPU-minutes on 6b0d5f9).
   * - P2
     - The replica oscillator does not track shaper1: period times the
       pair frequency moves −3.67 to +3.99 % over eight points; shaper1's
       time constant moves 1.27 % a code, the oscillator 1.62 %.
     - serious
     - None yet in the circuit; the datasheet states both steps (D1).
       Pending: review_osc_tracking.
     - cal_code_distance row (signoff/calibrated.toml, missed at ss_cold
       and ff_cold) and `make trim-search`; the osc_tracking row as built
       divides by one rppd and one nmos, not by the stage, and passes.
   * - P3
     - With the on-chip law 5 % low at ss, 1.14 V, 85 °C, wcs the chosen
       code lies 3 steps from the best; the oscillator ignores the
       reference current.
     - serious
     - None yet. Pending: review_cal_reference.
     - Not covered: no trim bench runs the on-chip law at 0.95 and 1.05.
   * - P4
     - trim_force raised during calibration, or clk_ref lost, stops the
       logic with neither cal_done nor cal_error; the oscillator may run
       on.
     - serious
     - None yet. Pending: review_logic_stall.
     - Not covered: no case of the logic bench (tb/taucal_tb.sv) raises
       trim_force during calibration or stops clk_ref for good.
   * - P5
     - No defined power-up: rst_n high as dvdd rises leaves the outputs
       unknown, and a clock gate enable latched low freezes the logic.
     - serious
     - None yet. Pending: review_powerup_logic.
     - Not covered: the reset test (tb/taucal_reset_tb.sv) checks the
       outputs only after rst_n has fallen once.
   * - P6
     - A wrong reference clock (130 or 156.25 MHz) ends in cal_done with a
       wrong code.
     - moderate
     - None yet. Pending: review_clock_range.
     - Not covered: the logic bench accepts cal_done at 100 and
       156.25 MHz where the code is that clock's ideal one.
   * - P7
     - The calibrated eye rests on a 0.5 fF clk_ref coupling rule that no
       drawn top checks, at one clock phase.
     - moderate
     - None yet. Pending: review_clk_coupling.
     - cal_eye row at 0.5 fF and one phase (signoff/calibrated.toml);
       no extracted top.
   * - P8
     - No top cell with every port; the datasheet lacks a per-pin table for
       the logic pins, calibration power and worst calibration time.
     - moderate
     - None yet. Pending: review_top_cell.
     - Not covered.
   * - P9
     - 27 files of model-test scratch were committed in model/.
     - moderate
     - Removed and ignored (commit 2a94c4c); the tests write into their
       own temporary folder.
     - git status clean after `make unit` on 2a94c4c; the CI run on
       6b0d5f9 wrote nothing into model/.
   * - P10
     - Stale text and figures: the TARGET comment's 52.4 ns, `make`'s
       stated time, curves of d6ad26f, review figures against the table,
       the trim-bank bench missing shaper1's xp bank, and others.
     - minor
     - None yet. Pending: review_stale_text.
     - Reading; not redone.

9. Findings on the documents
============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The banks' 1.6 % node law stood as the time constants' law, and 0 to
       50 uA mean photocurrent for the pulse rows, whose spread fails at
       50 uA.
     - moderate
     - Each stated as it holds.
     - Datasheet, sections 3, 8.1

10. Status
==========

The figures of sections 6 and 7 come from single bench runs and records
named in the design notes, on the circuits of this release; the CI run of
the release is named in the README. Every locked row is met on the
extracted core at the four corners in the precision-reference mode at the
middle code, model_agreement included. The calibrated mode meets its ratio,
ISI, transimpedance, noise, eye and function rows at the four corners, but
the logic's code lies two steps from the best one at ss_cold and ff_cold
(T4 only partly repaired), and the oscillator's loop delay is 2.1 to 3.6 %
of its period against the plan's 1 %. The offset at 50 uA misses at one
crossing (ff, 1.14 V, 85 C, wcs, 13.2 mV, a record), and the RGC output
pole is not trimmed. These items, the RGC input pair's 4 GHz budget, the
model_agreement row in the calibrated mode and the failed parts of the
calibrated crossing record stay in signoff/pending, with every finding of
section 8 but P9.
