========================
Skova-Shaper datasheet
========================

1. Description
==============

Skova-Shaper is a 1.25 Gb/s optical receiver front end in IHP SG13G2. It
turns the current of a photodiode into a shaped differential pulse for the
limiting amplifier that follows on the same chip. It is built from sg13_lv
MOS devices with rppd, rhigh and cap_cmim passives. It runs in one of two
modes. In the precision-reference mode the reference currents come from a
bandgap over a precision resistor and the shaping trim sits at its middle
code. In the calibrated mode the references come from an on-chip bandgap
over rppd, and after reset a calibration sets the shaping time constants
from a replica oscillator counted against the link's reference clock
(section 8).

The input is a regulated-cascode common-gate (RGC) stage, which isolates the
shaping network from the photodiode capacitance Cpd. A matched replica RGC,
loaded by an on-chip 0.3 pF cap_cmim dummy, forms the reference arm, so the
chain is pseudo-differential from its first node. The shaping poles are
fitted to the timing-tolerant target h_o(t) of Moreira 1993, §2.3 (eq.
2.34), with d = 0.25 and return-to-zero input pulses of half a bit. The fit
minimises the worst cost of §2.5 (eq. 2.66 to 2.69) over the time-constant
factors of the locked corners, so the sampled half-bit ratios hold across
Cpd, process, supply and temperature.

The signal path is shown in the diagram below.

::

    in ──RGC──┐                                          ┌── gm-C offset loop ◄──┐
              ├── shaper1 ── shaper2 ── gain ── buffer ──┴────────────────────────┴── outp/outn
    Cdum─RGC──┘  (replica)   correction current into both RGC outputs ◄──┘

The blocks are listed in the following table.

===========  ==============================================================  ======================
Block        Function                                                        View in the sign-off
===========  ==============================================================  ======================
rgc_pair     RGC signal arm, replica arm and the Cpd dummy in one cell       drawn, extracted
shaper1      active-feedback pair, first complex pole pair, trim banks       drawn, extracted
shaper2      active-feedback pair, second complex pole pair, trim banks      schematic
gain         two-pair gain stage, two real poles, trim banks                 schematic
trim_cap     binary-weighted nmos shaping capacitor, 5 bits                  in the cells above
taucal_osc   replica relaxation oscillator of the shaping R·C, 5-bit trim    schematic
taucal       calibration logic with its clock receiver and gate              RTL, stock flow routed
buffer       nmos source followers into the outputs                          schematic
offset_loop  pmos sense pair, integrator, sinks at both RGC outputs          schematic
input_clamp  pmos path for the photocurrent before the references arrive     schematic
bias         mirrors from the two reference pins                             schematic
===========  ==============================================================  ======================

2. Ports and interface
======================

2.1 Ports
---------

The ports of the top cell `frontend` are listed in the following table.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
in         input      photodiode current, anode side
pdref      input      return of the replica's dummy capacitor
outp       output     shaped pulse, positive side, 50 fF load
outn       output     shaped pulse, negative side, 50 fF load
iref_n     input      reference current for the nmos sink line, drawn from vdd
iref_p     input      reference current for the pmos line and the shaping chain's sinks
trim0..4   input      shaping trim code, trim0 the LSB, high at vdd adds capacitance
vdd        supply     1.14 to 1.26 V
vss        supply     ground
=========  =========  ==========================================================

The calibrated mode adds taucal_osc and the calibration logic (rtl/taucal.sv
with rtl/taucal_top.sv). Beside the ports of `frontend`, the top that joins
them has the ports in the following table; the logic drives trim0 to trim4
and the oscillator's enable. This joined top is not netlisted as one cell:
the analog cells are SPICE and the logic is RTL routed on its own.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
clk_ref       input      link reference clock, 125 MHz ± 100 ppm, CMOS levels on dvdd
rst_n         input      asynchronous reset, low active; calibration starts after it rises
trim_force    input      override: while high the code is trim_in and no calibration runs
trim_in[4:0]  input      code used under trim_force
trim_out[4:0] output     code in use (trim0 to trim4 of the front end)
cal_done      output     calibration finished and the code held
cal_error     output     calibration refused; the middle code (16) is held
dvdd, dvss    supply     the logic's and the clock receiver's own supply, 1.14 to 1.26 V
============  =========  ==========================================================

