# julep-therm

julep-therm is a nanopower thermistor front end for the always-on domain of a battery-charger PMIC, in SKY130.
It takes the midpoint of an NTC divider (vin, 0.65 to 1.15 V) and a 0.9 V reference (vref), and gives the chip's monitor ADC a filtered copy of vin - vref about vref, at unity gain with a 1 kHz pole, for 0.67 uW at 1.8 V.

The input stage is a wide-linear-range subthreshold OTA: the inputs drive the n-wells of two pfet_01v8 devices, each arm has source and gate degeneration, and a bump pair linearizes the transfer.
Its output current goes into the summing node of a two-stage Miller op-amp wired as a transimpedance amplifier, with Rf (10.85 MOhm of res_high_po) in parallel with Cf (14.7 pF of cap_mim_m3_1).
A subthreshold beta multiplier with a static start-up biases every block, a static trim DAC adds a current at the summing node, and a range guard parks the output at its low end when vin falls far below the span.
There is no logic in the IP: the trim code is a set of static pins and the range guard is an analog comparator.
A Python model fitted from block runs (model/) predicts the transfer, the noise and the trimmed temperature error, and doc/datasheet.md is the datasheet.

```
                              ┌────── jt_feedback (Rf ∥ Cf) ──────┐
                              │                                   │
 vin ─► well ┌──────────┐ out │ sum  inn ┌───────────┐            │
             │  jt_ota  ├─────●─────────►│ jt_opamp  ├────────────●──► vout (ADC, 2 pF)
 vref ► well └────┬─────┘     │    vref ►│           │
                  │ ib   jt_trim ┘   inp └──┬──┬─────┘
                  │         │ ib            │  │ enable
                  │         │               │ ┌┴─────────┐
                  │         │               │ │ jt_range │◄── vin, vref
                  │         │            ib │ └────┬─────┘
              ┌───┴─────────┴───────────────┴──────┴───┐
              │                 jt_bias                │
              └────────────────────────────────────────┘
```
With I the OTA current into the summing node, vout = vref - Rf I and G = gm Rf.
The OTA's gm is 2 IB / (3 VL) with IB = 9 UT ln(8) / Rb, so G = 3 g ln(8) Rf/Rb and UT cancels.
Rf and Rb are built from one unit segment of res_high_po (0.35 um by 100 um), 108 of them in Rf and 39 in Rb, so their ratio holds over process and temperature.

## Results

