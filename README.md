# julep-therm

julep-therm is a nanopower thermistor front end for the always-on domain of a battery-charger PMIC, in SKY130.
It takes the midpoint of an NTC divider (vin, 0.65 to 1.15 V) and a 0.9 V reference (vref), and gives the chip's monitor ADC a filtered copy of vin - vref about vref, at unity gain with a 1 kHz pole, for 0.66 uW at 1.8 V.

The input stage is a wide-linear-range subthreshold OTA: the inputs drive the n-wells of two pfet_01v8 devices, each arm has source and gate degeneration, and a bump pair linearizes the transfer.
Its output current goes into the summing node of a two-stage Miller op-amp wired as a transimpedance amplifier, with Rf (10.85 MOhm of res_high_po) in parallel with Cf (14.7 pF of cap_mim_m3_1).
A subthreshold beta multiplier biases every block, and a static trim DAC adds a current at the summing node.

```
                              ┌────── jt_feedback (Rf ∥ Cf) ──────┐
                              │                                   │
 vin ─► well ┌──────────┐ out │ sum  inn ┌───────────┐            │
             │  jt_ota  ├─────●─────────►│ jt_opamp  ├────────────●──► vout (ADC, 2 pF)
 vref ► well └────┬─────┘     │    vref ►│           │
                  │ ib   jt_trim ┘   inp └─────┬─────┘
                  │         │ ib               │ ib
              ┌───┴─────────┴──────────────────┴───┐
              │              jt_bias               │
              └────────────────────────────────────┘
```

With I the OTA current into the summing node, vout = vref - Rf I and G = gm Rf.
The OTA's gm is 2 IB / (3 VL) with IB = 9 UT ln(8) / Rb, so G = 3 g ln(8) Rf/Rb and UT cancels.
Rf and Rb are built from one unit segment of res_high_po (0.35 um by 100 um), 108 of them in Rf and 39 in Rb, so their ratio holds over process and temperature.

## Results

The table comes from `signoff run signoff/julep_therm.toml` on the schematic netlists (first-cut transistors with drawn junction areas and estimated wire loads; nothing is laid out yet).
Offset is the sigma of 50 fixed-seed mismatch samples at tt.
The verdict of that run is SIGNOFF OPEN: every transistor row of the specification is met, the model row is open because the model is not built yet, and the project's own open-NTC row is missed (see Open items).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain (V/V) | 0.8 to 1.2 | 0.997 | 0.897 | 1.115 |
| INL (% of span) | 1.5 | 0.38 | 0.50 | 0.26 |
| INL at typical, stretch (%) | 0.5 | 0.38 | | |
| Well forward bias (mV) | 300 | 183 | 264 | 67 |
| Offset sigma before trim (mV) | 12 | 5.35 | | |
| Trim up, full scale (mV) | 36 or more | 55.3 | 53.2 | 59.5 |
| Trim down, full scale (mV) | 36 or more | 56.4 | 52.8 | 62.2 |
| -3 dB bandwidth (kHz) | 0.5 to 2 | 1.00 | 0.82 | 1.24 |
| Phase margin, worst of vd = -250, 0, +250 mV (deg) | 55 or more | 66.7 | 66.5 | 67.4 |
| Input-referred noise, 0.1 Hz to 1 kHz (uV rms) | 300 | 121 | 125 | 119 |
| Power, divider excluded (uW) | 1.0 | 0.661 | | |
| Power, stretch (uW) | 0.6 | 0.661, missed | | |
| Start-up, t90 from a 100 us ramp (ms) | 1.0 | 0.38 | 0.44 | 0.33 |
| Function, worst settled error of five steps (mV) | 70 (25 at tt) | 2.2 | 34.5 | 38.0 |
| Model against transistors (mV) | 3 | not built | | |
| Even part of the INL, own row (%) | 1.5 | 0.24 | 0.34 | 0.10 |
| vout with the NTC shorted, own row (V) | 1.3 or more | 1.68 | 1.59 | 1.79 |
| vout with the NTC open, own row (V) | 0.58 or less | 0.620, missed | 0.656, missed | 0.577 |
| Settled bias against UT ln 8 / Rb, own row | 0.7 to 1.3 | 1.00 | 0.96 | 1.06 |

