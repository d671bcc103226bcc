* ------------------------------------------------------------------------------
* gain.sp  Two resistively loaded pairs, one real pole each
* ------------------------------------------------------------------------------

.subckt gain inp inn outp outn vbn trim0 trim1 trim2 trim3 trim4 vdd vss

* first pair, 0.325 mA a side, gain 1.3 with a 0.12 V load drop
XM1    mn   inp  t1   vss sg13_lv_nmos w=32u l=0.15u ng=8
XM2    mp   inn  t1   vss sg13_lv_nmos w=32u l=0.15u ng=8
XMt1   t1   vbn  vss  vss sg13_lv_nmos w=104u l=1u   ng=13
XR1p   vdd  mp   vss  rppd w=4u l=5.2u b=0
XR1n   vdd  mn   vss  rppd w=4u l=5.2u b=0
XC1p   mp   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=10.23u nfix=2 wu=0.42u wsw=8u wp=1.68u  $ unit 1.6 % of the node capacitance at code 16 (trim_bank bench); the pole moves less a code
XC1n   mn   trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=10.23u nfix=2 wu=0.42u wsw=8u wp=1.68u

* second pair, as the first, with the faster pole
XM3    outn mp   t2   vss sg13_lv_nmos w=32u l=0.15u ng=8
XM4    outp mn   t2   vss sg13_lv_nmos w=32u l=0.15u ng=8
XMt2   t2   vbn  vss  vss sg13_lv_nmos w=104u l=1u   ng=13
XR2p   vdd  outp vss  rppd w=4u l=5.2u b=0
XR2n   vdd  outn vss  rppd w=4u l=5.2u b=0
XC2p   outp trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=6.39u nfix=2 wu=0.30u wsw=5.76u wp=1.2u    $ unit 1.6 % of the node capacitance at code 16 (trim_bank bench); the pole moves less a code
XC2n   outn trim0 trim1 trim2 trim3 trim4 vdd vss trim_cap wfix=6.39u nfix=2 wu=0.30u wsw=5.76u wp=1.2u

Cw_mp   mp   vss 4f
Cw_mn   mn   vss 4f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends gain
