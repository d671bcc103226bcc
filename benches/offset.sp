* Skova-Shaper output offset, one mismatch sample a run
* ------------------------------------------------------------------------------
* offset.sp  Differential output offset, dark, at the data mean and 50 uA
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply and bias references
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law

* dark photodiode, the RZ PRBS7 mean photocurrent, then the top of the
* photocurrent range
Ipd     0     pd    dc 0
Cpd     pd    pdk   0.3p
Rpd     pd    in    20

* front end and its load
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1

* The loop holds its settled state at the operating point, so a DC solution
* gives the offset that a transient from it would average to.
op
let vos_mv  = (v(outp) - v(outn)) * 1e3
let vint_mv = (v(xfe.xloop.vint) - v(xfe.xloop.vref)) * 1e3
print vos_mv vint_mv

alter @Ipd[dc] = 10.0787401575u
op
let vos_mean_mv = (v(outp) - v(outn)) * 1e3
print vos_mean_mv

alter @Ipd[dc] = 50u
op
let vos_pd50_mv = (v(outp) - v(outn)) * 1e3
print vos_pd50_mv
.endc
.end
