Design review
=============

The architecture was checked against the requirements before any design work, from the requirements
and the plan alone, and a second reading of the plan added two cases (S1 and S2). Each case below keeps its
failing case, severity, fix, the test or run that covers it, and its result in the schematic release.
Results come from ``signoff run signoff/julep_therm.toml`` on the schematic netlists at tt, ss_cold
and ff_hot, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A native-threshold gate-degeneration diode sits in triode near ground and its copies carry many
       times the arm current.
     - high
     - Gate-degeneration diodes, their copies and the bump pair are nfet_01v8_lvt with long L. W/L went
       to 60 so that they hold 4.8 UT at ff_hot.
     - Operating-point table (``make optable``), gain and power rows.
     - Gate-degeneration VGS is 203 to 267 mV at tt and ss_cold. Gain 0.897 to 1.115, power 0.661 uW.
   * - R2
     - Well-junction forward bias at ss_cold over 300 mV with a W/L 50 input device.
     - high
     - Input devices at W/L 500 in deep subthreshold, and an operating-point table.
     - well_bias row at every corner, operating-point table, the ss and 0 C run with vin at 0.65 V.
     - 264 mV worst, at ss_cold with vin at 0.65 V. Headroom over 4 UT at ss_cold is 98 mV at vin = 1.15 V.
   * - R3
     - One-sided well drive bows the transfer (even order) past the INL row.
     - high
     - Confirmed in the first OTA block sweep (2.3 % at tt, 2.6 % at ss_cold). The bump pair is skewed,
       five units on the reference arm and one on the vin arm, which cancels the bow. The model is to
       carry an even-order term.
     - inl row at every corner, the project's inl_even row, the transfer plot.
     - INL 0.26 to 0.50 %, even part 0.10 to 0.34 %.
   * - R4
     - With bodies on vss, Iref = UT ln(K)/Rb, so g is 0.063 and VL 0.82 V, and the gain as first drawn
       is 0.56.
     - high
     - G = 3 g ln(K) Rf/Rb with IB about 124 nA and mirrors of about 1,100 um2. Rf/Rb is 108/39 unit
       segments, because the cascoded output copies give 8 % less current than the plan's.
     - gain and offset_sigma rows, VL and g from the transfer post script.
     - At tt gm = 92 nS, IB = 124 nA, VL = 0.895 V, g = 0.058. Offset sigma 5.35 mV over 50 samples.
   * - R5
     - A 25 nA class-A second stage cuts off while sinking the feedback current at vd = -250 mV.
     - high
     - Second stage sinks 76 nA at tt from 20 repeated units. The loop bench takes the worst of
       vd = -250, 0 and +250 mV.
     - gain, inl, function rows, phase_margin at the span ends.
     - Worst phase margin 66.5 degrees (ss_cold, vd = -250 mV).
   * - R6
     - The transimpedance stage inverts, so the trim and the channel gain can come out with the wrong sign.
     - medium
     - vin drives the OTA input (inn) whose rise makes the OTA sink current from the summing node.
       trim_up switches sink legs.
     - gain row (positive slope), trim rows (positive only when vout moves the named way).
     - Gain +0.997 at tt. Trim up 53.2 to 59.5 mV, down 52.8 to 62.2 mV.
   * - R7
     - The input-referred trim range shrinks at ss_cold below 36 mV.
     - medium
     - Full scale of about 5 nA at tt, tracking Iref.
     - trim_up and trim_down rows at every corner.
     - 52.8 mV least, at ss_cold.
   * - R8
     - Noise referred to vntc reads high by the divider ratio.
     - medium
     - The noise bench drives the channel from the divider's Thevenin equivalent (1.87 kOhm at
       vd = 0) and refers vout noise to that source.
     - noise row, and a hand estimate beside the .noise result in the README.
     - 119 to 125 uV rms against 300 uV. 3.8 uV/rtHz at 100 Hz against a hand estimate of
       3.4 uV/rtHz for the shot-noise floor.
   * - S1
     - Driving one well only misses the INL row, and driving the reference well with an inverted copy
       of vin doubles the gain and halves the trim range.
     - high
     - Held in the first OTA block sweep. Fixed without an inverting amplifier, by the skewed bump pair
       of R3, so gain, trim and budgets are unchanged.
     - As R3.
     - As R3.
   * - S2
     - The start-up time is read against a final current that nothing fixes, so a bias stuck at
       leakage passes.
     - high
     - The startup post script takes the final current as the mean of the last 10 % of a 5 ms run,
       requires it to hold within 2 % of the window before and within 30 % of UT ln 8 / Rb at the
       corner (Rb from a unit segment simulated in the bench), and times the last entry into
       +-10 % of it. Otherwise it reports the whole run length.
     - startup row, the project's startup_final row, the planted start-up fault, and the extractor
       tests for a current stuck at leakage and one still rising at the end of the run.
     - t90 0.33 to 0.44 ms, and the settled current is 0.96 to 1.06 of nominal. The fault reads
       5 ms at tt.

Hard-core release
-----------------

