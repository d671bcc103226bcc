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
its first node. Both arms and the dummy sit in one drawn cell (rgc_pair). The
shaping network follows: a real pole at the RGC output, two active-feedback
complex pairs (shaper1, drawn, and shaper2) and the two real poles of a
two-pair gain stage. A source-follower buffer drives the outputs. A gm-C loop
senses the outputs, integrates, and sinks a differential correction current
from both RGC outputs, which removes the offset and up to 50 uA of mean
photocurrent. A pmos clamp gives the photocurrent a path while the references
are still absent at power-up.

    in ──RGC──┐                                          ┌── gm-C offset loop ◄──┐
              ├── shaper1 ── shaper2 ── gain ── buffer ──┴────────────────────────┴── outp/outn
    Cdum─RGC──┘  (replica)   correction current into both RGC outputs ◄──┘

The shaping poles are fitted to the target of Moreira 1993 (eq. 2.34),
h_o(t) = sinc(t)sinc(2t) + (d/2)[sinc(t+1/2)+sinc(t-1/2)][1-cos 2πt] with
d = 0.25 and t in bits of 0.8 ns, for the return-to-zero input (0.4 ns pulses).
The fit (tcl/polefit.tcl) holds the chain's measured poles fixed and minimises
the worst cost E = W_is E_is + W_td E_td + W_zs E_zs (Moreira 1993, eq.
2.66-2.69) over the time-constant factors of the locked corners. Every
shaping capacitor is an nmos device in strong inversion, so the fitted time
constants follow R*C of rppd and gate oxide, and the biquads set their Q
through gm*R products. With a reference current that does not follow the
rppd sheet, each pair's w0 = sqrt(1 + L0)/tau moves less with the sheet than
R*C does, which holds the half-bit ratios at the crossings of the
specification's ranges.

The pulse at the typical corner is shown against the target in the figure
below (drawn core extracted, run of `make` on the commit of section 3).

![Pulse against target](doc/pulse.png)

## 2. Ports and interface

The ports of the top cell `frontend` (cells/frontend.sp) are listed in the
following table.

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode current, anode side |
| pdref | input | return of the replica's dummy capacitor, tied to the photodiode's cathode net |
| outp, outn | output | shaped differential pulse, 50 fF each |
| iref_n | input | reference current for the nmos sink line, drawn from vdd |
| iref_p | input | reference current for the pmos source line and the low-overdrive sink line of the shaping chain and buffer, drawn from vdd |
| vdd, vss | supply | 1.14 to 1.26 V |

Both reference currents must follow one law within ±5 %: 50 uA at 27 C,
rising by 1670 ppm/K and independent of the on-chip rppd sheet,
I = 50 uA × (1 + 0.5 (T / 300.15 K − 1)). It is the mean of a PTAT and a
temperature-constant current, each set by a bandgap over a precision
resistor. Every bench applies the law through benches/fixture.sp.

The offset loop holds the mean of the differential output at 0 V, and the
limiting amplifier decides at 0 V. The function rows count errors there; the
zero level sits about 0.37·h(t_s) below 0 V for RZ PRBS7, and the eye at 0 V
is 0.86 bit wide at ss_cold, Cpd 0.4 pF. The output common mode is 0.37 to
0.58 V over the locked corners and at most 0.59 V at the crossings (design
notes, section 1). pdref must be tied to the photodiode's cathode net,
so that a disturbance there reaches both arms alike.

## 3. Results

