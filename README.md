# julep-therm

julep-therm is a nanopower thermistor front end for the always-on domain of a battery-charger PMIC, in SKY130.
It takes the midpoint of an NTC divider (vin, 0.65 to 1.15 V) and a 0.9 V reference (vref), and gives the chip's monitor ADC a filtered copy of vin - vref about vref, at unity gain with a 1 kHz pole, for 0.74 uW at 1.8 V. The gain holds within 0.8 % over 0 to 70 C and 1.62 to 1.98 V at every process corner.

The input stage is a wide-linear-range subthreshold OTA: the inputs drive the n-wells of two pfet_01v8 devices, each arm has source and gate degeneration, and a bump pair linearizes the transfer.
Its output current goes into the summing node of a two-stage Miller op-amp wired as a transimpedance amplifier, with Rf (10.85 MOhm of res_high_po) in parallel with Cf (14.7 pF of cap_mim_m3_1).
A subthreshold beta multiplier with a static start-up biases every block through cascoded legs, and a share of VEB over a resistor in the OTA's leg holds the gain over die temperature. A static trim DAC adds a current at the summing node, and a range guard parks the output at its low end when vin falls far below the span.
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
The OTA's gm is 2 IB / (3 VL) = IB g / (3 UT), with IB nine times the bias current that jt_bias gives the OTA.
That current is mostly UT ln(8) / Rb, which cancels UT, and about 8 % VEB / Rc, which falls with temperature as fast as g rises, so G holds over the die's range.
Rf, Rb and Rc are built from one unit segment of res_high_po (0.35 um by 100 um), 108 of them in Rf, 39 in Rb and 260 in Rc, so their ratios hold over process and temperature.

## Results

