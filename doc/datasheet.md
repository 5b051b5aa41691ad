# julep-therm datasheet

julep-therm is a nanopower thermistor front end for the always-on domain of a battery-charger PMIC, in SKY130.
It takes the midpoint of an NTC divider (vin) and a 0.9 V reference (vref), and gives the chip's monitor ADC vref + (vin - vref) at unity gain through a 1 kHz pole, for 0.73 uW at 1.8 V with the divider excluded.
A six-bit gain trim and a five-bit offset trim, both static pins, are set by one test at 27 C, after which a part reads its battery within about half a degree over 0 to 60 C at any die temperature from 0 to 70 C, at the locked process corners and at the supply of the test (see Mismatch and trim). At the fs process crossing it reads a 60 C battery about 1.5 C high at 70 C of die.
It contains no logic: the trim codes are static pins, each gain pin drives one level of a switch tree directly, and the range guard is an analog comparator.

The input stage is a wide-linear-range subthreshold OTA whose inputs drive the n-wells of two pfet_01v8 devices, with source and gate degeneration and a bump pair.
Its output current goes into the summing node of a two-stage Miller op-amp wired as a transimpedance amplifier. The feedback is a string of res_high_po (11.9 MOhm) from vout to the summing node with Cf (13.2 pF of cap_mim_m3_1) across it, and the op-amp's inverting input takes one of the string's 64 taps nearest the summing node.
A subthreshold beta multiplier with a static start-up biases every block through cascoded legs, with a share of VEB over a resistor that holds the gain over temperature, a binary trim DAC adds a current at the summing node, and a range guard parks the output low when vin falls far below the span.

## Block diagram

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

| Block | Cell | Netlist in the figures below |
|---|---|---|
| OTA core with its tail bias mirror | jt_ota | extracted layout (Magic, capacitance only) |
| Beta-multiplier bias with cascoded legs, VEB / Rc share and static start-up | jt_bias | schematic, estimated wire loads |
| Trim DAC, 5 bits a side | jt_trim | schematic, estimated wire loads |
| Two-stage Miller op-amp | jt_opamp | schematic, estimated wire loads |
| Feedback string with 64 taps, its switch tree and Cf | jt_feedback | schematic, estimated wire loads |
| Range guard | jt_range | schematic, estimated wire loads |

![jt_ota layout](jt_ota_layout.png)

The OTA core (jt_ota, 56,502 um2) is drawn by layout/jt_ota.py with the input halves placed ABBA in their own n-wells, the lvt devices in one point-symmetric array and guard rings around each group. The picture is made by tools/plot_layout.py from the script's GDS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate |
| vin | analog input | NTC divider midpoint, 0.65 to 1.15 V in the span; drives an n-well and the range guard's detector source |
| vref | analog input | 0.9 V reference; drives an n-well, the OTA's cascode gates, the op-amp's non-inverting input and the range guard's detector gate |
| vout | analog output | to the monitor ADC, at most 2 pF |
| trim_up4 .. trim_up0 | static digital input | raise vout, binary weighted, MSB first; tie to vdd or vss |
| trim_dn4 .. trim_dn0 | static digital input | lower vout, binary weighted, MSB first; tie to vdd or vss |
| gain_trim5 .. gain_trim0 | static digital input | gain code, two's complement, MSB first; all low is the untrimmed gain; tie to vdd or vss |

Only one of the two offset trim groups should be non-zero. The offset code is the signed value of the up group less the down group, from -31 to +31.
The gain code runs from -32 (gain_trim5 alone high) to +31 (gain_trim5 low, the rest high), 0.314 % of the gain a step.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Die temperature | 0 | 27 | 70 | C |
| vref | | 0.9 | | V |
| vin, linear span | 0.65 | | 1.15 | V |
| vin, without harm | 0 | | vdd | V |
| Source resistance at vin, in the span (largest tested) | | 4.1 | 5.24 | kOhm |
| Load at vout | | 2 | | pF |

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V, 70 C, low res and cap).

## Electrical characteristics

