# julep-therm

julep-therm is a nanopower thermistor front end for the always-on domain of a battery-charger PMIC, in SKY130.
It takes the midpoint of an NTC divider (vin, 0.65 to 1.15 V) and a 0.9 V reference (vref), and gives the chip's monitor ADC a filtered copy of vin - vref about vref, at unity gain with a 1 kHz pole, for 0.73 uW at 1.8 V.
A six-bit gain trim and a five-bit offset trim, both static pins, let one test at 27 C set each part's gain and offset, after which every one of the 40 mismatch samples in the gain release's CI run read its battery within 0.54 C over 0 to 60 C at die 0, 27 and 70 C. In the CI run of this release's start-up (5a61d7a), 36 of the 40 did so within 0.64 C; each of the other four has DC points that fell back (Open items).

The input stage is a wide-linear-range subthreshold OTA: the inputs drive the n-wells of two pfet_01v8 devices, each arm has source and gate degeneration, and a bump pair linearizes the transfer.
Its output current goes into the summing node of a two-stage Miller op-amp wired as a transimpedance amplifier. The feedback is a string of res_high_po from vout to the summing node (11.9 MOhm) with Cf (13.2 pF of cap_mim_m3_1) across it, and the op-amp's inverting input takes one of the string's 64 taps nearest the summing node, picked by a tree of switches from the gain pins.
A subthreshold beta multiplier with a static start-up biases every block through cascoded legs, and a share of VEB over a resistor in the OTA's leg holds the gain over die temperature. A static trim DAC adds a current at the summing node, and a range guard parks the output at its low end when vin falls far below the span.
There is no logic in the IP: the trim codes are static pins, each of which drives one level of the switch tree directly, and the range guard is an analog comparator.
A Python model fitted from block runs (model/) predicts the transfer, the noise and the trimmed temperature error, and doc/datasheet.md is the datasheet.

```
                              ┌──── jt_feedback (string ∥ Cf) ────┐
                              │   taps ─► switch tree ◄─ gain_trim│
 vin ─► well ┌──────────┐ out │ sum      │ tap  ┌───────────┐     │
             │  jt_ota  ├─────●          └─────►│ jt_opamp  ├─────●──► vout (ADC, 2 pF)
 vref ► well └────┬─────┘     │           vref ►│           │
                  │ ib   jt_trim ┘          inp └──┬──┬─────┘
                  │         │ ib                   │  │ enable
                  │         │                      │ ┌┴─────────┐
                  │         │                      │ │ jt_range │◄── vin, vref
                  │         │                   ib │ └────┬─────┘
              ┌───┴─────────┴──────────────────────┴──────┴───┐
              │                    jt_bias                    │
              └───────────────────────────────────────────────┘
```
With I the current that the OTA and the trim DAC sink from the summing node, the op-amp holds the selected tap at vref and the whole string carries I, so vout = vref - R(tap to vout) I and G = gm R(tap to vout).
The OTA's gm is 2 IB / (3 VL) = IB g / (3 UT), with IB nine times the bias current that jt_bias gives the OTA.
That current is mostly UT ln(8) / Rb, which cancels UT, and about 10 % VEB / Rc, which falls with temperature as fast as g rises, so G holds over the die's range.
Every resistor is built from one res_high_po width (0.35 um): Rb is 39 unit segments of 100 um and Rc 260, and the string is 97 unit segments and 64 tap segments of 33 um (0.334 units each), so that at gain code zero R(tap to vout) is 97 units and 33 tap segments, the 108 units of the release before. Their ratios hold over process and temperature.

## Results

