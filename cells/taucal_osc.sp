* ------------------------------------------------------------------------------
* taucal_osc.sp  Replica relaxation oscillator of the shaping R*C
* ------------------------------------------------------------------------------

* The capacitor node x charges through ra from the driver and through rb from
* the switched supply, so it moves between asymptotes at 0.615 and 1 of the
* supply. The comparator's threshold steps between 0.718 and 0.897 of the
* supply, which makes both halves ln(2.75) (ra||rb) C long and keeps x near
* 0.95 V, where the shaping capacitors sit. Every threshold and asymptote is a
* resistor ratio of the same switched supply, so the period is R*C times a
* constant, plus the loop delay.

.subckt taucal_osc en trim0 trim1 trim2 trim3 trim4 osc vbn vdd vss

* enable, stacked pull-down for its leakage
XMen1  enb   en    ens   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMen3  ens   en    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMen2  enb   en    vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* tail bias line, grounded while disabled; the pass device only carries gate
* charge and is kept narrow for its leakage out of vbn
XMbp   vbn   en    vbl   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMbd   vbl   enb   vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* Switched supplies. Everything behind them sits at 0 V while disabled, so the
* idle current is the two headers' leakage (about 5 nA at ff, 1.26 V, 85 C).
* A length of 0.5 um gives the lowest leakage for a given on resistance;
* 12 um drops about 20 mV under the timing network's 40 uA.
XMtop  top   enb   vdd   vdd sg13_lv_pmos w=12u   l=0.5u  ng=2
XCtop  vss   top   vss   vss sg13_lv_nmos w=20u   l=4u    ng=4

* The inverter chain has its own switched supply. On top, its crossover
* current would pull the threshold down while the comparator is deciding.
XMlg   lg    enb   vdd   vdd sg13_lv_pmos w=8u    l=0.5u  ng=2
XClg   vss   lg    vss   vss sg13_lv_nmos w=20u   l=2u    ng=4

* timing network, 32 and 20 shaping-load units; the unit keeps the contact
* share of the shaping loads, whose temperature coefficient differs
Xra1   drv   ra1   vss   taucal_osc_runit
Xra2   ra1   ra2   vss   taucal_osc_runit
Xra3   ra2   ra3   vss   taucal_osc_runit
Xra4   ra3   ra4   vss   taucal_osc_runit
Xra5   ra4   ra5   vss   taucal_osc_runit
Xra6   ra5   ra6   vss   taucal_osc_runit
Xra7   ra6   ra7   vss   taucal_osc_runit
Xra8   ra7   x     vss   taucal_osc_runit
Xrb1   top   rb1   vss   taucal_osc_runit
Xrb2   rb1   rb2   vss   taucal_osc_runit
Xrb3   rb2   rb3   vss   taucal_osc_runit
Xrb4   rb3   rb4   vss   taucal_osc_runit
Xrb5   rb4   x     vss   taucal_osc_runit

* timing capacitor and its trim bank, 3 pF at code 16 for a 50 ns period;
* the bank's pull-ups hang on top, so that nothing is biased while disabled
Xcap   x     trim0 trim1 trim2 trim3 trim4 top vss trim_cap
+ wfix=136u nfix=16 wu=4.4u lc=1u wsw=1u wp=0.3u

* threshold divider, conductances 1, 1/4 and 1/7 to top, fb and vss
Xrp1   top   ref   vss   rppd w=0.5u l=40u b=0
Xrf1   fb    rf1   vss   rppd w=0.5u l=40u b=0
Xrf2   rf1   rf2   vss   rppd w=0.5u l=40u b=0
Xrf3   rf2   rf3   vss   rppd w=0.5u l=40u b=0
Xrf4   rf3   ref   vss   rppd w=0.5u l=40u b=0
Xrn1   ref   rn1   vss   rppd w=0.5u l=40u b=0
Xrn2   rn1   rn2   vss   rppd w=0.5u l=40u b=0
Xrn3   rn2   rn3   vss   rppd w=0.5u l=40u b=0
Xrn4   rn3   rn4   vss   rppd w=0.5u l=40u b=0
Xrn5   rn4   rn5   vss   rppd w=0.5u l=40u b=0
Xrn6   rn5   rn6   vss   rppd w=0.5u l=40u b=0
Xrn7   rn6   vss   vss   rppd w=0.5u l=40u b=0