| Parameter | Unit | Least | Typical (tt) | Greatest | Source |
|---|---|---|---|---|---|
| Gain, untrimmed (tt, ss_cold, ff_hot) | V/V | 0.9923 | 0.9923 | 0.9957 | extracted core |
| INL over the input span (tt, ss_cold, ff_hot) | % of span | 0.214 | 0.3255 | 0.4704 | extracted core |
| Source-to-well forward bias of the input devices (tt, ss_cold, ff_hot) | mV | 58.53 | 181.7 | 267.2 | extracted core |
| Input-referred offset sigma before trim, 50 samples (tt) | mV | 5.891 | 5.891 | 5.891 | extracted core |
| Input-referred offset sigma before trim, 30 samples (ss_cold, ff_hot) | mV | 5.465 |  | 6.01 | extracted core |
| Trim range, positive full scale (tt, ss_cold, ff_hot) | mV | 59.24 | 60.15 | 60.79 | extracted core |
| Trim range, negative full scale (tt, ss_cold, ff_hot) | mV | 58.74 | 61.32 | 63.56 | extracted core |
| -3 dB bandwidth, 2 pF load (tt, ss_cold, ff_hot) | kHz | 0.8325 | 1.015 | 1.268 | extracted core |
| -3 dB bandwidth at gain code +31 (tt, ss_cold, ff_hot) | kHz | 0.8351 | 1.018 | 1.273 | extracted core |
| -3 dB bandwidth at gain code -32 (tt, ss_cold, ff_hot) | kHz | 0.8255 | 1.005 | 1.254 | extracted core |
| Phase margin of the op-amp loop, worst of three inputs and gain codes 0, +31, -32 (tt, ss_cold, ff_hot) | deg | 62.31 | 62.54 | 63.06 | extracted core |
| Phase margin of the bias core's own loop (tt, ss_cold, ff_hot) | deg | 71.97 | 74.76 | 77.66 | extracted core |
| Input-referred noise, 0.1 Hz to 1 kHz (tt, ss_cold, ff_hot) | uV rms | 121.1 | 124.8 | 129.4 | extracted core |
| Power, divider excluded (tt) | uW | 0.7409 | 0.7409 | 0.7409 | extracted core |
| Start-up, t90 of the bias from a 100 us ramp (tt, ss_cold, ff_hot) | ms | 0.197 | 0.1971 | 0.2171 | extracted core |
| Settled error, five divider steps from power-up (tt, ss_cold, ff_hot) | mV | 2.319 | 3.789 | 3.8 | extracted core |
| Settled error with mismatch, 20 samples a corner (tt, ss_cold, ff_hot) | mV | 0.8213 | 6.76 (median) | 18.61 | extracted core |
| Model against transistors over the input sweep (tt, ss_cold, ff_hot) | mV | 0.04858 | 0.05093 | 0.06998 | model |
| Even-order term of the fitted OTA law at 250 mV (tt, ss_cold, ff_hot) | % | -0.9264 | -0.5652 | -0.2701 | model |
| Offset after trim at the model's code, 20 samples (tt) | LSB | 0.0006237 | 0.167 (median) | 0.441 | model and extracted core |
| Model against transistors, battery-temperature error, 20 samples (tt) | C | 0.00443 | 0.006734 (median) | 0.00866 | model and extracted core |
| Gain at 0 and 70 C against 27 C, at the corner's process and supply (tt, ss_cold, ff_hot) | % | 0.1648 | 0.2562 | 0.6845 | extracted core |
| Gain at 1.62 and 1.98 V against 1.8 V, at the corner's process and temperature (tt, ss_cold, ff_hot) | % | -0.7519 | -0.4515 | -0.3457 | extracted core |
| Gain over 0 to 70 C and 1.62 to 1.98 V against 27 C and 1.8 V, at the corner's process (tt, ss_cold, ff_hot) | % | 0.5938 | 0.5938 | 1.039 | extracted core |
| Full-scale trim step at 0 and 70 C against 27 C (tt, ss_cold, ff_hot) | % | -0.3576 | 0.871 | 1.323 | extracted core |
| Gain trim, code +31 against code zero (tt, ss_cold, ff_hot) | % | 9.729 | 9.735 | 9.745 | extracted core |
| Gain trim, code -32 against code zero (tt, ss_cold, ff_hot) | % | -10.05 | -10.04 | -10.03 | extracted core |
| Gain with one gain pin set, error against the pin's weight (tt, ss_cold, ff_hot) | steps | 0.01716 | 0.01795 | 0.01951 | extracted core |
| Gain trim step, largest over the 63 steps (tt, ss_cold, ff_hot) | % of gain | 0.3117 | 0.3117 | 0.3168 | feedback network |
| Gain trim step, smallest over the 63 steps (tt, ss_cold, ff_hot) | % of gain | 0.3052 | 0.3109 | 0.3109 | feedback network |
| Gain trim range at 0 and 70 C against 27 C (tt, ss_cold, ff_hot) | % | -0.2288 | -0.2135 | -0.1862 | feedback network |
| Battery-temperature error, both codes trimmed at 27 C, die 0 to 70 C, 20 samples (tt) | C | 0.1667 | 0.3062 (median) | 0.4789 | model's code, extracted core |
| Battery-temperature error, both codes trimmed at 27 C, die 0 to 70 C, 10 samples (ss_cold, ff_hot) | C | 0.2072 |  | 0.5327 | model's code, extracted core |
| vout with the NTC open (tt, ss_cold, ff_hot) | V | 0.01854 | 0.4732 | 0.4732 | extracted core |
| vout with the NTC shorted (tt, ss_cold, ff_hot) | V | 1.401 | 1.405 | 1.412 | extracted core |