The schematic release's netlists and waveforms were reviewed again before the OTA was drawn, and the
range guard and the static start-up, which changed the architecture, were reviewed once more from their
requirements alone. Results below come from ``signoff run signoff/julep_therm.toml`` with the
extracted jt_ota (C only) and the other blocks as schematics, at tt, ss_cold and ff_hot, unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - H1
     - Below about 0.41 V the vin device's source-to-well junction takes the whole tail current, both
       arms starve and vout climbs back to 0.898 V at vin = 0. A sensor pin shorted to ground reads as
       a battery near 31 C (29 C with the sensor network of the model and datasheet release).
     - high
     - Range guard (jt_range). A detector nFET, gate on vref and source on vin, trips against a
       7 nA leg of jt_bias and parks the op-amp, whose sinks then take vout to vss.
     - The wide_input bench (DC, vin from vss to vdd) and its own rows wide_low and wide_high, 30 mV.
     - Margins 49.8 / 45.0 / 55.4 mV below the span and 47.7 / 42.4 / 54.0 mV above it. The trip is
       at 0.43 V at tt.
   * - H2
     - The first guard had no hysteresis, and its 140 nA injection kicked its own bias node, so it
       chattered at the trip (1,020 flag edges in 1 ms at tt) and lifted vout to 0.76 V with vin
       below the span.
     - high
     - Park the op-amp with a 21 nA current instead of injecting into the summing node, and two
       pull-up units that drop to one once tripped (about 25 mV of hysteresis).
     - The guard_cross bench (vin ramps to 0.30 V and back at 0.2 V/ms) and its own rows
       guard_edges (exactly 2) and guard_cross_margin (30 mV).
     - 2 edges at every corner, margin 49.8 / 44.9 / 55.6 mV. A hold 1 mV under the trip at tt stays
       tripped with no edge (scratch deck).
   * - H3
     - A switch parking the op-amp lifted vout to 2.06 V, 80 mV above vdd, through Cc during
       power-up at ff_hot.
     - medium
     - The park is a current from six op-amp bias units.
     - Power-up transient at ff_hot with vin at 0.654 V (scratch deck).
     - vout peaks at 1.96 V, under vdd. The guard's flag still rises to half the supply for some tens
       of microseconds before the bias runs, which only parks vout low while the output is not yet
       valid. Kept, and stated in the README.
   * - H4
     - With the supply up and the bias core held off, the capacitor start-up does nothing, and the
       core leaves the off state by leakage after 1.3 to 50 ms.
     - high
     - Static start-up: a long hvt detector from gate_p to start, gated by gate_n, an injector from
       gate_p into gate_n, and a sense copy of the core that turns it off. It draws at most 9 pA once
       the core runs.
     - Own rows startup_held and brownout (1 ms), startup_final, and the planted start-up fault, which
       now fails startup_held.
     - Held-off start 0.12 / 0.27 / 0.08 ms, brown-out 0.13 / 0.18 / 0.04 ms, settled bias 1.00 /
       0.96 / 1.06 of UT ln 8 / Rb. The fault fails startup_held at every corner.
   * - H5
     - vout rose 0.29 V above vdd after a dip of the supply to 0 V at ff_hot.
     - medium
     - The overshoot was trapezoidal integration of the op-amp loop ringing after the capacitor
       start-up's kick. Start-up and supply-event benches use gear.
     - brownout bench (vout against the supply after the return).
     - vout stays at or below 1.61 V after the return at every corner. During the fall vout stands up
       to 0.68 V above the collapsing supply for about 1 us, returned through the driver's drain
       junction. No device sees more than vdd.
   * - H6
     - The ss_cold function bench rang at 80 to 120 us of power-up while the bias was low.
     - medium
     - None in the op-amp. The ringing came from the bias overshooting after the capacitor
       start-up's kick, and the static start-up keeps the peak bias at 1.0 to 3.5 times its final
       value.
     - Loop bench at a half and a quarter of the op-amp bias (scratch copy with an ideal sink).
     - Half bias 48.6 to 49.4 deg at vd = -250 mV and 68.7 to 76.6 deg at 0 and +250 mV. Quarter
       bias 65.6 to 77.5 deg at 0 and +250 mV and no crossover at -250 mV, where the sink runs out.
       Nominal 66.3 to 67.2 deg. The loop stays stable while the bias comes up. The ss_cold function bench changes
       direction 3 times in its first 0.5 ms, against 52 before.
   * - H7
     - The transfer residual steps at vd of about -107 mV at tt.
     - low
     - None. It is the kit's DIBL term of pfet_01v8 in the L = 1 to 2 um bin, which reaches its floor
       at 65.9 mV of forward body bias.
     - One input device swept alone against its well (scratch deck).
     - The step is 0.25 % of gm and adds far less than 0.1 % of span to the INL.
   * - H8
     - benches/channel_probed.sp repeats the channel's instances and could drift from the product.
     - medium
     - A test parses both and compares them, with the probe sources taken out and their nodes merged.
     - tests/test_channel_copy.py, with four planted drifts.
     - Passes, and catches each planted drift.
   * - H9
     - Mismatch was run at tt only.
     - medium
     - Own rows offset_sigma_corners (30 samples at ss_cold and ff_hot, sigma at most 12 mV) and
       function_mismatch (20 samples at every corner, each within 70 mV).
     - Those rows.
     - Offset sigma 5.54 mV at tt (50 samples), 5.68 mV at ss_cold and 5.92 mV at ff_hot. Function
       error with mismatch 2.8 to 20.1 mV at tt, 23.2 to 51.2 mV at ss_cold and 22.1 to 54.6 mV at
       ff_hot.
   * - H10
     - The crossings of process, supply, temperature and passives were not run.
     - medium
     - ``make crossings`` runs the transfer, start-up, loop, function, wide-input and guard benches at
       eight crossings and the function bench with 20 mismatch samples at the worst one.
     - doc/crossings.md.
     - Every row holds at the eight crossings. The worst are gain 0.883 (ss_cold_low_rclow) and
       1.139 (ff_hot_high_rchigh), phase margin 60.0 deg and well bias 276 mV (ss_cold_low_rclow),
       and function error 45.7 mV (ff_hot_high_rchigh), whose 20 mismatch samples give 27.2 to
       62.2 mV.
   * - H11
     - The first layout split the tail diode and the cascodes into 5 um fingers. The kit's pfet_01v8
       models change bin at 7 um, so the diode carried 1.66 times the current per um, and the gain
       fell to 0.851 although LVS passed.
     - high
     - Every drawn finger is 7 um wide or more.
     - jt_ota's own row (gm times the channel's Rf, 0.8 to 1.2) in signoff/jt_ota.toml, and every
       channel row on the extracted core.
     - gm Rf 0.996 / 0.937 / 1.063. Channel gain 0.995 / 0.895 / 1.115 against 0.997 / 0.897 / 1.115
       on the schematic.
   * - H12
     - Noise by source, the input devices' parasitic PNP and the op-amp's gain and offset had no run
       of the project's own.
     - low
     - ``make records`` runs the noise_split, pnp and opamp_dc benches at the locked corners.
     - doc/block_figures.md.
     - The OTA gives 114 to 119 uV of the 119 to 126 uV, led by the output copies. The PNP estimate
       is 1.5 to 2.2 pA over the span (vin device). The op-amp has 67 to 70 dB in the channel and 82 to 83 dB
       alone, with 0.65 to 0.76 mV of systematic offset.

