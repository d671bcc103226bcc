RGC booster loop bench
* ------------------------------------------------------------------------------
* rgc.sp  RGC booster loop gain, operating point and transimpedance
* ------------------------------------------------------------------------------
* The loop gain is taken without cutting any wire, so the same deck runs on the
* extracted cell. Reducing the network to the input node and M1's gate gives
* v(in) = Ha v(g1) for a current driven into the gate and v(g1) = Hb v(in) for
* one driven into the input, and the loop gain is T = -Ha Hb.

* ---------------------------------------------------------------- supply and bias
.include $ROOT/benches/fixture.sp
Vdd   vdd  0    {vdd}
Vpdk  pdk  0    {vdd}
Vamm  vdd  vdda 0
Xref  vbn  iref_p vdd iref_law
Xbias vbn  iref_p vbp vdd 0 bias

* ---------------------------------------------------------------- photodiode and loads
* The offset loop sinks about 30 uA from each output, and shaper1 loads them.
Ipd   0    pd   dc 0 ac 1
Cpd   pd   pdk  {cpd}
Rpd   pd   in   20
Isig  sig  0    dc 30u
Irep  rep  0    dc 30u
Csig  sig  0    40f
Crep  rep  0    40f

X1    in sig rep pdk vbn vbp vdda 0 rgc_pair

* gate and output injections, off until their runs
Igate 0    x1.g1s dc 0 ac 0
Iout  0    sig  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* ---------------------------------------------------------------- operating point
op
let vin_dc   = v(in)
let vout_dc  = v(sig)
let current  = 1000 * i(vamm)
echo "vin_dc = $&vin_dc"
echo "vout_dc = $&vout_dc"
echo "rgc_current_ma = $&current"

* ---------------------------------------------------------------- transimpedance
ac dec 20 1k 100G
let zt_mag  = vm(sig)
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
* Hb from the input drive of the run above, Ha from a gate drive
let hb = v(x1.g1s) / v(in)
set hbplot = $curplot
alter @Ipd[acmag] = 0
alter @Igate[acmag] = 1
ac dec 20 1k 100G
let ha = v(in) / v(x1.g1s)
let T = -ha * {$hbplot}.hb
wrdata rgc_loop.dat T

* ---------------------------------------------------------------- input current gain
* M1's drain current cannot be probed on the extracted cell, so its
* short-circuit current over the photocurrent is taken as the output voltage
* of a photodiode run over the output impedance of a run driven at sig.
alter @Igate[acmag] = 0
alter @Ipd[acmag] = 1
ac dec 100 10Meg 20G
let vsig_pd = v(sig)
set pdplot = $curplot
alter @Ipd[acmag] = 0
alter @Iout[acmag] = 1
ac dec 100 10Meg 20G
let gi_mag  = mag({$pdplot}.vsig_pd / v(sig))
let gi_mid  = -1
let gi_find = -1
let gi_peak = -1
meas ac gi_mid find gi_mag at=30e6
let gi_3db  = 0.7071 * gi_mid
meas ac gi_peak max gi_mag
meas ac gi_find when gi_mag=gi_3db fall=last
let input_bw_ghz = gi_find / 1e9
let input_peak   = gi_peak / gi_mid
if gi_find < 0
  echo "ERROR: input current gain bandwidth not measured"
else
  echo "input_bw_ghz = $&input_bw_ghz"
  echo "input_peak = $&input_peak"
end
.endc

.end