The table is printed by `python3 -m tools.datasheet_table` from the values.csv of `signoff run signoff/julep_therm.toml` in the CI run of this release (.ci/run on a clean clone), which ran every row at tt, ss_cold and ff_hot.
"Extracted core" is the whole channel in transistors with jt_ota from its layout, "model" is the Python model fitted from block runs at the same corner, and "model and extracted core" compares the two on one mismatch sample.
Least and greatest are over the corners and, for sampled rows, over the samples. The offset sigma rows give one sigma a corner.
The crossings of process, supply, temperature and passives are in doc/crossings.md.

## Typical curves

![Transfer and INL](datasheet_transfer.png)

vout against vd = vin - vref, with each corner's residual from its best-fit line in % of its output span.

![Frequency response](datasheet_ac.png)

Gain and phase from the divider's Thevenin source to vout with the 2 pF ADC load.

![Noise](datasheet_noise.png)

Input-referred noise density at vd = 0 from the channel's .noise run, against the model's sum of named sources fitted from the OTA's and the op-amp's own .noise runs.

![Start-up](datasheet_startup.png)

Bias current into the OTA from the start of a 100 us supply ramp from 0 V. Dashed lines mark 90 % of each final value.

![Supply rejection](datasheet_psrr.png)

Gain from vdd and from the divider to vout at tt.

The transfer, frequency-response and start-up plots come from `signoff sim signoff/julep_therm.toml transfer|ac|startup --corner X`, the noise plot from the model bench at each corner, the supply plot from the psrr bench at tt, and the gain-temperature plot (in gm R tracking) from the gain_temperature bench at each corner, all run by `make datasheet` (tools/plot_datasheet.py) with the extracted OTA core.

## Model

The model (model/channel.py) is what the locked model row judges.
Every parameter comes from block runs of the same corner and sample (model/blocks.py), never from the channel run that it is compared with.
The blocks sit in one harness in the channel top's instance order, so that a mismatch seed draws the same devices as in the channel.

- OTA: Iota = IB (sinh 2x / (1 + w/2 + cosh 2x) + e x^2) + IB r(x), x = (vd - vos) / VL, with r a fifth-order polynomial of what the law misses, and go (vsum - vheld) for the output conductance. IB is nine times the measured bias current into the OTA (the tail mirror ratio), and VL, w, vos and e are fitted to a DC sweep of the OTA with its output held at vref and its bias from jt_bias. Over +-250 mV the law cannot tell IB from VL and w, which is why IB is measured rather than fitted.
- Trim: the current at code zero and the step of each of the ten bits.
- Op-amp: gain A and input offset, from the op-amp following its own output through a level shift with the feedback string as its load.
- Feedback: the string's resistance from the op-amp sweep, its division at the selected tap at codes -32, 0 and +31 (codes between are interpolated, since the segments match to far better than a step), Cf from the string's admittance at 1 kHz, and the current that the switch tree's junctions take from the string.
- Channel: the op-amp holds the tap at vtap = vref + vos_amp - (vout - vref) / A, and vout = vtap + R(tap to vout) (Iota + Itrim), solved together with the summing node at vtap - R(tap to a) (Iota + Itrim), where the OTA's output conductance acts.
- Noise: the input-referred density is the OTA's shot and flicker noise, the string's thermal noise and the op-amp's input noise referred through the feedback's admittance, each source fitted to its own .noise run.

The harness's blocks share one DC sweep of the divider. The op-amp's output level follows it through a level shift, and each trim bit and both end gain codes are set at a point of their own, with every code at zero at the point where vin = vref. This gives the OTA law, the op-amp, the taps and the trim bits from 11 or 26 points instead of separate runs.

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA tail current IB, nine times the bias into the OTA | nA | 119.5 | 102.2 | 148.2 |
| Linear range VL | V | 1.01 | 0.9439 | 1.184 |
| Bump term w |  | 1.16 | 1.107 | 0.9164 |
| OTA input offset vos, output held at vref | mV | 0.7571 | -0.5956 | 2.407 |
| Even-order coefficient e |  | -0.01715 | -0.02636 | -0.01019 |
| Even-order term at vd = 250 mV | % of Iota | -0.5531 | -0.9095 | -0.2644 |
| Largest fifth-order residual over the span | % of Iota at 250 mV | 0.03493 | 0.03864 | 0.0147 |
| OTA output conductance go | nS | 0.5089 | 0.5099 | 0.54 |
| Rf at gain code zero, tap32 to vout | MOhm | 10.86 | 11.81 | 9.809 |
| Whole string, summing node to vout | MOhm | 11.91 | 12.95 | 10.76 |
| Current lost from the string to the switch tree's junctions | pA | 0.4176 | 0.03058 | 45.55 |
| Cf | pF | 13.09 | 14.71 | 11.57 |
| Op-amp open-loop DC gain | dB | 69.23 | 67.99 | 70.2 |
| Op-amp input offset | mV | 0.6802 | 0.6636 | 0.7544 |
| Trim current at code zero | pA | 0.06222 | 0.01399 | 1.759 |
| Trim step, mean of both halves | pA | 178.9 | 160.9 | 202.9 |
| gm Rf of the fitted law | V/V | 0.9964 | 1.001 | 0.9984 |
| Model gain at gain code -32 against code zero | % | -10.01 | -10.01 | -10.01 |
| Model gain at gain code +31 against code zero | % | 9.706 | 9.713 | 9.703 |
| Model mean gain step | % | 0.3129 | 0.3131 | 0.3128 |
| Largest model error over the channel's sweep | mV | 0.05093 | 0.04858 | 0.06998 |
| Model noise, 0.1 Hz to 1 kHz | uV rms | 121.2 | 117.4 | 126.1 |
| Channel .noise, 0.1 Hz to 1 kHz | uV rms | 124.8 | 121.1 | 129.4 |
| g = 3 UT gm / IB | | 0.0596 | 0.0586 | 0.0609 |
| 3 g ln(8) Rf/Rb, with Rf/Rb = 108/39 | V/V | 1.0294 | 1.0123 | 1.0528 |

