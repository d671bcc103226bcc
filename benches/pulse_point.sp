* Skova-Shaper isolated-pulse point, one Cpd and one peak photocurrent
* ------------------------------------------------------------------------------
* pulse_point.sp  Isolated RZ pulse at a given Cpd and photocurrent
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/pulse_rz.inc
.include $ROOT/cells/frontend.sp

* defaults, set per run through at
.param cpd=0.3p ipeak_ua=40

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, the 40 uA stimulus scaled to ipeak_ua
Xstim   0     unit  stim_pulse
Vunit   unit  0     0
Fpd     0     pdi   Vunit {ipeak_ua/40}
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
tran 1p 30n 0 5p
let vdiff = v(outp) - v(outn)
let iin   = i(Vpd)
let vint  = v(xfe.xloop.vint) - v(xfe.xloop.vref)
wrdata pulse.dat vdiff iin vint
.endc
.end
