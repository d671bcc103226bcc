* Skova-Shaper input-referred noise
* ------------------------------------------------------------------------------
* noise.sp  Input-referred noise integrated from 10 kHz to 1 GHz
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, 20 Ohm series resistance, whose noise is counted
Ipd     0     pd    dc 0 ac 1
Cpd     pd    pdk   {cpd}
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.control
set num_threads=1

* transimpedance at 30 MHz for the output-referred figure
ac lin 1 30e6 30e6
let zt_ohm = mag(v(outp) - v(outn))

noise v(outp,outn) Ipd dec 100 1e4 1e9
setplot noise2
let in_rms_na  = inoise_total * 1e9
let out_over_zt_na = onoise_total / ac1.zt_ohm * 1e9
print in_rms_na out_over_zt_na

* density for the datasheet figure
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
