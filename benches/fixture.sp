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
