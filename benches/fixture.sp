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

.subckt iref_law iref_n iref_p vdd
Bref    vref  0    V = iref_scale*0.09996*(1 + 0.5*((temper+273.15)/300.15 - 1))
Rref    vref  rref 1999
Vsense  rref  0    0
Fn      vdd   iref_n Vsense 1
Fp      vdd   iref_p Vsense 1
.ends iref_law
