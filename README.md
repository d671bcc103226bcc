# Skova-Shaper

Skova-Shaper is a 1.25 Gb/s optical receiver front end for IHP SG13G2, built
from sg13_lv MOS devices with rppd, rhigh and cap_cmim passives. It takes the
current of a photodiode and delivers a shaped differential pulse to the chip's
limiting amplifier. Its sampled pulse holds its half-bit ratios across
photodiode capacitance, because a regulated-cascode common-gate (RGC) input
isolates the shaping network from Cpd and the shaping poles are fitted to a
timing-tolerant target.

## 1. Design

A matched replica RGC, loaded by an on-chip 0.3 pF cap_cmim in place of the
photodiode, forms the reference arm, so the chain is pseudo-differential from
its first node. The shaping network follows: a real pole at the RGC output,
two active-feedback complex pairs (shaper1, shaper2) and the two real poles of
a two-pair gain stage. A source-follower buffer drives the outputs. A gm-C loop
senses the outputs, integrates, and sinks a differential correction current
from both RGC inputs, which removes the offset and the mean photocurrent.

    in ──RGC──┐                                         ┌── gm-C offset loop ◄──┐
              ├── shaper1 ── shaper2 ── gain ── buffer ─┴───────────────────────┴── outp/outn
    Cdum─RGC──┘  (replica)   correction current into both RGC inputs ◄──┘

The shaping poles are fitted to the target of Moreira 1993 (eq. 2.34),
h_o(t) = sinc(t)sinc(2t) + (d/2)[sinc(t+1/2)+sinc(t-1/2)][1-cos 2πt] with
d = 0.25 and t in bits of 0.8 ns, for the return-to-zero input (0.4 ns pulses).
The fit (tcl/polefit.tcl) holds the chain's measured poles fixed and minimises
the worst cost E = W_is E_is + W_td E_td + W_zs E_zs (Moreira 1993, eq.
2.66-2.69) over the time-constant factors of the locked corners. Every
shaping capacitor is an nmos device in strong inversion, so the fitted time
constants follow R*C of rppd and gate oxide, and the biquads set their Q
through gm*R products, which the bias law below holds.

The pulse at the typical corner is shown against the target in the figure
below (schematic, run of section 3).

![Pulse against target](doc/pulse.png)

## 2. Ports

The ports of the top cell `frontend` (cells/frontend.sp) are listed in the
following table.

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode current, anode side |
| outp, outn | output | shaped differential pulse, 50 fF each |
| iref_n | input | reference current for the nmos sink line, drawn from vdd |
| iref_p | input | reference current for the pmos source line, drawn from vdd |
| vdd, vss | supply | 1.14 to 1.26 V |

Both reference currents must follow one law, 50 uA at 27 C, rising by
1670 ppm/K and inverse to the rppd sheet resistance, within ±5 %:
I = 50 uA × (1 + 0.5 (T / 300.15 K − 1)) × (R_rppd,typ / R_rppd). It is the
mean of a PTAT and a temperature-constant reference current, each set over an
on-chip rppd, as a bandgap provides. The inverse sheet keeps gm*R of every
pair constant over the resistor corner, and the half-PTAT slope centres the
shaping poles between the cold slow and the cold fast corner. Every bench
applies the law through benches/fixture.sp. The limiting amplifier must place its threshold at the zero
level plus 0.25·h(t_s), because the offset loop holds the output mean, not the
zero level, at 0 V.

## 3. Results

