* ------------------------------------------------------------------------------
* shaper2.sp  Second shaping stage, active-feedback complex pair
* ------------------------------------------------------------------------------
* Two RC-loaded pairs in a loop closed by a feedback pair. With equal node time
* constants tau the pair sits at w0 = sqrt(1 + L0)/tau and Q = sqrt(1 + L0)/2,
* where L0 = gmF*R1 * gmB*R2. The bias current does not follow the rppd sheet,
* so the gm*R products, and with them Q, rise with R, and w0 moves less with
* the sheet than R*C does.
* Every pair carries twice the current of the matching pair in a shaper1 slice,
* at the same current density, and every load is half that slice's value. This
* keeps gain, w0 and Q and halves the input-referred noise power of one slice.

.subckt shaper2 inp inn outp outn vbn trim0 trim1 trim2 trim3 trim4 vdd vss

* input pair, 0.5 mA a side, degenerated for linearity and to hold the
* stage gain near 1.3
XMA1   xn   inp  sa1  vss sg13_lv_nmos w=48u l=0.15u ng=8
XMA2   xp   inn  sa2  vss sg13_lv_nmos w=48u l=0.15u ng=8
XRA    sa1  sa2  vss  rppd w=4u l=2u b=0
XMAt1  sa1  vbn  vss  vss sg13_lv_nmos w=80u l=1u    ng=10
XMAt2  sa2  vbn  vss  vss sg13_lv_nmos w=80u l=1u    ng=10

* forward pair, 0.5 mA a side
XMB1   outn   xp   sb   vss sg13_lv_nmos w=48u l=0.15u ng=8
XMB2   outp   xn   sb   vss sg13_lv_nmos w=48u l=0.15u ng=8
XMBt   sb   vbn  vss  vss sg13_lv_nmos w=160u l=1u   ng=20

* feedback pair, 150 uA a side, sets L0 and so Q
XMF1   xp   outp   sf   vss sg13_lv_nmos w=11.2u l=0.15u ng=4
XMF2   xn   outn   sf   vss sg13_lv_nmos w=11.2u l=0.15u ng=4
XMFt   sf   vbn  vss  vss sg13_lv_nmos w=48u l=1u    ng=6

* loads
XR1p   vdd  xp   vss  rppd w=4u l=4.8u b=0
XR1n   vdd  xn   vss  rppd w=4u l=4.8u b=0
XR2p   vdd  outp   vss  rppd w=4u l=6.7u b=0
XR2n   vdd  outn   vss  rppd w=4u l=6.7u b=0

* shaping capacitors, trim banks of nmos in inversion at about 0.95 V
* A unit is 1.6 % of its node's capacitance at code 16 as the trim_bank bench
* measures it, where the fixed part brings the node to its nominal
* capacitance; the pair's time constant moves less a code, part of the
* stage's effective capacitance being untrimmed. The outputs' banks are more
* than twice shaper1's, the gain stage's input being a smaller share of the
* node.
XC1p   xp   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=20.0u nfix=4 wu=0.79u wsw=15.2u wp=3.16u
XC1n   xn   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=20.0u nfix=4 wu=0.79u wsw=15.2u wp=3.16u
XC2p   outp trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=15.46u nfix=4 wu=0.655u wsw=12.56u wp=2.62u
XC2n   outn trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=15.46u nfix=4 wu=0.655u wsw=12.56u wp=2.62u

Cw_xp   xp   vss 6f
Cw_xn   xn   vss 6f
Cw_outp   outp   vss 10f
Cw_outn   outn   vss 10f

.ends shaper2
