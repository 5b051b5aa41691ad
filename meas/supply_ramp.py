"""Supply ramp bench post script: bias settling after the end of the ramp, and vout held out of the span until then."""

import argparse

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot
from meas.startup import nominal_current, settling_time

# vout over the input span 0.65 to 1.15 V is vref +- 0.25 V times the gain; with the gain trim's
# +-10 % and margin, anything inside vref +- 0.275 V reads as a battery temperature.
VREF = 0.9
SPAN_HALF = 0.275


def first_inside(time, vout, low, high):
    """Time at which vout first lies inside [low, high]."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.shape != vout.shape or time.ndim != 1 or time.size < 2:
        raise linearity.CurveError("time and vout differ in shape or hold too few points")
    if not np.all(np.isfinite(vout)):
        raise linearity.CurveError("vout holds values that are not finite")
    inside = np.flatnonzero((vout >= low) & (vout <= high))
    if inside.size == 0:
        raise linearity.CurveError(f"vout never enters {low:.3f} to {high:.3f} V, so the channel never read")
    return float(time[inside[0]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segments", type=int, required=True, help="unit segments in Rb")
    parser.add_argument("--ramp", type=float, required=True, help="supply ramp time in s")
    parser.add_argument("--raw", default="startup_ramp.raw", help="raw file in the run folder")
    arguments = parser.parse_args()
    plot = read_plot(post.run_folder() / arguments.raw)
    time = plot["time"]
    if time[-1] < arguments.ramp * 1.01:
        raise linearity.CurveError(f"the run ends at {time[-1]:.3g} s, before the ramp's end")
    segment = float(np.median(plot["rseg"]))
    nominal = nominal_current(segment, arguments.segments, post.corner_temperature())
    t90, final = settling_time(time, plot["ibias"], nominal)
    entry = first_inside(time, plot["vout"], VREF - SPAN_HALF, VREF + SPAN_HALF)
    post.figure("t90_after_ramp_ms", 1e3 * (t90 - arguments.ramp))
    post.figure("ib_ratio", final / nominal)
    post.figure("span_entry_ms", 1e3 * entry)
    post.figure("span_after_bias_ms", 1e3 * (entry - t90))


if __name__ == "__main__":
    post.main_guard(main)
