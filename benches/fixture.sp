* ------------------------------------------------------------------------------
* fixture.sp  Bench bias references for the front end
* ------------------------------------------------------------------------------
* Both iref pins get 50 uA at 27 C, proportional to absolute temperature and
* inverse to the rppd sheet, as a bandgap PTAT core over an on-chip rppd would
* give. That law holds gm*R of every pair near constant over the corners.
* The 99.96 mV at 300.15 K over the 1999 Ohm typical rppd gives exactly 50 uA.

.subckt iref_ptat iref_n iref_p vdd
Bptat   ptat  0    V = 0.09996*(temper+273.15)/300.15
XRref   ptat  rref 0   rppd w=2u l=15.2u b=0
Vsense  rref  0    0
Fn      vdd   iref_n Vsense 1
Fp      vdd   iref_p Vsense 1
.ends iref_ptat
