=========================
Skova-Shaper design notes
=========================

1. Operating points
===================

The levels below come from one operating-point run of the whole front end on
its schematics (the circuit of benches/offset.sp, dark photodiode, Cpd
0.3 pF, the bias law of benches/fixture.sp), at each locked corner, outside
CI. Margins are V_DS minus the model's
saturation voltage (vdss) of the named device.

.. list-table::
   :header-rows: 1

   * - Node or margin
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - RGC input ``in`` (V)
     - 0.418
     - 0.335
     - 0.359
     - 0.474
   * - RGC output ``sig`` (V)
     - 0.979
     - 0.951
     - 0.906
     - 1.058
   * - shaper1 internal node ``xp`` (V)
     - 0.992
     - 0.963
     - 0.921
     - 1.067
   * - gain output ``gp`` (V)
     - 1.085
     - 1.041
     - 1.018
     - 1.153
   * - output common mode (V)
     - 0.573
     - 0.463
     - 0.497
     - 0.646
   * - RGC input sink margin (mV)
     - 170
     - 145
     - 68
     - 273
   * - shaper1 input tail margin (mV)
     - 192
     - 161
     - 65
     - 322
   * - shaper1 feedback tail margin (mV)
     - 161
     - 133
     - 34
     - 292
   * - gain first tail margin (mV)
     - 190
     - 157
     - 63
     - 318
   * - buffer sink margin (mV)
     - 326
     - 273
     - 206
     - 444
   * - injection device margin (mV)
     - 38
     - -59
     - -36
     - 107

The headroom of the plan holds at ss_cold: every sink in the signal path is
saturated with at least 130 mV, and the buffer output stays at 0.46 V. The
bias current rises with temperature, so every resistor drop grows by 9.5 % at
85 C, and ss_hot is the tightest corner for the shaper tails (34 mV at the
feedback tail). The offset-loop injection devices sit at the edge of
saturation at both slow corners. The output common mode reaches 0.646 V at
ff_cold, above the 0.6 V of the interface. These points are open for the
corner work.

Every shaping capacitor is an nmos device whose gate sits between 0.90 V and
1.16 V over the corners, at least 0.35 V above threshold, so all of them stay
in strong inversion.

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
  3.2 to 3.8.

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
  The extracted poles still ignore the stages' zeros, so the stage poles in
  the README are approximate.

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

Offset-loop DC gain below its budget
  Lowering the chain gain for linearity left the loop's DC gain at 3.2 to
  6.7, against 10 in the plan. Longer sense devices lowered it further. The
  offset row still holds at 7.1 mV (3 sigma), and the item stays on the
  pending list.

Ratio row missed at ss_cold with a PTAT bias
  With fully PTAT references the current at -40 C is 22 % low, the chain ran
  about 12 % slow at ss_cold and r+ reached 0.34 (ratio error 0.091). A
  temperature-constant current moved the miss to ff_cold (0.082). The
  reference law is now the mean of the two, which gives 0.053 at ss_cold and
  0.066 at ff_cold.

3. Schematic conventions
========================

Every MOS is placed through the kit's sg13_lv wrapper, which computes the
junction areas and perimeters (as, ad, ps, pd) from w, ng, z1 and z2 when they
are left at zero, so no device is simulated without junctions. Wiring is
estimated with Cw capacitors of 2 to 15 fF on the block nodes and 6 fF for
each connection between blocks, which the drawn core will replace with
extracted capacitance. Resistors are rppd or rhigh and capacitors cap_cmim or
nmos devices in inversion everywhere inside the front end.

4. Tool notes
=============

ngspice's ``meas tran ... avg v(a,b)`` does not accept a differential node
pair, so the benches form the difference with ``let`` first. A control-loop
variable inside a file name needs braces (``pulse_{$cpd}.dat``).
