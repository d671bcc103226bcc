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
The fit (tcl/fit/polefit.tcl) holds the chain's measured poles fixed and minimises
the worst cost E = W_is E_is + W_td E_td + W_zs E_zs (Moreira 1993, eq.
2.66-2.69) over the time-constant factors of the locked corners. Every
shaping capacitor is an nmos device in strong inversion, so the fitted time
constants follow R*C of rppd and gate oxide, and the biquads set their Q
through gm*R products. With a reference current that does not follow the
rppd sheet, each pair's w0 = sqrt(1 + L0)/tau moves less with the sheet than
R*C does, which holds the half-bit ratios at the crossings of the
specification's ranges.

The shaping capacitors are trim banks (cells/trim_cap.sp): a fixed part and
five binary parts whose channels are switched to vss or pulled to vdd, and
one 5-bit code sets them all. A unit is 1.6 % of the node capacitance at
code 16, as the trim_bank testbench measures it; the shaping time constants
move less, because part of each stage's capacitance is not trimmed (shaper1
about 1.27 % a code, *Design review of the architecture*, section 14,
finding P2). In the precision-reference mode the code is 16 and
the reference law below holds the rows. In the calibrated mode the
references come from an on-chip bandgap over rppd, and after reset the
calibration logic (rtl/taucal.sv) counts a replica oscillator of the shaping
R·C (cells/taucal_osc.sp) against the 125 MHz link clock and sets the code
by successive approximation. Its target is the count at which a trim search
at the typical corner found the best ratio rows.

The pulse at the typical corner is shown against the target in the figure
below (drawn core extracted, run of `make` on commit d6ad26f, before the trim
banks; not redrawn since).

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
| trim0 to trim4 | input | shaping trim code, trim0 the LSB; high at vdd adds capacitance |
| vdd, vss | supply | 1.14 to 1.26 V |

The calibrated mode's top joins `frontend`, taucal_osc and the logic
(rtl/taucal_top.sv, with the clk_ref receiver and its clock gate as kit
cells). It adds the ports in the following table; it is not netlisted as
one cell.

| Port | Direction | Function |
|---|---|---|
| clk_ref | input | link reference clock, 125 MHz, CMOS levels on dvdd |
| rst_n | input | asynchronous reset, low active; calibration starts after it rises |
| trim_force, trim_in[4:0] | input | override: with trim_force high the code is trim_in |
| trim_out[4:0], cal_done, cal_error | output | code in use, calibration finished, calibration refused (middle code held) |
| dvdd, dvss | supply | the logic's and the receiver's own supply, 1.14 to 1.26 V |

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

`.ci/run` (`make test`) runs `signoff run` on signoff/calibrated.toml,
core.toml, crossings.toml and frontend.toml on a clean clone. rgc_pair and
shaper1 are simulated as extracted layout (Magic, C only) inside the chain,
the other blocks as schematics, which signoff labels "on the schematic".
The table below is generated by `make tables` (tcl/datasheet/datasheet_tables.tcl)
from that run's build/signoff, the same source as the datasheet's section 4,
so both agree to the digit. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