The table is printed by `python3 -m tools.datasheet_table` from the model bench's logs in the same run.
The model meets the channel's transfer to 49 to 70 uV at every corner (CI run of this release), against the locked 3 mV and the project's own stretch of 1 mV.
The fifth-order residual is under 0.04 % of the OTA current at the span's edge, so the law and its even term carry almost all of the shape.
The trim block's current at code zero (0.01 to 1.8 pA with the model decks' gmin of 1e-15 S) is the pass devices' junction leakage as the kit models it, and the model carries it as the simulator gives it.
Its noise integrates to 2.6 to 3.1 % under the channel's .noise figure. Below 1 Hz it reads about 7 % low in density, and where the difference comes from has not been traced.

The even-order term is the project's handle on the bump ratio.
The design skews the bump pair five units to one, and the fitted term sits at -0.27 to -0.92 % at the corners.
The planted bump-ratio fault (tests/faults/bump_swapped.patch) wires the pair to the wrong sides in the schematic and the layout alike and moves it to -12.8 % at tt, outside the own row's band of -2 to +0.5 %.

## Gain trim

The op-amp holds one tap of the feedback string at vref, and the OTA and trim currents enter the string at the summing node and flow through all of it to vout.
The gain is therefore gm times the resistance from the selected tap to vout, and the tap switches carry only the op-amp's input current, so their resistance enters neither the gain nor the INL.
The string is 97 unit segments of res_high_po (0.35 um by 100 um), then 64 segments of 33 um (0.334 units) up to the summing node, with a tap after each. Code k selects tap k + 32, so code zero leaves 97 units and 33 segments below its tap, the untrimmed Rf.
A binary tree of single lvt switches takes the tap to the op-amp: at each pair of inputs an nFET passes the upper one with its pin high and a pFET the lower one with its pin low, and the top pair is wired the other way round, which makes the pins count in two's complement.

| Code | Pins gain_trim5..0 | Tap | Gain against code zero (tt) |
|---|---|---|---|
| -32 | 100000 | tap0 | -10.04 % |
| -1 | 111111 | tap31 | -0.31 % (one step) |
| 0 | 000000 | tap32 | 0 (0.992 V/V) |
| +1 | 000001 | tap33 | +0.31 % (one step) |
| +31 | 011111 | summing node | +9.74 % |

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Gain at code +31 against code zero | +9.74 % | +9.75 % | +9.73 % | channel, gain_trim bench |
| Gain at code -32 against code zero | -10.04 % | -10.05 % | -10.03 % | channel, gain_trim bench |
| Mean step | 0.314 % | 0.315 % | 0.314 % | channel, gain_trim bench |
| Each pin's change of gain against its weight, worst | 0.018 steps | 0.020 steps | 0.017 steps | channel, gain_trim bench |
| Step between neighbouring codes, least / greatest | 0.311 / 0.312 % | 0.305 / 0.317 % | 0.311 / 0.312 % | feedback network, gain_taps bench |
| Range at 0 and 70 C against 27 C, worst | -0.21 % | -0.23 % | -0.19 % | feedback network, gain_taps bench |
| -3 dB bandwidth at codes -32 / 0 / +31 | 1.00 / 1.01 / 1.02 kHz | 0.83 / 0.83 / 0.84 kHz | 1.25 / 1.27 / 1.27 kHz | channel, ac bench |
| Phase margin, worst of three inputs, at codes 0 / +31 / -32 | 65.8 / 73.8 / 62.5 deg | 65.4 / 72.5 / 62.3 deg | 66.6 / 75.4 / 63.1 deg | channel, loop bench |

The figures come from `signoff run signoff/julep_therm.toml` in the CI run of this release. The gain_trim bench reads the whole channel at vin = 0.70 and 1.10 V at code zero, each pin alone and both end codes, and the gain_taps bench reads the tap voltages of jt_feedback alone at every code and at 0, 27 and 70 C, whose ratios are the gain's.
Cf spans the whole string, so the 1 kHz pole does not move with the code. Up to 63 tap segments lie between Cf's node and the op-amp input, and the op-amp's Cc is 1.2 pF to keep the loop's margin at the lowest code.
At ff_hot the switch tree's junctions take about 46 pA from the string (model bench), which moves vout by about 0.45 mV between 27 and 70 C of die. The model and the population carry it.