The channel's figures come from `signoff run signoff/julep_therm.toml`, which simulates the OTA core (jt_ota) from its extracted layout (Magic, capacitance only) and the other blocks from their schematics, with drawn junction areas and estimated wire loads.
The model rows come from the Python model (model/), which the model, model_ota and population benches fit to block runs of the same corner and sample in that same run.
The OTA's own row comes from `signoff run signoff/jt_ota.toml`, which also runs its DRC, LVS and the planted layout fault.
Both configurations end in SIGNOFF PASS, and `signoff run --release` passes on both (see Release).
Offset, the function row with mismatch and the population use fixed-seed samples (50 at tt for the locked offset row, 30 at ss_cold and ff_hot, 20 a corner for the function, 20 at tt for the population).

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Gain (V/V) | 0.8 to 1.2 | extracted core | 0.995 | 0.895 | 1.115 |
| INL (% of span) | 1.5 | extracted core | 0.39 | 0.51 | 0.28 |
| INL at typical, stretch (%) | 0.5 | extracted core | 0.39 | | |
| Well forward bias (mV) | 300 | extracted core | 182 | 263 | 65 |
| Offset sigma before trim (mV) | 12 | extracted core | 5.54 | 5.68 (own row) | 5.92 (own row) |
| Trim up, full scale (mV) | 36 or more | extracted core | 55.4 | 53.3 | 59.6 |
| Trim down, full scale (mV) | 36 or more | extracted core | 56.5 | 52.9 | 62.3 |
| -3 dB bandwidth (kHz) | 0.5 to 2 | extracted core | 0.99 | 0.82 | 1.24 |
| Phase margin, worst of vd = -250, 0, +250 mV (deg) | 55 or more | extracted core | 66.5 | 66.3 | 67.2 |
| Input-referred noise, 0.1 Hz to 1 kHz (uV rms) | 300 | extracted core | 122 | 126 | 119 |
| Power, divider excluded (uW) | 1.0 | extracted core | 0.673 | | |
| Power, stretch (uW) | 0.6 | extracted core | 0.673, missed | | |
| Start-up, t90 from a 100 us ramp (ms) | 1.0 | extracted core | 0.30 | 0.26 | 0.22 |
| Function, worst settled error of five steps (mV) | 70 (25 at tt) | extracted core | 2.2 | 34.8 | 38.2 |
| Model against transistors over the input sweep (mV) | 3 | model | 0.026 | 0.024 | 0.020 |
| Model against transistors, stretch, own row (mV) | 1 | model | 0.026 | 0.024 | 0.020 |
| Even-order term of the fitted OTA law at 250 mV, own row (%) | -2 to +0.5 | model | -0.75 | -0.96 | -0.52 |
| Offset after trim at the model's code, 20 samples, own row (LSB) | 1 | model and extracted core | 0.005 to 0.48 | | |
| Model against transistors, battery-temperature error, 20 samples, own row (C) | 0.05 | model and extracted core | 0.0023 to 0.0037 | | |
| Function with mismatch, worst of 20 samples, own row (mV) | 70 | extracted core | 20.0 | 51.0 | 54.5 |
| Even part of the INL, own row (%) | 1.5 | extracted core | 0.26 | 0.35 | 0.16 |
| Held-off start, t90 from release, own row (ms) | 1.0 | extracted core | 0.12 | 0.27 | 0.08 |
| Brown-out, t90 from the supply's return, own row (ms) | 1.0 | extracted core | 0.13 | 0.18 | 0.04 |
| Settled bias against UT ln 8 / Rb, own row | 0.7 to 1.3 | extracted core | 1.00 | 0.96 | 1.06 |
| Below the span, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.8 | 45.0 | 55.4 |
| Above the span, margin over the reading at 1.15 V, own row (mV) | 30 or more | extracted core | 47.7 | 42.4 | 54.0 |
| Guard flag edges on a ramp through the trip and back, own row | exactly 2 | extracted core | 2 | 2 | 2 |
| Guard ramp, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.8 | 44.9 | 55.6 |
| vout with the NTC shorted, own row (V) | 1.3 or more | extracted core | 1.41 | 1.36 | 1.46 |
| vout with the NTC open, own row (V) | 0.58 or less | extracted core | 0.472 | 0.521 | 0.022 |
| Open NTC, margin under the reading at 0 C, own row (mV) | 100 or more | extracted core | 186 | 169 | 596 |
| Shorted NTC, margin over the reading at 60 C, own row (mV) | 100 or more | extracted core | 264 | 232 | 302 |
| OTA gm times Rf, jt_ota's own row (V/V) | 0.8 to 1.2 | extracted OTA alone | 0.996 | 0.937 | 1.063 |