<!-- results: generated by tcl/datasheet/datasheet_tables.tcl, do not edit -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Midband transimpedance at 30 MHz | Cpd 0.2 pF | 65.7 | 67.6 | 71.4 | dBΩ | ≥ 62 | E | met |
| Midband transimpedance at 30 MHz | Cpd 0.4 pF | 65.7 | 67.6 | 71.4 | dBΩ | ≥ 62 | E | met |
| Half-bit ratio spread over Cpd | – | 0.019 | 0.020 | 0.020 | – | ≤ 0.03 | E | met |
| Half-bit ratio error, largest distance from d | – | 0.014 | 0.040 | 0.052 | – | ≤ 0.08 | E | met |
| Residual ISI | – | 3.42 | 3.56 | 5.02 | % | ≤ 8 | E | met |
| Input-referred noise, 10 kHz to 1 GHz | Cpd 0.2 pF | 353 | 411 | 421 | nA | ≤ 700 | E | met |
| Input-referred noise, 10 kHz to 1 GHz | Cpd 0.4 pF | 363 | 422 | 436 | nA | ≤ 700 | E | met |
| Input-referred noise, stretch row | Cpd 0.2 pF | 353 | 411 | 421 | nA | ≤ 450 | E | met (stretch) |
| Input-referred noise, stretch row | Cpd 0.4 pF | 363 | 422 | 436 | nA | ≤ 450 | E | met (stretch) |
| Output offset, dark, mean ± 3σ | 30 samples | -4.96 | 0.15 | 4.92 | mV | -10 to 10 | E | met |
| Vertical eye opening, RZ PRBS7 | Cpd 0.2 pF | 96.5 | 97.4 | 97.4 | % | ≥ 70 | E | met |
| Vertical eye opening, RZ PRBS7 | Cpd 0.4 pF | 95.6 | 96.6 | 96.7 | % | ≥ 70 | E | met |
| Power, supply and references | tt only | – | 9.80 | – | mW | ≤ 11 | E | met |
| Bit errors at 0 V, PRBS7, typical corner | tt only | – | 0 | – | – | ≤ 0 | E | met |
| Bit errors at 0 V, PRBS7 | Cpd 0.2 pF | 0 | 0 | 0 | – | ≤ 0 | E | met |
| Bit errors at 0 V, PRBS7 | Cpd 0.4 pF | 0 | 0 | 0 | – | ≤ 0 | E | met |
| Offset loop phase margin | – | 66.0 | 79.3 | 79.3 | ° | ≥ 60 | E | met |
| Offset loop low-frequency corner | – | 167 | 171 | 265 | kHz | ≤ 1000 | E | met |
| RGC loop phase margin | Cpd 0.2 pF | 74.7 | 79.9 | 80.1 | ° | ≥ 45 | E | met |
| RGC loop phase margin | Cpd 0.4 pF | 75.3 | 81.5 | 81.6 | ° | ≥ 45 | E | met |
| Model cursors against transistors | – | 0.013 | 0.013 | 0.021 | – | ≤ 0.03 | E | met |
| Pole fit ratio error over corner factors | – | 0.060 | 0.060 | 0.060 | – | ≤ 0.08 | M | met |
| Integrator drift over the pulse window | – | 0.014 | 0.015 | 0.017 | mV | ≤ 1 | E | met |
| Integrator drift over the eye window | Cpd 0.2 pF | 0.056 | 0.059 | 0.092 | mV | ≤ 1 | E | met |
| Integrator drift over the eye window | Cpd 0.4 pF | 0.055 | 0.058 | 0.090 | mV | ≤ 1 | E | met |
| Output offset at the data mean, mean ± 3σ | 30 samples | -4.61 | 0.45 | 5.28 | mV | -10 to 10 | E | met |
| Output offset at 50 µA DC, mean ± 3σ | 30 samples | -3.68 | 1.87 | 7.79 | mV | -10 to 10 | E | met |
| Input current for 10 mV on the cathode net | Cpd 0.2 pF | 4.79 | 6.82 | 9.04 | µA | ≤ 10 | E | met |
| Input current for 10 mV on the cathode net | Cpd 0.3 pF | 0.39 | 0.39 | 2.22 | µA | ≤ 10 | E | met |
| Input current for 10 mV on the cathode net | Cpd 0.4 pF | 4.59 | 6.58 | 8.54 | µA | ≤ 10 | E | met |
| Input current for 10 mV on vdd | Cpd 0.2 pF | 1.03 | 1.37 | 1.70 | µA | ≤ 10 | E | met |
| Input current for 10 mV on vdd | Cpd 0.4 pF | 0.53 | 0.89 | 1.25 | µA | ≤ 10 | E | met |
| shaper1 pair frequency in the model | – | 1.252 | 1.303 | 1.327 | GHz | 1.19 to 1.45 | E | met |
| shaper2 pair frequency in the model | – | 1.366 | 1.419 | 1.432 | GHz | 1.27 to 1.55 | E | met |
| Largest trim step error of node capacitance, in steps | – | 0.08 | 0.11 | 0.13 | – | ≤ 0.5 | E | met |
<!-- end of results -->

The table comes from `.ci/run` on a fresh clone of commit 6b0d5f9 (8 cores): SIGNOFF OPEN calibrated, SIGNOFF PASS core, SIGNOFF PASS crossings, SIGNOFF PASS frontend. `make test` took 66 minutes wall and 342 CPU-minutes (3982 s wall, 20369 s user and 138 s system), above the 30-minute and 150 CPU-minute aims, so a 2-core machine would overrun the 120-minute cut; the trim banks roughly doubled the chain's simulated devices and the calibrated mode adds about 70 CPU-minutes. The same circuits took 274 CPU-minutes in the CI run on commit 8ef1939; no bench changed between the two runs.