The channel's figures come from `signoff run signoff/julep_therm.toml`, which simulates the OTA core (jt_ota) from its extracted layout (Magic, capacitance only) and the other blocks from their schematics, with drawn junction areas and estimated wire loads.
The model rows come from the Python model (model/), which the model, model_ota and population benches fit to block runs of the same corner and sample in that same run.
The OTA's own row comes from `signoff run signoff/jt_ota.toml`, which also runs its DRC, LVS and the planted layout fault.
signoff/jt_ota.toml ends in SIGNOFF PASS. signoff/julep_therm.toml ends in SIGNOFF OPEN: every locked row and every own row is met except the two population rows, which stay in signoff/pending after three recorded attempts (see Open items).
Offset, the function row with mismatch and the population use fixed-seed samples (50 at tt for the locked offset row, 30 at ss_cold and ff_hot, 20 a corner for the function, 20 at tt and 10 at ss_cold and ff_hot for the population).
The figures below are from the CI run (.ci/run on a clean clone) of this release's cells.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Gain (V/V) | 0.8 to 1.2 | extracted core | 0.992 | 0.996 | 0.994 |
| Gain, tight, own row (V/V) | 0.95 to 1.05 | extracted core | 0.992 | 0.996 | 0.994 |
| Gain at 0 and 70 C against 27 C, worst, own row (%) | -1.5 to +1.5 | extracted core | +0.26 | +0.17 | +0.69 |
| Gain at 1.62 and 1.98 V against 1.8 V, worst, own row (%) | -1 to +1 | extracted core | -0.45 | -0.75 | -0.34 |
| INL (% of span) | 1.5 | extracted core | 0.33 | 0.47 | 0.22 |
| INL at typical, stretch (%) | 0.5 | extracted core | 0.33 | | |
| Well forward bias (mV) | 300 | extracted core | 182 | 267 | 59 |
| Offset sigma before trim (mV) | 12 | extracted core | 5.61 | 5.24 (own row) | 5.69 (own row) |
| Trim up, full scale (mV) | 36 or more | extracted core | 57.2 | 57.2 | 57.5 |
| Trim down, full scale (mV) | 36 or more | extracted core | 58.3 | 56.7 | 60.1 |
| Trim step at 0 and 70 C against 27 C, worst, own row (%) | -3 to +3 | extracted core | +1.07 | +1.24 | +0.60 |
| -3 dB bandwidth (kHz) | 0.5 to 2 | extracted core | 1.00 | 0.82 | 1.25 |
| Phase margin, worst of vd = -250, 0, +250 mV (deg) | 55 or more | extracted core | 65.4 | 64.3 | 66.7 |
| Input-referred noise, 0.1 Hz to 1 kHz (uV rms) | 300 | extracted core | 125 | 121 | 129 |
| Power, divider excluded (uW) | 1.0 | extracted core | 0.739 | | |
| Power, stretch (uW) | 0.6 | extracted core | 0.739, missed | | |
| Start-up, t90 from a 100 us ramp (ms) | 1.0 | extracted core | 0.21 | 0.28 | 0.16 |
| Function, worst settled error of five steps (mV) | 70 (25 at tt) | extracted core | 3.9 | 2.7 | 4.2 |
| Model against transistors over the input sweep (mV) | 3 | model | 0.025 | 0.027 | 0.009 |
| Model against transistors, stretch, own row (mV) | 1 | model | 0.025 | 0.027 | 0.009 |
| Even-order term of the fitted OTA law at 250 mV, own row (%) | -2 to +0.5 | model | -0.56 | -0.92 | -0.27 |
| Offset after trim at the model's code, 20 samples, own row (LSB) | 1 | model and extracted core | 0.005 to 0.41 | | |
| Model against transistors, battery-temperature error, 20 samples, own row (C) | 0.05 | model and extracted core | 0.0021 to 0.0030 | | |
| Battery-temperature error after one trim at 27 C, die 0 to 70 C, own row (C) | 1 | model's code, extracted core | 0.16 to 1.86 (20 samples), missed | 0.35 to 2.06 (10), missed | 0.49 to 1.94 (10), missed |
| Function with mismatch, worst of 20 samples, own row (mV) | 70 | extracted core | 19.4 | 18.2 | 19.8 |
| Even part of the INL, own row (%) | 1.5 | extracted core | 0.19 | 0.31 | 0.09 |
| Held-off start, t90 from release, own row (ms) | 1.0 | extracted core | 0.17 | 0.18 | 0.10 |
| Brown-out, t90 from the supply's return, own row (ms) | 1.0 | extracted core | 0.14 | 0.27 | 0.11 |
| Settled bias against UT ln 8 / Rb, own row | 0.7 to 1.3 | extracted core | 0.97 | 0.99 | 0.95 |
| Below the span, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.3 | 49.9 | 49.1 |
| Above the span, margin over the reading at 1.15 V, own row (mV) | 30 or more | extracted core | 47.7 | 47.3 | 48.3 |
| Guard flag edges on a ramp through the trip and back, own row | exactly 2 | extracted core | 2 | 2 | 2 |
| Guard ramp, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.4 | 49.8 | 49.3 |
| vout with the NTC shorted, own row (V) | 1.3 or more | extracted core | 1.41 | 1.40 | 1.41 |
| vout with the NTC open, own row (V) | 0.58 or less | extracted core | 0.473 | 0.469 | 0.019 |
| Open NTC, margin under the reading at 0 C, own row (mV) | 100 or more | extracted core | 184 | 187 | 637 |
| Shorted NTC, margin over the reading at 60 C, own row (mV) | 100 or more | extracted core | 264 | 259 | 270 |
| OTA gm times Rf, jt_ota's own row (V/V) | 0.8 to 1.2 | extracted OTA alone | 1.027 | 1.011 | 1.050 |

"Extracted core" means the whole channel with jt_ota extracted and the other blocks as schematics, "model" the fitted Python model, and "model and extracted core" a comparison of the two on one mismatch sample.
The function error is now under 5 mV at every corner, because the gain sits at 0.992 to 0.996 and the OTA's systematic offset at -0.6 to +2.5 mV (model bench's vos). The previous release, with the gain at 0.895 to 1.115 and the offset at -11 to +9 mV, gave 34.8 and 38.2 mV at ss_cold and ff_hot.
The population rows read each mismatch sample's battery temperature over 0 to 60 C at die 0, 27 and 70 C with the one code that the model picks at 27 C. Die temperature now moves a sample's worst error by 0.21 C on average and 0.65 C at most (300 samples of `make population`), but each sample's own gain (sigma 2.4 % at tt, mostly the weak-inversion mirrors of jt_bias) leaves up to 1.9 to 2.1 C at the ends of the battery range (doc/failures/population-gain-mismatch.md).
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
The tail mirror and the output mirror are drawn as fingers of L = 4 um, five to a device, because the kit's pfet_01v8 cards from L = 8 um up give these weak-inversion mirrors nine times the drain conductance, which moved the gain with supply and temperature (doc/failures/ota-tail-mirror-drain-conductance.md).
The cell is 56,502 um2 with 3,079 fF of extracted wiring capacitance (`signoff run signoff/jt_ota.toml`, summed from its extracted netlist), about 0.84 pF of it between vdd and vss.
The floorplan is loose, with about 17,000 um2 of gate area.
The picture is made by tools/plot_layout.py from build/gds/jt_ota.gds.