The following table gives every locked row as measured by
`signoff run signoff/frontend.toml` at tt, ss_hot, ss_cold and ff_cold, as
`.ci/run` (`make test`) runs it on a clean clone of this commit; the same
figures came from the run on commit d1394a9, whose circuits are unchanged.
rgc_pair and shaper1 are simulated as extracted layout (Magic, C only) inside
the chain, the other blocks as schematics, which signoff labels "on the
schematic". The verdict is SIGNOFF OPEN: the model's agreement row stands in
signoff/pending, and nothing is signed off yet. The
[datasheet](doc/datasheet.rst) gives every row with its minimum, typical and
maximum over the corners, and the typical curves.

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| transimpedance | ≥ 62 dBΩ | 65.0 dBΩ | ff_cold, Cpd 0.4 pF | 65.0 to 71.3 dBΩ | met |
| ratio_spread | ≤ 0.03 | 0.020 | ss_hot | 0.019 to 0.020 | met |
| ratio_error | ≤ 0.08 | 0.046 | ff_cold | 0.013 to 0.046 | met |
| isi | ≤ 8 % | 4.76 % | ss_cold | 3.21 to 4.76 % | met |
| noise | ≤ 700 nA | 500 nA | ss_hot, Cpd 0.4 pF | 419 to 500 nA | met |
| noise_stretch | ≤ 450 nA | 500 nA | ss_hot, Cpd 0.4 pF | 419 to 500 nA | missed (stretch) |
| offset | ±10 mV, mean ± 3σ | 6.87 mV | ss_hot, 30 samples | −5.84 to 6.87 mV | met |
| eye | ≥ 70 % | 95.8 % | ss_cold, Cpd 0.4 pF | 95.8 to 97.7 % | met |
| power | ≤ 11 mW | 6.89 mW | tt | | met |
| function_typical | 0 errors at 0 V | 0 | tt | | met |
| function | 0 errors at 0 V | 0 | every corner | | met |
| loop_stability | ≥ 60° | 69.8° | ss_cold | 69.8 to 82.3° | met |
| loop_corner | ≤ 1000 kHz | 311 kHz | ss_cold | 191 to 311 kHz | met |
| input_stability | ≥ 45° | 76.5° | ss_cold, Cpd 0.2 pF | 76.5 to 83.2° | met |
| model_agreement | ≤ 0.03 | not measured | | | open, no model yet |

The project adds rows of its own, all met in the same run. The following
table lists them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| offset_data_mean, offset at the RZ PRBS7 mean photocurrent | ±10 mV, mean ± 3σ | 7.07 mV | tt, 30 samples a corner |
| pdref_rejection, input current for 10 mV on the cathode net, 10 MHz to 1 GHz | ≤ 10 uA | 8.87 uA | ss_cold, Cpd 0.2 pF |
| fit_ratio_error, pole fit over the corner factors | ≤ 0.08 | 0.060 | |
| pulse_drift, integrator drift over the pulse window | ≤ 1 mV | 0.059 mV | ss_hot |
| eye_drift, integrator drift over the eye window | ≤ 1 mV | 0.157 mV | ss_cold, Cpd 0.2 pF |

`signoff run signoff/core.toml` judges the drawn cells alone. It gave
SIGNOFF PASS: zero DRC errors and an LVS match for both cells, the booster
loop's phase margin of the extracted rgc_pair 76.5° or more (at least 45°),
shaper1's pole pair at 1.22 to 1.27 GHz (1.10 to 1.34 GHz), and both planted
faults caught (a load resistor strapped to the wrong output, caught by LVS,
and the booster coupled to the RGC output instead of its input, caught by
the phase margin, −15.5°).

`signoff run signoff/crossings.toml` holds the ratio, ISI, transimpedance,
stability, eye and function rows at six crossings of the specification's
ranges, on the extracted core. It gave SIGNOFF PASS with the following
figures (record `make crossings`).

```
===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========
Corner       ratio_error  ratio_spread  isi (%)  Zt 0.2p (dBOhm)  Zt 0.4p  PM 0.2p (deg)  PM 0.4p  Eye 0.2p (%)  Eye 0.4p  Errors 0.2p  Errors 0.4p
===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========
ff_hot_wcs   0.046        0.019         3.44     69.3             69.3     83.0           84.1     97.7          96.8      0            0
ss_cold_bcs  0.062        0.020         3.19     65.3             65.3     80.1           81.8     97.7          97.0      0            0
ff_hot_bcs   0.054        0.020         2.47     63.2             63.2     85.8           87.9     98.3          97.6      0            0
sf_cold      0.028        0.021         3.96     67.9             67.9     79.4           80.6     97.2          96.3      0            0
fs_cold      0.022        0.021         4.00     67.8             67.8     80.8           82.0     97.2          96.3      0            0
tt_hot       0.036        0.022         3.04     66.0             66.0     85.6           87.1     98.0          97.1      0            0
===========  ===========  ============  =======  ===============  =======  =============  =======  ============  ========  ===========  ===========
```

The eye at the typical corner is shown in the figure below.

![Eye at tt](doc/eye.png)

Records too long for CI (photocurrent sweep, power-up, reference tolerance,
noise by source, operating points) are in doc/design_notes.rst with their
commands. The open items, among them the model, stand in signoff/pending.

## 4. Shaping poles

