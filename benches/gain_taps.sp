* julep-therm gain taps: the feedback network alone, tap voltage at every gain code at 0, 27 and 70 C
.include ../cells/jt_feedback.spice

* vout's end of the string at the top of the span and the summing node at vref, so the taps sit
* where they do in the channel. The tap port is the op-amp's gate and carries no current.
vsupply vdd 0 {vdd}
vsum sum 0 {vcm}
vout out 0 {vcm + 0.25}
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
xdut sum out tap vdd 0 gain5 gain4 gain3 gain2 gain1 gain0 jt_feedback
* die temperature as a voltage, so that every plot records where it ran
bcelsius celsius 0 v = temper

.control
save v(out) v(tap) v(celsius)
let top = @vsupply[dc]
set appendwrite

* index = code + 32 with its top bit inverted, as the pins count in two's complement
foreach degrees 0 27 70
  option temp=$degrees
  foreach code -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let index = $code + 32
    let level = top * (floor(index) - 2 * floor(index / 2))
    alter vgain0 dc = $&level
    let level = top * (floor(index / 2) - 2 * floor(index / 4))
    alter vgain1 dc = $&level
    let level = top * (floor(index / 4) - 2 * floor(index / 8))
    alter vgain2 dc = $&level
    let level = top * (floor(index / 8) - 2 * floor(index / 16))
    alter vgain3 dc = $&level
    let level = top * (floor(index / 16) - 2 * floor(index / 32))
    alter vgain4 dc = $&level
    let level = top * (1 - floor(index / 32) + 2 * floor(index / 64))
    alter vgain5 dc = $&level
    op
    let drop = v(out) - v(tap)
    let code = $code + 0 * drop
    let celsius = v(celsius)
    write gain_taps.raw drop code celsius
  end
end
.endc
.end
