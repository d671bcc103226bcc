* Skova-Shaper offset-loop gain and low-frequency corner
* ------------------------------------------------------------------------------
* loop.sp  Offset-loop gain, phase margin and corner
* ------------------------------------------------------------------------------
* The loop gain is taken on a copy of the top-level wiring whose loop is broken
* at the sense inputs of the integrator: a 1 kH inductor keeps the DC path and
* so the operating point, and the test signal enters through 1 F. A second,
* unbroken front end gives the closed-loop transimpedance for the corner.

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply and bias references
Vdd     vdd   0     {vdd}
Xref    iref_n iref_p vdd iref_law

* ------------------------------------------------------------------ broken loop
Xbias   iref_n iref_p vbp vdd 0 bias
Ipdb    0     pdb   dc 0
Cpdb    pdb   0     0.3p
Rpdb    pdb   in    20
Xsig    in    sig   iref_n vbp vdd 0 rgc
Xrep    inr   rep   iref_n vbp vdd 0 rgc
XCdum   inr   0     cap_cmim w=14.1u l=14.1u
Xsh1    sig   rep   s1p   s1n  iref_n vdd 0 shaper1
Xsh2    s1p   s1n   s2p   s2n  iref_n vdd 0 shaper2
Xgain   s2p   s2n   gp    gn   iref_n vdd 0 gain
Xbuf    gp    gn    outp  outn iref_n vdd 0 buffer
Cloadp  outp  0     50f
Cloadn  outn  0     50f
Lbrkp   outp  sensep 1k
Lbrkn   outn  sensen 1k
Cinjp   injp  sensep 1
Cinjn   injn  sensen 1
Vinjp   injp  0     dc 0 ac 0.5
Vinjn   injn  0     dc 0 ac -0.5
Xloop   sensep sensen in inr iref_n vbp vdd 0 offset_loop

* ------------------------------------------------------------------ closed loop
Ipd     0     pdi   dc 0 ac 1
Vpd     pdi   pd    0
Cpd     pd    0     0.3p
Rpd     pd    inc   20
Xfe     inc   outcp outcn iref_n iref_p vdd 0 frontend
Cloadcp outcp 0     50f
Cloadcn outcn 0     50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1e9
let t  = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
let zt = (v(outcp) - v(outcn)) / i(Vpd)
wrdata loop_gain.dat t
wrdata zt_lf.dat zt
.endc
.end
