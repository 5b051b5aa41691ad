# One trim at 27 C does not hold every sample to 1 C

The population rows (population_die at tt, population_die_corners at ss_cold and ff_hot) trim each mismatch sample once at 27 C and read the battery temperature over 0 to 60 C at die 0, 27 and 70 C with that code, each sample within 1 C.
They are not met. Three attempts were made, and the row stays in signoff/pending with the figures of the design that was kept.

## What sets the error

With the gain held over temperature and supply, the die temperature moves a sample's worst error by 0.21 C on average and 0.65 C at most (die_0c_c, die_27c_c and die_70c_c over the 300 samples of `make population`).
What is left is each sample's own gain, which the offset trim cannot touch.
A gain error d shows at 60 C as d times 245 mV, so 1 % is 0.39 C.
Twelve mismatch samples of the transfer bench at tt (`signoff sim signoff/julep_therm.toml transfer --corner tt --samples 12 -j 3`) give a gain sigma of 2.4 %.
The bias current into the OTA has a sigma of 2.6 % over the same samples, and gm over that current 1.0 %, so most of it is jt_bias.
Every mirror in the bias path runs in weak inversion, where a threshold mismatch dV gives a current error of dV / (n UT), and the unit, the OTA leg and the core's pFET mirror each add about 1 %.
INL (0.33 % of span at tt, about 0.25 C) and the trim residual (at most half a step, about 0.15 C) come on top.

## Attempts

1. Gain held over temperature and supply (this release's jt_bias and jt_ota, gain 0.992 at tt). The population bench (`signoff sim signoff/julep_therm.toml population --corner C --samples N -j 4`) gives 0.16 to 1.86 C at tt with 7 of 20 samples over 1 C, 0.36 to 2.07 C at ss_cold with 6 of 10 over, and 0.49 to 1.94 C at ff_hot with 5 of 10 over. Before the gain fix the same bench gave 3.3 to 5.5 C on seven samples. This design is the one kept.
2. Four times the gate area in every core and leg nFET of jt_bias (W = 80 um, L = 8 um stacks) with the gain re-centred. In a scratch copy of the channel with the schematic OTA the gain sigma over 12 seeds fell from 2.5 to 1.8 %, and the population bench gave 0.37 to 1.52 C at tt with 2 of 20 over. But in the channel the unit's loop through the follower oscillated (drain_unit swinging 0.25 to 1.06 V), and the startup, startup_held and brownout rows failed at every corner.
3. Attempt 2 with 2 pF of MIM on drain_unit, which made that node the loop's dominant pole and stopped the oscillation at tt, ss_cold and ff_hot. The larger node then slowed the start: startup_held took 1.31 ms at tt and 1.32 ms at ff_hot and brownout 1.56 ms at ff_hot, over their 1 ms rows. Not kept.

Centring the nominal gain alone does not help. With the OTA leg at 35.5/40 of a unit the gain at tt went from 0.992 to 1.004, and the population at tt gave 0.26 to 2.29 C with 8 of 20 over, because the samples' mean gain already sits about 0.6 % above the nominal.

## What would close it

Scaling every bias device further (16 times the area in the scratch copy) brings the gain sigma to 1.1 %, which leaves a floor of about 0.9 % from the OTA itself (g and its mirrors).
Over 20 samples that still gives about 2 % of gain error at the worst sample, near 0.8 C at 60 C before INL and trim residual, so the row is out of reach with an offset trim alone.
A gain trim, or a second calibration point in the charger's firmware, would close it.
The datasheet's application notes say so.

## Closed by the gain trim

The next release added the gain trim that this note called for: six static pins select the tap of the feedback string that the op-amp holds at vref, and the test at 27 C sets the gain code from the code-zero slope and the nominal step before it sets the offset code.
With both codes from that test, the CI run's population bench gives 0.17 to 0.48 C at tt (20 samples), 0.21 to 0.53 C at ss_cold and 0.24 to 0.52 C at ff_hot (10 each), and both rows are met.
The untrimmed gains of those samples spread from 0.970 to 1.040 (sigma 1.8 % at tt), and after the test they lie within 0.9976 to 1.0010.
