* Skova-Shaper replica oscillator against the shaping R*C
* ------------------------------------------------------------------------------
* taucal_osc.sp  Period, duty, loop delay and idle current at one trim code
* ------------------------------------------------------------------------------
* The oscillator is idle for 100 ns and then enabled. The shaping load unit
* and an nmos shaping capacitor sit beside it in the same deck, so that the
* period and the unit's R*C come from the same corner.

.include $ROOT/benches/fixture.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xbias   iref_n iref_p vbp vdd 0 bias
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* oscillator with sensed supply and sink line, enabled at 100 ns
Vsupply vdd   vosc  0
Vsink   iref_n vbn  0
Ven     en    0     pwl(0 0 100n 0 100.1n {vdd})
Xosc    en    trim0 trim1 trim2 trim3 trim4 osc vbn vosc 0 taucal_osc
Cosc    osc   0     20f

* shaping load unit and shaping capacitor, biased as in shaper1
Vrtop   rtop  0     {vdd}
Vrbot   rbot  0     dc 0.95 ac 1
XRunit  rtop  rbot  0     rppd w=2u l=4.8u b=0
Vcap    cg    0     dc 0.95 ac 1
XCunit  0     cg    0     0    sg13_lv_nmos w=18.4u l=1u ng=2

.option method=gear reltol=1e-4

.control
set num_threads=1

* unit R*C at 1.3 GHz
ac lin 1 1.3g 1.3g
let r_unit = 1 / real(-i(Vrbot))
let c_unit = imag(-i(Vcap)) / (2 * pi * 1.3g)
let r_unit_ohm = r_unit
let c_unit_ff = c_unit * 1e15
let rc_ps = r_unit * c_unit * 1e12
echo "r_unit_ohm = $&r_unit_ohm"
echo "c_unit_ff = $&c_unit_ff"
echo "rc_ps = $&rc_ps"
destroy all

tran 20p 450n
let half = v(vdd)[0] / 2
let dxr = v(xosc.x) - v(xosc.ref)

* idle current and output, enable still low
meas tran idle_a avg i(Vsupply) from=60n to=100n
meas tran idle_sink_a avg i(Vsink) from=60n to=100n
meas tran osc_idle_v max v(osc) from=60n to=100n

* two periods after the first, which starts from a discharged capacitor
meas tran t1 when v(osc)=$&half rise=1 td=250n
meas tran t2 when v(osc)=$&half fall=1 td=$&t1
meas tran t3 when v(osc)=$&half rise=1 td=$&t2
meas tran t4 when v(osc)=$&half fall=1 td=$&t3
meas tran t5 when v(osc)=$&half rise=1 td=$&t4

* Loop delay from the last crossing of the capacitor and the threshold to
* the timing driver's edge. The threshold steps once the driver has switched,
* so the crossing is sought only in the 5 ns before that edge.
meas tran tuc when v(xosc.drv)=$&half fall=1 td=250n
let from = tuc - 5n
meas tran tu when dxr=0 rise=last from=$&from to=$&tuc
meas tran tdc when v(xosc.drv)=$&half rise=1 td=250n
let from = tdc - 5n
meas tran td when dxr=0 fall=last from=$&from to=$&tdc

let period_ns = (t5 - t1) / 2 * 1e9
let duty = (t2 - t1 + t4 - t3) / (t5 - t1)
let idle_na = (abs(idle_a) + abs(idle_sink_a)) * 1e9
let osc_idle_mv = abs(osc_idle_v) * 1e3
let delay_up_ns = (tuc - tu) * 1e9
let delay_down_ns = (tdc - td) * 1e9
echo "period_ns = $&period_ns"
echo "duty = $&duty"
echo "idle_na = $&idle_na"
echo "osc_idle_mv = $&osc_idle_mv"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
.endc
.end