Model and datasheet release
---------------------------

The cases below were found while the model, the population, the new sensor network and the datasheet's
supply figures were built and checked. None of them changes the IP's architecture, so no separate review
of the plan was held for this release. Results come from ``signoff run signoff/julep_therm.toml`` with
the extracted jt_ota (C only) and the other blocks as schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - M1
     - An open NTC held vin at 0.618 V, 32 mV below the span, and read 0.620 V at tt and 0.657 V at
       ss_cold, inside the valid readings.
     - high
     - A three-resistor sensor network (21.5 kOhm across the NTC, 2.1 kOhm in series, 8.25 kOhm to
       ground) that maps 0 to 60 C onto 0.656 to 1.145 V and puts the open NTC at 0.466 V and the
       short at 1.435 V. Every Thevenin bench follows it (4.125 kOhm).
     - The sensor_fault bench (one transient: open, 0 C, 60 C, shorted) and its rows ntc_open,
       ntc_short, ntc_open_margin and ntc_short_margin.
     - Open 0.472 / 0.521 / 0.022 V, short 1.41 / 1.36 / 1.46 V, margins 186 / 169 / 596 mV and
       264 / 232 / 302 mV.
   * - M2
     - Over +-250 mV the law's IB, VL and w are nearly degenerate, so a free fit wanders (a scratch fit
       of the tt OTA sweep gave IB from 95 to 148 nA from three starting points) and its parameters mean
       nothing.
     - medium
     - IB is measured as nine times the bias current into the OTA in the same block run, and only VL,
       w, vos and the even term are fitted. The fifth-order residual takes what the law misses.
     - model bench at every corner, tests/test_model.py (a known law is recovered).
     - VL 1.05 / 1.05 / 1.16 V, w 1.13 / 0.93 / 0.99, residual under 0.04 % of the edge current.
   * - M3
     - Block runs of a mismatch sample draw other devices than the channel run of the same seed, so
       the population's prediction would be compared against another circuit.
     - high
     - The block harness instantiates the blocks in one subcircuit in the channel top's instance
       order, so each device takes the same draw.
     - population bench, own row model_temperature (0.05 C).
     - Model against transistors within 0.0023 to 0.0037 C over 20 samples at tt.
   * - M4
     - A bump pair wired to the wrong sides keeps LVS clean and the gain near 1, and only the even
       order moves.
     - high
     - Own row ota_even on the fitted even-order term (-2 to +0.5 % at 250 mV), and the planted
       fault tests/faults/bump_swapped.patch in the schematic and the layout alike.
     - model_ota bench and the fault, which reruns it at every corner.
     - -0.75 / -0.96 / -0.52 % on the design. The fault gives -12.8 % at tt and fails the row.
   * - M5
     - The supply reaches vout with 27 dB of rejection at DC and almost none at 40 to 71 kHz, where a
       charger switches.
     - medium
     - None in this release. The DC figure is the drain conductance of jt_ota's output mirror pFET
       into Rf, and a cascode there would raise it. The datasheet states it with an application note.
     - psrr bench (no row), run by ``make datasheet``.
     - 27.5 / 28.0 / 27.2 dB at 1 Hz, 21.6 / 19.0 / 23.7 dB at 1 kHz, -23.6 / -23.3 / -24.5 dB at
       1 MHz.
   * - M6
     - The model, population and fault benches push CI past its CPU aim.
     - low
     - Sweeps sized by their points, gear and a 10 us ramp in the function bench, and one transient in
       sensor_fault (doc/failures/ci-time-dc-points-and-power-up.md).
     - .ci/run on a clean clone.
     - .ci/run took 8.5 and 9.6 minutes and 53 and 62 CPU-minutes on 8 cores in two runs on a clean clone, with every row met.

