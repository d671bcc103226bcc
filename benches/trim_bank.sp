* Skova-Shaper trim bank capacitance at every code
* ------------------------------------------------------------------------------
* trim_bank.sp  Bank node capacitance at 1.3 GHz over the 32 trim codes
* ------------------------------------------------------------------------------
* Every bank node of the chain is held through 1 nF, which leaves its operating
* point alone and grounds it at 1.3 GHz. A node driven with 1 V draws a
* current whose imaginary part gives the node's capacitance (banks, next
* stage, drains and wiring) and whose real part the loss. Every n-side node
* is held but not measured, being a copy of the measured one, and the RGC
* outputs are held so that shaper1's input pair sees the same load as in the
* chain. shaper1's inner nodes carry no label in the drawn cell, so its first
* banks are not measured here; they are the same cell as the others.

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

* node holders
Ch_sig       xfe.sig        h_sig 1n
Ch_rep       xfe.rep        h_rep 1n
Ch_sh1_outp  xfe.s1p        h_sh1_outp 1n
Ch_sh1_outn  xfe.s1n        h_sh1_outn 1n
Ch_sh2_xp    xfe.xsh2.xp    h_sh2_xp 1n
Ch_sh2_xn    xfe.xsh2.xn    h_sh2_xn 1n
Ch_sh2_outp  xfe.s2p        h_sh2_outp 1n
Ch_sh2_outn  xfe.s2n        h_sh2_outn 1n
Ch_gain_mp   xfe.xgain.mp   h_gain_mp 1n
Ch_gain_mn   xfe.xgain.mn   h_gain_mn 1n
Ch_gain_outp xfe.gp         h_gain_outp 1n
Ch_gain_outn xfe.gn         h_gain_outn 1n
Vh_sig       h_sig       0 dc 0 ac 0
Vh_rep       h_rep       0 dc 0 ac 0
Vh_sh1_outp  h_sh1_outp  0 dc 0 ac 0
Vh_sh1_outn  h_sh1_outn  0 dc 0 ac 0
Vh_sh2_xp    h_sh2_xp    0 dc 0 ac 0
Vh_sh2_xn    h_sh2_xn    0 dc 0 ac 0
Vh_sh2_outp  h_sh2_outp  0 dc 0 ac 0
Vh_sh2_outn  h_sh2_outn  0 dc 0 ac 0
Vh_gain_mp   h_gain_mp   0 dc 0 ac 0
Vh_gain_mn   h_gain_mn   0 dc 0 ac 0
Vh_gain_outp h_gain_outp 0 dc 0 ac 0
Vh_gain_outn h_gain_outn 0 dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* The code is set on the trim level sources' gains, so the circuit is never
* parsed again; their gains hold code 16 until the sweep.
let bit = vector(5)

* operating levels at code 16; a holder on a net that is not in the chain
* would sit at 0 V
foreach b 0 1 2 3
  alter e.xtrim.e$b gain = 0
end
alter e.xtrim.e4 gain = 1
op
let level = v(xfe.s1p)
echo "level sh1_outp $&level"
let level = v(xfe.xsh2.xp)
echo "level sh2_xp $&level"
let level = v(xfe.s2p)
echo "level sh2_outp $&level"
let level = v(xfe.xgain.mp)
echo "level gain_mp $&level"
let level = v(xfe.gp)
echo "level gain_outp $&level"

* each measured node alone at code 16
foreach node sh1_outp sh2_xp sh2_outp gain_mp gain_outp
  alter vh_$node acmag = 1
  ac lin 1 1.3g 1.3g
  let cap = -imag(i(vh_$node)) / (2 * pi * 1.3g)
  let loss = -real(i(vh_$node))
  echo "self $node $&cap $&loss"
  destroy all
  alter vh_$node acmag = 0
end

* Every node driven at once, one run a code. A bank changes only its own
* node's admittance, so the change from code 16 is the bank's alone.
foreach node sh1_outp sh1_outn sh2_xp sh2_xn sh2_outp sh2_outn gain_mp gain_mn gain_outp gain_outn
  alter vh_$node acmag = 1
end
let code = 0
while code < 32
  let rest = code
  foreach b 0 1 2 3 4
    let level = rest - 2 * floor(rest / 2)
    alter e.xtrim.e$b gain = $&level
    let rest = floor(rest / 2)
  end
  ac lin 1 1.3g 1.3g
  foreach node sh1_outp sh2_xp sh2_outp gain_mp gain_outp
    let cap = -imag(i(vh_$node)) / (2 * pi * 1.3g)
    let loss = -real(i(vh_$node))
    echo "bank $node $&code $&cap $&loss"
  end
  destroy all
  let code = code + 1
end
.endc
.end