There is no power-down input. The front end draws its power whenever vdd
and the references are present; the oscillator draws nothing outside
calibration, and the logic's clock stops at its receiver once the code is
held.

2.2 Reference currents
----------------------

In the precision-reference mode both reference pins must carry the same
law within ±5 %, I = 50 µA × (1 + 0.5 (T / 300.15 K − 1)). This is the mean of a PTAT and a
temperature-constant current, each set by a bandgap over a precision
resistor, so it does not follow the on-chip rppd sheet. Every testbench
applies the law through the bias fixture (benches/fixture.sp). The law gives
the currents in the following table.

================  =====  =====  =====
Temperature (°C)  −40    27     85
================  =====  =====  =====
Reference (µA)    44.4   50.0   54.8
================  =====  =====  =====

In the calibrated mode the pins carry an on-chip bandgap voltage over rppd
(benches/fixture_onchip.sp): the same law with the typical sheet, inverse to
the sheet otherwise (44.4, 50.0 and 54.9 µA at −40, 27 and 85 °C with the
typical sheet, 45.5 µA at 27 °C with wcs passives).

`make sweep-iref` runs the pulse and ac benches at the four locked corners
and the six crossings, drawn core extracted and trim at code 16, with each
of the reference laws in the following table, which gives the worst
figures over the ten corners (design notes, section 3.3).

=================  ===================  =================  ====================
Reference law      Worst ratio_error    Lowest Zt (dBΩ)    Rows at code 16
=================  ===================  =================  ====================
precision, 0.95    0.057 (ss_cold_bcs)  63.0 (ff_hot_bcs)  met
precision          0.065 (ss_cold_bcs)  63.9 (ff_hot_bcs)  met
precision, 1.05    0.072 (ss_cold_bcs)  64.7 (ff_hot_bcs)  met
bandgap over rppd  0.079 (ss_cold_bcs)  65.6 (ff_hot_bcs)  met, 0.001 of margin
constant 50 µA     0.082 (ss_cold_bcs)  62.3 (ff_hot_bcs)  ratio_error missed
=================  ===================  =================  ====================

The precision law and the on-chip law meet the rows at the middle code; the
on-chip law does so with almost no margin, which the calibrated mode
(section 8) restores. A constant current does not meet them.

2.3 Output and decision threshold
---------------------------------

The limiting amplifier must decide at 0 V differential. The offset loop holds
the mean of the differential output there, so for RZ PRBS7 the zero level sits
below 0 V by about a third of the pulse peak h(t_s). The eye testbench prints
the levels in the following table beside its rows. The pulse peak is that
of the isolated 40 µA pulse that ends the eye pattern, riding on the RZ
PRBS7 mean photocurrent (10.08 µA DC). The figures come from
`signoff run signoff/frontend.toml` on commit d6ad26f (rgc_pair and shaper1
extracted), before the trim banks, and were not rerun for this table; the
common mode comes from `make operating-points` (schematic, Cpd 0.3 pF,
dark), and the output range that the next stage must accept is given once,
in section 2.5.

========================  ======  ======  ======  ====  ===================  ===================
Figure                    Min     Typ     Max     Unit  Min at               Max at
========================  ======  ======  ======  ====  ===================  ===================
Pulse peak h(t_s), 40 µA  54.6    67.2    102.4   mV    ff_cold, Cpd 0.4 pF  ss_cold, Cpd 0.4 pF
Zero level of RZ PRBS7    −36.4   −23.2   −18.5   mV    ss_cold, Cpd 0.2 pF  ff_cold, Cpd 0.4 pF
Eye width at 0 V          0.849   0.854   0.865   UI    ff_cold, Cpd 0.2 pF  ss_hot, Cpd 0.4 pF
Output common mode        0.373   0.480   0.575   V     ss_cold              ff_cold
========================  ======  ======  ======  ====  ===================  ===================

The typical figures are those of the tt run at Cpd 0.3 pF. The common mode
stays inside the 0.2 to 0.6 V of the interface, and reached 0.593 V at the
crossing of ff, 1.26 V and 85 °C with bcs passives (operating-point bench on
commit ac5ac90, whose gain stage and buffer levels are those of d6ad26f).

