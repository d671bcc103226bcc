* ------------------------------------------------------------------------------
* fixture.sp  Bench bias references for the front end
* ------------------------------------------------------------------------------
* Both iref pins get 50 uA at 27 C, rising by 1670 ppm/K as the mean of a PTAT
* and a temperature-constant reference. The current does not follow the rppd
* sheet: a bandgap over a precision resistor gives it. Against a constant
* current, every pair's gm*R then rises with R, so the feedback pairs' w0
* moves less with the sheet than their R*C does.

* scale of both currents, 1 except in the reference tolerance record
.param iref_scale=1

* law of the reference record: 0 precision, 1 bandgap over rppd, 2 constant
.param iref_kind=0

* bandgap voltages of the precision law and of the on-chip law, which carries
* the rppd temperature coefficients (tc1 170 ppm/K, tc2 0.4 ppm/K2) so that
* the typical sheet gives the precision law's current
.func vbg_law(t)  {0.09996*(1 + 0.5*((t + 273.15)/300.15 - 1))}
.func vbg_rppd(t) {vbg_law(t)*(1 + 170e-6*(t - 27) + 0.4e-6*(t - 27)*(t - 27))}

.subckt iref_law iref_n iref_p vdd
Bprec   vp    0    V = iref_kind == 2 ? 0.09996 : vbg_law(temper)
Rprec   vp    sp   1999
Vsp     sp    0    0
Bchip   vc    0    V = vbg_rppd(temper)
XRchip  vc    sc   0    rppd w=2u l=15.2u b=0
Vsc     sc    0    0
Bn      vdd   iref_n I = iref_scale*(iref_kind == 1 ? i(Vsc) : i(Vsp))
Bp      vdd   iref_p I = iref_scale*(iref_kind == 1 ? i(Vsc) : i(Vsp))
.ends iref_law
