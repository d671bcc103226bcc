* Skova-Shaper block transfers for the model
* ------------------------------------------------------------------------------
* model_blocks.sp  Block transfers in the loaded chain, gain stage limit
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
Cpd     pd    pdk   0.2p
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

* gain stage alone for its large-signal transfer, at the chain's input common
* mode and loaded by a buffer
Bcm     gcm   0     v = 0.5 * (v(xfe.s2p) + v(xfe.s2n))
Vdiff   gdiff 0     0
Bgp     ginp  0     v = v(gcm) + 0.5 * v(gdiff)
Bgn     ginn  0     v = v(gcm) - 0.5 * v(gdiff)
Xgain   ginp  ginn  gop   gon   iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 gain
Xbuf    gop   gon   bop   bon   iref_p vdd 0 buffer
Cw_gop  gop   0     6f
Cw_gon  gon   0     6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach cpd 0.2p 0.3p 0.4p
  alter Cpd = $cpd
  ac dec 40 1e3 2e10
  let rgc     = v(xfe.sig) - v(xfe.rep)
  let shaper1 = v(xfe.s1p) - v(xfe.s1n)
  let shaper2 = v(xfe.s2p) - v(xfe.s2n)
  let gain    = v(xfe.gp) - v(xfe.gn)
  let buffer  = v(outp) - v(outn)
  let iin     = i(Vpd)
  wrdata blocks_{$cpd}.dat iin rgc shaper1 shaper2 gain buffer
end
dc Vdiff -0.2 0.2 0.002
let gain_out = v(gop) - v(gon)
wrdata gain_dc.dat gain_out
.endc
.end
