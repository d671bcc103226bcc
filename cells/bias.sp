* ------------------------------------------------------------------------------
* bias.sp  Reference mirrors for the sink and source lines
* ------------------------------------------------------------------------------
* Both reference pins are nmos lines themselves, so neither needs a second
* mirror. iref_n (vbn) feeds the RGC sinks, fingers of w 4u, l 1u at 50 uA.
* iref_p feeds the tails of the shaping chain and the buffer sinks, fingers of
* w 8u, l 1u at 50 uA: half the current density lowers their saturation
* voltage from 0.30 to 0.24 V at ss_hot, where the loads drop the most.

.subckt bias iref_n iref_p vbp vdd vss

* nmos unit reference, 50 uA
XMn0   iref_n iref_n vss    vss sg13_lv_nmos w=4u  l=1u ng=1

* low-overdrive nmos line, and the pmos line through it, 50 uA
XMn1   iref_p iref_p vss    vss sg13_lv_nmos w=8u  l=1u ng=1
XMn2   vbp    iref_p vss    vss sg13_lv_nmos w=8u  l=1u ng=1
XMp0   vbp    vbp    vdd    vdd sg13_lv_pmos w=8u  l=1u ng=1

* line decoupling
XCn    vss    iref_n vss    vss sg13_lv_nmos w=20u l=2u ng=10
XCs    vss    iref_p vss    vss sg13_lv_nmos w=20u l=2u ng=10
XCp    vdd    vbp    vdd    vdd sg13_lv_pmos w=20u l=2u ng=10

* wire loads of the three lines across the chip
Cw_vbn iref_n vss 40f
Cw_vbs iref_p vss 40f
Cw_vbp vbp    vss 20f
.ends bias
