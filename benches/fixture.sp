* ------------------------------------------------------------------------------
* fixture.sp  Bench bias references for the front end
* ------------------------------------------------------------------------------
* Both iref pins get 50 uA at 27 C. The current is the mean of a PTAT and a
* temperature-constant reference, each over an on-chip rppd, as a bandgap
* gives: 1670 ppm/K and inverse to the rppd sheet. The inverse sheet holds
* gm*R of every pair over the resistor corner, and the half-PTAT slope
* centres the shaping poles between the cold slow and cold fast corners.
* The 99.96 mV over the 1999 Ohm typical rppd gives exactly 50 uA at 27 C.

.subckt iref_law iref_n iref_p vdd
Bref    vref  0    V = 0.09996*(1 + 0.5*((temper+273.15)/300.15 - 1))
XRref   vref  rref 0   rppd w=2u l=15.2u b=0
Vsense  rref  0    0
Fn      vdd   iref_n Vsense 1
Fp      vdd   iref_p Vsense 1
.ends iref_law