## Mismatch and trim

`make population` ran 200 fixed-seed samples at tt and 50 at each of ss_cold and ff_hot (doc/population.md). No sample failed a run.
Each part goes through the test at 27 C (see Application notes) with its corner's process and supply, run on the model fitted to that sample's block runs, and is then read on transistors over the battery range at die 0, 27 and 70 C with both codes.

| Figure | tt (200) | ss_cold (50) | ff_hot (50) | Source |
|---|---|---|---|---|
| Gain before trim, the test's slope, mean and sigma | 0.992, 2.0 % | 0.998, 2.2 % | 0.991, 2.1 % | model |
| Gain code picked by the test | -20 to +27 | -21 to +17 | -19 to +19 | model |
| Gain after trim, least and greatest | 0.9975 to 1.0007 | 0.9977 to 1.0007 | 0.9975 to 1.0005 | extracted core |
| Offset before trim, mean and sigma | +0.02 mV, 6.4 mV | -1.9 mV, 5.7 mV | +0.13 mV, 5.9 mV | model |
| Offset code picked by the test | -9 to +11 | -9 to +6 | -7 to +7 | model |
| Offset after trim in trim steps, worst | 0.56 | 0.52 | 0.53 | extracted core |
| Worst battery-temperature error, untrimmed, mean (worst) | 1.4 C (4.0 C) | 1.3 C (3.8 C) | 1.4 C (3.2 C) | model |
| Worst battery-temperature error after the test, at 27 C die, mean (worst) | 0.29 C (0.52 C) | 0.31 C (0.48 C) | 0.31 C (0.51 C) | extracted core |
| The same at 0 / 70 C die, mean | 0.31 / 0.18 C | 0.37 / 0.18 C | 0.37 / 0.26 C | extracted core |
| Worst over 0, 27 and 70 C die, mean (worst) | 0.33 C (0.58 C) | 0.38 C (0.53 C) | 0.38 C (0.57 C) | extracted core |
| Samples over 1 C at any die temperature | 0 of 200 | 0 of 50 | 0 of 50 | extracted core |
| Die-temperature share, mean (worst) | 0.22 C (0.49 C) | 0.22 C (0.37 C) | 0.34 C (0.53 C) | extracted core |
| of which offset drift, mean (worst) | 0.06 C (0.20 C) | 0.08 C (0.20 C) | 0.05 C (0.16 C) | extracted core |
| of which gain drift, mean (worst) | 0.12 C (0.32 C) | 0.10 C (0.22 C) | 0.25 C (0.41 C) | extracted core |
| Model against transistors, trimmed temperature error, worst | 0.015 C | 0.015 C | 0.011 C | model and extracted core |

In CI the same bench runs 20 samples at tt and 10 at each extreme corner, with the own rows trim_residual (at most one trim step), model_temperature (at most 0.05 C) and population_die and population_die_corners (at most 1 C at every die temperature), all met.

The firmware is assumed to read vout as vin at unit gain about vref and to turn it into a temperature through the divider's inverse.
The die-temperature share is the largest change of a sample's error from die 27 C to die 0 or 70 C, and the population splits it with a line fitted at each die temperature: the offset drift is the change of the line's offset and the gain drift the change of its slope, each in C of battery at its worst over 0 to 60 C.
The gain drift is the larger part in 178 of 200 samples at tt and in all 50 at ff_hot, and it comes from the gain's rise above 50 C at ff process (see gm R tracking). At ss_cold the two parts are about even.
What is left at die 27 C, 0.12 to 0.52 C, is mostly the transfer's curvature at the ends of the battery range, which a two-point gain trim leaves in place, and half an offset step.

![Offset before and after trim](datasheet_offset.png)

![Battery-temperature error](datasheet_temperature.png)

## Design for 1.8 V headroom

- Each OTA arm stacks the tail source, a source-degeneration diode (pfet_01v8_lvt), the well-input device and a gate-degeneration diode (nfet_01v8_lvt). The pfet_01v8 input has a threshold near -1.06 V, so the other three are low-threshold parts in weak inversion. At ss_cold and 1.62 V the tail keeps 184 mV, 90 mV over 4 UT (doc/optable.md).
- The inputs drive the wells, not the gates, of the input pair, so the gates sit at the gate-degeneration diodes' voltage near 0.25 V and the inputs can reach the middle of the supply.
- The op-amp has an nFET input pair because vref at 0.9 V leaves only 0.72 V above it at 1.62 V.
- The OTA's output copies are cascoded from vref, which holds both copy drains one VGS below 0.9 V whatever the supply.
- The bump pair is skewed (five units on the vref arm, one on the vin arm) to cancel the even-order bow of one-sided well drive.
- The OTA's tail has no room for a cascode at ss_cold, so its mirror, like the output mirror, is drawn as L = 4 um fingers, whose drain conductance in weak inversion is about a ninth of that of the L = 20 um devices that the previous release used.
- The bias legs have room for cascodes, since their pins sit one pFET VSG below vdd. Each leg is a stack under a W = 8 um, L = 1 um cascode whose gate is the unit's own cascode diode, so every stack's drain sits near 0.35 V.

