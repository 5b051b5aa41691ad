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