2.4 Photodiode connection
-------------------------

The photodiode is connected between `in` and its cathode net, which biases
it. `pdref` must be tied to the same cathode net, so that a disturbance there
reaches the signal arm through Cpd and the replica arm through the dummy
alike. The residual input current is then set by the difference between Cpd
and the 0.3 pF dummy, and stays within the pdref_rejection row of section 4.
A `pdref` returned to vss instead gives about 25 µA at 1 GHz for 10 mV on the
cathode net and fails that row.

2.5 Integration
---------------

The facts that the chip around the front end needs are listed below. Each
names the run that gave it; the runs are on the circuits of this release
unless stated.

- The input node `in` sits at 0.336 V (ss_cold) to 0.491 V (ff_cold) with
  the photodiode dark (`make operating-points`, schematic).
- Every testbench ties the photodiode's cathode net, and with it `pdref`, to
  vdd, which reverse-biases the photodiode by 0.7 to 0.9 V. Other cathode
  levels were not simulated.
- The mean photocurrent may range from 0 to 50 µA for the offset rows; the
  offset at 50 µA is a row of its own (offset_photocurrent_max, section 4).
  The pulse rows (half-bit ratios and ISI) are held with the photocurrent
  of the RZ pattern itself. At 50 µA of mean photocurrent the half-bit
  ratio spread fails its 0.03 at tt, 1.14 V, −40 °C with both reference
  pins 5 % below their law, and in the calibrated mode at ss_cold
  (section 3). RZ PRBS7 at 200 µA
  peak (mean 50.4 µA) still gives no bit error and an opening of 97.7 to
  98.9 % at tt, ss_cold and ff_cold, with the integrator drifting 0.82 to
  1.18 mV over the window (`make overload`, extracted core).
- The supply testbench applies 10 mV on vdd from 10 MHz to 1 GHz with a
  quiet cathode net; the input-referred current stays within the
  supply_rejection row of section 4.
- The reference pins sit at 0.45 to 0.58 V (iref_n) and 0.37 to 0.46 V
  (iref_p) over the locked corners (offset testbench at its operating point,
  schematic), so a reference source must keep its output current from
  0.35 V up to vdd.
- Power over supply and temperature is given in section 3.
- The output common mode range that the limiting amplifier must accept is
  0.37 to 0.60 V (0.373 V at ss_cold, 0.593 V at ff, 1.26 V, 85 °C with bcs
  passives), and each output swings by half the differential pulse, at
  most about ±0.06 V, around it. An nmos-input stage on 1.14 V cannot take
  the low end of that range.
- The drawn cells carry their ports as labels, which the LVS of
  signoff/core.toml matches by name. Their placement is not fixed for a
  top, no LEF is provided, and the joined top is not drawn.
- The clk_ref route must couple at most 0.5 fF into `in` (a shield or
  20 µm of spacing); 2 fF closed the calibrated eye at tt from 96 to 72 %
  (cal_eye testbench).

3. Operating conditions
=======================

The conditions under which the rows of section 4 are held are listed in the
following table.

=============================  ======  ======  ======  =====  ==============================================
Condition                      Min     Typ     Max     Unit   Note
=============================  ======  ======  ======  =====  ==============================================
Supply vdd                     1.14    1.20    1.26    V
Temperature                    −40     27      85      °C
Photodiode capacitance Cpd     0.2     0.3     0.4     pF
Photodiode series resistance           20              Ω
Bit rate, RZ                           1.25            Gb/s
Pulse photocurrent, peak               40              µA
Pulse width at half amplitude          0.4             ns
Pulse edges                            50              ps
Mean photocurrent              0               50      µA     offset rows; the pulse rows (half-bit ratios,
                                                              ISI) only with the RZ pattern's own, see below
Load, each output                      50              fF
Reference clock clk_ref                125             MHz
dvdd                           1.14    1.20    1.26    V
=============================  ======  ======  ======  =====  ==============================================

