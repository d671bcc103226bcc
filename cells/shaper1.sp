* ------------------------------------------------------------------------------
* shaper1.sp  First shaping stage, active-feedback complex pair
* ------------------------------------------------------------------------------
* Two RC-loaded pairs in a loop closed by a feedback pair. With equal node time
* constants tau the pair sits at w0 = sqrt(1 + L0)/tau and Q = sqrt(1 + L0)/2,
* where L0 = gmF*R1 * gmB*R2. The bias current does not follow the rppd sheet,
* so the gm*R products, and with them Q, rise with R, and w0 moves less with
* the sheet than R*C does.

* Two identical slices share inputs, outputs and bias, which halves the noise
* power of the stage against one slice at the same gain, w0 and Q. Their inner
* nodes stay apart, as drawn, and carry the same voltages.
.subckt shaper1 inp inn outp outn vbn trim0 trim1 trim2 trim3 trim4 vdd vss
Xa     inp  inn  outp outn vbn  trim0 trim1 trim2 trim3 trim4 vdd  vss  shaper1_slice
Xb     inp  inn  outp outn vbn  trim0 trim1 trim2 trim3 trim4 vdd  vss  shaper1_slice
.ends shaper1

.subckt shaper1_slice inp inn outp outn vbn trim0 trim1 trim2 trim3 trim4 vdd vss

* input pair, 0.25 mA a side, degenerated for linearity and to hold the
* stage gain near 1.3
XMA1   xn   inp  sa1  vss sg13_lv_nmos w=24u l=0.15u ng=4
XMA2   xp   inn  sa2  vss sg13_lv_nmos w=24u l=0.15u ng=4
XRA    sa1  sa2  vss  rppd w=2u l=2u b=0
XMAt1  sa1  vbn  vss  vss sg13_lv_nmos w=40u l=1u    ng=5
XMAt2  sa2  vbn  vss  vss sg13_lv_nmos w=40u l=1u    ng=5

* forward pair, 0.25 mA a side
XMB1   outn xp   sb   vss sg13_lv_nmos w=24u l=0.15u ng=4
XMB2   outp xn   sb   vss sg13_lv_nmos w=24u l=0.15u ng=4
XMBt   sb   vbn  vss  vss sg13_lv_nmos w=80u l=1u    ng=10

* feedback pair, 75 uA a side, sets L0 and so Q
XMF1   xp   outp sf   vss sg13_lv_nmos w=5.8u l=0.15u ng=2
XMF2   xn   outn sf   vss sg13_lv_nmos w=5.8u l=0.15u ng=2
XMFt   sf   vbn  vss  vss sg13_lv_nmos w=24u l=1u    ng=3

* loads
XR1p   vdd  xp   vss  rppd w=2u l=4.8u b=0
XR1n   vdd  xn   vss  rppd w=2u l=4.8u b=0
XR2p   vdd  outp vss  rppd w=2u l=6.7u b=0
XR2n   vdd  outn vss  rppd w=2u l=6.7u b=0

* shaping capacitors, trim banks of nmos in inversion at about 0.95 V
* A unit is 1.6 % of its node's capacitance at code 16 as the trim_bank bench
* measures it, where the fixed part brings the node to its nominal
* capacitance. The pair's time constant moves less, about 1.27 % a code,
* because part of the stage's effective capacitance is not trimmed.
XC1p   xp   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=10.79u nfix=2 wu=0.41u wsw=7.84u wp=1.64u
XC1n   xn   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=10.79u nfix=2 wu=0.41u wsw=7.84u wp=1.64u
XC2p   outp trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=6.78u nfix=2 wu=0.30u wsw=5.76u wp=1.2u
XC2n   outn trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=6.78u nfix=2 wu=0.30u wsw=5.76u wp=1.2u
.ends shaper1_slice
