# Holding vout through the driver drew 2.5 uA

The first bias-free hold used two pFET switches gated by ready: one tied ib to vdd, the other pulled the driver's gate (first) to vdd, so that the nFET driver would hold out at vss with no bias.
The hold bench (op-amp as a follower at vcm, ready low and the ib pin carrying nothing from 100 us) gave 38 nV on out, but the op-amp drew 2.5 uA at tt while held.

Cause: with first at vdd the inp device of the pFET pair (gate at vcm) conducts backwards from first into the tail, and from there the inn device (gate on out, now at vss) passes the current into the nFET mirror diode.

Fix: first is left alone. A long-channel inverter (L = 4 um, no static current) makes the inverse of ready, and an nFET switch from out to vss, gated by it, holds out. ib is still tied to vdd, which turns every bias unit off.
The hold bench then gives 2 to 8 uV on out and 0.06 to 0.25 nA of supply current while held at the three locked corners.
