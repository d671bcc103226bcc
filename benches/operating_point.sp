* Skova-Shaper operating point, dark photodiode
* ------------------------------------------------------------------------------
* operating_point.sp  Node levels and saturation margins of the chain
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/cells/frontend.sp

* supply, bias references and trim code
Vdd     vdd   0     {vdd}
Vpdk    pdk   0     {vdd}
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}

* dark photodiode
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
op

* levels
let in_v      = v(in)
let sig_v     = v(xfe.sig)
let xp_v      = v(xfe.xsh1.xa.xp)
let s1p_v     = v(xfe.s1p)
let s2p_v     = v(xfe.s2p)
let gp_v      = v(xfe.gp)
let out_cm_v  = (v(outp) + v(outn)) / 2
let vint_v    = v(xfe.xloop.vint)
echo "in_v = $&in_v"
echo "sig_v = $&sig_v"
echo "xp_v = $&xp_v"
echo "s1p_v = $&s1p_v"
echo "s2p_v = $&s2p_v"
echo "gp_v = $&gp_v"
echo "out_cm_v = $&out_cm_v"
echo "vint_v = $&vint_v"

* VDS minus the saturation voltage of the sinks in the signal path
let rgc_sink_mv    = 1e3 * (@n.xfe.xrgc.xmss.nsg13_lv_nmos[vds] - @n.xfe.xrgc.xmss.nsg13_lv_nmos[vdss])
let sh1_input_mv   = 1e3 * (@n.xfe.xsh1.xa.xmat1.nsg13_lv_nmos[vds] - @n.xfe.xsh1.xa.xmat1.nsg13_lv_nmos[vdss])
let sh1_forward_mv = 1e3 * (@n.xfe.xsh1.xa.xmbt.nsg13_lv_nmos[vds] - @n.xfe.xsh1.xa.xmbt.nsg13_lv_nmos[vdss])
let sh1_feedback_mv = 1e3 * (@n.xfe.xsh1.xa.xmft.nsg13_lv_nmos[vds] - @n.xfe.xsh1.xa.xmft.nsg13_lv_nmos[vdss])
let sh2_feedback_mv = 1e3 * (@n.xfe.xsh2.xmft.nsg13_lv_nmos[vds] - @n.xfe.xsh2.xmft.nsg13_lv_nmos[vdss])
let gain_tail_mv   = 1e3 * (@n.xfe.xgain.xmt1.nsg13_lv_nmos[vds] - @n.xfe.xgain.xmt1.nsg13_lv_nmos[vdss])
let buffer_sink_mv = 1e3 * (@n.xfe.xbuf.xm3.nsg13_lv_nmos[vds] - @n.xfe.xbuf.xm3.nsg13_lv_nmos[vdss])
let injection_mv   = 1e3 * (@n.xfe.xloop.xm5.nsg13_lv_nmos[vds] - @n.xfe.xloop.xm5.nsg13_lv_nmos[vdss])
let sense_mv       = 1e3 * (abs(@n.xfe.xloop.xm2.nsg13_lv_pmos[vds]) - abs(@n.xfe.xloop.xm2.nsg13_lv_pmos[vdss]))
echo "rgc_sink_mv = $&rgc_sink_mv"
echo "sh1_input_mv = $&sh1_input_mv"
echo "sh1_forward_mv = $&sh1_forward_mv"
echo "sh1_feedback_mv = $&sh1_feedback_mv"
echo "sh2_feedback_mv = $&sh2_feedback_mv"
echo "gain_tail_mv = $&gain_tail_mv"
echo "buffer_sink_mv = $&buffer_sink_mv"
echo "injection_mv = $&injection_mv"
echo "sense_mv = $&sense_mv"

* gate overdrive of the smallest-margin shaping capacitor, the fixed part of
* shaper1's output bank
let cap_overdrive_mv = 1e3 * (@n.xfe.xsh1.xa.xc2p.xcf.nsg13_lv_nmos[vgs] - @n.xfe.xsh1.xa.xc2p.xcf.nsg13_lv_nmos[vth])
echo "cap_overdrive_mv = $&cap_overdrive_mv"
.endc
.end
