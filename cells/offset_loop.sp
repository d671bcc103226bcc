* ------------------------------------------------------------------------------
* offset_loop.sp  gm-C offset and mean-photocurrent cancellation loop
* ------------------------------------------------------------------------------
* Senses the buffer outputs, integrates on vint and steers a degenerated pair
* that sinks the correction current from the two RGC outputs (injs signal arm,
* injr replica arm). The outputs sit at 0.87 to 1.07 V, so the injection pair
* stays saturated up to 50 uA of mean photocurrent.

.subckt offset_loop sensep sensen injs injr vbn vbp vdd vss

* tail of the sense pair and its reference leg. The pair's sources sit only
* 0.13 to 0.15 V below vdd, so these devices run in triode at every corner and
* act as a resistor of about 30 kOhm: 4.5 to 5 uA in all, 1.5 uA a leg. Common
* mode on the sense inputs reaches vint and vref alike.
XM0a   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1
XM0b   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1
XM0c   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1

* sense prefilter, 2 MHz. Without it the pair rectifies the 130 mV pulses
* and pulls the integrator off the data mean.
XRfp   sensep fp  vss  rhigh w=0.5u l=75u b=0
XRfn   sensen fn  vss  rhigh w=0.5u l=75u b=0
XCfp   vss  fp   vss  vss sg13_lv_nmos w=8u l=4u ng=2
XCfn   vss  fn   vss  vss sg13_lv_nmos w=8u l=4u ng=2

* sense pair, WL 32 um2 each for offset, long for output resistance
XM1    dm   fp   vsp  vdd sg13_lv_pmos w=8u  l=4u  ng=2
XM2    vint fn   vsp  vdd sg13_lv_pmos w=8u  l=4u  ng=2

* degenerated mirror load. The drop across the rhigh legs sets vint so that the
* sense device keeps 60 mV above its saturation voltage at 50 uA and ss_cold,
* with the outputs at 0.37 V there.
XM3    dm   dm   sm3  vss sg13_lv_nmos w=2.4u l=8u  ng=1
XM4    vint dm   sm4  vss sg13_lv_nmos w=2.4u l=8u  ng=1
XRm3   sm3  vss  vss  rhigh w=0.5u l=20u b=0
XRm4   sm4  vss  vss  rhigh w=0.5u l=20u b=0

* quiet reference for the injection pair. A third sense device, driven by
* the common mode of the filtered inputs, feeds a copy of the diode, so vref
* equals the diode level at balance by construction. The diode node itself
* follows the data and would feed it straight into the replica arm.
XRcp   fp   fcm  vss  rhigh w=0.5u l=150u b=0
XRcn   fn   fcm  vss  rhigh w=0.5u l=150u b=0
XM9    vref fcm  vsp  vdd sg13_lv_pmos w=8u  l=4u  ng=2
XM10   vref vref sm10 vss sg13_lv_nmos w=2.4u l=8u  ng=1
XRm10  sm10 vss  vss  rhigh w=0.5u l=20u b=0
XCref  vss  vref vss  vss sg13_lv_nmos w=20u l=8u ng=2

* integrating capacitor, inversion at vint 0.50 to 0.63 V
XCint  vss  vint vss  vss sg13_lv_nmos w=90u l=8u ng=9

* injection pair, degenerated for range and low injected noise. The tails are
* resistors: an nmos sink would need its saturation voltage below si, which
* leaves vint too high for the sense device at ss_cold and 50 uA.
XM5    injs vint si   vss sg13_lv_nmos w=16u l=0.5u ng=4  $ drain adds ~10 fF to the RGC output
XM6    injr vref sr   vss sg13_lv_nmos w=16u l=0.5u ng=4
XRdeg  si   sr   vss  rppd w=0.5u l=4u b=0                 $ 2.1 kOhm
XR7    si   vss  vss  rppd w=0.5u l=16u b=0                $ 8.4 kOhm, 29 to 31 uA over the corners
XR8    sr   vss  vss  rppd w=0.5u l=16u b=0

* wire loads
Cw_vint vint vss 5f
Cw_injs injs vss 10f
Cw_injr injr vss 10f
.ends offset_loop
