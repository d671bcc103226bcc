* ------------------------------------------------------------------------------
* frontend.sp  Skova-Shaper receiver front end, top level
* ------------------------------------------------------------------------------

.subckt frontend in pdref outp outn iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd vss

* bias lines
Xbias   iref_n iref_p vbp vdd vss bias

* input stage, signal and replica arms with the photodiode dummy
Xrgc    in   sig  rep  pdref iref_n vbp vdd vss rgc_pair
Xclamp  in   vdd  vss  input_clamp

* shaping network, gain and output buffer, on the low-overdrive line
Xsh1    sig  rep  s1p  s1n  iref_p trim0 trim1 trim2 trim3 trim4 vdd vss shaper1
Xsh2    s1p  s1n  s2p  s2n  iref_p trim0 trim1 trim2 trim3 trim4 vdd vss shaper2
Xgain   s2p  s2n  gp   gn   iref_p trim0 trim1 trim2 trim3 trim4 vdd vss gain
Xbuf    gp   gn   outp outn iref_p vdd vss buffer

* offset loop, senses the outputs and sinks from both RGC outputs
Xloop   outp outn sig  rep  iref_n vbp vdd vss offset_loop

* wiring between blocks, about 50 um each
Cw_sig  sig  vss 6f
Cw_rep  rep  vss 6f
Cw_s1p  s1p  vss 6f
Cw_s1n  s1n  vss 6f
Cw_s2p  s2p  vss 6f
Cw_s2n  s2n  vss 6f
Cw_gp   gp   vss 6f
Cw_gn   gn   vss 6f
.ends frontend
