* ------------------------------------------------------------------------------
* offset_loop.sp  gm-C offset and mean-photocurrent cancellation loop
* ------------------------------------------------------------------------------
* Senses the buffer outputs, integrates on vint and steers a degenerated pair
* that sinks the correction current from the two RGC outputs (injs signal arm,
* injr replica arm). The outputs sit at 0.87 to 1.07 V, so the injection pair
* stays saturated up to 50 uA of mean photocurrent.

.subckt offset_loop sensep sensen injs injr vbn vbp vdd vss

* tail of the sense pair and its reference leg. The pair's sources sit close
* to vdd, so these devices run in triode at every corner (80 to 170 mV short of
* saturation) and act as a resistor: 5.5 to 6.3 uA in all, 1.8 to 2.1 uA a
* leg. Common mode on the sense inputs reaches vint and vref alike.
XM0a   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1
XM0b   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1
XM0c   vsp  vbp  vdd  vdd sg13_lv_pmos w=0.64u l=2u ng=1

* sense prefilter, a pole near 5 MHz. Without it the pair rectifies the
* 130 mV pulses and pulls the integrator off the data mean. Kept short, so
* that the common-mode divider below loses only 3 % of the sensed signal.
XRfp   sensep fp  vss  rhigh w=0.5u l=25u b=0
XRfn   sensen fn  vss  rhigh w=0.5u l=25u b=0
XCfp   vss  fp   vss  vss sg13_lv_nmos w=8u l=4u ng=2
XCfn   vss  fn   vss  vss sg13_lv_nmos w=8u l=4u ng=2

* sense pair, WL 128 um2 each for offset, long for output resistance: with
* the mirror below it sets the loop's DC gain (75 to 190 over the corners)
XM1    dm   fp   vsp  vdd sg13_lv_pmos w=16u l=8u  ng=2
XM2    vint fn   vsp  vdd sg13_lv_pmos w=16u l=8u  ng=2

* degenerated mirror load. The drop across the rhigh legs sets vint (0.49 to
* 0.59 V dark, up to 0.71 V at 50 uA) so that the sense device stays
* saturated at 50 uA, by 45 mV at ss_hot.
XM3    dm   dm   sm3  vss sg13_lv_nmos w=4.8u l=16u ng=1
XM4    vint dm   sm4  vss sg13_lv_nmos w=4.8u l=16u ng=1
XRm3   sm3  vss  vss  rhigh w=0.5u l=20u b=0
XRm4   sm4  vss  vss  rhigh w=0.5u l=20u b=0

* quiet reference for the injection pair. A third sense device, driven by
* the common mode of the filtered inputs, feeds a copy of the diode, so vref
* equals the diode level at balance by construction. The diode node itself
* follows the data and would feed it straight into the replica arm.
XRcp   fp   fcm  vss  rhigh w=0.5u l=900u b=0
XRcn   fn   fcm  vss  rhigh w=0.5u l=900u b=0
XM9    vref fcm  vsp  vdd sg13_lv_pmos w=16u l=8u  ng=2
XM10   vref vref sm10 vss sg13_lv_nmos w=4.8u l=16u ng=1
XRm10  sm10 vss  vss  rhigh w=0.5u l=20u b=0
XCref  vss  vref vss  vss sg13_lv_nmos w=20u l=8u ng=2

* integrating capacitor, about 10 pF, in inversion at every vint level
XCint  vss  vint vss  vss sg13_lv_nmos w=180u l=8u ng=18

* injection pair, degenerated for range and low injected noise. The tails are
* resistors: an nmos sink would need its saturation voltage below si, which
* leaves vint too high for the sense device at ss_cold and 50 uA.
XM5    injs vint si   vss sg13_lv_nmos w=16u l=0.5u ng=4  $ drain adds ~10 fF to the RGC output
XM6    injr vref sr   vss sg13_lv_nmos w=16u l=0.5u ng=4
XRdeg  si   sr   vss  rppd w=0.5u l=1u b=0                 $ short, for gain
XR7    si   vss  vss  rppd w=0.5u l=16u b=0                $ 8.4 kOhm, 21 to 24 uA dark
XR8    sr   vss  vss  rppd w=0.5u l=16u b=0

* wire loads
Cw_vint vint vss 5f
Cw_injs injs vss 10f
Cw_injr injr vss 10f
.ends offset_loop