The channel's figures come from `signoff run signoff/julep_therm.toml`, which simulates the OTA core (jt_ota) from its extracted layout (Magic, capacitance only) and the other blocks from their schematics, with drawn junction areas and estimated wire loads.
The model rows come from the Python model (model/), which the model, model_ota and population benches fit to block runs of the same corner and sample in that same run.
The OTA's own row comes from `signoff run signoff/jt_ota.toml`, which also runs its DRC, LVS and the planted layout fault.
signoff/jt_ota.toml ends in SIGNOFF PASS. signoff/julep_therm.toml ends in SIGNOFF OPEN in the last CI run (clean clone of 4e8520b): three population rows whose DC points fell back are missed (Open items), and signoff/pending lists them with their figures, beside psrr_low and the later work that is not built yet.
Offset, the function row with mismatch and the population use fixed-seed samples (50 at tt for the locked offset row, 30 at ss_cold and ff_hot, 20 a corner for the function, 20 at tt and 10 at ss_cold and ff_hot for the population).
The figures below are from the CI run (.ci/run on a clean clone) of the gain release, except as follows. The start-up, held-off start, brown-out, dropout, ramp and bias-loop rows are from the CI run on a clean clone of 5a61d7a, which has this release's start-up, and the supply rejection, kickback and hold rows from `signoff sim` runs of those benches on this release's cells before the start-up's live device was added. The other rows were not refreshed for this release's bias and op-amp: its own `signoff sim` runs gave 0.727 uW of power.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Gain, untrimmed (V/V) | 0.8 to 1.2 | extracted core | 0.992 | 0.996 | 0.995 |
| Gain, tight, own row (V/V) | 0.95 to 1.05 | extracted core | 0.992 | 0.996 | 0.995 |
| Gain at 0 and 70 C against 27 C, at the corner's supply, worst, own row (%) | -1.5 to +1.5 | extracted core | +0.26 | +0.16 | +0.68 |
| Gain at 1.62 and 1.98 V against 1.8 V, at the corner's temperature, worst, own row (%) | -1 to +1 | extracted core | -0.45 | -0.75 | -0.35 |
| Gain over the nine pairs of 0, 27, 70 C and 1.62, 1.8, 1.98 V against 27 C and 1.8 V, worst, own row (%) | -1.5 to +1.5 | extracted core | +0.59 | +0.80 | +1.04 |
| INL (% of span) | 1.5 | extracted core | 0.33 | 0.47 | 0.21 |
| INL at typical, stretch (%) | 0.5 | extracted core | 0.33 | | |
| Well forward bias (mV) | 300 | extracted core | 182 | 267 | 59 |
| Offset sigma before trim (mV) | 12 | extracted core | 5.89 | 5.46 (own row) | 6.01 (own row) |
| Trim up, full scale (mV) | 36 or more | extracted core | 60.1 | 59.2 | 60.8 |
| Trim down, full scale (mV) | 36 or more | extracted core | 61.3 | 58.7 | 63.6 |
| Trim step at 0 and 70 C against 27 C, worst, own row (%) | -3 to +3 | extracted core | +0.87 | +1.32 | -0.36 |
| Gain trim, code +31 against code zero, own row (%) | +9 or more | extracted core | +9.74 | +9.75 | +9.73 |
| Gain trim, code -32 against code zero, own row (%) | -9 or less | extracted core | -10.04 | -10.05 | -10.03 |
| Gain with one gain pin set, error against its weight, own row (steps) | 0.5 | extracted core | 0.018 | 0.020 | 0.017 |
| Gain trim step, largest of 63, own row (% of gain) | 0.35 | feedback network | 0.312 | 0.317 | 0.312 |
| Gain trim step, smallest of 63, own row (% of gain) | 0.1 or more | feedback network | 0.311 | 0.305 | 0.311 |
| Gain trim range at 0 and 70 C against 27 C, worst, own row (%) | -3 to +3 | feedback network | -0.21 | -0.23 | -0.19 |
| -3 dB bandwidth (kHz) | 0.5 to 2 | extracted core | 1.01 | 0.83 | 1.27 |
| -3 dB bandwidth at gain codes +31 / -32, own rows (kHz) | 0.5 to 2 | extracted core | 1.02 / 1.00 | 0.84 / 0.83 | 1.27 / 1.25 |
| Phase margin, worst of vd = -250, 0, +250 mV and gain codes 0, +31, -32 (deg) | 55 or more | extracted core | 62.5 | 62.3 | 63.1 |
| Phase margin of the bias core's own loop, own row (deg) | 45 or more | extracted core | 74.1 | 77.2 | 71.2 |
| Input-referred noise, 0.1 Hz to 1 kHz (uV rms) | 300 | extracted core | 125 | 121 | 129 |
| Power, divider excluded (uW) | 1.0 | extracted core | 0.741 | | |
| Power, stretch (uW) | 0.6 | extracted core | 0.741, missed | | |
| Start-up, t90 from a 100 us ramp (ms) | 1.0 | extracted core | 0.30 | 0.33 | 0.27 |
| Function, worst settled error of five steps (mV) | 70 (25 at tt) | extracted core | 3.8 | 2.3 | 3.8 |
| Model against transistors over the input sweep (mV) | 3 | model | 0.051 | 0.049 | 0.070 |
| Model against transistors, stretch, own row (mV) | 1 | model | 0.051 | 0.049 | 0.070 |
| Even-order term of the fitted OTA law at 250 mV, own row (%) | -2 to +0.5 | model | -0.57 | -0.93 | -0.27 |
| Offset after the test's codes, 20 samples, own row (LSB) | 1 | model's codes, extracted core | 0.001 to 0.44 | | |
| Model against transistors, battery-temperature error, 20 samples, own row (C) | 0.05 | model and extracted core | 0.0044 to 0.0087 | | |
| Battery-temperature error after the test at 27 C, die 0 to 70 C, own rows (C) | 1 | model's codes, extracted core | 0.17 to 0.48 (20 samples) | 0.21 to 0.53 (10) | 0.24 to 0.52 (10) |
| Function with mismatch, worst of 20 samples, own row (mV) | 70 | extracted core | 18.6 | 17.1 | 18.6 |
| Even part of the INL, own row (%) | 1.5 | extracted core | 0.19 | 0.31 | 0.09 |
| Held-off start, t90 from release, own row (ms) | 1.0 | extracted core | 0.36 | 0.16 | 0.29 |
| Brown-out (1 us fall, 100 us at 0 V, 1 us rise), t90 from the supply's return, own row (ms) | 1.0 | extracted core | 0.37 | 0.36 | 0.29 |
| Dropout (10 us fall, 0.1 / 0.3 / 1 / 3 ms at 0 V, 100 us return ramp), t90 from the ramp's end, own row (ms) | 1.0 | extracted core | 0.24 / 0.24 / 0.23 / 0.28 | 0.26 / 0.16 / 0.04 / 0.05 | 0.25 / 0.22 / 0.25 / 0.24 |
| Start-up on a 1 / 10 / 100 ms supply ramp, t90 after the ramp's end, own rows (ms) | 1.0 | extracted core | -0.20 / -3.71 / -37.1 | -0.08 / -2.39 / -27.1 | -0.32 / -4.62 / -45.9 |
| vout first in the span after the bias settles, 1 / 10 / 100 ms ramps, own rows (ms) | 0 or more | extracted core | 0.25 / 1.24 / 10.0 | 0.43 / 1.45 / 14.7 | 0.12 / 0.20 / 5.0 |
| Supply rejection, vdd to vout, 1 Hz to 1 kHz, own row (dB) | 40 or more | extracted core | 37.4, pending | | |
| Supply rejection, vdd to vout, 1 kHz to 10 MHz, own row (dB) | 20 or more | extracted core | 28.6 | | |
| ADC kickback, recovery to 0.44 mV, own row (us) | 100 | extracted core | 51 | 68 | 41 |
| Output held without bias, own row (V) | 0.1 | op-amp | 0.000005 | | |
| Settled bias against UT ln 8 / Rb, own row | 0.7 to 1.3 | extracted core | 0.97 | 0.99 | 0.95 |
| Below the span, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.3 | 49.9 | 49.1 |
| Above the span, margin over the reading at 1.15 V, own row (mV) | 30 or more | extracted core | 47.7 | 47.3 | 48.4 |
| Guard flag edges on a ramp through the trip and back, own row | exactly 2 | extracted core | 2 | 2 | 2 |
| Guard ramp, margin under the reading at 0.65 V, own row (mV) | 30 or more | extracted core | 49.4 | 49.8 | 49.3 |
| vout with the NTC shorted, own row (V) | 1.3 or more | extracted core | 1.41 | 1.40 | 1.41 |
| vout with the NTC open, own row (V) | 0.58 or less | extracted core | 0.473 | 0.470 | 0.019 |
| Open NTC, margin under the reading at 0 C, own row (mV) | 100 or more | extracted core | 184 | 187 | 637 |
| Shorted NTC, margin over the reading at 60 C, own row (mV) | 100 or more | extracted core | 264 | 259 | 270 |
| OTA gm from an ideal UT ln 8 / Rb bias times 108 segments, jt_ota's own row (V/V) | 0.8 to 1.2 | extracted OTA alone | 1.027 | 1.011 | 1.050 |

