* ------------------------------------------------------------------------------
* input_clamp.sp  Photocurrent path before the input sink is biased
* ------------------------------------------------------------------------------
* Until the references arrive the input sink is off and the photocurrent has no
* way out of the input node, which then charges far above vdd. The pmos opens
* once the input passes about 0.8 V, well above its 0.34 to 0.52 V in use.
* While the front end runs it stays at least 0.16 V below threshold and leaks
* at most 164 nA (ff 1.26 V 85 C bcs).

.subckt input_clamp in vdd vss

* gate level, 0.25 V from the supply alone
XRa    vdd  gc   vss  rhigh w=0.5u l=72u b=0               $ 0.23 MOhm
XRb    gc   vss  vss  rhigh w=0.5u l=19u b=0               $ 62 kOhm

XMc    vss  gc   in   vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 40 uA at 0.15 V above threshold
.ends input_clamp
