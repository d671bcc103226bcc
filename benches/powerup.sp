* Skova-Shaper power-up with late reference currents
* ------------------------------------------------------------------------------
* powerup.sp  Supply ramp, late references, lit photodiode
* ------------------------------------------------------------------------------
* The references come from the fixture's law, sensed on its own copy and
* gated by the ramp on net late, so the tolerance scale applies here too.

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply ramp, 1 us, with the trim levels on it
Vdd     vdd   0     pwl(0 0 1u {vdd})
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* references, 2 us after the supply, 200 ns ramp
Vlate   late  0     pwl(0 0 3u 0 3.2u 1)
Xlaw    lawn  lawp  0     iref_law
Vlawn   lawn  0     0
Vlawp   lawp  0     0
Brefn   vdd   iref_n I = i(Vlawn) * v(late)
Brefp   vdd   iref_p I = i(Vlawp) * v(late)

* photodiode returned to the cathode net at vdd, lit from the start
Ipd     vdd   pd    dc 40u
Cpd     pd    vdd   0.3p
Rpd     pd    in    20

* front end and its load
Xfe     in    vdd   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(iref_n) v(outp) v(outn) v(late)

* every node starts discharged
tran 2n 80u 0 5n uic

let vdiff = v(outp) - v(outn)
let vgd   = v(in) - v(iref_n)
meas tran vin_max_v   max v(in)
meas tran vin_peak_s  max_at v(in)
meas tran vgs_max_v   max v(iref_n)
meas tran vgd_max_v   max vgd
meas tran final_v     avg vdiff from=75u to=80u

* last excursion beyond 1 mV of the final output
let deviation = abs(vdiff - final_v)
meas tran settle_s    when deviation=1m cross=last
meas tran tail_dev_v  max deviation from=70u to=80u

let settle_us    = settle_s * 1e6
let final_mv     = final_v * 1e3
let tail_dev_mv  = tail_dev_v * 1e3
let vin_peak_us  = vin_peak_s * 1e6
print vin_max_v vin_peak_us vgs_max_v vgd_max_v final_mv settle_us tail_dev_mv

set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(in) v(iref_n) vdiff
.endc
.end