## Well-junction bias limits

The source of each input device sits above its well whenever the well (vin or vref) is below the source, so the source-to-well junction is forward biased.
The input devices are W/L 500, deep in weak inversion, to keep that bias under the project's limit of 300 mV over the span.
The worst is at vin = 0.65 V.

| Corner | Largest forward bias over the span | Parasitic PNP current, vin device, by perimeter |
|---|---|---|
| tt | 182 mV | 1.7 pA |
| ss_cold | 267 mV | 1.5 pA |
| ff_hot | 59 mV | 2.2 pA |

The forward bias comes from the transfer bench in `signoff run signoff/julep_therm.toml`. The PNP (p+ source, n-well, substrate) current is estimated from the kit's pnp_05v5 card scaled by the drawn source perimeter from the extraction (609 um a device), in doc/block_figures.md (`make records` on this release's cells), whose 20 mV steps sample the bias up to 9 mV short of the transfer bench's worst. Against an arm current of about 62 nA it is below 1e-4 over the span.
Below about vin = 0.41 V the junction takes the whole tail current and the OTA folds back, which is why the range guard parks the output there.

## gm R tracking

With the bump law, gm = 4 IB / ((4 + w) VL) = IB g / (3 UT), where g is the share of the tail current that the OTA turns into transconductance.
The tail current is nine times the bias current into the OTA, and jt_bias makes that current from two parts: about 90 % of UT ln(8) / Rb at tt, which cancels UT, and 10 % of VEB / Rc from the kit's vertical PNP.
Rb, Rc and the feedback string are built from one width of res_high_po (0.35 um): 39 unit segments of 100 um in Rb, 260 in Rc, and in the string 97 units and 64 tap segments of 33 um, so every resistor ratio holds over process and temperature.
g rises about 5 % from 0 to 70 C through the kappa terms of the input and degeneration devices (doc/gain_drift.md), and the VEB share, which falls about 0.45 %/K, takes that rise out of IB g.
Every bias leg is cascoded, and the OTA's tail and output mirrors are L = 4 um fingers, so that no copy follows vdd.

The untrimmed gain then splits into three terms, each taken with the other two conditions fixed:

| Term | Conditions | Gain | Change |
|---|---|---|---|
| Process | 27 C, 1.8 V; tt, ss and ff process with their passives | 0.991 / 0.998 / 0.983 | -0.8 to +0.7 % about tt |
| Die temperature | 0 to 70 C at 1.8 V, tt process | 0.989 to 0.993 | -0.21 to +0.26 % about 27 C |
| Die temperature | 0 to 70 C at 1.8 V, ss process | 0.995 to 1.001 | -0.36 to +0.31 % |
| Die temperature | 0 to 70 C at 1.8 V, ff process | 0.982 to 0.990 | -0.06 to +0.73 % |
| Supply | 1.62 to 1.98 V at 27 C, tt process | 0.986 to 0.994 | -0.45 to +0.39 % about 1.8 V |
| Temperature and supply | the nine pairs of 0, 27, 70 C and 1.62, 1.8, 1.98 V at each locked corner's process | | -0.53 to +1.04 % about 27 C and 1.8 V |

The die-temperature rows come from the gain_temperature record bench (`make datasheet`, nine temperatures at 1.8 V, five-point transfers on the extracted core), the others from the gain_drift bench in `signoff run signoff/julep_therm.toml`, whose own rows hold the drift within 1.5 % over temperature, 1 % over supply and 1.5 % over the nine pairs at every locked corner.
At the fs crossing, which no row holds, the gain rises +3.8 % from 27 to 70 C (doc/failures/gain-drift-fs-crossing.md), and every other crossing stays within 1.34 % over the nine pairs (`signoff sim crossings/julep_therm.toml gain_drift --corner C`).

![Gain against die temperature](datasheet_gain_temperature.png)

Gain against die temperature at 1.8 V for each process corner, from the gain_temperature bench. The curves turn up between 50 and 70 C, by about 0.7 % at ff, where the source-degeneration diode falls toward 3 UT and degenerates less.

The gain trim then sets each part's own gain at 27 C, and both trims hold their steps within 1.4 % over 0 to 70 C, because the trim current is made about 54 % PTAT and 46 % VEB / Rc and the gain trim is a ratio of one resistor type.
What is left after the test is each part's curvature over the battery range and the gain's drift with die temperature (see Mismatch and trim).

## Supply rejection

