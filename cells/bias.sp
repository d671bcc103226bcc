* ------------------------------------------------------------------------------
* bias.sp  Reference mirrors for the sink and source lines
* ------------------------------------------------------------------------------
* iref_n is the vbn line itself: every nmos sink in the chip is a finger of the
* unit below (w 4u, l 1u), so the line needs no second mirror.

.subckt bias iref_n iref_p vbp vdd vss

* nmos unit reference, 50 uA
XMn0   iref_n iref_n vss    vss sg13_lv_nmos w=4u  l=1u ng=1

* pmos line through an nmos mirror, 50 uA
XMn1   iref_p iref_p vss    vss sg13_lv_nmos w=4u  l=1u ng=1
XMn2   vbp    iref_p vss    vss sg13_lv_nmos w=4u  l=1u ng=1
XMp0   vbp    vbp    vdd    vdd sg13_lv_pmos w=8u  l=1u ng=1

* line decoupling
XCn    vss    iref_n vss    vss sg13_lv_nmos w=20u l=2u ng=10
XCp    vdd    vbp    vdd    vdd sg13_lv_pmos w=20u l=2u ng=10

* wire loads of the two lines across the chip
Cw_vbn iref_n vss 40f
Cw_vbp vbp    vss 20f
.ends bias
