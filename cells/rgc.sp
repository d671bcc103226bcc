* ------------------------------------------------------------------------------
* rgc.sp  Regulated-cascode input stage with coupled booster
* ------------------------------------------------------------------------------

.subckt rgc in out vbn vbp vdd vss

* ---------------------------------------------------------------- signal path
XM1   out g1  in  vss sg13_lv_nmos w=16u  l=0.13u ng=8  $ 230 uA, wide for low VGS and input gm
XMS   in  vbn vss vss sg13_lv_nmos w=16u  l=1u    ng=4  $ 4 units, 200 uA
XRD   vdd out vss     rppd         w=2u   l=7.5u  b=0   $ 1.0 kOhm
XCSH  vss out vss vss sg13_lv_nmos w=4u   l=1u    ng=2  $ shaping capacitor, 46 fF, real pole with R_D

* ---------------------------------------------------------------- booster
XC1   bg  in          cap_cmim     w=20u  l=20u         $ 0.6 pF, bottom plate on the low-impedance input
XM2   bd  bg  vss vss sg13_lv_nmos w=16u  l=0.13u ng=8  $ 180 uA, short for speed
XRB   vdd bd  vss     rppd         w=2u   l=20u   b=0   $ 2.6 kOhm, midband loop gain about 3
XC2   g1  bd          cap_cmim     w=16u  l=16u         $ 0.39 pF, twenty times the gate node

* ---------------------------------------------------------------- booster bias
XP2R  vb2 vbp vdd vdd sg13_lv_pmos w=1.2u l=1u    ng=1  $ 7.5 uA
XM2R  vb2 vb2 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ 1/16 of M2
XRBG  vb2 bg  vss     rhigh        w=0.5u l=60u   b=0   $ 0.2 MOhm, corner 1.3 MHz with C1

* ---------------------------------------------------------------- gate bias replica
* M1R runs at about the current density of M1, so its source sits at the level
* the input will take. The divider feeds it from vdd without a current source,
* because the gate is within 0.15 V of vdd at ss_cold.
XRF   vdd gr  vss     rppd         w=0.5u l=24u   b=0   $ 12 kOhm
XM1R  gr  gr  inr vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ 1/16 of M1
XRT   inr vss vss     rppd         w=0.5u l=56u   b=0   $ 29 kOhm, input level 0.42 V
XRG   gr  g1  vss     rhigh        w=0.5u l=60u   b=0   $ 0.2 MOhm, corner 2 MHz with C2

* ---------------------------------------------------------------- wire loads
* Estimated routing between the devices of one arm, about 20 um of metal each.
Cw_in  in  vss 3f
Cw_g1  g1  vss 2f
Cw_bg  bg  vss 2f
Cw_bd  bd  vss 2f
Cw_out out vss 2f

.ends rgc
