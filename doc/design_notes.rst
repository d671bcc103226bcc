=========================
Skova-Shaper design notes
=========================

1. Operating points
===================

The levels below come from `make operating-points` on the commit of the
merge: one operating-point run of the whole front end on its schematics (dark
photodiode, Cpd 0.3 pF, the reference law of benches/fixture.sp, trim code
16) at each locked corner, outside CI. Margins are V_DS minus the model's
saturation voltage (vdss) of the named device, and the shaping capacitor's
overdrive is that of the fixed part of its trim bank.

======================================  =====  ======  =======  =======
Node or margin                          tt     ss_hot  ss_cold  ff_cold
======================================  =====  ======  =======  =======
RGC input in (V)                        0.427  0.359   0.336    0.491
RGC output sig (V)                      0.980  0.884   0.935    1.076
shaper1 node xp (V)                     0.986  0.894   0.946    1.078
gain output gp (V)                      1.081  1.002   1.031    1.159
output common mode (V)                  0.480  0.381   0.373    0.575
integrator vint (V)                     0.515  0.546   0.594    0.488
RGC input sink margin (mV)              179    57      141      297
shaper1 input tail margin (mV)          241    88      176      390
shaper1 forward tail margin (mV)        245    96      185      391
shaper1 feedback tail margin (mV)       205    52      146      355
shaper2 feedback tail margin (mV)       201    48      143      352
gain first tail margin (mV)             233    82      170      380
buffer sink margin (mV)                 284    143     218      420
injection device margin (mV)            660    529     649      798
sense device margin (mV)                317    191     215      433
shaper1 output capacitor VGS - VT (mV)  728    631     603      824
======================================  =====  ======  =======  =======

Every sink in the signal path is saturated at every corner. The tails of the
shaping chain and the buffer sinks sit on the low-overdrive line from
iref_p (section 3.11). The smallest margin, 48 mV, belongs to shaper2's
feedback tail at ss_hot, where the loads drop the most because the reference
current does not follow the rppd sheet. The RGC input sink stays on the vbn
line with 57 mV there. The output common mode lies between 0.373 V (ss_cold)
and 0.575 V (ff_cold), inside the 0.2 to 0.6 V of the interface. Single runs
of the same bench at the six crossings, on the same commit, gave 0.400 V
(sf_cold) to 0.593 V (ff 1.26 V 85 C bcs). The fixed part of every trim
bank, and every binary part that is switched in, is an nmos device at least
0.6 V above threshold, so the shaping capacitors stay in strong inversion.

2. Design failures and their fixes
==================================

Stimulus pulse too narrow
  The generated RZ pulse held its top for the width minus one edge, so it
  measured 350 ps at half amplitude and its mean was wrong. The pulse-width
  check of the pulse post script caught it. The top now lasts the full
  400 ps.

Inverted pulse measured as valid
  An inverted pulse has a small positive lobe inside the search window, so a
  positive h(t_s) alone did not reject it. The pulse measurement now also
  fails when the largest dip below zero exceeds the peak.

Eye phase chosen badly with one wrong bit
  The best sampling phase was the largest opening. With one wrong bit every
  opening is negative, and the phase moved half a bit off, where 31 bits
  failed. The best phase is now the one with the fewest errors at the d
  threshold, then the largest opening of the bits decided right.

Pole fit peak search stopped on rounding noise
  The early stop of the peak search fired on noise of about 1e-15 before the
  pulse rose. It is now allowed only after the last input ramp plus the
  Elmore delay. A cost that turned evaluation errors into a penalty hid this
  failure, so evaluation errors now stop the fit.

RGC booster loop gain of 1.55 on the first cut
  The gain was lost in the coupling capacitors against the gate capacitances
  and in M2's output conductance. C1 0.6 pF, C2 0.39 pF and R_B 2.6 kOhm give
  a peak loop gain of 3.0 to 3.4 at the locked corners.

RGC output pole at 2 GHz, not 3 GHz
  M1's C_gd is Miller-multiplied through the booster's output impedance at
  M1's gate. A drain cascode does not fit the headroom. The output node now
  carries a shaping capacitor, so the pole is part of the fitted network.

Passive real pole loaded by the biquad output
  A series rppd and MOS shunt after shaper2 was driven from the 0.88 kOhm load
  of the biquad, which put a pole at 250 MHz and disturbed the pair. The
  real poles moved to nodes driven by currents: the RGC output and the two
  outputs of a two-pair gain stage.

Offset loop rectified the data
  The pmos sense pair saw 130 mV pulses and rectified them, so the integrator
  drifted 115 mV over the eye window. A 2 MHz rhigh and MOS prefilter at the
  sense inputs brought the drift to below 1 mV.

Offset loop fed the data into the replica arm
  The injection pair was referenced to the mirror diode node, which follows
  the sense input without integration. That proportional path halved the
  differential transimpedance between 0.3 and 5 MHz and gave every pulse a
  slow negative tail of up to 0.7 % a cursor. A separate reference leg, a
  third sense device driven by the common mode of the filtered inputs into a
  copy of the diode, now sets the reference.

Reference leg with a systematic offset
  A reference leg fed from the pmos line carried more current than the diode
  side, whose tail sat in triode, and gave 5 mV of output offset. The third
  sense device shares the tail, so the legs match by construction.

Stage pole extraction biased to high frequencies
  The unweighted least-squares fit of 1/H followed the points far above the
  poles. Each point is now weighted by abs(H), so the residual is relative.
  This all-pole fit, used by the ac and shaper1 benches, still ignores the
  stages' zeros, so their stage poles are approximate. The stage poles in
  the README come from the model bench, which fits each block as N/D with
  its zero.

Shaping stages compressed the pulse
  At 40 uA the pulse peak was 16 % below the linear value, which also moved
  the half-bit ratios. The shaper input pairs are now degenerated with rppd
  and the stage gains lowered. The peak at 40 uA is within 5 % of twice the
  peak at 20 uA.

Pulse asymmetric in the linear chain
  With the chain linear, r+ exceeded r- by 0.11, against 0.03 in the all-pole
  model, mainly from the feedthrough zeros of the pairs. Higher-Q biquads
  with larger capacitors, trimmed on the pulse bench, bring it to 0.06.

Gate filter of the RGC sink raised the noise
  An rhigh and MOS filter on the sink gate removed the reference noise above
  0.4 MHz, but its own resistor noise below the corner raised the 10 kHz to
  1 GHz integral. The filter was removed.

Ratio row missed at ss_cold with a PTAT bias
  With fully PTAT references the current at -40 C is 22 % low, the chain ran
  about 12 % slow at ss_cold and r+ reached 0.34 (ratio error 0.091). A
  temperature-constant current moved the miss to ff_cold (0.082). The
  reference law is now the mean of the two, which gave 0.053 at ss_cold and
  0.066 at ff_cold. The crossings later made the current independent of the
  rppd sheet as well (section 3.5).

Offset loop out of range on slow dice
  The injection devices drained into the RGC inputs, which sit at 0.34 V at
  ss_cold, so they left saturation, and the offset reached 17.7 mV at the
  corner's 30 dice. The loop now sinks from the RGC outputs (0.87 to
  1.07 V). Moving the injection there first left the data-mean offset at
  11.5 mV at ss_cold, because the integrator gain was only about 9 with the
  sense device near triode. A lower integrator level fixed that, but the
  nmos sinks under the injection pair then ran out of headroom at ss_hot,
  and the photocurrent sweep showed the sense device leaving saturation
  above 30 uA at ss_cold. The injection pair now has rppd tails (about
  30 uA), which need no saturation voltage, so the integrator level could
  drop further. The sweep of section 3.1 holds the sense device 89 mV above
  saturation at 50 uA.

Injection drains slowed the RGC output pole
  The wide injection devices added about 20 fF to each RGC output, which
  moved the output pole from 1.67 to 1.38 GHz and the ss_hot ratio error
  from 0.044 to 0.061. The RGC shaping capacitor was reduced by the same
  capacitance.