The calibrated mode's rows (datasheet sections 4.5 and 8) calibrate at each
locked corner with the oscillator on transistors and the logic in Icarus.
The logic passes its self-checking testbench and reset test, and the stock
OpenROAD flow routes it with no DRC violation and positive slack at the
slow and fast corners (timed at 156.25 MHz with a 5 % derate). Records too
long for CI are in doc/design_notes.rst, section 3, with what they ran and
where they failed. Open items are listed in signoff/pending and in the
datasheet's section 9.

## 4. Shaping poles and model

The fitted poles (fit/poles.txt, generated by `make fit`) and the poles that
the model bench extracted at tt, Cpd 0.3 pF, with the drawn core extracted
(sign-off run on commit d6ad26f, before the trim banks), are compared in the
following table. The model
bench fits each block's transfer in the loaded chain as N/D with its zero
(model/ and tcl/model/model.tcl), so the RGC's output pole is told apart from its
input pair. The buffer's pole is lower than the fit's 15.8 GHz since its
followers were made smaller to lower the output common mode (design notes,
section 3.11); every row holds with the built network.

| Stage | Target | Model bench (tt, extracted core) | Stage gain |
|---|---|---|---|
| RGC | real 0.88 GHz at the output | output 1.18 GHz, input pair 2.19 GHz Q 0.82, zero 6.2 GHz | 981 Ω |
| shaper1 | pair 1.22 GHz, Q 0.90 | pair 1.34 GHz, Q 0.71, right-half-plane zero 17 GHz | 1.30 |
| shaper2 | pair 1.29 GHz, Q 0.90 | pair 1.42 GHz, Q 0.71, right-half-plane zero 16 GHz | 1.30 |
| gain | real 3.58 and 0.86 GHz | section 2.14 GHz, Q 0.46 (real 1.38 and 3.30 GHz), real 12.6 GHz, limit 0.15 V | 1.73 |
| buffer | fixed, 15.8 GHz | real 7.3 GHz, zero 44 GHz | 0.84 |

The real-number model is SystemVerilog with one module a block (model/),
run in Icarus by the model bench of signoff/frontend.toml. Each module
updates on a fixed step with the exact discrete form of its poles for an
input held over the step. Its parameters come from block simulations that
the same bench makes at the corner being judged, and it is compared with
the transistor chain on the isolated pulse at Cpd 0.2, 0.3 and 0.4 pF
(row model_agreement). `make model-long` runs it on PRBS15 and scans the
eye against the sampling offset; the datasheet gives the penalty curve.

## 5. Layout

rgc_pair (82.5 × 98.5 um, 8122 um²) and shaper1 (51.7 × 215.1 um, 11118 um²)
are drawn by Magic Tcl scripts in layout/ from the kit's device generators,
followed by a KLayout pass that adds the resistor marks Magic leaves out.
The two RGC arms share interleaved rows (M1, M2 and the sinks dummy s r r s
dummy, RD and RB in one common-centroid row) with mirrored wiring, and
shaper1 is two identical slices side by side, joined at their ports, whose
pairs are drawn A B B A with dummies, symmetric about each slice's axis. The
replica input's column ends at the photodiode dummy's lower edge, and the
signal input carries matching dummy metal, so the two arms' extracted wiring
agrees within 1 fF on in and inr and on sig and rep. The input tails of a
shaper1 slice share one interleaved row between dummies. Each slice carries
its four trim banks: the binary capacitor parts sit next to the fixed parts
below the loads, and the switches and pull-ups, with their n-wells, above
the loads, where the trim ports enter. A substrate ring encloses every MOS
row of both cells. The drawn cells are shown in the figures below, each with
a 10 um scale bar.

![rgc_pair layout](doc/rgc_pair_layout.png)

![shaper1 layout](doc/shaper1_layout.png)

## 6. Use