The transfer bench also reports the OTA's own figures at tt: gm = 92 nS at the cascoded output, IB = 124 nA, VL = 0.90 V and g = 0.058, against 0.82 V and 0.063 from the kit's slope factors.
The function error at ss_cold and ff_hot is mostly the gain spread (0.90 to 1.12), with an OTA systematic offset of -11 to +9 mV (see doc/failures/ota-systematic-offset.md).
Power at ff_hot (1.98 V, 70 C) is 0.997 uW from the power bench run alone at that corner, where the specification sets no limit.

![Transfer at tt](doc/transfer_tt.png)

The plot is made by `make run` from the transfer bench at tt (schematic).

### Noise

The noise bench drives the channel from the divider's Thevenin equivalent at vd = 0 and refers the vout noise to that source.
At tt its .noise run gives 3.8 uV/rtHz at 100 Hz and 121 uV rms from 0.1 Hz to 1 kHz.
For a hand estimate of the shot-noise floor we count 2 q I from about five devices of 62 nA on the way to the output, which is 3.2e-13 A/rtHz, or 3.4 uV/rtHz at the input with gm = 92 nS.
That is about 100 uV rms over 1 kHz, and the rest of the .noise result is flicker noise and the op-amp.

## Sensor

The benches model the battery sensor as a beta-law NTC with R25 = 10 kOhm and B = 3435 K between vntc (1.8 V) and vin, a 7.15 kOhm resistor in parallel with it, and 3.74 kOhm from vin to ground.
A battery temperature of -20 C to +60 C then maps onto vin = 0.655 to 1.152 V.

| Battery | vin | Thevenin resistance |
|---|---|---|
| -20 C | 0.655 V | 2.38 kOhm |
| 0 C | 0.711 V | 2.26 kOhm |
| 20 C | 0.817 V | 2.04 kOhm |
| 31.4 C | 0.900 V | 1.87 kOhm |
| 40 C | 0.972 V | 1.72 kOhm |
| 60 C | 1.152 V | 1.35 kOhm |

The table is printed by `python3 -m meas.sensor`.
The transfer, offset, trim, ac, loop and noise benches drive vin from the Thevenin equivalent at vd = 0, and the power, start-up and function benches use the whole divider.

## Design for 1.8 V

- Each OTA arm stacks the tail source, a source-degeneration diode (pfet_01v8_lvt), the well-input device and a gate-degeneration diode (nfet_01v8_lvt). The pfet_01v8 input has a threshold near -1.06 V, so the other three are low-threshold parts in weak inversion. At ss_cold and 1.62 V the tail keeps 193 mV, 98 mV over 4 UT (doc/optable.md).
- The source of the vin device sits above its well when vin is low, so the source-well junction is forward biased. The input devices are W/L 500 to keep this under 300 mV. The worst is 264 mV at ss_cold with vin at 0.65 V.
- The op-amp has an nFET input pair because vref at 0.9 V leaves only 0.72 V above it at 1.62 V.
- The bump pair is skewed (five units on the vref arm, one on the vin arm) to cancel the even-order bow that one-sided well drive gives.
- The OTA's output copies are cascoded from the reference, so that both copy drains sit at the same voltage whatever the supply and corner.

## Use

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on these machines.
Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the tests of the measurement code and the whole `signoff run`.
`make run` simulates the whole channel at typical (power-up with the divider stepped, then the transfer sweep) and plots the transfer.
`make optable` writes the operating-point table of the OTA arms.
While designing, one bench at one corner runs as `signoff sim signoff/julep_therm.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the channel top julep_therm |
| benches/ | ngspice decks, one a bench, with the sensor model |
| meas/ | Measurement code that the benches' post scripts run |
| tools/ | Transfer plot and operating-point table |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases and the planted faults |
| doc/ | Design review, operating points and notes on design failures |

## Open items

signoff/pending lists what is not met or not built yet.
In this release that is the Python model and its bench, the OTA core layout with its own analog configuration, and the two planted faults that need them.
The project's own open-NTC row is missed at tt and ss_cold: with the 7.15 kOhm resistor across the NTC, an open NTC puts vin only 32 mV below the span, and the channel's gain and offset spread can bring that back inside the valid readings. A shorted NTC drives vout to 1.59 V or more at every corner, which is clearly out of range.
With the startup bench's ramp stretched to 10 ms (a scratch copy run through signoff sim, not part of the sign-off), the bias comes up during the ramp, at 6.5 ms at tt, 7.3 ms at ss_cold and 6.1 ms at ff_hot.
The bias core starts without its start-up device at ff_hot (doc/failures/bias-self-start-without-startup.md), so the planted start-up fault is caught at tt and ss_cold only.
