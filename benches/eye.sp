* Skova-Shaper RZ PRBS7 eye and decoding
* ------------------------------------------------------------------------------
* eye.sp  Three PRBS7 periods and an isolated pulse
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* nominal Cpd for runs that give none
.param cpd=0.3p
.include $ROOT/benches/stimulus/prbs7_rz.inc
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photocurrent scale, 1 except in the overload record
.param pd_gain=1

* photodiode at the pattern mean from time zero, so the offset loop starts
* settled, plus the zero-mean pattern
Ipd     0     pdi   dc {pd_gain*10.0787401575u}
Xstim   0     sx    stim_prbs7
Vsx     sx    0     0
Fstim   0     pdi   Vsx {pd_gain}
Vpd     pdi   pd    0
Cpd     pd    pdk   {cpd}
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 338n 0 5p
let vdiff = v(outp) - v(outn)
let iin   = i(Vpd)
let vint  = v(xfe.xloop.vint) - v(xfe.xloop.vref)
wrdata eye.dat vdiff iin vint
.endc
.end
