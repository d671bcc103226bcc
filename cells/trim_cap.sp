* ------------------------------------------------------------------------------
* trim_cap.sp  Binary-weighted MOS shaping capacitor with its switches
* ------------------------------------------------------------------------------
* A fixed part and five binary parts of one nmos unit (finger wu, length lc).
* A part is in when its channel is pulled to vss and out when it is pulled to
* vdd, where the channel under a gate near 0.95 V is depleted. The channel is
* never left floating, because its charge would then be set by leakage.
* Each switch scales with its part, so every part sees the same R*C.

.subckt trim_cap node trim0 trim1 trim2 trim3 trim4 vdd vss
+ wfix=10u nfix=2 wu=0.5u lc=1u wsw=1u

* fixed part
XCf    vss  node vss  vss  sg13_lv_nmos w={wfix}   l={lc}  ng={nfix}

* binary parts
XC0    ch0  node ch0  vss  sg13_lv_nmos w={wu}     l={lc}  ng=1
XC1    ch1  node ch1  vss  sg13_lv_nmos w={2*wu}   l={lc}  ng=2
XC2    ch2  node ch2  vss  sg13_lv_nmos w={4*wu}   l={lc}  ng=4
XC3    ch3  node ch3  vss  sg13_lv_nmos w={8*wu}   l={lc}  ng=8
XC4    ch4  node ch4  vss  sg13_lv_nmos w={16*wu}  l={lc}  ng=16

* channel switches to vss, one finger wsw a unit
XN0    ch0  trim0 vss vss  sg13_lv_nmos w={wsw}    l=0.13u ng=1
XN1    ch1  trim1 vss vss  sg13_lv_nmos w={2*wsw}  l=0.13u ng=2
XN2    ch2  trim2 vss vss  sg13_lv_nmos w={4*wsw}  l=0.13u ng=4
XN3    ch3  trim3 vss vss  sg13_lv_nmos w={8*wsw}  l=0.13u ng=8
XN4    ch4  trim4 vss vss  sg13_lv_nmos w={16*wsw} l=0.13u ng=16

* depletion pull-ups, only a DC path
XP0    ch0  trim0 vdd vdd  sg13_lv_pmos w=0.3u     l=0.13u ng=1
XP1    ch1  trim1 vdd vdd  sg13_lv_pmos w=0.3u     l=0.13u ng=1
XP2    ch2  trim2 vdd vdd  sg13_lv_pmos w=0.3u     l=0.13u ng=1
XP3    ch3  trim3 vdd vdd  sg13_lv_pmos w=0.3u     l=0.13u ng=1
XP4    ch4  trim4 vdd vdd  sg13_lv_pmos w=0.3u     l=0.13u ng=1
.ends trim_cap