The power row is judged at tt, 1.20 V, 27 °C (9.80 mW). Over supply and
temperature it rises to 11.43 mW at tt, 1.26 V, 85 °C and 11.80 mW at ff,
1.26 V, 85 °C with bcs passives (`make conditions`, extracted core), above
the 11 mW that the specification states at the typical corner.

The mean photocurrent range of the offset rows comes from `make
sweep-photocurrent` (schematic, the four corners), where the systematic
offset stayed below 2.4 mV with every injection and sense device saturated
at 50 µA; those rows hold to 50 µA as stated in section 4. That record runs
the offset alone. The pulse rows (half-bit ratios and ISI) are held with
the photocurrent of the RZ pattern itself, and no bench of the project runs
the pulse on a mean photocurrent. At 50 µA of mean photocurrent the
half-bit ratio spread over Cpd fails its 0.03 at tt, 1.14 V, −40 °C with
both reference pins 5 % below their law, and in the calibrated mode at
ss_cold at the code that the logic chose; dark, the same points hold. The
mean photocurrent, like a low iref_n, takes current from the RGC input
device, whose input impedance rises, so the input pole moves further with
Cpd (the rgc_pole_budget item of section 9) and shifts the early half-bit
sample; the calibration trims the shaping time constants, not that pole.

The locked corners pair process, supply, temperature and passives as listed
in the following table.

=======  =======  =======  ================  ========
Corner   Process  vdd (V)  Temperature (°C)  Passives
=======  =======  =======  ================  ========
tt       tt       1.20     27                typical
ss_hot   ss       1.14     85                wcs
ss_cold  ss       1.14     −40               wcs
ff_cold  ff       1.26     −40               bcs
=======  =======  =======  ================  ========

4. Electrical characteristics
=============================

Every figure below comes from the sign-off runs of the CI run named in the
README, on the circuits of this release. In a configuration of kind models
signoff labels every row "on the schematic" even where it simulated the drawn
cells from their layout, so the Source column is read from the netlists that
each run actually used. The extraction of rgc_pair and shaper1 is C only. The
tables are generated by `make tables` (tcl/datasheet/datasheet_tables.tcl) from the
runs' spec/values.csv and report.json. The model rows (model cursors, shaper
pair frequencies in the model) read the real-number model fitted to the
netlist of their Source column, and section 6 describes it.

Beside its row the ac testbench prints the −3 dB bandwidth of the
transimpedance, which ranged from 0.72 GHz (ss_hot, Cpd 0.2 pF) to 0.76 GHz
(ss_cold, Cpd 0.4 pF) in the same run. The bandwidth is set by the shaping
target and is not a row. The offset rows draw device mismatch only, without
a global process spread, with 30 samples at each corner. The process spread
is covered by the record of section 9.

.. include:: characteristics.rst

5. Typical curves
=================

The curves below come from the tt runs of `make typical` on commit d6ad26f
with rgc_pair and shaper1 extracted, and `make plots` draws them
(tcl/datasheet/plot_data.tcl, doc/plots.gp). Their figures equal those of the tt
corner in section 4.

5.1 Pulse against Cpd
---------------------

The isolated pulse, normalised to h(t_s), is shown for three Cpd against the
target h_o(t) in the figure below.

.. image:: pulse.png

5.2 Eye
-------

The RZ PRBS7 eye at Cpd 0.3 pF, folded on two bits, is shown in the figure
below.

.. image:: eye.png

5.3 Transimpedance
------------------

The differential transimpedance against frequency is shown in the figure
below. The offset loop sets the low corner near 200 kHz and peaks the
response by 0.8 dB near 1 MHz (68.4 against 67.6 dBΩ at 30 MHz).

.. image:: transimpedance.png

5.4 Input-referred noise
------------------------

The input-referred noise density from the noise testbench (ngspice inoise,
the photodiode source as input) is shown in the figure below. It is about
11.6 pA/√Hz from 30 to 300 MHz and 14.6 pA/√Hz at 1 GHz (Cpd 0.2 pF). It
rises below 10 MHz, to about 36 pA/√Hz at 1 MHz, and further below the loop
corner, where the offset loop removes the gain.

.. image:: noise_density.png

6. Timing tolerance
===================

