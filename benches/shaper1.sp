Skova-Shaper first shaping stage on its own
* ------------------------------------------------------------------------------
* shaper1.sp  Differential transfer of the first shaping stage
* ------------------------------------------------------------------------------
* Each input is fed as an RGC output is: 1 kOhm to vdd, 50 fF, and a bench sink
* that sets the 0.97 V level at 1.2 V. The stage drives a schematic shaper2.

.include $ROOT/benches/fixture.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}
Xbias   iref_n iref_p vbp vdd 0 bias

* driver, one RGC output a side
Vsp     sp    vdd   dc 0 ac  0.5
Vsn     sn    vdd   dc 0 ac -0.5
Rsp     sp    inp   1k
Rsn     sn    inn   1k
Csp     inp   0     50f
Csn     inn   0     50f
Isp     inp   0     230u
Isn     inn   0     230u

* stage under test, loaded by the next stage and its wiring
Xdut    inp   inn   outp  outn  iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 shaper1
Xnext   outp  outn  s2p   s2n   iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 shaper2
Cwp     outp  0     6f
Cwn     outn  0     6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let inp_dc  = v(inp)
let outp_dc = v(outp)
print inp_dc outp_dc

ac dec 40 1e5 2e10
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata shaper1_ac.dat vin vout
.endc
.end
