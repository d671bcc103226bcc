* Skova-Shaper output offset, one mismatch sample a run
* ------------------------------------------------------------------------------
* offset.sp  Differential output offset, dark and at the data mean
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply and bias references
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law

* dark photodiode, then the RZ PRBS7 mean photocurrent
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
tran 100p 200n
let vout_diff = v(outp) - v(outn)
let vint_diff = v(xfe.xloop.vint) - v(xfe.xloop.vref)
meas tran vos_v  avg vout_diff from=150n to=200n
meas tran vint_v avg vint_diff from=150n to=200n
let vos_mv  = vos_v * 1e3
let vint_mv = vint_v * 1e3
print vos_mv vint_mv

alter @Ipd[dc] = 10.0787401575u
tran 100p 200n
let vout_diff = v(outp) - v(outn)
meas tran vos_mean_v avg vout_diff from=150n to=200n
let vos_mean_mv = vos_mean_v * 1e3
print vos_mean_mv
.endc
.end