Results of the earlier cases in this release, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - Case
     - Result in this release
   * - R1
     - Gain 0.895 to 1.115, power 0.673 uW. Unchanged.
   * - R2
     - 263 mV worst, at ss_cold with vin at 0.65 V. Unchanged.
   * - R3, S1
     - INL 0.28 to 0.51 %, even part 0.16 to 0.35 %. The model's even term is -0.52 to -0.96 % of
       the OTA current at 250 mV.
   * - R4
     - The fitted law gives gm Rf 1.000 / 0.901 / 1.119 and g 0.058 / 0.054 / 0.061, which with
       Rf/Rb = 108/39 and the bias at 1.00 / 0.96 / 1.06 of UT ln 8 / Rb gives the channel's gain
       (datasheet, gm R tracking).
   * - R5
     - Worst phase margin 66.3 degrees (ss_cold). Unchanged.
   * - R6
     - Gain positive, trim up 53.3 to 59.6 mV and down 52.9 to 62.3 mV. The model's trim bits have the
       signs the names say at every corner.
   * - R7
     - 52.9 mV least, at ss_cold. Unchanged.
   * - R8
     - 119 to 126 uV rms. The Thevenin equivalent is now 4.125 kOhm, and the model gives 116 to
       122 uV from its named sources.
   * - S2
     - t90 0.22 to 0.30 ms, settled bias 0.96 to 1.06 of nominal, and the fault still fails
       startup_held at every corner.
   * - H1, H2
     - Margins 49.8 / 45.0 / 55.4 mV below the span and 47.7 / 42.4 / 54.0 mV above it, 2 guard
       edges at every corner. An open NTC now sits in the guard's trip band and reads low in either
       state (M1).
   * - H3, H5, H6
     - Not rerun in this release (scratch decks of the hard-core release). The function bench now
       powers up in 10 us with gear and reads the same.
   * - H4
     - Held-off start 0.12 / 0.27 / 0.08 ms, brown-out 0.14 / 0.18 / 0.04 ms.
   * - H7
     - Not rerun. The model's fifth-order residual, which would carry the step, is under 0.04 % of
       the edge current.
   * - H8
     - tests/test_channel_copy.py passes and catches each planted drift.
   * - H9
     - Offset sigma 5.54 / 5.68 / 5.92 mV. Function error with mismatch 2.8 to 20.0 mV at tt, 23.1 to
       51.0 mV at ss_cold and 21.7 to 54.5 mV at ff_hot.
   * - H10
     - Rerun with the sensor_fault and model_ota benches added (``make crossings``, doc/crossings.md).
       Every row holds at the eight crossings. The worst function error is 45.5 mV
       (ff_hot_high_rchigh), whose 20 mismatch samples give 26.6 to 62.0 mV. An open NTC reads at most
       0.526 V, the margins are at least 168 and 228 mV, and ota_even lies from -1.15 to -0.32 %.
   * - H11
     - gm Rf 0.996 / 0.937 / 1.063 on jt_ota alone.
   * - H12
     - Not rerun in this release. doc/block_figures.md holds the hard-core release's records.

Gain over temperature and supply release
----------------------------------------