RGC loop gain read a turn away
  The RGC loop gain is now taken without cutting a wire (two node
  injections at the input and at M1's gate), so that the bench runs on the
  extracted cell. Its phase at 1 kHz sits near -105 deg, where other paths
  than the coupling capacitors lead, and unwrapping from there ended a full
  turn low (margin -277 deg). The phase is now anchored where the loop
  gain peaks, which a Tcl test on an all-pass band-pass loop covers.

Offset-loop gain garbled on the extracted core
  The first loop bench broke the loop with a 1 kH inductor and fed the
  test signal through 1 F. With the extracted core the matrix became
  ill-conditioned (admittances 15 decades apart), and the loop gain above
  200 kHz was noise, with a dozen false crossings. The loop is now opened
  by a series voltage at each sense input, which is exact to 0.1 % because
  the buffer's 100 Ohm drives the prefilter's 0.25 MOhm.

Drawn wiring slowed shaper1 and the RGC output
  The extraction put 23 to 24 fF on xp and xn and 18 fF on outp and outn,
  against 3 and 5 fF estimated, which moved shaper1's pole pair from 1.26
  to 1.19 GHz and r+ at ss_hot by 0.017. The RGC outputs carry 18 to 21 fF
  of wiring. Each MOS shaping capacitor on those nodes was reduced by the
  extracted wiring (section 3.6), not trimmed on the bench.

Input charged far above the supply at power-up
  Until the references arrive the input sink is off, and the photocurrent
  has no way out of the input, which the power-up record showed at 5.5 V.
  The input clamp, a pmos from the input to vss with its gate at 0.25 V
  from a divider on the supply, now holds it below 0.92 V (section 3.2).

Cathode-net rejection row set below its own floor
  The first limit of the pdref row, 8 uA, missed at the ss corners with
  Cpd 0.2 pF (8.9 uA). The residual is the current through the difference
  of Cpd and the dummy, omega * (Cpd - Cdum) * 10 mV, and the cmim corner
  moves the dummy by 10 %, so the floor at 1 GHz is 8.2 uA. The limit is
  now 10 uA, a quarter of the 40 uA signal, and the old return to vss
  (about 25 uA at 1 GHz) still fails it.

Model peak 9.7 % high with all-pole block fits
  The first model fitted each block with poles only (two for a shaper,
  three for the RGC) and put the pulse peak 9.7 % above the transistors'
  at tt (model bench, cursor error 0.097). Each shaper has a right-half-plane
  zero near 16 GHz from the input devices' gate-drain capacitance, the RGC a
  left-half-plane zero near 6 GHz and more phase than three poles give, and
  the all-pole fits lost 5 % of each stage's gain near 1 GHz. The blocks are
  now fitted as N/D with one zero (Sanathanan-Koerner passes) and the
  gain stage with three real poles, which leaves 0.5 % of residual to 4 GHz
  and a cursor error of 0.026 at tt.

Linear model against a limiting gain stage
  The remaining 2.5 % at tt was the transistors' own compression at 40 uA:
  their peak over current fell from 1591 to 1544 Ohm between 4 and 40 uA
  (tt, Cpd 0.3 pF), all of it in the gain stage, whose pairs are not
  degenerated, and 7.5 % at ss_cold. The model's gain stage now limits as
  VL tanh(x / VL), with VL fitted to the stage's DC transfer (0.11 to
  0.16 V), behind its section, where the second pair limits. The DC
  transfer overstates the compression at ss_hot, where the tail node holds
  during a pulse but not at DC, so the model's peak sits 2 % low there.

Buffer fit reaching into the noise floor
  The buffer's fit band ran to 15 GHz, where the gain stage's output lies
  120 to 150 dB below mid-band, and one circuit variant read
  model_agreement 0.036 at ff_cold with the buffer unchanged (model bench,
  outside CI). The buffer is now fitted to 8 GHz, as the other blocks are,
  which moves the cursor error by less than 0.0003 at every corner.

Offset at the data mean judged at tt only
  The row offset_data_mean had samples but no corners key, so signoff ran
  it at the typical corner only, while the offset at the data mean must
  hold at every corner. The row now names the four corners, as the locked
  offset row does.

Offset loop short of gain at the top of the photocurrent range
  At 50 uA of DC photocurrent the offset reached +16.1 mV (mean + 3 sigma
  of 30 samples, ss_hot, extracted core), although the range is stated to
  50 uA. The loop's DC gain was only 17 to 40: the sense device on vint ran
  close to triode at vint 0.74 V, and the prefilter's common-mode divider
  (rhigh 75 um into 150 um) lost a third of the sensed signal. The sense
  pair and the mirror are now twice as long and wide (same current
  density, four times the output resistance and area), the prefilter
  resistors shorter and the common-mode resistors longer (3 % loss), the
  integrating capacitor doubled to keep the phase margin, and the
  injection pair's degeneration shortened. The loop bench now gives a DC
  gain of 74 to 189, a phase margin of 66 to 79 deg and a corner of 167 to
  265 kHz at the four corners, and the offset at 50 uA stays within
  -1.5 to +6.3 mV (ss_hot worst, 30 samples, schematic offset loop with the
  drawn core extracted). The offset bench now takes each point from an
  operating point instead of a 200 ns transient from it; at tt both agree
  to five digits, and a sample costs a tenth of the time.

Trim switches that lowered the shaping Q
  With switches of 2.4 times the unit's width (omega R C near 0.05, the
  plan's bound), the loss of the parts that are in at code 16 lowered the
  Q of all three shaping stages by 2.6 % and moved r+ by about 0.009 at tt
  (pulse bench on the schematic). The switches are now about 19 times the
  unit's width (omega R C about 0.005), and code 16 reproduces the landed
  pulse within 0.001 in every ratio and 0.0001 ns in t_s.

Drawn trim banks made the chain four times slower
  shaper1 was first drawn with one finger a unit in every bank part,
  switch and pull-up. Magic extracts each finger as a device, so the drawn
  cell held 880 MOS devices, and the pulse bench at tt took 231 s against
  58 s on the schematic (the eye bench 14.4 min), which broke the CI
  budget. Merging parallel fingers in the netlist was tried and rejected,
  because the kit model's finger count changes the result (r+ by 0.003).
  The upper parts now share a finger of four units, and the switches and
  pull-ups take as few fingers as their width allows: 318 devices, pulse
  110 s. The step error stays below 0.11 of a step.

RGC output left without a trim bank
  A bank at each RGC output that follows the 1.6 % law has to hold about
  half the node's capacitance as switched parts, and with the off parts'
  residue it raises the node from 90 to at least 141 fF at code 16. The
  RGC output pole then moves from the landed place (t_s 0.904 against
  0.871 ns at tt, peak 63 against 68 mV), which breaks the precision mode
  at the middle code. Keeping the pole would need R_D 36 % lower, about
  4 dB of transimpedance. The RGC output pole stays untrimmed, and the
  calibration absorbs it through the chosen code; the item is in
  signoff/pending.

Oscillator comparator in triode
  The first comparator of taucal_osc, one nmos pair with a mirror load, ran
  in triode near the supply: the period came out 14 % short at ss_hot and
  the oscillator stopped at ff_cold. Four resistor-loaded nmos stages with
  a mirror output stage replaced it. Tracking then holds within 1.5 % over
  the locked corners and the crossings, but the loop delay is 2.1 to 3.6 %
  of the period against the plan's 1 %. Four further attempts failed:
  cross-coupled positive feedback, a keeper latch, a feedback-biased first
  inverter and a wider enable switch on the first stage; each came out
  slower, leaked too much or raised the idle current above 10 nA. The
  delay changes little over the corners, so tracking holds; the row stays
  in signoff/pending with its best figure.

Reference clock coupling closed the calibrated eye
  The calibrated eye bench first coupled clk_ref into `in` by 2 fF, a
  route beside the input without a shield. Each clock edge then injects
  about 2.4 fC, and the eye at tt, Cpd 0.4 pF, closed from 96 to 72 %,
  just above the 70 % row. The coupling is now a routing rule of the top,
  at most 0.5 fF (a shield or 20 um of spacing), which the bench applies;
  ss_cold then gives 89.4 % against 95.8 % with the clock absent.

3. Records outside CI
=====================

3.1 Offset loop over DC photocurrent
------------------------------------

`make sweep-photocurrent` (schematic, nominal devices, run on the circuits
of the commit that adds this note) steps the DC photocurrent from 0 to
50 uA at the four corners. The offset and the headroom of the loop at 0, 25
and 50 uA are listed in the following table (drain currents of the
injection pair, VDS - VDsat in mV of the injection pair and of the sense
device on vint).

=======  =========  ===========  ================  =========  =========  ===  ===  ========
Corner   I_pd (uA)  Offset (mV)  vint - vref (mV)  I_M5 (uA)  I_M6 (uA)  M5   M6   M2 sense
=======  =========  ===========  ================  =========  =========  ===  ===  ========
tt       0          0.32         -0.3              23.9       24.0       660  660  317
tt       25         1.07         58.9              38.9       14.9       634  653  257
tt       50         1.99         122.2             54.9       6.8        598  636  193
ss_hot   0          0.17         -0.2              23.2       23.2       529  529  191
ss_hot   25         1.06         70.1              38.3       14.3       497  520  121
ss_hot   50         2.36         144.5             54.4       6.5        454  500  45
ss_cold  0          0.08         -0.0              21.1       21.2       649  649  215
ss_cold  25         0.57         55.2              35.9       11.7       624  644  160
ss_cold  50         1.25         119.6             52.0       3.7        585  625  95
ff_cold  0          0.48         -0.5              24.2       24.4       798  798  433
ff_cold  25         1.14         47.6              39.0       15.1       777  793  385
ff_cold  50         1.96         99.6              54.7       6.8        747  781  333
=======  =========  ===========  ================  =========  =========  ===  ===  ========

