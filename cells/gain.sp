* ------------------------------------------------------------------------------
* gain.sp  Two resistively loaded pairs, one real pole each
* ------------------------------------------------------------------------------

.subckt gain inp inn outp outn vbn vdd vss

* first pair, 0.325 mA a side, gain 1.3 with a 0.11 V load drop
XM1    mn   inp  t1   vss sg13_lv_nmos w=32u l=0.15u ng=8
XM2    mp   inn  t1   vss sg13_lv_nmos w=32u l=0.15u ng=8
XMt1   t1   vbn  vss  vss sg13_lv_nmos w=104u l=1u   ng=13
XR1p   vdd  mp   vss  rppd w=4u l=5.2u b=0
XR1n   vdd  mn   vss  rppd w=4u l=5.2u b=0
XC1p   vss  mp   vss  vss sg13_lv_nmos w=18u l=1u ng=2
XC1n   vss  mn   vss  vss sg13_lv_nmos w=18u l=1u ng=2

* second pair, as the first, with the faster pole
XM3    outn mp   t2   vss sg13_lv_nmos w=32u l=0.15u ng=8
XM4    outp mn   t2   vss sg13_lv_nmos w=32u l=0.15u ng=8
XMt2   t2   vbn  vss  vss sg13_lv_nmos w=104u l=1u   ng=13
XR2p   vdd  outp vss  rppd w=4u l=5.2u b=0
XR2n   vdd  outn vss  rppd w=4u l=5.2u b=0
XC2p   vss  outp vss  vss sg13_lv_nmos w=12u l=1u ng=2
XC2n   vss  outn vss  vss sg13_lv_nmos w=12u l=1u ng=2

Cw_mp   mp   vss 4f
Cw_mn   mn   vss 4f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends gain