The following table gives every locked row as measured by
`signoff run signoff/frontend.toml`, run by `.ci/run` (`make test`) on a clean
clone on 2026-12-22, at tt, ss_hot, ss_cold and ff_cold. No layout is drawn
yet, so every figure is from the schematic. The verdict of that run was
SIGNOFF OPEN: every failure stands in signoff/pending, and nothing is signed
off yet.

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| transimpedance | ≥ 62 dBΩ | 67.0 dBΩ | ff_cold, Cpd 0.4 pF | 67.0 to 70.1 dBΩ | met |
| ratio_spread | ≤ 0.03 | 0.016 | ss_hot | 0.006 to 0.016 | met |
| ratio_error | ≤ 0.08 | 0.066 | ff_cold | 0.041 to 0.066 | met |
| isi | ≤ 8 % | 3.78 % | ss_cold | 2.59 to 3.78 % | met |
| noise | ≤ 700 nA | 516 nA | ss_hot, Cpd 0.4 pF | 402 to 516 nA | met |
| noise_stretch | ≤ 450 nA | 516 nA | ss_hot, Cpd 0.4 pF | 402 to 516 nA | missed (stretch) |
| offset | ±10 mV, mean ± 3σ | -7.1 mV | tt, 30 samples | -7.1 to 6.7 mV | met |
| eye | ≥ 70 % | 96.7 % | ss_cold, Cpd 0.4 pF | 96.7 to 97.9 % | met |
| power | ≤ 11 mW | 6.90 mW | tt | | met |
| function_typical | 0 errors | 0 | tt | | met |
| function | 0 errors | 0 | every corner | | met |
| loop_stability | ≥ 60° | 97.1° | ss_cold | 97.1 to 107.8° | met |
| loop_corner | ≤ 1000 kHz | 38.7 kHz | ff_cold | 21.3 to 38.7 kHz | met |
| input_stability | ≥ 45° | 74.0° | ss_cold, Cpd 0.2 pF | 74.0 to 85.1° | met |
| model_agreement | ≤ 0.03 | not measured | | | open, no model yet |

The project adds three rows of its own, all met in the same run: the pole
fit's worst ratio error over the corner factors (0.060, at most 0.08), and the
offset-loop integrator drift over the measured pulse window (0.020 mV) and eye
window (0.26 mV), each at most 1 mV.

The eye at the typical corner is shown in the figure below.

![Eye at tt](doc/eye.png)

## 4. Shaping poles

The fitted poles (fit/poles.txt, generated by `make fit`) and the poles
extracted from the typical-corner ac bench at Cpd 0.4 pF are compared in the
following table. The extraction fits an all-pole K/D(s) to each stage's
transfer over 10 MHz to 4 GHz. It ignores the feedthrough zeros of the pairs,
and for the RGC it does not separate the output pole from the input pair, so
the measured figures are approximate. The capacitors were sized from the table
and then trimmed on the pulse bench, because those zeros make the transistor
pulse less symmetric than the all-pole model.

| Stage | Target | Measured (tt, schematic) | Stage gain |
|---|---|---|---|
| rgc output | real 0.88 GHz | pair 2.47 GHz, Q 0.55, and real 3.24 GHz (input pair included) | 986 Ω |
| shaper1 | pair 1.22 GHz, Q 0.90 | pair 1.24 GHz, Q 0.77 | 1.28 |
| shaper2 | pair 1.29 GHz, Q 0.90 | pair 1.34 GHz, Q 0.76 | 1.29 |
| gain | real 3.58 and 0.86 GHz | pair 1.60 GHz, Q 0.54 (two real poles near 1.6 GHz) | 1.66 |
| buffer | fixed, 15.8 GHz | real 15.8 GHz | 0.84 |

## 5. Use

The tools that the project needs are `signoff` (the sign-off command of this
machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, tclsh 8.6 with tcllib and tcltest, GNU make, and gnuplot for the
figures. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the pole fit, then every bench at the typical corner, and prints the results table |
| `make test` | regenerates the generated files and compares them, runs the tcltest suite, runs `signoff run` on every configuration in signoff/ except records.toml and crossings.toml, and prints signoff/pending |
| `make plots` | draws doc/pulse.png and doc/eye.png from the runs of `make` |
| `make sweep-photocurrent` | offset and injection-device headroom for 0 to 50 uA DC photocurrent, tt and ss_cold |
| `make powerup` | supply ramp with late reference currents and 40 uA photocurrent, tt and ss_cold |
| `make sweep-iref` | pulse and ac benches at 0.95, 1 and 1.05 times the reference law, every corner and crossing |
| `make noise-budget` | noise by device and block at ss_hot, Cpd 0.4 pF |
| `make crossings` | `signoff run signoff/crossings.toml` on all cores, then its figures as a table |

CI runs `.ci/run`, which installs the distribution packages and calls
`make test`. The record targets run outside CI. They use signoff/records.toml,
run at most two simulations at a time and write their tables to
build/rec/NAME/table.txt. `make crossings` must run alone.

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top cell |
| benches/ | ngspice decks, the bench bias fixture and the generated stimulus |
| tcl/ | pole fit, pulse, eye, loop-gain and pole measurements, stimulus generator |
| tcl/post/ | bench post scripts |
| tcl/records/ | record scripts behind the record targets |
| fit/ | chain poles measured on the blocks, generated pole table and report |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tcltest suites; tests/cases holds the project's own test inputs |
| doc/ | design review, design notes and figures |