The systematic offset stays within 2.4 mV up to 50 uA, against 3.2 to 8.5 mV
before the loop's gain was raised, and every injection and sense device
stays saturated; the smallest margin is the sense device's 45 mV at ss_hot
and 50 uA. With mismatch the offset_photocurrent_max row adds the spread
(about 1.1 to 1.3 mV sigma).

3.1.1 Offset and power at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make conditions` runs the offset bench with 30 mismatch samples at the six
crossings and the power bench over supply and temperature (records
configuration, drawn core extracted, on the circuits of the commit that adds
this note). The offsets (mean - 3 sigma / mean + 3 sigma, mV) are listed in
the following table.

===========  ============  ============  ============  ======
Corner       Dark          Data mean     50 uA         Rows
===========  ============  ============  ============  ======
ff_hot_wcs   -3.40 / 7.37  -2.66 / 8.18  1.00 / 13.15  missed
ss_cold_bcs  -4.14 / 3.91  -3.93 / 4.11  -3.09 / 5.08  met
ff_hot_bcs   -3.28 / 5.40  -2.71 / 6.01  -0.23 / 9.31  met
sf_cold      -4.76 / 4.66  -4.55 / 4.87  -3.60 / 6.04  met
fs_cold      -4.10 / 4.39  -3.85 / 4.63  -2.74 / 6.02  met
tt_hot       -4.29 / 4.85  -3.87 / 5.27  -2.03 / 7.51  met
===========  ============  ============  ============  ======

At ff, 1.14 V, 85 C with wcs passives the offset at 50 uA misses (13.15 mV
against 10 mV). A nominal sweep there gives 2.1 mV dark and 7.1 mV at
50 uA with vint - vref 123 mV and the sense device 96 mV in saturation, so
the sense stage's gain, not headroom, runs short: about 25 against 73 at
tt. The locked corners and the other crossings hold; the miss is listed in
signoff/pending.

The power over supply and temperature is listed in the following table.
The specification's row is judged at tt, 1.20 V, 27 C.

============  ==========
Corner        Power (mW)
============  ==========
tt            9.80
tt_low_cold   8.10
tt_high_cold  9.34
tt_high_hot   11.43
ss_hot        9.67
ss_cold       7.78
ff_cold       9.72
ff_hot_wcs    10.24
ss_cold_bcs   9.09
ff_hot_bcs    11.80
sf_cold       7.98
fs_cold       8.23
tt_hot        10.01
============  ==========

The highest figure is 11.80 mW at ff, 1.26 V, 85 C with bcs passives, and
tt at 1.26 V and 85 C gives 11.43 mW, both above 11 mW; at 1.20 V and 27 C
the power is 9.80 mW.

3.2 Power-up
------------

`make powerup` on commit d6ad26f (drawn core extracted) ramps vdd in 1 us,
lets both references arrive 2 us later in 200 ns and keeps 40 uA of
photocurrent flowing from the start. Its figures are listed in the following
table.

=======  =============  =======  ================  ================  =================  =============
Corner   max v(in) (V)  at (us)  max VGS sink (V)  max VGD sink (V)  final output (mV)  settling (us)
=======  =============  =======  ================  ================  =================  =============
tt       0.86           1.00     0.514             0.82              2.72               4.35
ss_cold  0.92           3.01     0.543             0.86              2.30               3.19
=======  =============  =======  ================  ================  =================  =============

The kit's SG13G2 Process Specification (section 2.1, NMOS) gives a gate
voltage of at most 1.65 V and a drain breakdown of at least 2.0 V for the
thin-oxide devices, so both corners are within the limits. Without the
input clamp the input reached 5.5 V at tt in the same record on commit
1a31eba.

3.3 Reference laws and tolerance
--------------------------------

`make sweep-iref` (drawn core extracted, trim at code 16, on the circuits of
the commit that adds this note) runs the pulse and ac benches at the four
locked corners and the six crossings with both reference currents from one
law of the fixture: the precision law at 0.95, 1 and 1.05 of its value, the
on-chip law (a bandgap over rppd, inverse to the sheet) and a constant
50 uA. The worst figures of each law over the ten corners are listed in the
following table; the record prints every corner.

=========  =====  =================  ===========  =================  ===========  ============
Law        Scale  Worst ratio_error  at           Lowest Zt (dBOhm)  at           Rows
=========  =====  =================  ===========  =================  ===========  ============
precision  0.95   0.057              ss_cold_bcs  63.0               ff_hot_bcs   met
precision  1.00   0.065              ss_cold_bcs  63.9               ff_hot_bcs   met
precision  1.05   0.072              ss_cold_bcs  64.7               ff_hot_bcs   met
rppd       1.00   0.079              ss_cold_bcs  65.6               ff_hot_bcs   met
constant   1.00   0.082              ss_cold_bcs  62.3               ff_hot_bcs   ratio missed
=========  =====  =================  ===========  =================  ===========  ============

With the trim at its middle code every row holds with the precision law at
+-5 % and with the on-chip law, which reaches 0.079 at ss, 1.26 V, -40 C
with bcs passives against the row's 0.08. A constant current misses the
ratio row there (0.082). The calibrated mode (section 3.13) removes the
on-chip law's dependence on that margin.

3.4 Noise by source
-------------------

`make noise-budget` on commit 1a31eba (schematic, ss_hot, Cpd 0.4 pF, 10 kHz
to 1 GHz) refers each device's output noise to the input through the 30 MHz
transimpedance. The groups add up in power as listed in the following table.

============  ==============  =========
Group         Input (nA rms)  Share (%)
============  ==============  =========
RD            157.4           16.9
input sink    163.9           18.3
booster       112.3           8.6
M1            32.5            0.7
RGC other     5.2             0.0
injection     90.2            5.5
bias legs     10.3            0.1
offset loop   64.1            2.8
later stages  261.9           46.8
bench         20.1            0.3
total         383.0           100.0
============  ==============  =========

These add up to the bench's output noise over the transimpedance (383 nA).
The locked row's figure, the integral of the input-referred density, is
493 nA on the schematic and 500 nA on the extracted core. The input stage
is within its budget (RD, sink, booster and M1 about 265 nA for both arms),
while shaper1 (198 nA) and shaper2 (151 nA) far exceed the 80 nA budgeted
for all later stages. Their degenerated input pairs see only the RGC's
1 kOhm gain, so the stretch row of 450 nA would need a quieter first
shaper.

3.5 Corner crossings
--------------------

signoff/crossings.toml runs the pulse, ac, rgc and eye benches at six
crossings of the specification's ranges, with the drawn core extracted, and
is part of CI. The first attempt at the crossings, the reference law made
independent of the rppd sheet, met every row there, so no second attempt
was needed. On the earlier law the pulse bench gave ratio errors of 0.090
at ff 1.14 V 85 C wcs and 0.083 at ss 1.26 V -40 C bcs. The figures of the
run on commit 1a31eba (`make crossings`) are listed in the following table.

===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========
Corner       ratio_error  ratio_spread  isi (%)  Zt 0.2p (dBOhm)  Zt 0.4p  PM 0.2p (deg)  PM 0.4p  Eye 0.2p (%)  Eye 0.4p  Errors 0.2p  Errors 0.4p
===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========
ff_hot_wcs   0.046        0.019         3.44     69.3             69.3     83.0           84.1     97.7          96.8      0            0
ss_cold_bcs  0.062        0.020         3.19     65.3             65.3     80.1           81.8     97.7          97.0      0            0
ff_hot_bcs   0.054        0.020         2.47     63.2             63.2     85.8           87.9     98.3          97.6      0            0
sf_cold      0.028        0.021         3.96     67.9             67.9     79.4           80.6     97.2          96.3      0            0
fs_cold      0.022        0.021         4.00     67.8             67.8     80.8           82.0     97.2          96.3      0            0
tt_hot       0.036        0.022         3.04     66.0             66.0     85.6           87.1     98.0          97.1      0            0
===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========

3.6 Extracted against schematic pulse
-------------------------------------

The pulse bench at ss_hot gives the half-bit ratios below (Cpd 0.3 pF), each
from a `signoff sim` run during the layout work. The first column is the
schematic before drawing, with estimated wiring capacitors, the second the
extracted core at the same sizes for shaper1 only, and the third the
extracted core after both cells' capacitors were resized by their extracted
wiring.

=============  ===================  =======================  ==================
Figure         schematic, estimate  shaper1 drawn, unsized   drawn core, resized
=============  ===================  =======================  ==================
r-             0.226                0.240                    0.236
r+             0.299                0.309                    0.265
ratio_error    0.050                0.061                    0.022
ratio_spread   0.018                0.018                    0.020
isi (%)        2.2                  2.3                      3.7
=============  ===================  =======================  ==================

Extraction moved r+ by more than 0.01, so the chain was refitted and
resized rather than trimmed. The capacitors on xp, xn, outp, outn and the
RGC outputs lost the extracted wiring capacitance. The ac bench's input
current on the extracted cell puts the RGC input pair at about 2.6 to
3.0 GHz (Q 0.7 to 0.85), against 3.7 to 3.9 GHz on the schematic, because
the booster loop gain fell 12 % with 23 to 25 fF on its gate, drain and M1
gate nodes. A refit with that pair (2.6 GHz, Q 0.8) found different poles
with the same worst E (1.59e-2 against 1.61e-2), while the built poles
with the extracted pair give a ratio error of 0.052 over the corner factors,
better than 0.060 with the schematic pair. The shaping poles were therefore
kept, and fit/chain.tcl still holds the schematic pair. The lower input pair
raises ratio_spread from 0.011 to 0.020, against its 0.03 limit.

3.7 Extracted core
------------------

`make gds`, `signoff extract signoff/core.toml rgc_pair` and `signoff
extract signoff/core.toml shaper1` on commit 9d2d1de give the flat netlists
of the two drawn cells. A node's wiring is the sum of the extracted
capacitors on it. The part to ground goes to vss, vdd or vbn, and the rest
couples to other signal nets. The junction column is the source and drain
capacitance of the drawn diffusion at the tt operating point, taken from the
kit's PSP model by an AC run of the node's devices with and without their
areas. The matched nodes of rgc_pair are listed in the following table,
signal arm first.

=============  ===========  ===========  =============  =============
Nodes          Wiring (fF)  Ground (fF)  Coupling (fF)  Junction (fF)
=============  ===========  ===========  =============  =============
in, inr        23.8, 31.0   9.4, 14.0    14.4, 17.0     7.7, 7.7
sig, rep       17.8, 20.5   6.4, 6.0     11.4, 14.6     3.4, 3.4
g1s, g1r       22.7, 23.4   6.1, 6.4     16.6, 17.0     0, 0
bgs, bgr       25.0, 26.8   6.3, 7.2     18.7, 19.6     0, 0
bds, bdr       23.7, 24.7   11.6, 14.0   12.0, 10.7     3.6, 3.6
=============  ===========  ===========  =============  =============

The junctions match exactly, because both arms use the same device cells.
The replica input carries 7.1 fF more wiring than the signal input, since
its Metal4 column runs on to the photodiode dummy. Of this, 4.8 fF go to
vss and 1.3 fF to pdref, and the remaining 1.1 fF is the net difference of
the couplings, mostly to its own arm's output and booster gate. The resistor
bodies, which the extraction leaves as floating nodes, match within 0.1 fF
(RD 1.50 and 1.51 fF, RB 4.09 and 4.17 fF, RG 8.70 and 8.71 fF to vss),
except the booster gate resistors RBG (8.71 and 9.05 fF), whose replica row
lies next to the shorter rows of the gate-bias divider.

The couplings into the two inputs are listed in the following table.

========================  ============  =============
Other node                Into in (fF)  Into inr (fF)
========================  ============  =============
own arm output            5.45          6.53
own booster gate          3.74          4.51
own M1 gate               0.69          0.79
own booster drain         0.53          0.54
other input               2.85          2.85
other arm output          1.03          0.09
other arm booster gate    0.01          0.26
pdref                     0.13          1.39
vbn                       0.90          0.68
========================  ============  =============

Between the arms the outputs couple by 3.00 fF, the booster drains by
3.16 fF, and the M1 gates and the booster gates by 1.06 fF each. The signal
booster drain couples 1.47 fF into rep, while bdr couples 0.11 fF into sig.
The integrator node vint lies in the offset loop, which is not drawn, so it
has no extracted coupling. Each cell is extracted alone, so no coupling
between rgc_pair and shaper1 (into in, for example) is in the netlists.

The two halves of shaper1 are listed in the following table.

=============  ===========  ===========  =============  =============
Nodes          Wiring (fF)  Ground (fF)  Coupling (fF)  Junction (fF)
=============  ===========  ===========  =============  =============
xp, xn         23.9, 22.8   7.5, 6.3     16.4, 16.5     5.1, 5.1
outp, outn     17.5, 17.8   7.3, 6.0     10.3, 11.7     3.5, 3.5
=============  ===========  ===========  =============  =============

The halves couple by 3.76 fF between xp and xn, 2.63 fF between outp and
outn, and 0.51 and 0.47 fF across (xp to outn, xn to outp). The tails sb and
sf carry no differential signal. Counted with them, xp and xn see 10.6 and
10.1 fF, and outp and outn 11.4 and 11.5 fF.

The rows that the wiring could move were run with `signoff sim` (rgc, pdref,
pulse and offset of signoff/frontend.toml, shaper1 of signoff/core.toml, the
offset with `--samples 0`). Each change was made in a copy of a run's
simulated netlist and simulated with the same deck. The figures are listed
in the following table.

===============  ==============  =========  ======================================  ===========
Row              Corner, Cpd     Extracted  Change                                  With change
===============  ==============  =========  ======================================  ===========
pdref_rejection  ss_cold, 0.2p   8.87 uA    in balanced to inr (7.1 fF to vss)      8.81 uA
pdref_rejection  ss_cold, 0.2p   8.87 uA    in balanced to inr (1.3 fF to pdref)    8.79 uA
pdref_rejection  ss_cold, 0.2p   8.87 uA    sig balanced to rep (2.7 fF to vss)     9.01 uA
pdref_rejection  ss_cold, 0.2p   8.87 uA    four balancing capacitors               9.03 uA
pdref_rejection  tt, 0.3p        0.36 uA    four balancing capacitors               0.90 uA
input_stability  ss_cold, 0.2p   76.5 deg   no coupling from sig into in            77.5 deg
input_stability  ss_cold, 0.2p   76.5 deg   no coupling into the input side         77.8 deg
ratio_error      tt              0.036      sig balanced to rep (2.7 fF to vss)     0.035
ratio_error      tt              0.036      four balancing capacitors               0.033
ratio_error      tt              0.036      no coupling between the arms            0.040
ratio_spread     tt              0.020      no coupling between the arms            0.019
ratio_spread     tt              0.020      no coupling of bgs to g1s, bgr to g1r   0.018
ratio_spread     tt              0.020      in balanced to inr (7.1 fF to vss)      0.020
shaper1_f0       tt              1.259 GHz  halves balanced                         1.258 GHz
shaper1_f0       tt              1.259 GHz  no coupling between the halves          1.288 GHz
===============  ==============  =========  ======================================  ===========

The four balancing capacitors are the two on in, the one on sig, and 0.9 fF
from inr to sig against the coupling from in to rep. The couplings into the
input side are those of sig to in, bgs and g1s, of rep to in and of bds to
in. The balances do not add, and together they raise the pdref residual,
because the extracted imbalances partly cancel. No balance moves the worst
pdref figure by more than 0.16 uA or shaper1's f0 by more than 1.4 MHz, and
the couplings into the input cost 1.3 deg of a 31 deg margin. The ratio
error at tt falls by up to 0.003 with the capacitor on sig, because it slows
the signal output as a larger shaping capacitor would. That is a resize
rather than a balance, and section 3.6 sized the shaping capacitor by the
extracted wiring. Nothing was mended.

The photocurrent passes through the signal arm alone, and the replica arm
carries only the cathode-net disturbance, so an imbalance of a few fF
between the arms acts only through the pdref residual. The floor of that
residual at the locked corners is the cmim spread of the dummy (section 2).
The couplings between the arms feed a little of the signal into the replica
and move the ratio rows by 0.004 at most. The offset is a DC figure, which
no capacitance enters. At tt it reads 0.36 mV dark and 0.79 mV at the data
mean without mismatch.

The wiring inside each arm matters more than its balance. Without the
couplings among the signal arm's own nodes (8.4 fF between the booster gate
and M1's gate columns is the largest), the booster's peak loop gain at
ss_cold rises from 2.98 to 3.22 and the bandwidth of the RGC bench from 1.96
to 2.10 GHz, while the phase margin moves by 0.2 deg. These couplings are
part of the loop gain lost on the extracted cell (section 3.6). The bgs to
g1s coupling alone lowers ratio_spread by 0.002 at tt but raises ratio_error
by 0.004, so shielding those columns is not worth a layout change for the
rows. The coupling between the halves of shaper1 is part of its extracted
f0 of 1.259 GHz, inside its 1.10 to 1.34 GHz row.

These figures belong to commit 9d2d1de. Since then the RGC shaping
capacitors have been removed and shaper1 is drawn as two slices with wider
tails (sections 3.10 and 3.11). Both cells pass DRC, LVS and their own rows
on commit d6ad26f, but their extracted netlists were not read again node by
node.
=======
3.8 Isolated pulse over Cpd and photocurrent
--------------------------------------------

`make sweep-pulse` on commit d6ad26f (drawn core extracted) runs the
isolated RZ pulse of the pulse bench with one photodiode capacitance and one
peak photocurrent per run, Cpd 0.1 to 0.5 pF at 40 uA and 5 to 200 uA at
Cpd 0.3 pF. The pulse-point testbench scales the generated 40 uA stimulus
with a current-controlled source, and its post script checks the recorded
input current against the run's peak current. The locked rows apply at
40 uA and Cpd 0.2 to 0.4 pF only (Row yes), and the other points show how
far the design holds. The sampling instant t_s is taken from the 50 %
crossing of the input current. The figures at tt are listed in the following
table.

========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
Cpd (pF)  I_pk (uA)  r-     r+     ratio_error  isi (%)  Peak (mV)  t_s (ns)  Row  Verdict
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
0.1       40         0.201  0.265  0.049        2.34     65.5       0.901     no   met
0.2       40         0.205  0.253  0.045        2.64     65.9       0.920     yes  met
0.3       40         0.214  0.246  0.036        2.99     66.0       0.940     yes  met
0.4       40         0.225  0.246  0.025        3.43     65.7       0.959     yes  met
0.5       40         0.237  0.252  0.013        3.91     65.1       0.977     no   met
0.3       5          0.199  0.241  0.051        2.87     8.5        0.934     no   met
0.3       10         0.200  0.241  0.050        2.88     17.0       0.934     no   met
0.3       20         0.203  0.242  0.047        2.91     33.8       0.936     no   met
0.3       80         0.255  0.262  0.012        3.28     120.7      0.955     no   met
0.3       120        0.326  0.288  0.076        3.73     158.3      0.977     no   met
0.3       200        0.561  0.377  0.311        5.20     187.6      1.042     no   missed
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======

The same points at ss_cold are listed in the following table.

========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
Cpd (pF)  I_pk (uA)  r-     r+     ratio_error  isi (%)  Peak (mV)  t_s (ns)  Row  Verdict
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
0.1       40         0.232  0.274  0.024        3.40     96.3       0.932     no   met
0.2       40         0.235  0.258  0.015        3.77     97.2       0.952     yes  met
0.3       40         0.244  0.247  0.006        4.21     97.5       0.972     yes  met
0.4       40         0.255  0.244  0.006        4.78     97.4       0.991     yes  met
0.5       40         0.267  0.247  0.017        5.47     96.8       1.009     no   met
0.3       5          0.211  0.235  0.039        3.86     13.2       0.960     no   met
0.3       10         0.213  0.236  0.037        3.88     26.3       0.961     no   met
0.3       20         0.219  0.238  0.031        3.95     51.8       0.964     no   met
0.3       80         0.345  0.287  0.095        5.18     157.9      0.999     no   missed
0.3       120        0.523  0.356  0.273        6.75     179.0      1.040     no   missed
0.3       200        0.803  0.648  0.553        11.36    185.4      1.114     no   missed
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======

The same points at ss_hot are listed in the following table.

========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
Cpd (pF)  I_pk (uA)  r-     r+     ratio_error  isi (%)  Peak (mV)  t_s (ns)  Row  Verdict
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======
0.1       40         0.214  0.276  0.036        2.35     82.7       0.920     no   met
0.2       40         0.218  0.263  0.032        2.71     83.3       0.940     yes  met
0.3       40         0.227  0.256  0.023        3.15     83.4       0.960     yes  met
0.4       40         0.239  0.256  0.011        3.67     83.1       0.979     yes  met
0.5       40         0.251  0.263  0.013        4.24     82.3       0.997     no   met
0.3       5          0.211  0.251  0.039        3.00     10.8       0.953     no   met
0.3       10         0.212  0.251  0.038        3.01     21.6       0.954     no   met
0.3       20         0.215  0.252  0.035        3.04     42.8       0.955     no   met
0.3       80         0.275  0.274  0.025        3.51     151.0      0.976     no   met
0.3       120        0.360  0.304  0.110        4.10     194.2      1.000     no   missed
0.3       200        0.623  0.411  0.373        6.11     222.1      1.068     no   missed
========  =========  =====  =====  ===========  =======  =========  ========  ===  =======

At 40 uA the ratio spread over Cpd 0.2 to 0.4 pF is 0.020 to 0.021 at the
three corners (limit 0.03), and 0.035 to 0.037 over Cpd 0.1 to 0.5 pF. Every
point of the locked rows is met. Between 5 and 40 uA the ratio error stays at
or below 0.051, so the pulse keeps its shape at low light. Above 40 uA the
gain stage limits. At tt the 80 uA peak is 120.7 mV, 91 % of twice the
40 uA peak. The ratio error limit of 0.08 is missed at 200 uA at tt, at 120
and 200 uA at ss_hot, and from 80 uA at ss_cold (0.095, peak at 81 % of the
linear value). At ss_cold and 200 uA the ISI also exceeds its limit
(11.36 %). No run failed. An earlier run on commit 4883dc3, before the
quieter shapers and the low-overdrive tails, gave the same picture (ratio
spread 0.020 at 40 uA, misses from 120 uA at tt and ss_hot and from 80 uA at
ss_cold).

3.9 Process and mismatch Monte Carlo
------------------------------------

`make monte-carlo` on commit d6ad26f (drawn core extracted, tt) runs the
pulse bench (Cpd 0.2, 0.3 and 0.4 pF at 40 uA) on 200 samples of the kit's
process spread and device mismatch. signoff's own samples draw mismatch
only, so the montecarlo command bench of signoff/records.toml writes its
deck itself. The deck takes signoff's header with the typical MOS, resistor
and capacitor libraries replaced by the kit's statistical sections
(mos_tt_stat, res_typ_stat and cap_typ_stat), in which the plain model files
are swapped for those of the mismatch sections. The cells come from
$SIGNOFF_NETLIST, and sample K runs with seed K on one thread.

The statistical sections draw every global process parameter once per run
with gauss() in a .param line, at the kit's one-sigma spread of a third of
the corner span. The mismatch wrappers draw delvto, factuo, w and l of each
device instance with agauss(). Both follow ``.option seed``. On a small deck
of three devices, one seed gave identical drain currents and process
parameters twice, while two seeds gave different ones. The record also runs
seed 1 twice and requires identical figures, and requires seeds 1 and 2 to
differ, which held in both runs below (ratio error 0.028 and 0.053 for
seeds 1 and 2 on commit 26a2725).

Note that the pmos muew draw of the kit's statistical MOS library lacks the
comma before num_sigmas, and ngspice then keeps that parameter at its
nominal value. The deck therefore draws it again after the kit's files,
with the 2.35 % spread that the library gives.

One sample took 37 s on one core in a first run of one sample
(`make monte-carlo SAMPLES=1`, commit 26a2725). 200 samples were therefore
estimated at 31 min on four workers, within one hour, and they resolve a
yield to 0.5 %. On commit d6ad26f the run took 49.5 min with four workers,
sharing the machine with other records. The figures are listed in the
following table.

============  =====  =====  =====  =====  ==========  =========
Figure        Limit  Mean   Sigma  Worst  Worst seed  Yield (%)
============  =====  =====  =====  =====  ==========  =========
ratio_spread  0.03   0.020  0.002  0.025  130         100.0
ratio_error   0.08   0.045  0.009  0.071  52          100.0
isi_pct       8      3.42   0.28   4.25   195         100.0
============  =====  =====  =====  =====  ==========  =========

Every sample meets all three pulse rows, and no run failed. The mean ratio
error equals the nominal tt figure (0.045). The ratio_error limit lies 3.9
sigma above its mean and the ratio_spread limit 5 sigma. The ISI varies
little with process (worst 4.25 % against 8 %). The run on commit 26a2725,
before the quieter shapers and the low-overdrive tails, gave a mean ratio
error of 0.036 with sigma 0.008 and the same yield.

3.10 Attempts on the RGC pole budget and the noise stretch row
--------------------------------------------------------------

Two items stood open on commit 44e4463. The RGC input pair sat well below
the 4 GHz budgeted for it at Cpd 0.4 pF, and the stretch row
noise_stretch (450 nA) read 500 nA at ss_hot. Each figure below comes from a
`signoff sim` run with the drawn core extracted, on signoff/frontend.toml,
signoff/crossings.toml or signoff/core.toml, unless a copy of an extracted
netlist is named.

The rgc bench now prints the input pair as input_bw_ghz, the -3 dB frequency
of M1's drain current over the photocurrent. The extracted cell has no probe
for that current, so the bench divides the output voltage of a photodiode run
by the output impedance of a second run driven at sig. Before the attempts it
read 2.52 GHz at tt, 2.46 at ss_hot, 2.50 at ss_cold and 2.55 at ff_cold
(Cpd 0.4 pF), and 3.61 GHz at tt on the schematic. The current-gain bandwidth
is bounded by gm1 (1 + A) / (2 pi C_in). With gm1 = 2.28 mS at tt, a booster
loop gain A of 2.6 and about 0.47 pF on the input, that bound is near 2.8 GHz,
and the measured pair lies below it.

The noise row integrates the input-referred density, so a device's share
is its own integrated input-referred noise (ngspice's per-device inoise
totals of the noise_budget bench, run on the extracted core with
signoff/records.toml). These shares weigh the later stages more than the
output noise over the 30 MHz transimpedance of section 3.4, because the RGC
output pole lifts their input-referred density toward 1 GHz. The shares at
ss_hot, Cpd 0.4 pF, added in power, are listed in the following table.

===============  ===============  ======================
Group            Before (nA rms)  Attempt N2 (nA rms)
===============  ===============  ======================
shaper1          249              179
shaper2          193              140
offset loop      174              152
gain             99               101
RGC input sinks  197              197
RGC loads R_D    185              185
booster M2       160              159
RB, M1, others   108              107
total            500.1            441.5
===============  ===============  ======================

The attempts and their verdicts are listed in the following table. The
noise figures are at ss_hot, the input pair at Cpd 0.4 pF over the four
corners.

=======  ===============  ==========================================  ================  ==========  =========
Attempt  Item             Change                                      Input pair (GHz)  Noise (nA)  Verdict
=======  ===============  ==========================================  ================  ==========  =========
N1       noise_stretch    shaper1 as two slices, shaper2 doubled      2.46 to 2.55      456.9       missed
N2       noise_stretch    N1, CSH removed, injection devices halved   2.46 to 2.56      441.5       kept
P1       rgc_pole_budget  booster M2 doubled, RB 0.75, shield column  2.74 to 2.86      431.2       missed
P2       rgc_pole_budget  P1's booster, M1 and its sink at 1.5 times  3.70 to 3.90      519.7       missed
P3       rgc_pole_budget  P1's booster, M1 and its sink at twice      4.19 to 4.45      610.7       row fails
=======  ===============  ==========================================  ================  ==========  =========

N1, shaper noise
  The shapers gave 315 of the 500 nA, because their degenerated pairs see
  only the RGC's 1 kOhm. shaper1 is drawn as two identical slices side by
  side, which share their ports while their inner nodes stay apart, and
  shaper2 has every device doubled at the same current density with its
  loads halved. Gain, w0 and Q stay, and each stage's noise power halves.
  The second slice added 30 fF to each RGC output (116.5 to 146.3 fF, from a
  current driven into sig in a copy of the ac deck), which slowed that pole
  and raised r+ by 0.05 at tt. The gain stage's first capacitors went from
  21 to 11 um to restore the pulse, since its real pole and the RGC output
  pole sit close and trade almost exactly. Shaper2's output capacitors went
  from 22.6 to 27.6 um, because the gain stage's input is now a smaller part
  of that node, which had moved the pair from 1.34 to 1.44 GHz. The noise
  read 456.9 nA at ss_hot and 448.2 nA at tt, ratio_error 0.040 (tt), 0.033
  (ss_hot), 0.022 (ss_cold) and 0.049 (ff_cold), and the power 9.60 mW. The
  attempt missed at ss_hot and was not kept on its own.

N2, lighter RGC outputs
  In N1 the slower RGC output pole raised the later stages' density near
  1 GHz. N2 keeps N1 and removes the RGC shaping capacitors (16 fF) from both
  arms in schematic and layout, halves the offset loop's injection devices
  to 16 um (about 10 fF less on each RGC output, with the same degeneration)
  and sets the gain stage's first capacitors to 18 um. Its figures are in
  the table below. The attempt met its item and was kept.

P1, booster loop gain and speed
  The booster gain and its pole set the pair together with gm1 and Cpd, and
  the 8.4 fF between the bgs and g1s columns acts as a Miller capacitance
  across the booster. M2 went to twice the width and current in schematic
  and layout (units of eight fingers, 0.36 mA more for both arms) and RB to
  15 um (2.0 kOhm). A vss Metal4 column now runs between the bgs and g1s
  columns, with g1s and bds moved out by one pitch, which brought their
  coupling from 8.4 to 3.1 fF. DRC and LVS passed. The peak loop gain rose
  from 2.63 to 3.02 at tt, and the pair read 2.80 GHz (tt), 2.74 (ss_hot),
  2.83 (ss_cold) and 2.86 (ff_cold), with a phase margin of at least
  74.9 deg. The noise fell to 431.2 nA, ratio_spread to 0.015 at tt and
  ss_hot, ratio_error read 0.036 (tt) and 0.041 (ss_hot), and the power rose
  to 9.93 mW. The attempt missed and was reverted.

P2, more M1 current
  P1's booster with M1 and its sink at 300 uA and R_D at 0.7 kOhm, which
  holds the output level for shaper1's input tails. The pair read 3.81 GHz
  (tt), 3.70 (ss_hot), 3.88 (ss_cold) and 3.90 (ff_cold), the transimpedance
  62.1 dBOhm at ff_cold and the noise 519.7 nA. The attempt missed, and its
  noise is above the stretch row again.

P3, twice the M1 current
  P1's booster with M1 and its sink at 400 uA and R_D at 0.55 kOhm. The pair
  read 4.34 GHz (tt), 4.19 (ss_hot), 4.41 (ss_cold) and 4.45 (ff_cold), but
  the transimpedance fell to 59.95 dBOhm at ff_cold against 62 and the noise
  rose to 610.7 nA. The copy meets 4 GHz while a locked row fails, so the
  attempt was not kept.

P2 and P3 were evaluated on copies of the extracted netlists of N2, with
M2, RB, M1, its sink and R_D resized in place and the bgs to g1s coupling
taken to ground, and were not drawn, since neither could be kept. The same
copy with P1's changes alone read 2.98 to 3.12 GHz, 0.24 GHz above the drawn
P1, because the resized devices bring no new wiring or junctions there. The
pair of P2 and P3 is therefore likely high by as much. Only more M1
current lifts the pair to 4 GHz, and R_D must then fall by the same factor
to hold shaper1's input tails at ss_hot (21 mV above saturation). That
costs transimpedance and adds sink and R_D noise, so the budget conflicts
with the transimpedance row and the noise goal on this input stage. The rows
hold with the pair at 2.5 GHz (ratio_spread at most 0.021 against 0.03).
P1 held every row it was run for (rgc, pulse at tt and ss_hot, noise at
ss_hot, power) and would widen the noise goal's margin from 8.5 to 18.8 nA.

The rows of N2 over the four corners, against the figures of the README's
run before the attempts, are listed in the following table. Pulse, ac,
noise, eye (Cpd 0.4 pF), offset, loop, rgc, pdref, power and model ran at
tt, ss_hot, ss_cold and ff_cold, the offset with 30 samples at ss_hot and
tt, and the pulse also at ff_hot_wcs and ss_cold_bcs.

================  ==================  =============  ==========================
Row               Limit               Before         N2, worst (where)
================  ==================  =============  ==========================
transimpedance    >= 62 dBOhm         65.0           65.05 (ff_cold)
ratio_spread      <= 0.03             0.020          0.021 (ss_hot)
ratio_error       <= 0.08             0.046          0.046 (ff_cold)
isi               <= 8 %              4.76           4.62 (ss_cold)
noise             <= 700 nA           500            441.5 (ss_hot)
noise_stretch     <= 450 nA           500            441.5 (ss_hot)
offset            +-10 mV, 3 sigma    6.87           6.95 (ss_hot)
eye               >= 70 %             95.8           95.9 (ss_cold)
power             <= 11 mW            6.89           9.59 (tt)
function          0 errors            0              0
loop_stability    >= 60 deg           69.8           72.4 (ss_cold)
loop_corner       <= 1000 kHz         311            279 (ss_cold)
input_stability   >= 45 deg           76.5           74.7 (ss_cold, 0.2 pF)
model_agreement   <= 0.03             0.014 (tt)     0.023 (ss_cold)
offset_data_mean  +-10 mV, 3 sigma    7.07           7.57 (ss_hot)
pdref_rejection   <= 10 uA            8.87           8.79 (ss_cold, 0.2 pF)
pulse_drift       <= 1 mV             0.059          0.028 (ss_cold)
eye_drift         <= 1 mV             0.157          0.126 (ss_cold)
shaper1_pair      1.19 to 1.45 GHz    1.318 (tt)     1.276 to 1.335
shaper2_pair      1.27 to 1.55 GHz    1.412 (tt)     1.361 to 1.411
================  ==================  =============  ==========================

The crossings gave ratio_error 0.051 at ff_hot_wcs and 0.062 at
ss_cold_bcs, ratio_spread 0.019 and 0.020, and isi 3.20 and 3.09 %. The
noise at Cpd 0.4 pF is 432.2 nA at tt, 379.2 at ss_cold and 415.9 at
ff_cold. `signoff run signoff/core.toml` passed with zero DRC errors, an
LVS match for both cells, shaper1's pair at 1.22 to 1.27 GHz, the booster
loop's margin at 74.7 deg or more and both faults caught. The model's shaper
pairs did not move (1.320 and 1.405 GHz at tt against 1.318 and 1.412). The
photocurrent sweep at ss_cold (schematic) holds the sense device 71 mV above
saturation at 50 uA, 18 mV less than before, because the narrower injection
devices need a higher integrator level. shaper1 now covers 46.1 x 72.6 um
(3347 um2). The planted shaping-capacitor fault follows shaper2's new sizes
(w=346u for 34.6u).

3.11 Attempts on the output common mode and tail headroom
----------------------------------------------------------

Two levels were open after the crossings closed. The output common mode
reached 0.661 V at ff_cold against the interface's 0.6 V, and at ss_hot the
feedback tails of shaper1 and shaper2 sat 5 and 8 mV into triode, with
21 mV on shaper1's input tail and 25 mV on the gain stage's first tail. Each
attempt was judged on the extracted core by single `signoff sim` runs of
signoff/frontend.toml at tt, ss_hot, ss_cold and ff_cold: pulse, ac at Cpd
0.2 and 0.4 pF, eye and noise at Cpd 0.4 pF, offset without mismatch,
loop, rgc, pdref, power and model. The pulse bench of
signoff/crossings.toml ran at ff 1.14 V 85 C wcs and ss 1.26 V -40 C bcs,
and the levels came from `make operating-points`. Three attempts were made
on the tails and one on the common mode.

Attempt 1 on the tails, temperature-constant reference
  A reference current constant with temperature is 9 % lower at 85 C and gave
  the tails 26 to 29 mV at ss_hot. It moved the ratio error to 0.079 at ss
  1.26 V -40 C bcs and 0.073 at ff 1.14 V 85 C wcs (pulse bench on the drawn
  core), so the half-PTAT law was kept.

Attempt 2 on the tails, low-overdrive line
  Every tail was a set of w 4u, l 1u fingers at 50 uA. At ss_hot the low
  mobility raises the model's saturation voltage of such a finger to
  0.30 V, against 0.20 V at ss_cold, while the loads above the tails drop the
  most there. The load drops are fixed by the shaping poles and the stage
  gains, so the headroom had to come from the tails. The diode on iref_p and
  its mirror to the pmos line became w 8u, l 1u, which makes iref_p a second
  nmos line at half the current density. Every tail of shaper1, shaper2 and
  the gain stage moved to it as the same number of w 8u fingers. The RGC
  sinks stay on vbn, because a lower overdrive would raise their noise at
  the input. shaper1's tail rows were redrawn with 8 um fingers (cell
  23.3 by 84.6 um), and `signoff run signoff/core.toml` passed with the
  pair at 1.23 to 1.29 GHz. The saturation voltage at ss_hot fell to
  0.24 V and the four tails gained 57 to 62 mV. Every row held except
  model_agreement at ff_cold, 0.036 against 0.03 (0.013 before). The tail
  currents at ff_cold rose by about 3.5 %, because the new diode sits at a
  lower V_GS than the tails' drains, and the transistor peak rose from 48.8
  to 53.9 mV. The model followed it in every block but the buffer. The model
  bench fits the buffer from 10 MHz to 15 GHz as the ratio of the chain's
  outputs to the gain stage's outputs. Between 10 and 15 GHz the gain
  stage's outputs lie 120 to 150 dB below mid-band, and that ratio changed
  with the new tails although the buffer did not (0.623 before and 0.607
  after at 10 GHz, Cpd 0.3 pF, the same with the KLU solver). The fitted
  buffer gain fell from 0.858 to 0.833 and took the model's peak 3.6 %
  below the transistors'. The attempt met its item but was not kept alone.

Attempt 1 on the common mode, with attempt 3 on the tails
  The output common mode is the gain stage's output level less the
  followers' V_GS. At 0.9 uA per square the followers ran below their
  zero-temperature-coefficient point, so V_GS fell with temperature (0.50 V
  at ff_cold, 0.44 V at ff 1.26 V 85 C bcs, where the outputs sat at
  0.697 V), and the supply adds 0.12 V between the fast and slow corners.
  The followers became w 32u (2.8 uA per square), which raises V_GS by 80 mV
  at -40 C and 100 mV at 85 C. The buffer sinks moved to the low-overdrive
  line of attempt 2 (w 8u fingers) to keep their headroom at the lower
  level. The lower outputs pull the pmos sense pair of the offset loop down
  with them and raise its tail current, so the rhigh legs under the mirror
  and the reference diode were shortened from 32 to 20 um. The integrator
  level, which the lower outputs alone raised by about 75 mV, ends 8 to
  42 mV below its former level. The gain stage's output capacitors grew from 11.5 to
  12 um to make up for the smaller follower gates. The model's buffer fit
  gave 0.852 again at ff_cold, and every row held. This circuit is kept
  (commit ac5ac90).

The worst figures over tt, ss_hot, ss_cold and ff_cold are listed in the
following table. The first column is the run of the README (commit d1394a9),
except the model, run at tt and ff_cold only, and the 30-sample offsets,
which were run on commit 44e4463 at ss_hot and ss_cold. Attempt 2 was not
run with mismatch.

=====================================  =================  =================  =================
Row, worst                             Before             Attempt 2          Kept
=====================================  =================  =================  =================
transimpedance (dBOhm)                 65.0 ff_cold       65.8 ff_cold       65.7 ff_cold
ratio_error                            0.046 ff_cold      0.052 ff_cold      0.055 ff_cold
ratio_error at the two crossings       0.062              0.066              0.068
ratio_spread                           0.020              0.020              0.020
isi (%)                                4.76 ss_cold       4.75 ss_cold       4.91 ss_cold
noise, Cpd 0.4 pF (nA)                 500 ss_hot         498 ss_hot         501 ss_hot
eye, Cpd 0.4 pF (%)                    95.8 ss_cold       95.8 ss_cold       95.7 ss_cold
bit errors at 0 V                      0                  0                  0
power (mW)                             6.89               7.02               7.03
loop_stability (deg)                   69.8 ss_cold       69.0 ss_cold       69.7 ss_cold
loop_corner (kHz)                      311 ss_cold        321 ss_cold        341 ss_cold
input_stability (deg)                  76.5 ss_cold       76.3 ss_cold       76.3 ss_cold
pdref_rejection (uA)                   8.87 ss_cold       8.85 ss_cold       8.85 ss_cold
model_agreement                        0.014 tt           0.036 ff_cold      0.021 ss_cold
shaper1_pair (GHz)                     1.32 to 1.33       1.28 to 1.35       1.28 to 1.35
shaper2_pair (GHz)                     1.41 to 1.42       1.37 to 1.44       1.37 to 1.44
offset, 30 samples (mV)                6.87 ss_hot        not run            -8.09 ss_hot
offset_data_mean, 30 samples (mV)      7.39 ss_hot        not run            8.18 ss_hot
=====================================  =================  =================  =================

The pulse bench of signoff/crossings.toml at the other four crossings gave
ratio errors of 0.063 (ff 1.26 V 85 C bcs), 0.043 (tt 1.14 V 85 C), 0.035
(sf_cold) and 0.028 (fs_cold) on the kept circuit, and the ac bench gave
63.9 dBOhm at ff 1.26 V 85 C bcs (63.2 before). The ratio error rose by up
to 0.009 at the fast corners, where the pulse is already short. Attempt 2
gave 0.005 of it with the higher tail current, and the rest came with the
buffer's pole, which fell from 15.8 to 9.0 GHz (ac bench stage fit, tt). The
pole fit still holds 15.8 GHz.

The mismatch spread of the output offset grew from 2.1 to 2.6 mV at ss_hot.
With the followers back at w 96u and the rest unchanged it was 2.3 mV, and
with the mirror legs back at 32 um it stayed at 2.6 mV, so about half of
the growth comes from the smaller followers. Over the four corners the
kept circuit's 30-sample offset lies within 6.9 to 8.1 mV dark and 7.3 to
8.2 mV at the data mean, worst at ss_hot. The eye and noise benches at Cpd
0.2 pF gave at least 96.6 % and no bit errors, and at most 489 nA.
`make powerup` held the input below 0.92 V and settled within 3.9 us at tt
and ss_cold (4.9 us before).
`make sweep-photocurrent` on the kept circuit holds the loop at 50 uA with
the sense device 60 mV above saturation at ss_cold (89 mV before), I_M6 at
8.3 uA (11.5 uA) and an offset of 2.61 mV (2.09 mV).

3.12 PRBS15 and timing penalty on the model
-------------------------------------------

`make model-long` on commit d6ad26f runs the model bench's block
simulations (drawn core extracted) at each locked corner, fits the model to
them, and runs the model on one PRBS15 period of RZ bits at 40 uA after
6000 bits that let the offset loop settle (4 ps steps, every fifth written).
The zero-mean photocurrent stands in for the loop's removal of the mean. The
eye is scanned from -0.5 to +0.5 UI about the main cursor in steps of
0.025 UI, over the model's h(t_s) from an isolated pulse of the same run.
The figures are listed in the following table.

=======  ========  ===========  ============  ========  ============  =========  =======  ==========  =====================  ==========  =======
Corner   Cpd (pF)  h(t_s) (mV)  Eye at 0 (%)  Best (%)  Best at (UI)  70 % from  70 % to  Width (UI)  No errors at 0 V (UI)  Errors 0 V  Verdict
=======  ========  ===========  ============  ========  ============  =========  =======  ==========  =====================  ==========  =======
tt       0.2       65.6         95.1          95.1      +0.000        -0.200     +0.225   0.425       -0.375 to +0.400       0           met
tt       0.3       65.7         94.8          94.8      +0.000        -0.225     +0.225   0.450       -0.375 to +0.400       0           met
tt       0.4       65.4         94.3          94.3      +0.000        -0.225     +0.225   0.450       -0.400 to +0.400       0           met
ss_hot   0.2       82.8         95.4          95.4      +0.000        -0.200     +0.225   0.425       -0.375 to +0.400       0           met
ss_hot   0.3       82.9         95.0          95.0      +0.000        -0.225     +0.225   0.450       -0.400 to +0.400       0           met
ss_hot   0.4       82.6         94.4          94.4      +0.000        -0.225     +0.225   0.450       -0.400 to +0.400       0           met
ss_cold  0.2       96.2         95.8          95.8      +0.000        -0.225     +0.225   0.450       -0.375 to +0.400       0           met
ss_cold  0.3       96.7         95.5          95.5      +0.000        -0.225     +0.225   0.450       -0.400 to +0.400       0           met
ss_cold  0.4       96.6         94.9          94.9      +0.000        -0.225     +0.225   0.450       -0.400 to +0.400       0           met
ff_cold  0.2       53.6         94.7          94.7      +0.000        -0.200     +0.225   0.425       -0.375 to +0.400       0           met
ff_cold  0.3       53.6         94.4          94.4      +0.000        -0.200     +0.200   0.400       -0.375 to +0.400       0           met
ff_cold  0.4       53.5         93.9          93.9      +0.000        -0.200     +0.200   0.400       -0.375 to +0.400       0           met
=======  ========  ===========  ============  ========  ============  =========  =======  ==========  =====================  ==========  =======

Every corner keeps the eye at 70 % or more over 0.40 to 0.45 UI, and a
slicer at 0 V decides every one of the 32767 bits right over 0.75 to
0.80 UI. The curve is flat at its top, so the eye loses about 1 % at
+-0.05 UI. The figures are the model's, whose cursors lie within 0.021 of
the transistors' (model_agreement). The transistors' eye in the sign-off run
reads 95.8 to 97.5 % on the shorter PRBS7 pattern.

3.13 Calibrated mode: trim search, temperature swap and crossings
-----------------------------------------------------------------

`make trim-search` (drawn core extracted, on-chip reference, on the circuits
of the commit that adds this note) runs the oscillator at every code and
the pulse bench at every fourth code and then around the best, at the four
locked corners; the logic in Icarus calibrates on the oscillator's periods.
Its choice against the best code is listed in the following table.

=======  ======  =========  ====  ================  ========
Corner   Chosen  cal_error  Best  Best ratio_error  Distance
=======  ======  =========  ====  ================  ========
tt       18      0          18    0.0296            0
ss_hot   14      0          13    0.0270            1
ss_cold  14      0          12    0.0176            2
ff_cold  22      0          24    0.0254            2
=======  ======  =========  ====  ================  ========

At ss_cold and ff_cold the chosen code lies two steps from the best, so the
cal_code_distance row misses there. The chain's best code moves about 1.4
times as far as the replica's R*C, because the RGC output pole is not
trimmed and the on-chip law leaves L0, and with it w0 and Q, following the
sheet. The ratio rows still hold at the chosen code (ratio_error 0.030 and
0.036 there). The one attempt so far is the target itself, taken from tt;
a trim law with a gain above one (more capacitance a step in the chain
than in the replica) or a refit of the network for the calibrated window
are the next ones. At tt the ratio_error runs from 0.121 at code 0 through
0.030 at code 18 to 0.106 at code 30; the oscillator's period steps by
1.5 to 1.7 % a code over the span.

Calibrated at one temperature end and run at the other (ss, 1.14 V, wcs,
the code kept), the pulse rows hold: calibrated at -40 C and run at 85 C
gives ratio_error 0.034, and the reverse 0.030. No recalibration is needed
over temperature.

`make calibrated-crossings` calibrated at the six crossings. Its trim bench
failed at every crossing in the record (the records configuration lacks the
kit's standard-cell netlist, which the calibrated eye needs), and at fs_cold
the oscillator's transient failed to converge at code 16 (timestep too
small); the record is kept as it ran. The pulse runs that completed before
the eye give the figures below (ratio_error at the chosen code and the best
of those run; transimpedance and noise at Cpd 0.4 pF from the record's own
ac and noise runs at the chosen code).

===========  ======  ===========  ====  ==========  ==========
Crossing     Chosen  ratio_error  Best  Zt (dBOhm)  Noise (nA)
===========  ======  ===========  ====  ==========  ==========
ff_hot_wcs   11      0.031        11    68.4        444
ss_cold_bcs  26      0.031        27    67.3        387
ff_hot_bcs   22      0.045        24    65.6        476
sf_cold      19      0.031        18    68.2        382
fs_cold      failed  -            -     -           -
tt_hot       18      0.034        18    66.5        464
===========  ======  ===========  ====  ==========  ==========

With the on-chip law the worst ratio_error over these crossings falls from
0.079 at code 16 to 0.045 at the chosen code.

4. Schematic conventions
========================

Every MOS is placed through the kit's sg13_lv wrapper, which computes the
junction areas and perimeters (as, ad, ps, pd) from w, ng, z1 and z2 when they
are left at zero, so no device is simulated without junctions. The drawn
cells (rgc_pair, shaper1) carry no wiring capacitors, as their extraction
supplies them. The other blocks estimate wiring with Cw capacitors of 2 to
15 fF on the block nodes and 6 fF for each connection between blocks.
Resistors are rppd or rhigh and capacitors cap_cmim or nmos devices in
inversion everywhere inside the front end.

5. Tool notes
=============

ngspice's ``meas tran ... avg v(a,b)`` does not accept a differential node
pair, so the benches form the difference with ``let`` first. A control-loop
variable inside a file name needs braces (``pulse_{$cpd}.dat``). Device
parameters in a transient need their own ``save`` line. In the extracted
netlist devices are renumbered, so benches that run on the drawn cells
probe nets only.