The psrr bench drives vdd with an AC source, from 1 Hz to 10 MHz, and refers vout to it (output-referred, what the ADC sees), with the signal-referred figure printed as well.

| Corner | 1 Hz | 1 kHz | Least, 1 kHz to 10 MHz |
|---|---|---|---|
| tt | 45.0 dB | 37.4 dB | 28.6 dB (at 5.6 kHz) |

The tt figures come from `signoff sim signoff/julep_therm.toml psrr --corner tt` on this release's cells. Before the tap switches' wells moved to the summing node the op-amp branch's signoff run gave 43.1 / 42.4 / 43.6 dB at 1 Hz, 31.2 / 30.9 / 31.7 dB at 1 kHz and at least 25.5 dB above 1 kHz at tt / ss_cold / ff_hot.
So 20 mV of ripple on vdd reaches vout as about 0.27 mV at 1 kHz and at most 0.75 mV anywhere up to 10 MHz at tt.
The op-amp drives vout with an nFET from vss, so above the loop's crossover the supply reaches vout only through its class-A pull-up, whose gates follow vdd. What remains below 1 kHz is the OTA's output mirror, whose drain conductance and capacitance carry the supply into the summing node, which the loop cannot reject (doc/failures/psrr-low-band-floor.md).

## Application notes

### Sensor network

The benches use a 10 kOhm, B = 3435 K NTC with 21.5 kOhm across it, 2.1 kOhm in series from that pair to vin, and 8.25 kOhm from vin to ground, fed from the ratiometric rail vntc (1.8 V).
0 C lands at vin = 0.656 V and 60 C at 1.145 V, so the JEITA windows from 0 to 60 C sit inside the span.

| Battery | vin | Source resistance |
|---|---|---|
| NTC open | 0.466 V | 6.11 kOhm |
| 0 C | 0.656 V | 5.24 kOhm |
| 28.9 C | 0.900 V | 4.12 kOhm |
| 60 C | 1.145 V | 3.00 kOhm |
| NTC shorted | 1.435 V | 1.67 kOhm |

The table is printed by `python3 -m meas.sensor`, the network's Python copy, which a test holds equal to the bench's SPICE copy.
Any linear network makes vin a bilinear function of the NTC's resistance, so the NTC's R0/R60 fixes how far the open and shorted cases can sit outside the span once 0 to 60 C fills it (doc/failures/open-ntc-inside-range.md).
Another NTC needs the three resistors chosen again to the same rule.

### Source impedance and load

The inputs are n-wells. Over the span vin draws only junction leakage and the parasitic PNP current. Below the span the vin device's source-to-well junction conducts, and the pin sources the current into the divider:

| Corner | Largest pin current over the span | At vin = 0.47 V (NTC open) | Largest below the span (vin = 0) |
|---|---|---|---|
| tt | 19 pA | 7.0 nA out of the pin | 120 nA |
| ss_cold | 7 pA | 2.2 nA out of the pin | 70 nA |
| ff_hot | 122 pA | 10.2 nA out of the pin | 146 nA |

