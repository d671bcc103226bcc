* Skova-Shaper transistor pulse for the model comparison
* ------------------------------------------------------------------------------
* model_pulse.sp  Isolated RZ pulse of the transistor chain, three Cpd
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/pulse_rz.inc
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photodiode, 20 Ohm series resistance
Xstim   0     pdi   stim_pulse
Vpd     pdi   pd    0
Cpd     pd    pdk   0.2p
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach cpd 0.2p 0.3p 0.4p
  alter Cpd = $cpd
  tran 1p 30n 0 5p
  let vdiff = v(outp) - v(outn)
  let iin   = i(Vpd)
  wrdata transistor_{$cpd}.dat vdiff iin
end
.endc
.end
