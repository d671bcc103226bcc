* ------------------------------------------------------------------------------
* fixture_onchip.sp  On-chip bandgap reference over rppd, calibrated mode
* ------------------------------------------------------------------------------
* Both iref pins get the on-chip bandgap voltage over a kit rppd, so the
* current is inverse to the rppd sheet and rises by 1670 ppm/K with the
* typical sheet. Include after fixture.sp, whose vbg_rppd it uses.

.subckt iref_onchip iref_n iref_p vdd
Bchip   vc    0    V = vbg_rppd(temper)
XRchip  vc    sc   0    rppd w=2u l=15.2u b=0
Vsc     sc    0    0
Bn      vdd   iref_n I = i(Vsc)
Bp      vdd   iref_p I = i(Vsc)
.ends iref_onchip
