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

* ------------------------------------------------------------------------------
* trim code
* ------------------------------------------------------------------------------
* Static levels on trim0 (LSB) to trim4, high at the supply, as a logic cell
* drives them. Code 16 gives the landed time constants; a command bench sets
* another code with alterparam or its own .param line.

.param trim_code=16

.subckt trim_levels trim0 trim1 trim2 trim3 trim4 vdd vss code=16
E0      d0    vss   vdd   vss   {floor(code/1)  - 2*floor(code/2)}
E1      d1    vss   vdd   vss   {floor(code/2)  - 2*floor(code/4)}
E2      d2    vss   vdd   vss   {floor(code/4)  - 2*floor(code/8)}
E3      d3    vss   vdd   vss   {floor(code/8)  - 2*floor(code/16)}
E4      d4    vss   vdd   vss   {floor(code/16) - 2*floor(code/32)}
R0      d0    trim0 200
R1      d1    trim1 200
R2      d2    trim2 200
R3      d3    trim3 200
R4      d4    trim4 200
.ends trim_levels