"Extracted core" means the whole channel with jt_ota extracted and the other blocks as schematics, "feedback network" jt_feedback alone (gain_taps bench), "model" the fitted Python model, and "model's codes" the codes that the model picks for each sample as the test at 27 C would.
The population rows now hold with about half their limit to spare, because the gain trim removes each part's own gain error (a sigma of 1.8 % before trim over the 20 samples at tt), which one offset trim could not touch. After the test the samples' gains lie within 0.9976 to 1.0010 (slope of the transistors' battery reading at 27 C).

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
The cell is 56,502 um2 with 3,266 fF of extracted wiring capacitance (`signoff run signoff/jt_ota.toml`, summed from its extracted netlist), about 0.84 pF of it between vdd and vss.
Every met2 track runs across the whole width of its row, so the devices of each matched group have the same metal over their gates (tools/gate_cover.py, held by tests/test_gate_cover.py).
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

G = IB g R / (3 UT), with R the resistance from the selected tap to vout, and g, the share of the tail current that the OTA turns into transconductance, rises about 5 % from 0 to 70 C through the kappa terms of its input and degeneration devices.
A bias of UT ln(8) / Rb alone cancels UT but leaves that rise, so the OTA's leg of jt_bias is about 90 % of that current plus 10 % of VEB / Rc at tt, from the kit's vertical PNP and 260 segments of the same res_high_po.
VEB falls about 0.45 %/K and has almost no process spread in the kit's models, which a VGS does not (doc/failures/gain-ctat-vgs-process-spread.md).
The legs are cascoded so that the current does not follow the pins, which the next blocks' pFET diodes tie to vdd, and the OTA's tail and output mirrors use L = 4 um so that their copies do not follow vdd either.
The trim leg is about 54 % PTAT and 46 % VEB / Rc at tt, five repeated CTAT units (doc/failures/trim-ctat-narrow-width.md), so that its current, like the gain it is divided by, is flat over temperature, and a trim made at 27 C holds at 0 and 70 C.

The gain_drift bench runs the untrimmed transfer at every pair of 0, 27 and 70 C and 1.62, 1.8 and 1.98 V, at each corner's process and passives.

| Figure (extracted core, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at 27 C and 1.8 V | 0.991 | 0.998 | 0.983 |
| Gain over the nine pairs against 27 C and 1.8 V, least and greatest | -0.45 / +0.59 % | -0.53 / +0.80 % | -0.53 / +1.04 % |
| Gain at 0 / 70 C against 27 C, at the corner's supply | +0.12 / +0.26 % | +0.08 / +0.16 % | -0.02 / +0.68 % |
| Gain at 1.62 / 1.98 V against 1.8 V, at the corner's temperature | -0.45 / +0.39 % | -0.75 / +0.49 % | -0.35 / +0.31 % |
| Full-scale trim step at 0 and 70 C against 27 C, worst | +0.87 % | +1.32 % | -0.36 % |

So the untrimmed gain holds within 1.04 % over the die's range and the supply range at the three locked corners, and within 0.8 % over temperature alone.
The gain turns up above 50 C at every process, most at ff (+0.7 % at 70 C), where the OTA's source-degeneration diode falls toward 3 UT and degenerates less.
At the fs crossing (fs process, typical passives) the same diode sits near 2.6 UT at 70 C, and the gain rises +3.8 % from 27 to 70 C at 1.8 V (0.980 to 1.017) and +4.1 % at 70 C and 1.98 V, against the rows' 1.5 % (`signoff sim crossings/julep_therm.toml gain_drift --corner fs_tt`, on this release's cells). The rows hold the locked corners, so this crossing is not gated. It is listed in doc/failures/gain-drift-fs-crossing.md and not mended: a part at fs process trimmed at 27 C would read a 60 C battery about 1.5 C high at 70 C of die. Every other crossing of doc/crossings.md stays within 1.34 % over the nine pairs (ff, 70 C, high passives, the worst).
The release before the last moved +12 % over temperature and +10 % over supply at tt (doc/gain_drift_before.md), and doc/gain_drift.md splits the drift into the bias leg, the tail mirror and g (`make drift`, run on the previous release's cells).

## Gain trim

The gain trim selects which tap of the feedback string the op-amp holds at vref.
The OTA and trim currents enter the string at the summing node (tap63) and flow through all of it to vout, so the gain is set by the resistance from the selected tap to vout, and the tap switches carry only the op-amp's input current.
Their resistance (under 21 kOhm each at ss, 0 C, 1.62 V) therefore enters neither the gain nor the INL.
The six pins count in two's complement: code zero (all pins low) selects tap32, +31 selects the summing node itself and -32 tap0.
Each pin drives one level of a binary tree of single lvt switches, an nFET for the upper input and a pFET for the lower one, so no inverter or decoder is needed. gain_trim5's pair is wired the other way round, which makes the count two's complement.
Cf spans the whole string, so the 1 kHz pole does not move with the code (1.00 to 1.02 kHz at tt over codes -32, 0 and +31).
Up to 63 tap segments (2.1 MOhm) lie between Cf's node and the op-amp input, and with the summing node's capacitance they add a pole near 80 kHz, so the op-amp's Cc is 1.2 pF instead of 0.77 pF (doc/failures/gain-trim-string-pole.md).

| Figure (CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at code +31 / -32 against code zero (channel) | +9.74 / -10.04 % | +9.75 / -10.05 % | +9.73 / -10.03 % |
| Mean step, (up - down) / 63 (channel) | 0.314 % | 0.315 % | 0.314 % |
| Step between neighbouring codes, least and greatest (feedback network) | 0.311 / 0.312 % | 0.305 / 0.317 % | 0.311 / 0.312 % |
| Range at 0 and 70 C against 27 C, worst (feedback network) | -0.21 % | -0.23 % | -0.19 % |
| Error of each pin's weight on the channel, worst | 0.018 steps | 0.020 steps | 0.017 steps |

The channel's figures come from the gain_trim bench (vout at vin = 0.70 and 1.10 V at code zero, each pin alone and both end codes), the step at every code from the gain_taps bench, which reads the tap voltages of jt_feedback alone at every code and at 0, 27 and 70 C.
Every code's step is a difference of two tap voltages with one current in the string, which is the channel's gain ratio because G = gm R. The split keeps CI within its time (doc/failures/gain-trim-dc-point-cost.md).

The test at 27 C, which the population runs on every mismatch sample through the model:

1. With both codes at zero, read vout at vin = 0.70 V and 1.10 V and take the slope.
2. Set the gain code to round((1 / slope - 1) / 0.00314), limited to -32 to +31. The nominal step (0.314 %) is all that a test can know of the string.
3. With that gain code set, read vout at vin = vref and set the offset code that brings it nearest vref.

The offset step referred to the input is Itrim / gm, which does not depend on the string, so the two codes do not interact.

## Inputs outside the span

Below the span, the vin device's source rises above its well until the source-to-well junction (and in silicon the vertical PNP to the substrate) takes the whole tail current, at about vin = 0.41 V.
Both arms then starve, the OTA's output current falls back to zero, and without a guard vout climbed back to 0.898 V at vin = 0, the reading of a battery near 29 C.
The range guard (jt_range) prevents that fold-back from reading inside the span.
A detector nFET with its gate on vref and its source on vin trips against a 7 nA leg of jt_bias when vin falls below 0.43 V at tt (0.39 to 0.48 V over the locked and crossing corners, from the guard_cross bench in `signoff run` and `make crossings`), and parks the op-amp: a 21 nA pull-up on the driver's gate turns the nFET output driver fully on, which takes vout to within a few tens of millivolts of vss.
Two pull-up units that drop to one once tripped give about 25 mV of hysteresis, so the guard trips and releases once as vin crosses.
Over the span the guard is off and touches neither the summing node nor vout.
Above the span the transfer saturates monotonically and needs no guard.
The wide_input bench sweeps vin from vss to vdd (DC) and the guard_cross bench ramps vin through the trip and back, and their own rows are in the table above.
During power-up at ff_hot with vin near the bottom of the span, the guard can park the output for some tens of microseconds before the bias runs. vout then reads below the span, and it settles normally once the bias and the 1 kHz filter do (about 1 ms).

## Start-up

The beta multiplier has a static start-up.
A long pFET from gate_p, with its gate on drain_unit (the unit's cascode diode, which every cascode of the bias shares), conducts only while the core is dead (gate_p near vdd and drain_unit low), and it lifts start. A normal-threshold sense device on drain_unit pulls start back to vss through a live device, an lvt copy of 1/20 of the unit on gate_n, so start falls only once drain_unit has passed about 0.5 V and the core carries current; running, the pair can pull about 0.5 nA, while the detector sees at most 0.45 V and passes under 0.1 pA. The live device lets the kick fire from the partly charged state that a supply dropout leaves (drain_unit at 0.3 to 0.45 V with the core nearly off), where the sense device alone held start low, and the kick then empties the ready timer (doc/failures/bias-dropout-no-restart.md).
start can rise no higher than gate_p, and on a slow supply ramp at ss_cold gate_p sits 0.6 to 0.9 V below vdd, which left the injector off and let the core creep at 1 nA until after a 100 ms ramp. start therefore drives an inverter with an lvt input that trips near 0.4 V, and a second inverter gives the kick, which swings to vdd and drives the injector from gate_p into gate_n (doc/failures/bias-slow-ramp-start.md).
The detector watches drain_unit rather than gate_n because after a brown-out gate_n kept its charge while the cascodes, gated from drain_unit, held the wide branch off (doc/failures/bias-cascode-start-up.md).
The follower that closes the unit's loop runs at about 0.45 of the core current, and 2.95 pF from unit_low to gate_n compensates that loop without loading drain_unit, which the detector watches (doc/failures/bias-follower-ringing.md).

The output is held at vss until the bias runs. The kick empties a 1.47 pF timer, which a copy of about 0.28 of the core current charges, so ready rises about 0.2 ms after the kick ends, and later if the core creeps. A headroom device on gate_p keeps ready low while the mirror has no headroom, because on a slow ramp the core runs from about 1 V but reached only 76 % of its current at 1.14 V at ss_cold. While ready is low the op-amp ties its bias pin to vdd and a switch holds vout at vss, with no bias needed, so the monitor reads below the span, as for an open NTC. After ready, vout passes through the span and overshoots before it settles, and with a negative offset code it reads up to the untrimmed offset high for several milliseconds more (the trim DAC's source legs take their gate bias from one LSB, and on a 100 us power-up that gate settles several milliseconds after ready), so the firmware must not take the first readings after power-up as a battery temperature. The same ready is meant for the JEITA windows.

The start-up, held-off and brown-out benches and the three ramp benches (1, 10 and 100 ms from 0 V) use gear integration, because trapezoidal integration rang on their edges (doc/failures/vout-above-vdd-after-dip.md). The ramp rows ask for the bias within 90 % of its current no later than 1 ms after the ramp ends, and for vout to enter the span (vref +- 0.275 V) only after that.

## Model

The Python model (model/) predicts the channel's output from block runs alone.
The op-amp holds the selected tap at vtap = vref + vos_amp - (vout - vref) / A, the string carries what the OTA and the trim DAC sink, vout = vtap + R(tap to vout) (Iota + Itrim), and the summing node sits at vtap - R(tap to a) (Iota + Itrim), where the OTA's output conductance acts.
The OTA follows Iota = IB (sinh 2x / (1 + w/2 + cosh 2x) + e x^2) + IB r(x) with x = (vd - vos) / VL, an even-order term e from the skewed bump pair, a fifth-order residual r, and its output conductance.
IB is nine times the bias current into the OTA, read in the same run, because over +-250 mV the law alone cannot tell IB from VL and w.
R(tap to vout) comes from the tap voltages at codes -32, 0 and +31, and the few pA that the switch tree's junctions take from the string at ff_hot are lumped at the summing node.
The noise density is the sum of the OTA's shot and flicker noise, the string's thermal noise and the op-amp's input noise, each fitted to its own .noise run.
model/blocks.py builds the decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST: one harness with every block wired as its own testbench in the channel top's instance order, so that a mismatch seed draws the same devices as the channel, and the channel itself.
The harness's blocks share one DC sweep of the divider: the op-amp's output level follows it, and every trim bit and both end gain codes are set at points of their own, which takes 15 DC points instead of 37 (each costs a whole operating point).
model/fit.py fits the parameters, and model/bench.py is the command of three benches:

| Bench | Runs | Prints |
|---|---|---|
| model | harness with noise, channel sweep of 26 points and .noise, at each corner | fitted parameters, error_mv against the channel, model and channel noise, the model's gain at the end codes |
| model_ota | OTA alone in the harness, 11 points, at each corner | VL, w, vos and the even-order term (even_pct), for the ota_even row and the bump-ratio fault |
| population | harness of one mismatch sample at 27 C, the test at 27 C on the model, then the channel at both codes at 27 C and over the battery range at die 0 and 70 C | both codes, the test's slope, the trimmed gain, untrimmed and trimmed battery-temperature errors, offset after trim in trim steps, model gap, worst error at each die temperature and over all three, and the die-temperature share split into offset drift and gain drift |

Its decks set `option temp` in their control blocks over the header's `.temp`, and a plain resistor's temp parameter, written beside every result, shows that each analysis ran at the temperature asked for.
The benches exit non-zero when a simulation, a raw file or a fit fails.

## Use

The project needs ngspice, Magic, Netgen and KLayout with its Python module (the machine's $PYTHON_EXE), the SKY130 PDK under PDK_ROOT, Python 3 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest), and `signoff`, the sign-off command installed on these machines.
Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

On a fresh clone, after the install line, the main job and the tests run as:

```
python3 -m pip install -r requirements.txt
make run
make check
```

`make run` draws the OTA core (`make gds`), simulates the whole channel at typical with jt_ota extracted and the other blocks as schematics (power-up with the divider stepped, then the transfer sweep), and plots the transfer into doc/transfer_tt.png.
`make check` runs the tests of the measurement code, the model and the tools, draws the OTA core, and runs `signoff run` whole on each configuration in signoff/ (jt_ota.toml, then julep_therm.toml).
On 8 cores .ci/run took 15.1 minutes and 111 CPU-minutes (user and system) on a clean clone of the gain release with an empty HOME and nothing else running. With the bias-ready timer it took 26.8 minutes on a clean clone of 6fc45b4 and failed (Open items): DC points far from the guesses fall back to gmin stepping and a power-up transient, and the wide_input sweep at ss_cold alone took about 15 minutes (doc/failures/dc-fallback-held-output.md). With the wide_input sweep at 18 mV steps and run first, .ci/run took 18.6 minutes on a clean clone of f824db6 with an empty HOME and exited 0, with julep_therm at SIGNOFF OPEN on the rows in signoff/pending. With the dropout bench's 12 runs added, .ci/run took 28.1 minutes on a clean clone of 072b39b with an empty HOME and exited 0, with julep_therm at SIGNOFF OPEN on the rows in signoff/pending, over the 20-minute aim. With the start-up's live device, the switch tree's guesses and 500 Newton iterations a point in the wide_input sweep, .ci/run took 20.9 minutes on a clean clone of 4e8520b with an empty HOME and exited 0, with julep_therm at SIGNOFF OPEN on the rows in signoff/pending; the wide_input sweep at ss_cold (about 9.5 minutes) started 10.6 minutes in and ended the run. With wide_input's rows moved to the top of the configuration it started 2.7 minutes in, and .ci/run took 20.1 minutes on a clean clone of cc026b8 (exit 0, the same verdict), still just over the 20-minute aim; the run is then bound by the total of the mismatch samples and the supply-event benches on 8 cores.
Each DC point restarts its operating point under signoff, which cost about 900 Newton iterations of the whole channel, and the switch tree raised that cost. The DC benches therefore start from operating-point guesses (benches/nodeset.sp, `make nodeset`, with tighter tolerances that keep vout within 1 uV of a run without them), the model's harness shares one sweep between its blocks, and the gain trim's step at every code is read on the feedback network alone (doc/failures/gain-trim-dc-point-cost.md).
Most of the time is the mismatch samples of the population, offset and function rows.
Outside CI, `make datasheet` runs the benches behind the datasheet's plots and draws them, `make population` runs 200 mismatch samples at tt and 50 at each extreme corner and writes doc/population.md with its histograms, `make crossings`, `make records` (`JOBS=N` sets how many corners run at once) and `make drift` write doc/crossings.md, doc/block_figures.md and doc/gain_drift.md, `make optable` writes the operating-point table of the OTA arms, and `make nodeset` writes the DC benches' guesses again after a change to julep_therm, jt_bias, jt_ota, jt_opamp or jt_feedback (a test fails until it has run).
While designing, one bench at one corner runs as `signoff sim signoff/julep_therm.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the channel top julep_therm |
| layout/ | The klayout.db script that draws jt_ota |
| benches/ | ngspice decks, one a bench, with the sensor model |
| meas/ | Measurement code that the benches' post scripts run, and the sensor network in Python |
| model/ | The Python model, its block and channel decks, its fits and its command benches |
| tools/ | Plots, datasheet tables, the population, the operating-point table, the crossings and block-figure records, the gain-drift bench and record, the bias loop bench and the DC benches' guesses |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, outside CI |
| drift/ | The configuration of the gain-drift bench, outside CI |
| tests/ | Tests of the measurement code, the model and the tools, their cases and the planted faults |
| doc/ | Datasheet, design review, records, operating points and notes on design failures |

## Release

signoff/jt_ota.toml ends in SIGNOFF PASS. signoff/julep_therm.toml does not in this state: its last CI run failed the rows listed first under Open items. The release is not cut with `signoff run --release`, because signoff/pending lists the specification's later work (the dual channel and the JEITA windows), which is not built yet.

## Open items

- DC points far from the guesses fall back to ngspice's gmin stepping and power-up transient, and a fallback can land a few millivolts off or fail outright (doc/failures/dc-fallback-held-output.md). In the CI run on a clean clone of 5a61d7a this missed three population rows, listed in signoff/pending: tt sample 3's channel deck failed at its 0 and 70 C sweeps, which left trim_residual, model_temperature and population_die without a value there, and samples 4 and 17 read the first point of their 70 C sweep about 13 mV high (population_die 3.19 and 3.11 C), and one point of sample 6's 0 C sweep read about 7 mV high (1.005 C); each of those decks fell back to the power-up transient. The die sweeps start from guesses fitted at the corners' own temperatures. The gain trim rows at ss_cold, which missed the same way before, hold since the gain switch tree's nets are guessed and the gain_trim deck includes the guesses.
- The die-temperature share of the population's error (the largest change of a sample's reading between die 27 C and die 0 or 70 C) was to come down to 0.4 C, and it does so on average but not at the worst sample: 0.22 / 0.22 / 0.34 C on average and 0.49 / 0.37 / 0.53 C at worst at tt, ss_cold and ff_hot over the 300 samples of `make population` (doc/population.md). The gain drift is the larger part (178 of 200 samples at tt, 50 of 50 at ff_hot). It comes from the OTA's g rising above 50 C at ff process, where the source-degeneration diode falls toward 3 UT, which a change of the bias cannot follow because ss process does not show it, and a lower W/L for that diode needs headroom at ss_cold that the arm does not have (doc/failures/gain-drift-fs-crossing.md). It is not mended in this release. The population rows it serves are met: no sample of the 300 reads its battery more than 0.58 C wrong.
- The power stretch row (0.6 uW) is missed at 0.727 uW. It gates nothing.
- The planted faults are the start-up injector left open (fails startup_held at every corner), the bump pair wired to the wrong sides (fails ota_even at every corner), a tap switch of the gain trim left open (fails gain_trim_step at every corner) and, in signoff/jt_ota.toml, the merged input wells (fails LVS).
- Only jt_ota is drawn. The bias, trim, op-amp, feedback with its switch tree and range guard are simulated from their schematics with estimated wire loads.
- psrr_low (40 dB from 1 Hz to 1 kHz) is pending at 37.4 dB at tt, with out_of_reach after three recorded attempts (the op-amp's nFET driver, its reservoir and boost, the tap switches' wells on the summing node). The rest of the supply path is the drawn OTA's output mirror, which needs a cascode and new layout. The band above 1 kHz is met (psrr_high).
- After a brown-out or a dropout the kick fires and empties the ready timer in every run of the brownout and dropout decks, and vout enters the span after the bias has settled within 10 %, except at ff_hot, where it enters up to 0.016 ms before, with the bias at 82 to 91 % (scratch copies of the two decks that also saved the timer and vout, on this release's cells). No row covers it.
- At ff_hot the switch tree's junctions take about 46 pA from the string, which moves vout by about 0.45 mV (0.05 C) between a trim at 27 C and a reading at 70 C. The model carries it (model bench's string_leak_pa).
- There is no logic in this IP, so there is no logic bench, no OpenROAD flow and no logic fault.