The tools that the project needs are `signoff` (the sign-off command of this
machine), ngspice 45 with the kit's OSDI models, Magic, Netgen, KLayout with
its Python module (`$PYTHON_EXE`), Icarus Verilog 13 for the model, the IHP
SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 with tcllib and tcltest, GNU make,
and gnuplot for the figures.
`make setup` (tools/setup.sh) installs the distribution packages and checks
the rest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make setup` | installs the distribution packages and checks the machine's tools |
| `make` | runs the pole fit, draws the core, then the benches ac, pulse, noise, eye, offset, power, loop, rgc, pdref, supply and trim_bank at the typical corner (about 15 minutes of one core in all, 7.5 of them the eye), prints the results table with limits and status, and ends with a verdict line; `JOBS=N` sets the simulations at a time (default 4) |
| `make gds` | draws rgc_pair and shaper1 into build/gds |
| `make test` | regenerates the generated files and compares them, runs the tcltest suite, draws the core, runs `signoff run` on every configuration in signoff/ except records.toml, and prints signoff/pending |
| `make plots` | draws the datasheet's curves (pulse, eye, transimpedance, noise density) from the runs of `make`, and the pictures of the drawn cells |
| `make tables` | writes the datasheet's characteristics and model tables (doc/characteristics.rst, doc/model_tables.rst) from the sign-off runs in build/signoff and the model record |
| `make operating-points` | node levels and saturation margins at the four corners |
| `make sweep-photocurrent` | offset and loop headroom for 0 to 50 uA DC photocurrent at the four corners |
| `make conditions` | offset rows (30 samples) at the crossings and power over supply, temperature and the crossings |
| `make overload` | RZ PRBS7 at 200 uA peak at tt, ss_cold and ff_cold, with the integrator drift |
| `make trim-search` | calibrated mode: the oscillator at every code, the pulse at every fourth code and around the best, the logic's choice against the best code, and calibration at one temperature end with operation at the other |
| `make calibrated-crossings` | calibrated mode at the six crossings: trim, transimpedance and noise at the chosen code |
| `make logic` | the calibration logic's self-checking testbench and reset test in Icarus |
| `make flow` | the calibration logic with its clock gate through the kit's stock OpenROAD flow |
| `make powerup` | supply ramp with late reference currents and 40 uA photocurrent, tt and ss_cold |
| `make sweep-iref` | pulse and ac benches with the precision law at 0.95, 1 and 1.05, the on-chip law and a constant current, every corner and crossing |
| `make noise-budget` | noise by device and block at ss_hot, Cpd 0.4 pF |
| `make crossings` | `signoff run signoff/crossings.toml`, then its figures as a table |
| `make model-long` | PRBS15 and the timing penalty curve on the model at the four corners, and its figure |
| `make sweep-pulse` | isolated pulse over Cpd 0.1 to 0.5 pF and 5 to 200 uA on the transistors, tt, ss_cold and ss_hot |
| `make monte-carlo` | process and mismatch Monte Carlo of the pulse rows with the kit's statistical libraries (SAMPLES, default 200) |

CI runs `.ci/run`, which calls tools/setup.sh and `make test`. The record
targets run outside CI. They use signoff/records.toml, run JOBS simulations
at a time (the Monte Carlo twice that) and write their tables to
build/rec/NAME/table.txt.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top cell |
| layout/ | Magic scripts of the drawn cells, the resistor-mark pass and the picture script |
| benches/ | ngspice decks, the bench bias fixture and the generated stimulus |
| model/ | real-number SystemVerilog model, one module a block, and its file-driven testbench |
| tcl/measure/ | waveform reader, pulse, eye, loop-gain, pole and trim-bank measurements |
| tcl/fit/ | pole fit and the pulse target it shares with the measurements |
| tcl/stimulus/ | photocurrent patterns, their checks and the stimulus generator |
| tcl/model/ | model parameters and runs, model benches, Monte Carlo header and statistics |
| tcl/calibrated/ | calibrated-mode benches (trim search, then runs at the found code) |
| tcl/datasheet/ | results table, datasheet tables and plot data |
| tcl/common/ | batch ngspice run with its log checked |
| tcl/post/ | bench post scripts |
| rtl/ | calibration logic and its top with the clock receiver and gate |
| tb/ | the logic's self-checking testbench, reset test and trim-search harness |
| flow/ | stock OpenROAD flow script, settings and constraints of the logic |
| tcl/records/ | record scripts behind the record targets |
| fit/ | chain poles measured on the blocks, generated pole table and report |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tcltest suites; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| tools/ | set-up script |
| doc/ | datasheet, design review, design notes and figures |
