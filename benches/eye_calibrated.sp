* Skova-Shaper RZ PRBS7 eye with the clock receiver running
* ------------------------------------------------------------------------------
* eye_calibrated.sp  Calibrated-mode eye with clk_ref toggling at the receiver
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* nominal Cpd for runs that give none
.param cpd=0.3p
.include $ROOT/benches/stimulus/prbs7_rz.inc
.include $ROOT/cells/frontend.sp
.include $ROOT/cells/clock_rx.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* photocurrent scale
.param pd_gain=1

* photodiode at the pattern mean from time zero, so the offset loop starts
* settled, plus the zero-mean pattern
Ipd     0     pdi   dc {pd_gain*10.0787401575u}
Xstim   0     sx    stim_prbs7
Vsx     sx    0     0
Fstim   0     pdi   Vsx {pd_gain}
Vpd     pdi   pd    0
Cpd     pd    pdk   {cpd}
Rpd     pd    in    20

* front end and its load
Xfe     in    pdk   outp  outn  iref_n iref_p trim0 trim1 trim2 trim3 trim4 vdd 0 frontend
Cloadp  outp  0     50f
Cloadn  outn  0     50f

* Reference clock and its receiver, calibration done. The receiver and the
* clock gate run on their own supply; the gate's enable is held low, as the
* logic leaves it, so only clk_ref and the receiver's output switch.
* clk_ref comes from a 50 Ohm source with 100 ps edges over a 50 fF pin and
* wire, 125 MHz, its edges placed off the bit grid.
Vdvdd   dvdd  0     {vdd}
Vclk    clks  0     pulse(0 {vdd} 2.33n 100p 100p 3.9n 8n)
Rclk    clks  clk_ref 50
Cclk    clk_ref 0   50f
Ven     clk_en 0    0
Xclock  clk_ref clk_en gclk dvdd 0 clock_rx
Xroot0  tree0 gclk  dvdd  0  sg13g2_buf_4
Xroot1  tree1 gclk  dvdd  0  sg13g2_buf_4

* Coupling of the clk_ref route into the photodiode input, 0.5 fF: the top's
* routing rule. 2 fF, a route beside `in` without a shield, closed the eye
* at tt from 96 to 72 %.
Cclkin  clk_ref in  0.5f

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 338n 0 5p
let vdiff = v(outp) - v(outn)
let iin   = i(Vpd)
let vint  = v(xfe.xloop.vint) - v(xfe.xloop.vref)
wrdata eye.dat vdiff iin vint
.endc
.end