The second plan's first step was reviewed from the specification and the plan alone before any design
work, which gave E1 to E3. The cases G1 to G5 were found while the bias, the OTA's mirrors and the new
benches were built and checked. The fixes change jt_bias's architecture (cascoded legs, a VEB / Rc
branch and a start-up that watches another node), which E1 and E2 had reviewed in outline, and no
separate review of the built cells was held. Results come from ``signoff run signoff/julep_therm.toml``
in the CI run of this release, with the extracted jt_ota (C only) and the other blocks as schematics,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - E1
     - A CTAT share subtracted from the PTAT reference makes the gain's drift over temperature worse
       (+12 % becomes about +22 %).
     - high
     - The CTAT share is added: the OTA's leg is 92 % of UT ln 8 / Rb and 8 % of VEB / Rc at tt. Its
       process spread was checked at ss and ff, which ruled out a VGS in place of VEB (G1).
     - gain_drift bench and its own rows at every corner, gain_tight, the gain_temperature record, and
       the crossings.
     - Gain at 0 and 70 C against 27 C: +0.26 / +0.17 / +0.69 % worst. Gain 0.992 / 0.996 / 0.994 V/V,
       and 0.990 / 0.998 / 0.982 at 27 C and 1.8 V for tt, ss and ff process.
   * - E2
     - A cascode on the OTA tail does not fit at ss_cold, so the supply term of VL must be found in the
       arm.
     - high
     - The bias mirror and its legs are cascoded. The supply term was not in the arm: the block runs of
       ``make drift`` put it in the OTA's pFET mirrors, whose L = 20 um devices have about 9 %/V of
       drain conductance in weak inversion in the kit's cards (G2). The tail stays one device a unit.
     - gain_drift bench, the operating-point table at ss_cold at both ends of the span
       (``make optable``), the gain row at ss_cold.
     - Gain at 1.62 and 1.98 V against 1.8 V: -0.45 / -0.75 / -0.34 % worst. The tail keeps 184 mV at
       ss_cold and 1.62 V with vin at 1.15 V, 90 mV over 4 UT.
   * - E3
     - The 1 C battery-temperature aim does not close on its own budget, and a trim whose step follows
       UT / g leaves 14 % of the offset at 70 C.
     - high
     - The trim leg is 60 % PTAT and 40 % VEB / Rc, so the step referred to the input is flat over
       temperature. The population trims each sample once at 27 C and reads it at 0, 27 and 70 C die.
     - trim bench at 0, 27 and 70 C (trim_drift), population bench (population_die and
       population_die_corners).
     - Trim step within +1.07 / +1.24 / +0.60 % of its 27 C value. The population rows are missed:
       0.16 to 1.86 C at tt and 0.35 to 2.06 C at the extreme corners, set by each sample's gain
       (G5). They stand in signoff/pending after three recorded attempts.
   * - G1
     - A VSG over Rc share, from a pfet_01v8_lvt, held the gain's shape over temperature but moved it
       from 0.941 (ss) to 0.890 (ff) at 27 C, because the lvt threshold's process spread is 20 % of
       the VSG.
     - high
     - VEB of the kit's vertical PNP over Rc, with the PNP's base on the diode that takes the Rc
       current and a small pair and follower that force the top of Rc to the emitter
       (doc/failures/gain-ctat-vgs-process-spread.md).
     - gain_temperature record at tt, ss and ff, gain_tight at every corner.
     - Process moves the gain -0.8 to +0.8 % at 27 C and 1.8 V.
   * - G2
     - With the bias legs cascoded, the gain still rose 4.4 % over the supply range at tt: the OTA's
       tail and output mirrors followed vdd through their drain conductance.
     - high
     - The tail mirror and the output mirror are drawn as L = 4 um fingers with the same gate area
       (doc/failures/ota-tail-mirror-drain-conductance.md). DRC and LVS stay clean, and the cell shrank
       to 56,502 um2.
     - gain_drift bench, ``signoff run signoff/jt_ota.toml`` (DRC, LVS, gm_rf row).
     - Supply drift as in E2. The OTA's output conductance fell from 3.9 to 0.52 nS and its systematic
       offset from -11 to +9 mV to -0.6 to +2.5 mV (model bench).
   * - G3
     - The first cascoded bias started in 2.3 ms at tt, and after a brown-out at ss_cold it stalled: the
       cascodes took their gate from drain_unit, which a unit held on by gate_n's leftover charge kept
       low, and the detector on gate_n saw a live core.
     - high
     - Small cascodes (W = 8 um, L = 1 um), and a detector and sense device on drain_unit
       (doc/failures/bias-cascode-start-up.md). The start-up fault patch was redrawn for the new cell.
     - startup, startup_held and brownout rows at every corner, the start-up fault, eight mismatch
       seeds of a start-up and brown-out deck of the bias (scratch, not kept).
     - With G6's follower, t90 0.21 / 0.28 / 0.16 ms, held-off 0.17 / 0.18 / 0.10 ms, brown-out
       0.14 / 0.27 / 0.11 ms. The fault fails startup_held at every corner.
   * - G4
     - Four times the gate area in jt_bias's nFETs, which cut the gain's sigma over mismatch from 2.5 to
       1.8 %, made the unit's loop through the follower oscillate in the channel, and the 2 pF that
       damped it slowed the held-off start and brown-out past 1 ms.
     - medium
     - Not kept. Recorded as the second and third attempts at the population rows
       (doc/failures/population-gain-mismatch.md).
     - startup, startup_held and brownout benches on the trial cell.
     - Trial figures only: 2 of 20 samples over 1 C at tt, start-up rows missed.
   * - G5
     - One offset trim cannot remove a part's gain error, and the bias's weak-inversion mirrors give a
       gain sigma of 2.4 % over mismatch.
     - high
     - None within the offset trim. The datasheet asks the firmware for a gain calibration.
     - population bench at every locked corner, 12 mismatch samples of the transfer bench at tt.
     - population_die and population_die_corners missed as in E3.
   * - G6
     - The cascoded bias rang at about 11 kHz after start-up for a millisecond, close to oscillating,
       because the follower's small current left gate_n's pole near drain_unit's.
     - medium
     - The follower runs at Iref/3 instead of Iref/12 (doc/failures/bias-follower-ringing.md).
     - startup bench and its plot, startup_held and brownout rows.
     - At tt the bias current swings under 0.05 nA peak to peak 0.5 to 0.7 ms after the ramp (1 nA
       before), t90 0.21 / 0.28 / 0.16 ms, held-off 0.17 / 0.18 / 0.10 ms, brown-out 0.14 / 0.27 /
       0.11 ms. Power 0.739 uW.
   * - G7
     - At the fs crossing the gain rises 3.8 % from 27 to 70 C, because the source-degeneration diode
       falls to 78 mV (2.6 UT) there and degenerates less.
     - medium
     - None in this release. A diode at W/L 6 only halves the rise and costs ss_cold headroom
       (doc/failures/gain-drift-fs-crossing.md).
     - ``make crossings`` (gain_drift bench at eight crossings).
     - +3.8 % at fs_tt, the only miss of ``make crossings``. The gain lies within 0.981 to 1.006 at
       every crossing.
   * - G8
     - The new benches and the population at the extreme corners lengthen CI.
     - low
     - Few-point sweeps (five points a temperature or supply in gain_drift, five about vd = 0 in
       the trim bench's extra sweeps), 10 population samples at ss_cold and ff_hot.
     - .ci/run on a clean clone.
     - .ci/run took 15.5 minutes and 99 CPU-minutes on 8 cores on a clean clone, against 8.5 to 9.6
       minutes before. Both configurations ran whole; julep_therm ends in SIGNOFF OPEN on the two
       pending population rows.

Results of the earlier cases in this release, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - Case
     - Result in this release
   * - R1
     - Gain 0.992 to 0.996, power 0.739 uW.
   * - R2
     - 267 mV worst, at ss_cold with vin at 0.65 V. The tail keeps 90 mV over 4 UT at ss_cold with
       vin at 1.15 V (``make optable``).
   * - R3, S1
     - INL 0.22 to 0.47 %, even part 0.09 to 0.31 %. The model's even term is -0.27 to -0.92 % of the
       OTA current at 250 mV.
   * - R4
     - The fitted law gives gm Rf 0.996 / 1.001 / 0.999 and g 0.060 / 0.059 / 0.061. The bias is now
       0.97 / 0.99 / 0.95 of UT ln 8 / Rb by design, with its VEB / Rc share.
   * - R5
     - Worst phase margin 64.3 degrees (ss_cold).
   * - R6
     - Gain positive, trim up 57.2 to 57.5 mV and down 56.7 to 60.1 mV.
   * - R7
     - 56.7 mV least, at ss_cold. The step no longer shrinks at 0 C (E3).
   * - R8
     - 121 to 129 uV rms. The model gives 117 to 126 uV from its named sources.
   * - S2
     - See G3 and G6. Settled bias 0.95 to 0.99 of UT ln 8 / Rb.
   * - H1, H2
     - Margins 49.3 / 49.9 / 49.1 mV below the span and 47.7 / 47.3 / 48.3 mV above it, 2 guard
       edges at every corner.
   * - H3, H5, H6, H7, H12
     - Not rerun in this release. doc/block_figures.md still holds the records of the release in which
       ``make records`` last ran.
   * - H4
     - See G3 and G6.
   * - H8
     - tests/test_channel_copy.py passes.
   * - H9
     - Offset sigma 5.61 / 5.24 / 5.69 mV. Function error with mismatch 2.4 to 19.4 mV at tt, 2.0 to
       18.2 mV at ss_cold and 1.9 to 19.8 mV at ff_hot, down from up to 54.5 mV, because the gain
       and the OTA's systematic offset no longer move with the corner.
   * - H10
     - Rerun with the gain_drift and trim benches added (``make crossings``, doc/crossings.md). The
       gain lies within 0.981 to 1.006 at every crossing. The only miss is G7. The worst function
       error is 6.8 mV (fs_tt), whose 20 mismatch samples give 1.7 to 22.3 mV.
   * - H11
     - gm Rf 1.027 / 1.011 / 1.050 on jt_ota alone, DRC and LVS clean on the L = 4 um mirrors.
   * - M1
     - Open 0.473 / 0.469 / 0.019 V, short 1.41 / 1.40 / 1.41 V, margins 184 / 187 / 637 mV and
       264 / 259 / 270 mV.
   * - M2, M3
     - VL 1.01 / 0.95 / 1.19 V, w 1.16 / 1.10 / 0.91. Model against transistors within 0.0021 to
       0.0030 C over 20 samples at tt.
   * - M4
     - -0.56 / -0.92 / -0.27 %. The bump fault still fails ota_even (faults check).
   * - M5
     - 44.7 / 43.5 / 45.2 dB at 1 Hz with the L = 4 um output mirror (G2), still near 0 dB at 40 to
       67 kHz (psrr bench, ``make datasheet``).
   * - M6
     - See G8.

Gain trim and bias loop release
-------------------------------

The plan's section on the gain trim and the bias loop was reviewed from the specification, the whole
plan and the built cells before any design work, which gave T1 to T5. The cases T6 to T9 were found
while the tap string, the bias compensation, the model's test and the new benches were built and
checked. Results come from ``signoff run signoff/julep_therm.toml`` in the CI run of this release,
with the extracted jt_ota (C only) and the other blocks as schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - Switches in the feedback current path are near the segment that they bypass at ss_cold (a 10 um
       transmission gate is 41 kOhm against a 60 kOhm LSB), so steps shrink, the code can run
       backwards and code zero moves every untrimmed row.
     - high
     - Tap selection: the string is 97 unit segments and 64 tap segments of 33 um, Cf spans it, and a
       binary tree of single lvt switches (126 devices, one level a pin, no inverter) takes one of the
       64 taps to the op-amp's inverting input. The switches carry only the op-amp's input current.
       Code zero selects tap32, whose resistance to vout is the old Rf.
     - gain_trim_up, gain_trim_down and gain_trim_pins on the channel (gain_trim bench),
       gain_trim_step, gain_trim_monotonic and gain_trim_drift on the feedback network at every code
       (gain_taps bench), phase_margin at codes 0, +31 and -32, bandwidth_up31 and bandwidth_down32,
       every untrimmed row with the pins low, and the tap-switch fault.
     - +9.73 to +9.75 % and -10.03 to -10.05 %. Steps 0.305 to 0.317 % of the gain at every code and
       corner. Range within 0.23 % of its 27 C value at 0 and 70 C. Each pin within 0.02 steps of its
       weight. Gain at code zero 0.992 / 0.996 / 0.995 V/V, as before.
   * - T2
     - The 1 C budget did not close: INL and the trim step alone take 0.26 to 0.38 C, and die
       temperature moved a sample by 0.65 C.
     - high
     - The population prints each sample's die-temperature share and splits it into offset drift and
       gain drift, from a line fitted at each die temperature. The gain trim removed the larger error,
       each part's own gain.
     - population_die and population_die_corners, and the split printed by the population bench.
     - Worst error 0.17 to 0.48 C at tt, 0.21 to 0.53 C at ss_cold and 0.24 to 0.52 C at ff_hot: met.
       Over the 300 samples of ``make population`` the worst is 0.58 C, and the die share is 0.22 /
       0.22 / 0.34 C on average and 0.49 / 0.37 / 0.53 C at worst, so the 0.4 C aim is met on average
       only. The gain drift is the larger part in 178 of 200 samples at tt and 50 of 50 at ff_hot,
       where the OTA's g rises above 50 C. It was not cut further (see README, Open items).
   * - T3
     - The bias's own loop rang at 19 to 24 kHz with a Q of 4 to 6 (about 12 degrees of margin), and
       charge on drain_unit broke the 1 ms start-up rows.
     - high
     - 2.95 pF of MIM from unit_low to gate_n. The unit's cascode diode passes drain_unit's swing to
       unit_low, so it acts across the follower and adds no charge to drain_unit, which the start-up
       detector watches. Three other places were tried first (doc/failures/bias-compensation-*.md).
     - bias_loop_pm (bias_loop bench, the loop broken at gate_n in the whole channel), startup,
       startup_held, brownout, startup_final and the start-up fault.
     - 74.8 / 77.7 / 72.0 degrees. Start-up 0.20 / 0.22 / 0.20 ms, held-off 0.16 / 0.17 / 0.21 ms,
       brown-out 0.42 / 0.69 / 0.22 ms. The start-up fault still fails startup_held at every corner.
   * - T4
     - Five bits at 0.55 % leave no room for the segments' mismatch, and a population that picks the
       gain code from each sample's own segments would not see it.
     - medium
     - Six bits at 0.31 %, and the model picks the gain code from the code-zero slope at vin = 0.70
       and 1.10 V and the nominal step (0.314 %) alone, as a test can.
     - Population rows, and the trimmed gain printed for each sample.
     - Trimmed gain 0.9976 to 1.0010 over the 40 samples, against 0.970 to 1.040 before trim.
   * - T5
     - The plan kept julep_therm's ports while adding gain pins, and the dual channel had no gain trim.
     - low
     - gain_trim5 to gain_trim0 are new julep_therm ports after the offset pins, tied to vss in every
       untrimmed bench. The dual channel gets its own in its release.
     - tests/test_channel_copy.py, every untrimmed row.
     - All rows at code zero as listed above.
   * - T6
     - With Cf at the summing node and the op-amp input up to 63 tap segments away, the loop lost 10
       to 15 degrees: 47.6 degrees at tt with code -32.
     - high
     - Cc 1.2 pF instead of 0.77 pF. Cf on the tap port gave 60 to 63 degrees too, but put Cf's
       current through the switches, and was dropped (doc/failures/gain-trim-string-pole.md).
     - phase_margin at codes 0, +31 and -32 and vd = -250, 0 and +250 mV, bandwidth rows.
     - 62.5 / 62.3 / 63.1 degrees, crossover 13 to 20 kHz. Bandwidth 0.83 to 1.27 kHz at every code.
   * - T7
     - The 126 switches doubled the cost of every DC point (the transfer bench took 172 s instead of
       77 s at tt), which would have taken CI far past 20 minutes.
     - medium
     - Operating-point guesses for the DC benches with tighter tolerances (benches/nodeset.sp, made by
       ``make nodeset``), one shared sweep for the model harness's blocks, and the step at every code
       read on the feedback network alone (doc/failures/gain-trim-dc-point-cost.md).
     - tests/test_nodeset.py holds the guesses to the cells' nets, and the transfer and trim benches
       give the same figures with and without them. CI time.
     - Transfer 35 s at tt with the same figures. .ci/run took 15.1 minutes (111 CPU-minutes) on 8 cores.
   * - T8
     - The trim leg's CTAT device, one W = 14 um device, carried 4.5 CTAT units, not 3.5, because of
       the kit's narrow-width effect.
     - low
     - Five repeated W = 4 um units (46 % of the trim leg at tt)
       (doc/failures/trim-ctat-narrow-width.md).
     - trim_drift at every corner.
     - +0.87 / +1.32 / -0.36 %.
   * - T9
     - The switch tree's junctions take about 46 pA from the string at ff_hot, which moved the model
       0.47 mV away from the channel.
     - low
     - The model reads the string's loss from the harness and lumps it at the summing node.
     - model row at ff_hot.
     - 0.051 / 0.049 / 0.070 mV (locked limit 3 mV, own stretch 1 mV).

Results of the earlier cases in this release, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - Case
     - Result in this release
   * - R1, R2, R3, S1, R7, R8
     - Gain 0.992 to 0.996, power 0.741 uW. Well bias 267 mV worst. INL 0.21 to 0.47 %, even part 0.09
       to 0.31 %. Trim 58.7 mV least. Noise 121 to 129 uV rms.
   * - R5
     - Worst phase margin 62.3 degrees (ss_cold), now over three gain codes as well (T6).
   * - H1, H2, H9, M1
     - Margins 49.1 to 49.9 mV below the span and 47.3 to 48.4 mV above it, 2 guard edges at every
       corner. Offset sigma 5.89 / 5.46 / 6.01 mV. Function with mismatch 17.1 to 18.6 mV worst.
       NTC margins 184 mV or more.
   * - H3, H5, H6, H7, H12
     - ``make records`` rerun on this release's cells (doc/block_figures.md).
   * - H10, G7
     - The gain_drift bench was run at the eight crossings on this release's cells. See doc/crossings.md
       for the rest, which was not rerun.
   * - E1, E2, E3
     - Gain over the nine pairs of temperature and supply within -0.53 to +1.04 % of 27 C and 1.8 V
       (gain_drift_box). Trim step within 1.32 % of its 27 C value.

Supply events and ADC release
-----------------------------

The cases below were found by running the model and datasheet release with jt_ota extracted, as the
charger's supply and monitor ADC would use it. Results come from ``signoff sim`` runs of the named
benches at the locked corners on this release's cells, and from the op-amp's own signoff run where
stated.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - P1
     - On a 100 ms ramp at ss_cold the core crept at 1 nA and reached 90 % 1.0 ms after the ramp,
       and vout read 0.9 to 1.19 V, a battery temperature, with no bias.
     - high
     - A kick stage (inverter with an lvt input after start) drives the injector to vdd whatever
       gate_p does. A bias-ready timer with a headroom check holds the op-amp's output at vss,
       without bias, until the bias runs (doc/failures/bias-slow-ramp-start.md).
     - ramp_1ms, ramp_10ms and ramp_100ms rows (t90 and parked) at every corner, hold row,
       startup_held and brownout rows, the start-up fault.
     - The bias settles before the ramp ends at every corner. vout enters the span 0.12 to 14.7 ms
       after the bias settles. Held-off start 0.14 to 0.31 ms, brown-out 0.51 to 0.82 ms. After a
       brown-out ready can rise early (README, Open items).
   * - P2
     - A 2 pF sampling capacitor reset to a rail kicked vout by hundreds of millivolts and vout took
       up to 259 us to recover within 0.44 mV.
     - medium
     - nFET output driver, 4.4 pF reservoir and a pull-up boost, with no more supply current.
     - kickback_recovery row (100 us) at every corner.
     - 54 / 68 / 41 us worst at tt / ss_cold / ff_hot (op-amp signoff run), 51 us at tt on this
       release's cells. Acquisition time of 100 us stated in the datasheet.
   * - P3
     - Supply rejection near 0 dB from 11 to 100 kHz: the pFET driver was a diode from vdd to vout.
     - high
     - nFET driver behind an lvt pFET input pair; tap switch wells on the summing node.
     - psrr_low and psrr_high rows at every corner.
     - psrr_high met (28.6 dB at tt). psrr_low 37.4 dB at tt, pending with out_of_reach after three
       attempts: the OTA's output mirror is the remaining path.
   * - P4
     - met2 covered the gates of the matched devices unequally (arm a 34.9 against arm b 44.5 um2),
       and the PNP record used the schematic's junctions.
     - low
     - Every met2 track runs over its whole row; the PNP record reads the drawn junctions from the
       extraction (108 um2, 609 um).
     - tools/gate_cover.py with tests/test_gate_cover.py, signoff run signoff/jt_ota.toml,
       ``make records``.
     - 44.8 um2 on each arm, every matched group equal. DRC and LVS clean, 56,502 um2. PNP 1.5 to
       2.2 pA over the span.
   * - P5
     - The vin pin current was not stated.
     - low
     - vin_current bench, stated in the datasheet.
     - vin_current bench by hand at three corners.
     - 7 to 122 pA over the span, 2.2 to 10.2 nA at 0.47 V, up to 146 nA at vin = 0.
   * - P6
     - With the bias-ready timer joined to the op-amp's hold, DC points that found no Newton path
       fell back to gmin stepping, which passes through the held state, and then to a 10 us
       power-up transient that returned the held output: offset samples of 206 and -13,680 mV,
       population readings of vin = 0.
     - high
     - DC guesses for the op-amp's nets (``make nodeset``); a 3 ms fallback transient in the
       sign-off's start-up file (doc/failures/dc-fallback-held-output.md).
     - The offset, population, gain_trim, wide_input and model rows through CI.
     - Offset at ss_cold 5.90 mV over 30 samples in 34 s (signoff sim). Not solved: the CI run on a
       clean clone of 6fc45b4 failed gain_trim_down and gain_trim_pins at ss_cold, model_temperature
       at one tt sample and one ss_cold population sample, all at fallback points, and took 26.8
       minutes. With the switch tree's nets guessed and the guesses in the gain_trim deck, the CI run
       of 5a61d7a met the gain trim rows and missed three population rows at tt at fallbacks in the
       0 and 70 C die sweeps. Listed in signoff/pending.
   * - P7
     - Dropouts of 0.1 to 3 ms left drain_unit near 0.45 V; no kick, bias off at ss_cold.
     - high
     - Live device, a 1/20 unit copy on gate_n, under the sense device; switch-tree DC guesses.
     - dropout row, start-up fault.
     - 0.04 to 0.28 ms at every corner (CI, 5a61d7a).