### Noise

The noise bench drives the channel from the divider's Thevenin equivalent at vd = 0 and refers the vout noise to that source.
At tt its .noise run gives 3.9 uV/rtHz at 100 Hz and 125 uV rms from 0.1 Hz to 1 kHz (channel with the extracted core).
For a hand estimate of the shot-noise floor we count 2 q I from about five devices of 62 nA on the way to the output, which is 3.2e-13 A/rtHz, or 3.4 uV/rtHz at the input with gm = 92 nS.
That is about 100 uV rms over 1 kHz, and the rest of the .noise result is flicker noise and the op-amp.
The model bench fits a white and a 1/f term to the OTA's and the op-amp's own .noise runs and adds Rf's thermal noise. Its sum gives 121 / 117 / 126 uV rms against the channel's 125 / 121 / 129 uV at tt / ss_cold / ff_hot.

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

- Each OTA arm stacks the tail source, a source-degeneration diode (pfet_01v8_lvt), the well-input device and a gate-degeneration diode (nfet_01v8_lvt). The pfet_01v8 input has a threshold near -1.06 V, so the other three are low-threshold parts in weak inversion. At ss_cold and 1.62 V the tail keeps 184 mV, 90 mV over 4 UT (doc/optable.md).
- The source of the vin device sits above its well when vin is low, so the source-well junction is forward biased. The input devices are W/L 500 to keep this under 300 mV. The worst is 267 mV at ss_cold with vin at 0.65 V.
- The op-amp has an nFET input pair because vref at 0.9 V leaves only 0.72 V above it at 1.62 V.
- The bump pair is skewed (five units on the vref arm, one on the vin arm) to cancel the even-order bow that one-sided well drive gives.
- The OTA's output copies are cascoded from the reference, so that both copy drains sit at the same voltage whatever the supply and corner.
- The OTA's tail has no room for a cascode at ss_cold, so its mirror is held to the drain conductance of L = 4 um fingers instead. The bias legs do have room: each is a stack under a small cascode whose gate comes from the unit's own cascode diode, so every stack's drain sits near 0.35 V whatever its pin does.

## Gain over temperature and supply

G = IB g Rf / (3 UT), and g, the share of the tail current that the OTA turns into transconductance, rises about 5 % from 0 to 70 C through the kappa terms of its input and degeneration devices.
A bias of UT ln(8) / Rb alone cancels UT but leaves that rise, so the OTA's leg of jt_bias is 92 % of that current plus 8 % of VEB / Rc, from the kit's vertical PNP and 260 segments of the same res_high_po.
VEB falls about 0.45 %/K and has almost no process spread in the kit's models, which a VGS does not (doc/failures/gain-ctat-vgs-process-spread.md).
The legs are cascoded so that the current does not follow the pins, which the next blocks' pFET diodes tie to vdd, and the OTA's tail and output mirrors use L = 4 um so that their copies do not follow vdd either.
The trim leg is about 54 % PTAT and 46 % VEB / Rc at tt, so that its current, like the gain it is divided by, is flat over temperature, and a trim made at 27 C holds at 0 and 70 C.

