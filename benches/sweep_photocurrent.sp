* Skova-Shaper offset loop over DC photocurrent
* ------------------------------------------------------------------------------
* sweep_photocurrent.sp  Offset and loop headroom, 0 to 50 uA
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, stepped by the control block
Ipd     0     pd    dc 0
Cpd     pd    pdk   0.3p
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1

foreach ua 0 5 10 15 20 25 30 35 40 45 50
  let ipd = $ua * 1e-6
  alter @Ipd[dc] = $&ipd

  * loop headroom at the operating point
  op
  let m5_mv = 1e3 * (@n.xfe.xloop.xm5.nsg13_lv_nmos[vds] - @n.xfe.xloop.xm5.nsg13_lv_nmos[vdss])
  let m6_mv = 1e3 * (@n.xfe.xloop.xm6.nsg13_lv_nmos[vds] - @n.xfe.xloop.xm6.nsg13_lv_nmos[vdss])
  let si_mv = 1e3 * v(xfe.xloop.si)
  let sr_mv = 1e3 * v(xfe.xloop.sr)
  echo "m5_margin_mv_$ua = $&m5_mv"
  echo "m6_margin_mv_$ua = $&m6_mv"
  echo "si_mv_$ua = $&si_mv"
  echo "sr_mv_$ua = $&sr_mv"
  let m2_mv = 1e3 * (abs(@n.xfe.xloop.xm2.nsg13_lv_pmos[vds]) - abs(@n.xfe.xloop.xm2.nsg13_lv_pmos[vdss]))
  echo "m2_margin_mv_$ua = $&m2_mv"
  let m5_ua = 1e6 * @n.xfe.xloop.xm5.nsg13_lv_nmos[ids]
  let m6_ua = 1e6 * @n.xfe.xloop.xm6.nsg13_lv_nmos[ids]
  echo "m5_ua_$ua = $&m5_ua"
  echo "m6_ua_$ua = $&m6_ua"

  * offset and integrator as the offset bench takes them
  tran 100p 200n
  let vout_diff = v(outp) - v(outn)
  let vint_diff = v(xfe.xloop.vint) - v(xfe.xloop.vref)
  meas tran vos_v  avg vout_diff from=150n to=200n
  meas tran vint_v avg vint_diff from=150n to=200n
  let vos_mv  = vos_v * 1e3
  let vint_mv = vint_v * 1e3
  echo "vos_mv_$ua = $&vos_mv"
  echo "vint_mv_$ua = $&vint_mv"
  destroy all
end
.endc
.end