* Comparator: four resistively loaded stages and an output stage. x passes
* the threshold at only 5 mV/ns, so gain is spread over short stages of about
* 65 ps each. Tails of 200 uA are four units of the vbn line. Each tail has a
* stacked enable footer, whose leakage is a quarter of a single device's.

* comparator, first stage
XM1a   a1    x     t1    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XM1b   a2    ref   t1    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XR1a   vdd   a1    vss   rppd w=1u    l=11u b=0
XR1b   vdd   a2    vss   rppd w=1u    l=11u b=0
XMt1   t1    vbl   f1    vss sg13_lv_nmos w=16u   l=1u    ng=4
XMf1   f1    en    h1    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMh1   h1    en    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* comparator, second to fourth stage; the fourth stage's larger load sets
* the output stage's tail low enough for c1 to pass the inverter's threshold
XM2a   b1    a2    t2    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XM2b   b2    a1    t2    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XR2a   vdd   b1    vss   rppd w=1u    l=11u b=0
XR2b   vdd   b2    vss   rppd w=1u    l=11u b=0
XMt2   t2    vbl   f2    vss sg13_lv_nmos w=16u   l=1u    ng=4
XMf2   f2    en    h2    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMh2   h2    en    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XM3a   d1    b2    t3    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XM3b   d2    b1    t3    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XR3a   vdd   d1    vss   rppd w=1u    l=11u b=0
XR3b   vdd   d2    vss   rppd w=1u    l=11u b=0
XMt3   t3    vbl   f3    vss sg13_lv_nmos w=16u   l=1u    ng=4
XMf3   f3    en    h3    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMh3   h3    en    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XM4a   g1    d2    t4    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XM4b   g2    d1    t4    vss sg13_lv_nmos w=8u    l=0.13u ng=2
XR4a   vdd   g1    vss   rppd w=1u    l=17u b=0
XR4b   vdd   g2    vss   rppd w=1u    l=17u b=0
XMt4   t4    vbl   f4    vss sg13_lv_nmos w=16u   l=1u    ng=4
XMf4   f4    en    h4    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMh4   h4    en    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* comparator, output stage
XM5a   c1    g2    t5    vss sg13_lv_nmos w=4u    l=0.13u ng=1
XM5b   m     g1    t5    vss sg13_lv_nmos w=4u    l=0.13u ng=1
XM5c   c1    m     vdd   vdd sg13_lv_pmos w=3u    l=0.13u ng=1
XM5d   m     m     vdd   vdd sg13_lv_pmos w=3u    l=0.13u ng=1
XMt5   t5    vbl   f5    vss sg13_lv_nmos w=16u   l=1u    ng=4
XMf5   f5    en    h5    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMh5   h5    en    vss   vss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* inverter chain; the first inverter's pmos is eight times its nmos, so that
* its threshold sits high between c1's limits of about 0.5 V and the supply
XMi1n  c2    c1    vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMi1p  c2    c1    lg    lg  sg13_lv_pmos w=2.4u  l=0.13u ng=1
XMi2n  c3    c2    vss   vss sg13_lv_nmos w=3u    l=0.13u ng=1
XMi2p  c3    c2    lg    lg  sg13_lv_pmos w=3u    l=0.13u ng=1
XMi3n  c4    c3    vss   vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMi3p  c4    c3    lg    lg  sg13_lv_pmos w=8u    l=0.13u ng=2

* timing driver, about 250 Ohm, about 1 % of ra
XMdn   drv   c4    vss   vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMdp   drv   c4    top   top sg13_lv_pmos w=8u    l=0.13u ng=2

* threshold feedback into 83 kOhm
XMfn   fb    c4    vss   vss sg13_lv_nmos w=2u    l=0.13u ng=1
XMfp   fb    c4    top   top sg13_lv_pmos w=4u    l=0.13u ng=1

* output, held low while disabled
XMon   osc   c4    vss   vss sg13_lv_nmos w=1u    l=0.13u ng=1
XMop   osc   c4    top   top sg13_lv_pmos w=2u    l=0.13u ng=1
XMoh   osc   enb   vss   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends taucal_osc

* four shaping-load units in series
.subckt taucal_osc_runit a b vss
XR1    a     n1    vss   rppd w=2u l=4.8u b=0
XR2    n1    n2    vss   rppd w=2u l=4.8u b=0
XR3    n2    n3    vss   rppd w=2u l=4.8u b=0
XR4    n3    b     vss   rppd w=2u l=4.8u b=0
.ends taucal_osc_runit