The figures come from the vin_current bench (`signoff sim signoff/julep_therm.toml vin_current --corner X`, vin forced from 0 to 1.2 V in 50 mV steps with gmin at 1e-15 S, run by hand on this release's cells). With the NTC open, 10 nA into the network's 6.1 kOhm moves vin by about 0.06 mV, and the open-NTC rows simulate the whole network with it.
The largest source resistance tested in the span is 5.24 kOhm, the network's own at 0 C, in the function and sensor_fault benches (6.11 kOhm with the NTC open), and the Thevenin benches use 4.125 kOhm.
A source of 100 kOhm would add under 1 uV from the PNP current, but that is not simulated.
The output drives the ADC's 2 pF sampling capacitor. The op-amp's output is an nFET driver with a 68 nA class-A pull-up, a 4.4 pF reservoir and a pull-up boost that switches on 0.3 to 0.5 uA when a kick cuts the driver's current.

### ADC acquisition

The kickback bench resets a 2 pF sampling capacitor to vss or vdd and connects it to vout through 1 kOhm for 2 us, at 0 C and 60 C of battery. A single sample converts up to about 270 mV wrong, and vout recovers within 0.44 mV in 26 to 68 us over the locked corners (41 to 68 us at worst per corner, 45 to 57 us at six crossings; op-amp branch's signoff run and its crossing runs). The ADC must leave at least 100 us from the start of one sample to the start of the next, the own row's limit. A conversion is right only when the sampling switch stays closed until vout has settled again, which takes tens of microseconds. A 2 us acquisition from a capacitor reset to a rail converts up to about 270 mV wrong every time.

### Power-up and slow supply ramps

While ready is low the monitor reads below the span, as for an open NTC. After ready, vout passes through the span and overshoots before it settles, and with a negative offset code it reads up to the untrimmed offset high for several milliseconds more, because the trim DAC's source legs take their gate bias from one LSB and that gate settles several milliseconds after ready on a 100 us power-up; so the firmware must not take the first readings after power-up as a battery temperature. A code of zero or a positive code does not show the trim's part of this. On supply ramps of 1, 10 and 100 ms from 0 V the bias settles before the ramp ends at every locked corner, and vout enters the span 0.12 to 14.7 ms after the bias settles (ramp benches at tt, ss_cold and ff_hot on this release's cells). ready needs the bias mirror's headroom, so on a slow ramp vout is released only once the supply is some 0.2 V above the mirror's gate-source voltage, about 1.4 V at tt and 1.6 V at ss_cold.

### Supply dips and dropouts

After the supply falls to 0 V and comes back, the bias restarts from whatever charge the dip left in it: the start-up's live device sees that the core carries no current even where the dip left the cascode node partly charged, so the kick fires and empties the ready timer, and vout is held at vss until ready rises again. In the CI run on a clean clone of 5a61d7a, at tt, ss_cold and ff_hot:

| Dip | Bias within 90 % of its current, from the supply's return |
|---|---|
| 1 us fall, 100 us at 0 V, 1 us rise (brownout bench) | 0.29 to 0.37 ms |
| 10 us fall, 0.1, 0.3, 1 or 3 ms at 0 V, 100 us return ramp (dropout bench), from the ramp's end | 0.04 to 0.28 ms |

These are the dips that were simulated: every one falls all the way to 0 V. Dips that stop above 0 V and dips held at 0 V for more than 3 ms (other than a power-up from 0 V) were not run. After these dips vout entered the span after the bias had settled, except at ff_hot, where it entered up to 0.016 ms before, with the bias at 82 to 91 % (scratch copies of the two benches). The dips were run with every trim code at zero, so the firmware should treat the first readings after a dip as it treats those after power-up (Power-up and slow supply ramps).

### Open and shorted thermistor

The sensor_fault bench powers the channel up into an open NTC, then connects it at 0 C and 60 C and shorts it, in one transient.

| Corner | vout, open | vout, 0 C | vout, 60 C | vout, shorted | Open margin | Short margin |
|---|---|---|---|---|---|---|
| tt | 0.472 V | 0.658 V | 1.144 V | 1.407 V | 186 mV | 264 mV |
| ss_cold | 0.521 V | 0.690 V | 1.127 V | 1.359 V | 169 mV | 232 mV |
| ff_hot | 0.022 V | 0.618 V | 1.162 V | 1.463 V | 596 mV | 302 mV |

The figures come from the sensor_fault bench in `signoff run signoff/julep_therm.toml` (extracted core, untrimmed).

An open NTC reads below the coldest valid reading, and at ff_hot the range guard trips and parks vout near vss. A shorted NTC reads above the hottest valid reading. Either can be flagged by the firmware with fixed thresholds at 0.58 V and 1.22 V, the span's edges widened by the function row's 70 mV.

### Test at 27 C

Both codes are set once, at 27 C, with the battery divider replaced by a forced vin.

1. With both codes at zero, force vin = 0.70 V and 1.10 V, read vout at each, and take the slope G0 = (vout(1.10) - vout(0.70)) / 0.40.
2. Set the gain code to round((1 / G0 - 1) / 0.00314), limited to -32 to +31. 0.00314 is the nominal step. A test cannot know a part's own segments, and needs no more: the segments match to far better than a step.
3. With that gain code set, force vin = vref and set the offset code that brings vout nearest vref. The offset step is 1.9 to 2.1 mV at the input, so the search ends within one step.
4. Store both codes in the charger's one-time memory or tie the pins.

The offset step referred to the input is Itrim / gm, which does not depend on the string, so the gain code does not move the offset step and the order above need not be repeated.
The model in model/ does exactly this for every mismatch sample of the population, from the block runs of that sample, and the transistors then read the sample at both codes (see Mismatch and trim).
Trim at 27 C. Both steps hold within 1.4 % from 0 to 70 C (trim_drift and gain_trim_drift rows), so the codes hold over the die's range.
Run the test at the part's own supply, because a later change of supply moves the gain as Electrical characteristics give (gain at 1.62 and 1.98 V against 1.8 V, down to -0.75 % at ss_cold).

## What this release does not cover

- Only jt_ota is drawn. The other blocks, the feedback string's switch tree among them, are simulated from their schematics with estimated wire loads.
- There is no logic in this IP, so there is no logic bench, no OpenROAD flow and no logic fault.
- ngspice has no periodic noise analysis, and the channel is not clocked, so every noise figure is a .noise result.
- Supply rejection from 1 Hz to 1 kHz is 37.4 dB at tt against the 40 dB own row, which stays pending: the OTA's output mirror in the drawn core carries the supply into the summing node.
- The gain rises +3.8 % from 27 to 70 C at the fs process crossing, which no row holds (doc/failures/gain-drift-fs-crossing.md).
- The ADC's sampling kickback and supply ramps slower than 100 us are not simulated.
- Supply dips that stop above 0 V, and dips at 0 V longer than 3 ms other than a power-up, are not simulated.