"Extracted core" means the whole channel with jt_ota extracted and the other blocks as schematics, "model" the fitted Python model, and "model and extracted core" a comparison of the two on one mismatch sample.
The function error at ss_cold and ff_hot is mostly the gain spread (0.90 to 1.11), with an OTA systematic offset of -12 to +9 mV (see doc/failures/ota-systematic-offset.md).
The datasheet (doc/datasheet.md) has the curves, the model's parameters at each corner, the supply rejection and the application notes.
The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`), the noise by source, the input devices' parasitic PNP and the op-amp's gain and offset in doc/block_figures.md (`make records`), the gain's drift over temperature and supply split into the bias, the tail mirror and g in doc/gain_drift.md (`make drift`), and the larger mismatch population in doc/population.md (`make population`).
These run outside CI.

![Transfer at tt](doc/transfer_tt.png)

The plot is made by `make run` from the transfer bench at tt.

### Layout

![jt_ota layout](doc/jt_ota_layout.png)

jt_ota, the OTA core with its tail bias mirror, is drawn by one klayout.db script (layout/jt_ota.py, `make gds`), which takes its sizes from one table that follows cells/jt_ota.spice and checks it against the schematic.
The four input halves are placed ABBA, each in its own n-well with its own n-tap ring, and the halves of an arm are joined in metal.
The ten lvt units of the gate-degeneration, bump, sink and copy devices form one array of two rows, the second the first reversed, so that every device has its centroid at the array centre, with dummies at both ends.
The tail and output mirrors are interdigitated with dummies, the source-degeneration pair shares one n-well tied to tail, and p-tap guard rings to vss surround each group and the core.
Every finger is 7 um wide or more, because the kit's pfet_01v8 models change bin at 7 um and a narrower finger carries up to twice the subthreshold current per um (doc/failures/ota-layout-finger-model-bin.md).
The cell is 60,080 um2 with 3,121 fF of extracted wiring capacitance (`signoff run signoff/jt_ota.toml`), about 1.03 pF of it between vdd and vss.
The floorplan is loose, with about 17,000 um2 of gate area.
The picture is made by tools/plot_layout.py from build/gds/jt_ota.gds.

### Noise

The noise bench drives the channel from the divider's Thevenin equivalent at vd = 0 and refers the vout noise to that source.
At tt its .noise run gives 3.8 uV/rtHz at 100 Hz and 122 uV rms from 0.1 Hz to 1 kHz (channel with the extracted core).
For a hand estimate of the shot-noise floor we count 2 q I from about five devices of 62 nA on the way to the output, which is 3.2e-13 A/rtHz, or 3.4 uV/rtHz at the input with gm = 92 nS.
That is about 100 uV rms over 1 kHz, and the rest of the .noise result is flicker noise and the op-amp.
The model bench fits a white and a 1/f term to the OTA's and the op-amp's own .noise runs and adds Rf's thermal noise. Its sum gives 118 / 122 / 116 uV rms against the channel's 122 / 126 / 119 uV at tt / ss_cold / ff_hot.

## Sensor

The benches model the battery sensor as a beta-law NTC (R25 = 10 kOhm, B = 3435 K) with 21.5 kOhm in parallel, 2.1 kOhm in series from that pair to vin, and 8.25 kOhm from vin to ground, fed from vntc (1.8 V).
A battery at 0 C gives vin = 0.656 V and one at 60 C gives 1.145 V, so the span holds a charger's JEITA windows with about 5 mV to spare at each end.
The series resistor holds a shorted NTC at 1.435 V and the parallel one holds an open NTC at 0.466 V, so both land outside the valid readings (doc/failures/open-ntc-inside-range.md).
The source resistance is largest at the cold end of the span (5.27 kOhm at 0.65 V), and the benches that drive vin from a Thevenin equivalent use 4.125 kOhm, its value at vin = 0.9 V (28.9 C).

| Battery | vin | Thevenin resistance |
|---|---|---|
| NTC open | 0.466 V | 6.11 kOhm |
| 0 C | 0.656 V | 5.24 kOhm |
| 15 C | 0.775 V | 4.70 kOhm |
| 28.9 C | 0.900 V | 4.12 kOhm |
| 30 C | 0.910 V | 4.08 kOhm |
| 45 C | 1.038 V | 3.49 kOhm |
| 60 C | 1.145 V | 3.00 kOhm |
| NTC shorted | 1.435 V | 1.67 kOhm |

The table is printed by `python3 -m meas.sensor`.
The transfer, offset, trim, ac, loop, noise and psrr benches drive vin from the Thevenin equivalent at vd = 0, and the power, start-up, function and sensor_fault benches use the whole network.

## Design for 1.8 V

- Each OTA arm stacks the tail source, a source-degeneration diode (pfet_01v8_lvt), the well-input device and a gate-degeneration diode (nfet_01v8_lvt). The pfet_01v8 input has a threshold near -1.06 V, so the other three are low-threshold parts in weak inversion. At ss_cold and 1.62 V the tail keeps 193 mV, 98 mV over 4 UT (doc/optable.md).
- The source of the vin device sits above its well when vin is low, so the source-well junction is forward biased. The input devices are W/L 500 to keep this under 300 mV. The worst is 263 mV at ss_cold with vin at 0.65 V.
- The op-amp has an nFET input pair because vref at 0.9 V leaves only 0.72 V above it at 1.62 V.
- The bump pair is skewed (five units on the vref arm, one on the vin arm) to cancel the even-order bow that one-sided well drive gives.
- The OTA's output copies are cascoded from the reference, so that both copy drains sit at the same voltage whatever the supply and corner.

## Inputs outside the span

Below the span, the vin device's source rises above its well until the source-to-well junction (and in silicon the vertical PNP to the substrate) takes the whole tail current, at about vin = 0.41 V.
Both arms then starve, the OTA's output current falls back to zero, and without a guard vout climbed back to 0.898 V at vin = 0, the reading of a battery near 29 C.
The range guard (jt_range) prevents that fold-back from reading inside the span.
A detector nFET with its gate on vref and its source on vin trips against a 7 nA leg of jt_bias when vin falls below 0.43 V at tt (0.39 to 0.48 V over the locked and crossing corners, from the guard_cross bench in `signoff run` and `make crossings`), and parks the op-amp: a 21 nA pull-up turns its output driver off, and the class-A sinks take vout to within a few tens of millivolts of vss.
Two pull-up units that drop to one once tripped give about 25 mV of hysteresis, so the guard trips and releases once as vin crosses.
Over the span the guard is off and touches neither the summing node nor vout.
Above the span the transfer saturates monotonically and needs no guard.
The wide_input bench sweeps vin from vss to vdd (DC) and the guard_cross bench ramps vin through the trip and back, and their own rows are in the table above.
During power-up at ff_hot with vin near the bottom of the span, the guard can park the output for some tens of microseconds before the bias runs. vout then reads below the span, and it settles normally once the bias and the 1 kHz filter do (about 1 ms).

## Start-up

The beta multiplier has a static start-up.
A long hvt pFET from gate_p, with its gate on gate_n, conducts only while the core is dead (gate_p near vdd and gate_n near vss), and it turns on an injector that passes current from gate_p into gate_n.
A copy of the running core current then turns the injector off, and the group draws at most 9 pA at any corner (ff_hot at 1.98 V is the worst), read with zero-volt sources in a scratch copy of the cell run through signoff sim at 1.62, 1.8 and 1.98 V.
The core starts within 0.3 ms of release with the supply already up, within 0.3 ms of a 100 us supply ramp, and within 0.2 ms of the supply's return after 100 us at 0 V.
The start-up, held-off and brown-out benches use gear integration, because trapezoidal integration rang on their edges (doc/failures/vout-above-vdd-after-dip.md).

## Model

The Python model (model/) predicts the channel's output from block runs alone: vout = vsum + Rf (Iota + Itrim), with vsum = vref + vos_amp - (vout - vref) / A.
The OTA follows Iota = IB (sinh 2x / (1 + w/2 + cosh 2x) + e x^2) + IB r(x) with x = (vd - vos) / VL, an even-order term e from the skewed bump pair, a fifth-order residual r, and its output conductance.
IB is nine times the bias current into the OTA, read in the same run, because over +-250 mV the law alone cannot tell IB from VL and w.
The noise density is the sum of the OTA's shot and flicker noise, Rf's thermal noise and the op-amp's input noise, each fitted to its own .noise run.
model/blocks.py builds the decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST: one harness with every block wired as its own testbench in the channel top's instance order, so that a mismatch seed draws the same devices as the channel, and the channel itself.
model/fit.py fits the parameters, and model/bench.py is the command of three benches:

| Bench | Runs | Prints |
|---|---|---|
| model | harness with noise, channel sweep of 51 points and .noise, at each corner | fitted parameters, error_mv against the channel, model and channel noise |
| model_ota | OTA part of the harness at each corner | VL, w, vos and the even-order term (even_pct), for the ota_even row and the bump-ratio fault |
| population | harness of one mismatch sample at 27 C, then the channel at the code that the model picks, at 27 C and over the battery range at die 0 and 70 C | code, untrimmed and trimmed battery-temperature errors, offsets before and after trim, residual in trim steps, model gap, worst error at each die temperature and over all three |

The population trims each sample once at 27 C, as a charger's test does, with the corner's process and supply. Its decks set `option temp` in their control blocks over the header's `.temp`, and a plain resistor's temp parameter, written beside every result, shows that each analysis ran at the temperature asked for.
The benches exit non-zero when a simulation, a raw file or a fit fails.

## Use

The project needs ngspice, Magic, Netgen and KLayout with its Python module (the machine's $PYTHON_EXE), the SKY130 PDK under PDK_ROOT, Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest), and `signoff`, the sign-off command installed on these machines.
Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the tests of the measurement code, the model and the tools, draws the OTA core (`make gds`), and runs `signoff run` whole on each configuration in signoff/ (jt_ota.toml, then julep_therm.toml).
On 8 cores .ci/run took 8.5 and 9.6 minutes and 53 and 62 CPU-minutes (user and system) in two runs on a clean clone. Most of it is the mismatch samples of the offset, function and population rows, and the function bench's power-up at ff_hot (doc/failures/ci-time-dc-points-and-power-up.md).
`make run` simulates the whole channel at typical (power-up with the divider stepped, then the transfer sweep) and plots the transfer.
Outside CI, `make datasheet` runs the benches behind the datasheet's plots and draws them, `make population` runs 200 mismatch samples at tt and 50 at each extreme corner and writes doc/population.md with its histograms, `make crossings`, `make records` and `make drift` write doc/crossings.md, doc/block_figures.md and doc/gain_drift.md, and `make optable` writes the operating-point table of the OTA arms.
While designing, one bench at one corner runs as `signoff sim signoff/julep_therm.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the channel top julep_therm |
| layout/ | The klayout.db script that draws jt_ota |
| benches/ | ngspice decks, one a bench, with the sensor model |
| meas/ | Measurement code that the benches' post scripts run, and the sensor network in Python |
| model/ | The Python model, its block and channel decks, its fits and its command benches |
| tools/ | Plots, datasheet tables, the population, the operating-point table, the crossings and block-figure records, and the gain-drift bench and record |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, outside CI |
| drift/ | The configuration of the gain-drift bench, outside CI |
| tests/ | Tests of the measurement code, the model and the tools, their cases and the planted faults |
| doc/ | Datasheet, design review, records, operating points and notes on design failures |

## Release

`signoff run --release` ran once on each configuration in signoff/, outside CI, on this release. Its last lines were:

```
SIGNOFF PASS jt_ota: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS julep_therm: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The normal `signoff run` in CI ends in the same two verdicts. Nothing stands open in signoff/pending. What the release leaves open by its own choice is under Open items.

## Open items

signoff/pending is empty: every row of the specification and every own row is met on the extracted core or the model.
The power stretch row (0.6 uW) is missed at 0.673 uW. It gates nothing.
The planted faults are the start-up injector left open (fails startup_held at every corner), the bump pair wired to the wrong sides (fails ota_even at every corner) and, in signoff/jt_ota.toml, the merged input wells (fails LVS).
Only jt_ota is drawn. The bias, trim, op-amp, feedback and range guard are simulated from their schematics with estimated wire loads.
The supply rejection is 27 dB at DC and near 0 dB at 40 to 71 kHz (psrr bench, doc/datasheet.md). No row covers it, and a cascode on the OTA's output mirror would be the fix.
There is no logic in this IP, so there is no logic bench, no OpenROAD flow and no logic fault.