The real-number model (model/, SystemVerilog, run in Icarus) is a chain of
one module a block with a fixed-step update that is exact for an input held
over each step. Its parameters come from block simulations at the corner
being judged: the model testbench fits each block's transfer in the loaded
chain with its zero and poles, and the gain stage's limit from a DC
simulation of the stage, and then runs the model and the transistors on the
same isolated pulse. On the model, one PRBS15 period of RZ bits at 40 µA is
run after 6000 bits that let the offset loop settle, and the eye is scanned
against the sampling offset. The curve at Cpd 0.3 pF is shown in the figure
below.

.. image:: penalty.png

.. include:: model_tables.rst

7. Layout
=========

rgc_pair and shaper1 are drawn by Magic Tcl scripts from the kit's device
generators, followed by a KLayout pass that adds the resistor marks. The two
RGC arms share interleaved rows with mirrored wiring, and their extracted
wiring agrees within 1 fF on in and inr and on sig and rep. shaper1 is two
identical slices side by side whose pairs are drawn A B B A with dummies;
each slice's input tails share one interleaved row, and each slice carries
its four trim banks. A substrate ring encloses every MOS row of both cells.
The cell sizes in the following table were read from the bounding box of
each top cell in build/gds (after `make gds`) with KLayout's Python module,
and the device counts from `signoff extract signoff/core.toml`, where every
finger is a device of its own.

========  ==========  ===========  ==========  ===========  =========
Cell      Width (µm)  Height (µm)  Area (µm²)  MOS devices  Resistors
                                               extracted    and caps
========  ==========  ===========  ==========  ===========  =========
rgc_pair  82.50       98.45        8122        63           23
shaper1   51.70       215.05       11118       318          10
========  ==========  ===========  ==========  ===========  =========

The drawn cells are shown in the figures below, each with a 10 µm scale
bar.

.. image:: rgc_pair_layout.png

.. image:: shaper1_layout.png

8. Calibrated mode
==================

8.1 Operation
-------------

In the calibrated mode both reference pins carry the current of an on-chip
bandgap over rppd: 50 µA at 27 °C with the typical sheet, rising by
1670 ppm/K, and inverse to the rppd sheet (benches/fixture_onchip.sp). Every
shaping capacitor (shaper1, shaper2, the gain stage) is a trim bank of a
fixed part and five binary parts, all nmos in inversion, and one code sets
all of them. A unit is 1.6 % of the node capacitance at the middle code, as
the trim_bank testbench measures it (at 1.3 GHz, every neighbouring node at
AC ground); the trim step row of section 4.2 is a step of that node
capacitance. The shaping time constants move less than their node
capacitance, because part of each stage's effective capacitance is not
trimmed: shaper1's moves about 1.27 % of code 16's time constant a code
(*Design review of the architecture*, section 14, finding P2), so the
codes span less than 1 + 0.016 (code − 16) would give. An off part's
channel is pulled to vdd through a pmos, where it is depleted, and never
floats. The replica oscillator taucal_osc has a period set by the shaping
load's rppd and an nmos capacitor of the shaping density, with its own bank
at the same code, so its period follows the shaping R·C; it moves 1.62 % a
code, more than the chain.

