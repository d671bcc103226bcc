* ------------------------------------------------------------------------------
* trim_cap.sp  Binary-weighted MOS shaping capacitor with its switches
* ------------------------------------------------------------------------------
* A fixed part and five binary parts of one nmos unit (finger wu, length lc).
* A part is in when its channel is pulled to vss and out when it is pulled to
* vdd, where the channel under a gate near 0.95 V is depleted. The channel is
* never left floating, because its charge would then be set by leakage.

* Switch and pull-up grow with their part, finger for finger, so that every
* part sees the same R*C in and the same residual out and the binary carries
* keep their size. The switches are made about 19 times the unit's finger,
* well beyond omega*R*C = 0.05, because at 2.4 times the loss of the part that
* is in at code 16 lowered the shaping pairs' Q by 2.6 %.

.subckt trim_cap node trim0 trim1 trim2 trim3 trim4 vdd vss
+ wfix=10u nfix=2 wu=0.5u lc=1u wsw=9.6u wp=2u

* fixed part
XCf    vss  node vss  vss  sg13_lv_nmos w={wfix}    l={lc}   ng={nfix}

* binary parts
XC0    ch0  node ch0  vss  sg13_lv_nmos w={wu}      l={lc}   ng=1
XC1    ch1  node ch1  vss  sg13_lv_nmos w={2*wu}    l={lc}   ng=2
XC2    ch2  node ch2  vss  sg13_lv_nmos w={4*wu}    l={lc}   ng=4
XC3    ch3  node ch3  vss  sg13_lv_nmos w={8*wu}    l={lc}   ng=8
XC4    ch4  node ch4  vss  sg13_lv_nmos w={16*wu}   l={lc}   ng=16

* channel switches to vss
XN0    ch0  trim0 vss vss  sg13_lv_nmos w={wsw}     l=0.13u  ng=1
XN1    ch1  trim1 vss vss  sg13_lv_nmos w={2*wsw}   l=0.13u  ng=2
XN2    ch2  trim2 vss vss  sg13_lv_nmos w={4*wsw}   l=0.13u  ng=4
XN3    ch3  trim3 vss vss  sg13_lv_nmos w={8*wsw}   l=0.13u  ng=8
XN4    ch4  trim4 vss vss  sg13_lv_nmos w={16*wsw}  l=0.13u  ng=16

* depletion pull-ups
XP0    ch0  trim0 vdd vdd  sg13_lv_pmos w={wp}      l=0.13u  ng=1
XP1    ch1  trim1 vdd vdd  sg13_lv_pmos w={2*wp}    l=0.13u  ng=2
XP2    ch2  trim2 vdd vdd  sg13_lv_pmos w={4*wp}    l=0.13u  ng=4
XP3    ch3  trim3 vdd vdd  sg13_lv_pmos w={8*wp}    l=0.13u  ng=8
XP4    ch4  trim4 vdd vdd  sg13_lv_pmos w={16*wp}   l=0.13u  ng=16
.ends trim_cap
