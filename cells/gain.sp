* ------------------------------------------------------------------------------
* gain.sp  Resistively loaded gain pair with two real poles
* ------------------------------------------------------------------------------

.subckt gain inp inn outp outn vbn vdd vss

* input pole, series rppd into the gate node with a MOS shunt
XRip   inp  gp   vss  rppd w=1u l={rin_l} b=0
XRin   inn  gn   vss  rppd w=1u l={rin_l} b=0
XCip   vss  gp   vss  vss sg13_lv_nmos w={cin_w} l=1u ng=2
XCin   vss  gn   vss  vss sg13_lv_nmos w={cin_w} l=1u ng=2

* pair, 0.65 mA a side at gm/ID near 11 for a gain of 2
XM1    outn gp   tail vss sg13_lv_nmos w=48u l=0.15u ng=8
XM2    outp gn   tail vss sg13_lv_nmos w=48u l=0.15u ng=8
XMt    tail vbn  vss  vss sg13_lv_nmos w=104u l=1u  ng=26

* loads, 0.18 V drop at 27 C
XRLp   vdd  outp vss  rppd w=4u l={rl_l} b=0
XRLn   vdd  outn vss  rppd w=4u l={rl_l} b=0

* output pole
XCop   vss  outp vss  vss sg13_lv_nmos w={cout_w} l=1u ng=2
XCon   vss  outn vss  vss sg13_lv_nmos w={cout_w} l=1u ng=2

Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends gain