The fitted poles (fit/poles.txt, generated by `make fit`) and the poles
extracted from the typical-corner ac bench at Cpd 0.4 pF, with the drawn core
extracted, are compared in the following table. The extraction fits an
all-pole K/D(s) to each stage's transfer over 10 MHz to 4 GHz. It ignores the
feedthrough zeros of the pairs, and for the RGC it does not separate the
output pole from the input pair, so the measured figures are approximate.
The buffer's pole fell from 15.8 to 9.0 GHz when its followers were made
smaller to lower the output common mode (design notes, section 3.11). The fit
still holds 15.8 GHz, and every row holds with the built network.

| Stage | Target | Measured (tt, extracted core) | Stage gain |
|---|---|---|---|
| rgc output | real 0.88 GHz | pair 1.35 GHz, Q 0.74, and real 7.3 GHz (input pair included) | 949 Ω |
| shaper1 | pair 1.22 GHz, Q 0.90 | pair 1.28 GHz, Q 0.77 | 1.30 |
| shaper2 | pair 1.29 GHz, Q 0.90 | pair 1.36 GHz, Q 0.76 | 1.31 |
| gain | real 3.58 and 0.86 GHz | pair 1.70 GHz, Q 0.53 (two real poles near 1.7 GHz) | 1.72 |
| buffer | fixed, 15.8 GHz | real 9.0 GHz | 0.84 |

## 5. Layout

rgc_pair (82.5 × 98.5 um, 8122 um²) and shaper1 (46.1 × 72.6 um, 3347 um²)
are drawn by Magic Tcl scripts in layout/ from the kit's device generators,
followed by a KLayout pass that adds the resistor marks Magic leaves out.
The two RGC arms share interleaved rows (M1, M2 and the sinks dummy s r r s
dummy, RD and RB in one common-centroid row) with mirrored wiring, and
shaper1 is two identical slices side by side, joined at their ports, whose
pairs are drawn A B B A with dummies, symmetric about each slice's axis.
The drawn cells are shown in the figures below.

![rgc_pair layout](doc/rgc_pair_layout.png)

![shaper1 layout](doc/shaper1_layout.png)

## 6. Use

The tools that the project needs are `signoff` (the sign-off command of this
machine), ngspice 45 with the kit's OSDI models, Magic, Netgen, KLayout with
its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`,
tclsh 8.6 with tcllib and tcltest, GNU make, and gnuplot for the figures.
`make setup` (tools/setup.sh) installs the distribution packages and checks
the rest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make setup` | installs the distribution packages and checks the machine's tools |
| `make` | runs the pole fit, draws the core, then every bench at the typical corner, and prints the results table with limits and status |
| `make gds` | draws rgc_pair and shaper1 into build/gds |
| `make test` | regenerates the generated files and compares them, runs the tcltest suite, draws the core, runs `signoff run` on every configuration in signoff/ except records.toml, and prints signoff/pending |
| `make plots` | draws the datasheet's curves (pulse, eye, transimpedance, noise density) from the runs of `make`, and the pictures of the drawn cells |
| `make tables` | writes the datasheet's characteristics tables (doc/characteristics.rst) from the sign-off runs in build/signoff |
| `make operating-points` | node levels and saturation margins at the four corners |
| `make sweep-photocurrent` | offset and loop headroom for 0 to 50 uA DC photocurrent, tt and ss_cold |
| `make powerup` | supply ramp with late reference currents and 40 uA photocurrent, tt and ss_cold |
| `make sweep-iref` | pulse and ac benches at 0.95, 1 and 1.05 times the reference law, every corner and crossing |
| `make noise-budget` | noise by device and block at ss_hot, Cpd 0.4 pF |
| `make crossings` | `signoff run signoff/crossings.toml`, then its figures as a table |

CI runs `.ci/run`, which calls tools/setup.sh and `make test`. The record
targets run outside CI. They use signoff/records.toml, run at most two
simulations at a time and write their tables to build/rec/NAME/table.txt.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top cell |
| layout/ | Magic scripts of the drawn cells, the resistor-mark pass and the picture script |
| benches/ | ngspice decks, the bench bias fixture and the generated stimulus |
| tcl/ | pole fit, pulse, eye, loop-gain and pole measurements, stimulus generator |
| tcl/post/ | bench post scripts |
| tcl/records/ | record scripts behind the record targets |
| fit/ | chain poles measured on the blocks, generated pole table and report |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tcltest suites; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| tools/ | set-up script |
| doc/ | datasheet, design review, design notes and figures |
