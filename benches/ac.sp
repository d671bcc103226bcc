* Skova-Shaper transimpedance and stage poles
* ------------------------------------------------------------------------------
* ac.sp  Differential transimpedance and stage transfer functions
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, 20 Ohm series resistance
Ipd     0     pdi   dc 0 ac 1
Vpd     pdi   pd    0
Cpd     pd    pdk   {cpd}
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 2e10

* stage outputs, differential
let zt      = (v(outp) - v(outn)) / i(Vpd)
let rgc     = v(xfe.sig) - v(xfe.rep)
let shaper1 = v(xfe.s1p) - v(xfe.s1n)
let shaper2 = v(xfe.s2p) - v(xfe.s2n)
let gain    = v(xfe.gp) - v(xfe.gn)
let buffer  = v(outp) - v(outn)
let iin     = i(Vpd)
wrdata ac_stages.dat iin rgc shaper1 shaper2 gain buffer

let zt_mag = mag(zt)
meas ac zt_ohm find zt_mag at=30e6
let zt_dbohm = 20 * log10(zt_ohm)
let zt_half = 0.7071 * zt_ohm
meas ac bw_hz when zt_mag=$&zt_half fall=last
let bw_ghz = bw_hz / 1e9
print zt_dbohm bw_ghz
.endc
.end
