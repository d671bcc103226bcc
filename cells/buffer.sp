* ------------------------------------------------------------------------------
* buffer.sp  Source-follower output buffer
* ------------------------------------------------------------------------------

.subckt buffer inp inn outp outn vbn vdd vss

* followers, 0.6 mA each, 0.9 uA per square keeps VGS low (output range)
XM1    vdd  inp  outp vss sg13_lv_nmos w=96u l=0.15u ng=16
XM2    vdd  inn  outn vss sg13_lv_nmos w=96u l=0.15u ng=16

* sinks, 12 units each
XM3    outp vbn  vss  vss sg13_lv_nmos w=48u l=1u    ng=12
XM4    outn vbn  vss  vss sg13_lv_nmos w=48u l=1u    ng=12

* output wiring to the limiting amplifier
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends buffer
