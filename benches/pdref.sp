* Skova-Shaper rejection of the photodiode cathode net
* ------------------------------------------------------------------------------
* pdref.sp  Input-referred current for 10 mV on the cathode net
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     dc {vdd} ac 10m
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, 20 Ohm series resistance, returned to the cathode net as the
* replica's dummy is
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
alter @Vpdk[acmag] = 0
alter @Ipd[acmag] = 1
ac dec 50 1e7 1e9
let zt = (v(outp) - v(outn)) / i(Vpd)
let iin = mag({$distplot}.vdist / zt)

let iin_ua = iin * 1e6
let in_peak_ua = vecmax(iin_ua)
print in_peak_ua
meas ac in_10mhz_ua find iin_ua at=1e7
meas ac in_100mhz_ua find iin_ua at=1e8
meas ac in_1ghz_ua find iin_ua at=1e9
.endc
.end