| Figure (extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at 27 C, at the corner's supply | 0.990 | 0.993 | 0.986 |
| Gain at 0 / 70 C against 27 C, at the corner's supply | +0.12 / +0.26 % | +0.07 / +0.17 % | -0.03 / +0.69 % |
| Gain at 1.62 / 1.98 V against 1.8 V, at the corner's temperature | -0.45 / +0.38 % | -0.75 / +0.49 % | -0.34 / +0.31 % |
| Full-scale trim step at 0 / 70 C against 27 C, worst of up and down | -0.3 / +1.1 % | -0.5 / +1.2 % | +0.3 / +0.6 % |
| Gain at 27 C and 1.8 V (process alone) | 0.990 | 0.998 | 0.982 |

The first four rows come from the gain_drift and trim benches in the CI run, the last from the gain_temperature record (`make datasheet`).
The release before this one moved +12 % over temperature and +10 % over supply at tt (doc/gain_drift_before.md), and doc/gain_drift.md splits the present figures into the bias leg, the tail mirror and g (`make drift`).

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
A long pFET from gate_p, with its gate on drain_unit (the unit's cascode diode, which every cascode of the bias shares), conducts only while the core is dead (gate_p near vdd and drain_unit low), and it turns on an injector that passes current from gate_p into gate_n.
A normal-threshold sense device on drain_unit turns the injector off once drain_unit passes about 0.5 V. Running, the detector sees at most 0.45 V and passes under 0.1 pA (operating points of a scratch copy of the cell with a zero-volt source on the detector, at ss 0 C, tt 27 C and ff 70 C, at 1.62 and 1.98 V).
The detector watches drain_unit rather than gate_n because after a brown-out gate_n kept its charge while the cascodes, gated from drain_unit, held the wide branch off (doc/failures/bias-cascode-start-up.md).
The core starts within 0.21 ms of release with the supply already up, within 0.22 ms of a 100 us supply ramp, and within 0.7 ms of the supply's return after 100 us at 0 V. The follower that closes the unit's loop runs at about 0.45 of the core current, and 2.95 pF from unit_low to gate_n compensates that loop (72 to 78 degrees of phase margin from the bias_loop bench) without loading drain_unit, which the detector watches (doc/failures/bias-follower-ringing.md).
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
On 8 cores .ci/run took 15.5 minutes and 99 CPU-minutes (user and system) on a clean clone with an empty HOME and nothing else running, against 8.5 to 9.6 minutes in the previous release. Most of it is the mismatch samples of the offset, function and population rows (the population now runs 10 samples at each extreme corner as well, and reads each sample at three die temperatures), the new gain_drift and trim sweeps, and the function bench's power-up at ff_hot (doc/failures/ci-time-dc-points-and-power-up.md).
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

This release is not cut with `signoff run --release`, which allows nothing open, because the two population rows stand in signoff/pending.
`signoff run` ends in SIGNOFF PASS for jt_ota and SIGNOFF OPEN for julep_therm, whose only failing items are those two rows.

## Open items

- population_die and population_die_corners (at most 1 C of battery-temperature error over 0 to 60 C, at die 0, 27 and 70 C, after one trim at 27 C) are missed at 0.16 to 1.86 C over 20 samples at tt and 0.35 to 2.06 C over 10 samples at each extreme corner. Three attempts are recorded in doc/failures/population-gain-mismatch.md. The error is each sample's gain (sigma 2.4 %), which an offset trim cannot remove. Larger bias devices brought the sigma to 1.8 % but made the bias core ring, and the capacitor that stopped the ringing slowed its start past the 1 ms rows. With the OTA's own share of about 0.9 %, a gain trim or a second calibration point would be needed to close the rows.
- The power stretch row (0.6 uW) is missed at 0.739 uW. It gates nothing. The bias's VEB / Rc branch, its cascodes and the faster follower added about 66 nW.
- The planted faults are the start-up injector left open (fails startup_held at every corner), the bump pair wired to the wrong sides (fails ota_even at every corner) and, in signoff/jt_ota.toml, the merged input wells (fails LVS).
- Only jt_ota is drawn. The bias, trim, op-amp, feedback and range guard are simulated from their schematics with estimated wire loads. The new 26 MOhm Rc of jt_bias (260 segments) is not yet drawn either.
- The supply rejection is 44 to 45 dB at DC, up from 27 dB with the L = 4 um output mirror, but still near 0 dB between about 20 and 150 kHz, where the op-amp's driver passes vdd to vout (psrr bench, doc/datasheet.md). No row covers it.
- There is no logic in this IP, so there is no logic bench, no OpenROAD flow and no logic fault.
