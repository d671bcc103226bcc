* Skova-Shaper supply and bias power
* ------------------------------------------------------------------------------
* power.sp  Supply power with the bench references counted
* ------------------------------------------------------------------------------
* The reference sources draw from the same vdd node, so i(Vdd) holds them.

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode at the RZ PRBS7 mean current
Ipd     0     pd    dc 10.0787u
Cpd     pd    pdk   0.3p
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 20n
meas tran supply_a avg i(Vdd) from=10n to=20n
meas tran supply_v avg v(vdd) from=10n to=20n
let total_mw = -supply_a * supply_v * 1e3
print total_mw
.endc
.end
