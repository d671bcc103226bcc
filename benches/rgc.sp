RGC booster loop bench
* ------------------------------------------------------------------------------
* rgc.sp  RGC booster loop gain, operating point and transimpedance
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
.include $ROOT/benches/fixture.sp
Vdd   vdd  0    {vdd}
Vamm  vdd  vdda 0
Xref  vbn  iref_p vdd iref_law
Xbias vbn  iref_p vbp vdd 0 bias

* ---------------------------------------------------------------- photodiode and loads
Ipd   0    pd   dc 0 ac 1
Cpd   pd   0    {cpd}
Rpd   pd   in   20
Iinj  in   0    dc 30u
Cload out  0    40f

X1    in out vbn vbp vdda 0 rgc

* ---------------------------------------------------------------- loop break
* The booster reaches M1's gate only through C2, which carries no DC. The loop
* is cut by shrinking C2 inside the cell and restoring it here as Cext, so the
* operating point is untouched and Tian's double injection sits at the gate.
Cext  x1.bd brk 1e-21
Vinj  x1.g1 brk dc 0 ac 0
Iinj2 0    x1.g1 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* ---------------------------------------------------------------- operating point
op
let vin_dc   = v(in)
let vout_dc  = v(out)
let vdsat    = @n.x1.xms.nsg13_lv_nmos[vdss]
let margin   = 1000 * (v(in) - vdsat)
let current  = 1000 * i(vamm)
let c2_value = 0
let c2_value = @c.x1.xc2.c1[capacitance]
set c2_value = "$&c2_value"
echo "vin_dc = $&vin_dc"
echo "vout_dc = $&vout_dc"
echo "sink_vds_margin_mv = $&margin"
echo "rgc_current_ma = $&current"

* ---------------------------------------------------------------- transimpedance
ac dec 20 1k 100G
let zt_mag  = vm(out)
let zt_find = -1
let bw_find = -1
meas ac zt_find find zt_mag at=30e6
let zt_3db  = zt_find / sqrt(2)
meas ac bw_find when zt_mag=zt_3db fall=last
let bw_ghz  = bw_find / 1e9

* a failed meas keeps the -1 set above
if zt_find < 0
  echo "ERROR: transimpedance at 30 MHz not measured"
else
  echo "zt_ohm = $&zt_find"
end
if bw_find < 0
  echo "ERROR: transimpedance bandwidth not measured"
else
  echo "bw_ghz = $&bw_ghz"
end

* ---------------------------------------------------------------- loop gain
if $c2_value <= 0
  echo "ERROR: coupling capacitor C2 not found in the cell"
end
alter @c.x1.xc2.c1[w] = 1e-3
alter @c.x1.xc2.c1[l] = 1e-3
alter Cext = $c2_value
alter @Ipd[acmag] = 0

* voltage injection
alter @Vinj[acmag] = 1
ac dec 20 1k 100G
let tv = -v(brk) / v(x1.g1)
set vplot = $curplot

* current injection, i(Vinj) flows from the gate towards C2
alter @Vinj[acmag] = 0
alter @Iinj2[acmag] = 1
ac dec 20 1k 100G
let ret = -i(Vinj)
let ti  = -ret / (ret + 1)

let T = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
wrdata rgc_loop.dat T
.endc

.end
