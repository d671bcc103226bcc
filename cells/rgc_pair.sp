* ------------------------------------------------------------------------------
* rgc_pair.sp  Signal and replica RGC arms with the photodiode dummy
* ------------------------------------------------------------------------------
* Both arms and their shared bias legs sit in one cell so that the layout can
* interleave them. Devices ending in s belong to the signal arm, r to the
* replica arm.

.subckt rgc_pair in sig rep pdref vbn vbp vdd vss

* ---------------------------------------------------------------- signal path
XM1s   sig  g1s  in   vss sg13_lv_nmos w=16u  l=0.13u ng=8  $ 195 uA at tt, 166 at ss_cold, wide for low VGS and input gm
XM1r   rep  g1r  inr  vss sg13_lv_nmos w=16u  l=0.13u ng=8
XMSs   in   vbn  vss  vss sg13_lv_nmos w=16u  l=1u    ng=4  $ 4 units, 195 uA at tt
XMSr   inr  vbn  vss  vss sg13_lv_nmos w=16u  l=1u    ng=4
XRDs   vdd  sig  vss      rppd         w=2u   l=7.5u  b=0   $ 1.0 kOhm, real pole with shaper1's input, the wiring and the injection drains
XRDr   vdd  rep  vss      rppd         w=2u   l=7.5u  b=0

* ---------------------------------------------------------------- photodiode dummy
* Top plate on the input, so the bottom plate's substrate capacitance sits on
* pdref, which the user ties to the photodiode cathode.
XCdum  inr  pdref         cap_cmim     w=14.1u l=14.1u      $ 0.3 pF

* ---------------------------------------------------------------- boosters
XC1s   bgs  in            cap_cmim     w=20u  l=20u         $ 0.6 pF, bottom plate on the low-impedance input
XC1r   bgr  inr           cap_cmim     w=20u  l=20u
XM2s   bds  bgs  vss  vss sg13_lv_nmos w=16u  l=0.13u ng=8  $ 180 uA, short for speed
XM2r   bdr  bgr  vss  vss sg13_lv_nmos w=16u  l=0.13u ng=8
XRBs   vdd  bds  vss      rppd         w=2u   l=20u   b=0   $ 2.6 kOhm, midband loop gain about 3
XRBr   vdd  bdr  vss      rppd         w=2u   l=20u   b=0
XC2s   g1s  bds           cap_cmim     w=16u  l=16u         $ 0.39 pF, twenty times the gate node
XC2r   g1r  bdr           cap_cmim     w=16u  l=16u

* ---------------------------------------------------------------- booster bias
* One leg serves both arms. Its noise reaches them as common mode.
XP2B   vb2  vbp  vdd  vdd sg13_lv_pmos w=1.2u l=1u    ng=1  $ 8.4 uA at tt
XM2B   vb2  vb2  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ 1/16 of M2
XRBGs  vb2  bgs  vss      rhigh        w=0.5u l=60u   b=0   $ 0.2 MOhm, corner 1.3 MHz with C1
XRBGr  vb2  bgr  vss      rhigh        w=0.5u l=60u   b=0

* ---------------------------------------------------------------- gate bias replica
* M1B runs at about the current density of M1, so its source sits at the level
* the inputs will take. The divider feeds it from vdd without a current
* source, because the gate is within 0.15 V of vdd at ss_cold.
XRF    vdd  gr   vss      rppd         w=0.5u l=24u   b=0   $ 12 kOhm
XM1B   gr   gr   ir   vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ 1/16 of M1
XRT    ir   vss  vss      rppd         w=0.5u l=56u   b=0   $ 29 kOhm, input level 0.43 V at tt
XRGs   gr   g1s  vss      rhigh        w=0.5u l=60u   b=0   $ 0.2 MOhm, corner 2 MHz with C2
XRGr   gr   g1r  vss      rhigh        w=0.5u l=60u   b=0

.ends rgc_pair
