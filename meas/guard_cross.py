"""Guard crossing bench post script: flag edges and the readings while vin is below the span."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

SPAN_LOW = 0.65  # V, lowest valid input
OUTSIDE = 0.60  # V, inputs at and below this must read outside the span


def edges(flag, level=0.5):
    """How many times flag (as a share of vdd) crosses level, either way."""
    flag = np.asarray(flag, dtype=float)
    if flag.size < 2 or not np.all(np.isfinite(flag)):
        raise linearity.CurveError("flag trace is too short or not finite")
    above = flag > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def margin(time, vin, vout):
    """Reading where vin first falls through 0.65 V, less the highest vout while vin is at or below 0.60 V."""
    time, vin, vout = (np.asarray(values, dtype=float) for values in (time, vin, vout))
    if np.any(np.diff(time) <= 0):
        raise linearity.CurveError("time does not rise")
    below = np.flatnonzero(vin < SPAN_LOW)
    if below.size == 0 or below[0] == 0:
        raise linearity.CurveError("vin never falls through 0.65 V from above")
    k = below[0]
    fraction = (vin[k - 1] - SPAN_LOW) / (vin[k - 1] - vin[k])
    reading = vout[k - 1] + fraction * (vout[k] - vout[k - 1])
    outside = vin <= OUTSIDE
    if not np.any(outside):
        raise linearity.CurveError("vin never reaches 0.60 V")
    return 1e3 * (reading - float(np.max(vout[outside])))


def main():
    plot = read_plot(post.run_folder() / "guard_cross.raw")
    post.figure("flag_edges", edges(plot["flag"]), digits=3)
    post.figure("cross_margin_mv", margin(plot["time"], plot["vin"], plot["vout"]))


if __name__ == "__main__":
    post.main_guard(main)
