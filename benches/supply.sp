* Skova-Shaper rejection of the supply
* ------------------------------------------------------------------------------
* supply.sp  Output and input-referred current for 10 mV on vdd
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* The cathode net has its own quiet source, so only vdd carries the
* disturbance. The reference currents are drawn from vdd as on chip.
Vdd     vdd   0     dc {vdd} ac 10m
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, 20 Ohm series resistance
Ipd     0     pdi   dc 0 ac 0
Vpd     pdi   pd    0
Cpd     pd    pdk   {cpd}
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.control
set num_threads=1

* output for the disturbance, then the transimpedance on the same grid
ac dec 50 1e7 1e9
let vdist = v(outp) - v(outn)
set distplot = $curplot
alter @Vdd[acmag] = 0
alter @Ipd[acmag] = 1
ac dec 50 1e7 1e9
let zt = (v(outp) - v(outn)) / i(Vpd)
let out_mv = mag({$distplot}.vdist) * 1e3
let iin_ua = mag({$distplot}.vdist / zt) * 1e6

let out_peak_mv = vecmax(out_mv)
let in_peak_ua = vecmax(iin_ua)
print out_peak_mv in_peak_ua
meas ac out_100mhz_mv find out_mv at=1e8
meas ac in_100mhz_ua find iin_ua at=1e8
.endc
.end
