* Skova-Shaper offset-loop gain and low-frequency corner
* ------------------------------------------------------------------------------
* loop.sp  Offset-loop gain, phase margin and corner
* ------------------------------------------------------------------------------
* The loop gain is taken on a copy of the top-level wiring with a voltage
* injected in series with each sense input. The buffer drives the sense
* prefilter's 0.25 MOhm from about 100 Ohm, so the voltage loop gain is the
* loop gain to better than 0.1 %, and the copy keeps its operating point. A
* second, unbroken front end gives the closed-loop transimpedance for the
* corner.

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply; each copy of the chain has its own bias reference
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}

* ------------------------------------------------------------------ loop-gain copy
Xrefb   irefbn irefbp vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}
Xbias   irefbn irefbp vbp vdd 0 bias
Ipdb    0     pdbi  dc 0 ac 0
Vpdb    pdbi  pdb   0
Cpdb    pdb   pdk   0.3p
Rpdb    pdb   in    20
Xrgc    in    sig   rep   pdk   irefbn vbp vdd 0 rgc_pair
Xsh1    sig   rep   s1p   s1n   irefbp trim0 trim1 trim2 trim3 trim4 vdd 0 shaper1
Xsh2    s1p   s1n   s2p   s2n   irefbp trim0 trim1 trim2 trim3 trim4 vdd 0 shaper2
Xgain   s2p   s2n   gp    gn    irefbp trim0 trim1 trim2 trim3 trim4 vdd 0 gain
Xbuf    gp    gn    outp  outn  irefbp vdd 0 buffer
Cloadp  outp  0     50f
Cloadn  outn  0     50f
Vinjp   outp  sensep dc 0 ac 0.5
Vinjn   outn  sensen dc 0 ac -0.5
Xloop   sensep sensen sig rep irefbn vbp vdd 0 offset_loop

* wiring between blocks, as in the top cell
Cw_sig  sig   0     6f
Cw_rep  rep   0     6f
Cw_s1p  s1p   0     6f
Cw_s1n  s1n   0     6f
Cw_s2p  s2p   0     6f
Cw_s2n  s2n   0     6f
Cw_gp   gp    0     6f
Cw_gn   gn    0     6f

* ------------------------------------------------------------------ closed loop
Ipd     0     pdi   dc 0 ac 1
Vpd     pdi   pd    0
Cpd     pd    pdk   0.3p
Rpd     pd    inc   20
Xref    iref_n iref_p vdd iref_law
Xfe     inc   pdk   outcp outcn iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadcp outcp 0     50f
Cloadcn outcn 0     50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* transimpedance of the copy, to compare with the ac bench
alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
alter @Ipdb[acmag] = 1
ac lin 1 30e6 30e6
let zt_copy = mag(v(outp) - v(outn)) / mag(i(Vpdb))
let zt_copy_dbohm = 20 * log10(zt_copy)
print zt_copy_dbohm
alter @Ipdb[acmag] = 0
alter @Vinjp[acmag] = 0.5
alter @Vinjn[acmag] = -0.5

ac dec 20 10 1e9
let t  = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
let zt = (v(outcp) - v(outcn)) / i(Vpd)
wrdata loop_gain.dat t
wrdata zt_lf.dat zt
.endc
.end