After rst_n rises the logic waits 2500 reference cycles (20 µs at
125 MHz) for the references to settle, enables the oscillator and proves
that it runs (at least 32 edges in 512 cycles, up to 24 tries). It then
finds the code by successive approximation from bit 4 to bit 0: each trial
counts oscillator periods over 2048 cycles (16.4 µs) and keeps its bit when
the count is at least 313. The final count must lie within 311 to 321
(the target 316 ± one step). The target is the count of a 52.4 ns period,
where the trim search at tt finds the best ratio rows (between codes 18 and
19, about 3 % above the middle code's R·C). An end-stop code (0 or 31), a
final count off the target or a dead oscillator ends in cal_error with the
middle code held and cal_done low. Once done, the oscillator is disabled
and the clock is gated at its receiver, so that only the receiver's input
switches while data flows. A calibration takes about 122 µs at 125 MHz.
With trim_force high the code is trim_in and no calibration runs; the
precision-reference mode uses trim_force with trim_in = 16.

8.2 Results
-----------

The calibrated rows of section 4.5 come from `signoff run
signoff/calibrated.toml`, which calibrates at each locked corner with the
oscillator on transistors and the logic in Icarus and then runs the chain at
the chosen code. The logic chose codes 18, 14, 14 and 22 at tt, ss_hot,
ss_cold and ff_cold, against best codes of 18, 13, 12 and 24 in the trim
search of the design notes (section 3.13), so the cal_code_distance row is
missed at ss_cold and ff_cold and stays open. The ratio rows hold at the
chosen codes (ratio_error 0.030 to 0.036 over the locked corners), and at
five crossings the record gives 0.031 to 0.045 against 0.079 with the
on-chip law at the middle code. The calibrated eye runs with clk_ref
toggling at its receiver through 50 Ω with 100 ps edges and 0.5 fF into
`in`; with 2 fF the eye at tt closed from 96 to 72 %.

8.3 Recalibration
-----------------

Calibrated at −40 °C and run at 85 °C, and the reverse (ss, 1.14 V, wcs
passives, the code kept), the pulse rows hold with ratio_error 0.034 and
0.030 (`make trim-search`). No recalibration is needed over temperature; a
calibration follows every reset.

9. Limits of verification
=========================

The verdicts of the sign-off runs are named with the CI run in the README.
The items in the following table stay open in signoff/pending.

===============================  ================================================================
Item                             Reason
===============================  ================================================================
rgc_pole_budget                  RGC input pair at 2.5 GHz at Cpd 0.4 pF against 4 GHz; binds no
                                 locked row; three attempts in the design notes
osc_loop_delay                   replica oscillator loop delay 2.1 to 3.6 % of the period against
                                 1 %; tracking within ±1.5 % holds
cal_code_distance                chosen code two steps from the best at ss_cold and ff_cold
rgc_output_trim                  the RGC output capacitance is not trimmed
calibrated_model_agreement       the model is not compared with the transistors at the chosen code
offset_crossing_50ua             offset at 50 µA 13.2 mV at ff, 1.14 V, 85 °C, wcs (a record)
calibrated_crossings_record      the calibrated record at the crossings ran with failures
review_ci_cost                   the whole CI takes 342 CPU-minutes against 150
review_osc_tracking              oscillator step 1.62 % a code against shaper1's 1.27 %
review_cal_reference             the oscillator does not follow the reference current
review_logic_stall               the logic can stop with no flag during calibration
review_powerup_logic             no power-on reset of the logic; power-up order not stated
review_clock_range               a wrong reference clock ends in cal_done with a wrong code
review_clk_coupling              clk_ref coupling taken from a rule, not from a drawn top
review_top_cell                  no top cell with every port, no per-pin table of the logic
review_stale_text                stale text and figures found at review, not yet corrected
===============================  ================================================================

Further limits apply to every figure in this datasheet:

- Only rgc_pair and shaper1 are drawn. The other blocks are schematics with
  estimated wiring capacitors, and the extraction holds no wire resistance
  or inductance.
- Noise is a .noise estimate. The sign-off samples mismatch only and covers
  the global process spread by its corners. A process-and-mismatch Monte
  Carlo of the pulse rows with the kit's statistical libraries, at tt, is a
  record outside CI (design notes, section 3.9). All 200 samples met the
  pulse rows on commit d6ad26f, with ratio_error 0.045 mean, 0.009 sigma
  and 0.071 worst.
- The model is compared with the transistors on the isolated pulse only.
  Its PRBS15 eye and penalty curve (section 6) are figures of the model,
  not of the transistors.
- The reference currents come from the bias fixture, an ideal source of the
  law in section 2.2. Their generator is not part of the front end.
- The power-up record ran at tt and ss_cold only, outside CI, on the
  circuits before the trim banks. The Monte Carlo, the sweep over Cpd and
  photocurrent and the PRBS15 model record were not rerun on the circuits
  with the trim banks; their figures are those of commit d6ad26f.
- The curves of section 5 were drawn on commit d6ad26f, before the trim
  banks, and were not redrawn.
- Every figure is simulated. Nothing has been measured on silicon.

10. Comparison with published front ends
========================================

The published front ends in the following table are compared by the figures
their texts state. The figures of this front end are those of section 4 at
tt, with the range over the corners in parentheses. Its noise integrates to
421 nA from 10 kHz to 1 GHz at tt, Cpd 0.2 pF. The noise figures of Kaiser 1994 are
averages over 0.1 to 5.1 GHz.

===========================  ====================  ==========  =======================  ============================  =========================  =============
Front end                    Technology            Bit rate    Transimpedance           Bandwidth                     Input noise                Power
===========================  ====================  ==========  =======================  ============================  =========================  =============
This front end               SG13G2 CMOS           1.25 Gb/s   67.6 dBΩ (65.7 to 71.4)  0.74 GHz (0.72 to 0.76)       12 pA/√Hz midband          9.80 mW
Moreira 1993, §4.2           GaAs MESFET           5 Gb/s      44 dBΩ                   1.5 GHz, 2.3 GHz without PIN  in a figure only           not stated
Front-End IC Design, §7.3.5  0.2 µm PHEMT          10 Gb/s     S21 of 25 dB in 50 Ω     11.5 GHz                      < 20 pA/√Hz, Cpd < 0.3 pF  not stated
Front-End IC Design, §7.4.4  0.08 to 0.25 µm CMOS  not stated  45 to 90 dBΩ             6 to 20 GHz                   8.2 to 50 pA/√Hz           2.2 to 199 mW
Petersen 1994                GaAs MESFET           2.5 Gb/s    38 dBΩ average           3 to 13 GHz passband          20 pA/√Hz average          not stated
Kaiser 1994, common gate     InP HEMT and PIN      10 Gb/s     1.78 A/W with PIN        6.8 GHz                       20 pA/√Hz                  not stated
Kaiser 1994, transimpedance  InP HEMT and PIN      10 Gb/s     about 260 Ω (48 dBΩ)     above 5.5 GHz                 13.5 pA/√Hz                not stated
===========================  ====================  ==========  =======================  ============================  =========================  =============

The texts cited are Moreira 1993, *Optical receiver design and optimisation
for multi-gigahertz applications*, §4.2, the book chapter *Optical Receiver
Front-End Integrated Circuit Design* (Front-End IC Design in the table),
§7.3.5 and §7.4.4, Petersen 1994, *Wide-band low-noise distributed front-end
for multi-gigabit CPFSK receivers*, sections "Front-end characterisation" and
"Conclusion", and Kaiser 1994, *Noise and small-signal performance of three
different monolithic InP-based 10 Gbit/s photoreceiver OEICs*.

Several figures are not comparable, for the following reasons:

- This front end is simulated, with two cells extracted. The others report
  measurements, which include bond wires, packages or probe de-embedding,
  apart from the simulated Cpd sweep of Moreira 1993 quoted below.
- Its bandwidth is set on purpose by the shaping target at about 0.58 of the
  bit rate, so it measures pulse shape, not speed. The others aim for the
  widest bandwidth their process allows.
- Its transimpedance is differential into 50 fF on chip, where the measured
  front ends drive 50 Ω instruments. Kaiser 1994 states the common-gate
  circuit's gain only as a responsivity that includes its photodiode.
- Its noise includes the replica arm, which doubles the noise power of the
  input stage, and is integrated over 10 kHz to 1 GHz. Petersen 1994 averages
  over a 3 to 13 GHz passband for a heterodyne receiver, so its 2.5 Gb/s is
  not a baseband bit rate.
- Its power includes the reference currents. None of the cited front ends
  states its power except the CMOS amplifiers of §7.4.4.

Where the figures do compare, the common-gate input behaves as Moreira 1993
describes in §4.2. That receiver's simulated bandwidth fell from 3.4 to
2.9 GHz for Cpd from 0.1 to 0.5 pF, and the amplifier of §7.3.5 also loses
bandwidth as Cpd grows. This front end's bandwidth changes by less than
0.02 GHz between Cpd 0.2 and 0.4 pF at every corner, and its half-bit ratios
by at most 0.021. Its midband noise density of about 12 pA/√Hz lies at the
low end of the MOS amplifiers of §7.4.4 and near the InP transimpedance OEIC
of Kaiser 1994, whose bandwidths are 8 to 28 times wider.
