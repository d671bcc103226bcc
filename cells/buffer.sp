* ------------------------------------------------------------------------------
* buffer.sp  Source-follower output buffer
* ------------------------------------------------------------------------------

.subckt buffer inp inn outp outn vbn vdd vss

* followers, 0.6 mA each. At 2.8 uA per square VGS rises most at the hot
* corners, which holds the output common mode below 0.6 V at 1.26 V.
XM1    vdd  inp  outp vss sg13_lv_nmos w=32u l=0.15u ng=8
XM2    vdd  inn  outn vss sg13_lv_nmos w=32u l=0.15u ng=8

* sinks, 12 units each of the low-overdrive line
XM3    outp vbn  vss  vss sg13_lv_nmos w=96u l=1u    ng=12
XM4    outn vbn  vss  vss sg13_lv_nmos w=96u l=1u    ng=12

* output wiring to the limiting amplifier
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends buffer
