"""Wide-input bench post script: readings at the span's ends against the worst readings outside it."""

import os

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

SPAN = (0.65, 1.15)  # V, ends of the valid input span
OUTSIDE = (0.60, 1.20)  # V, inputs at and beyond these must read outside the span
REACH = 0.005  # V, how close the sweep must come to vss and to vdd
LARGEST_STEP = 0.02  # V, a coarser sweep could step over a fold


def figures(vin, vout, vdd):
    vin, vout = linearity.ordered(vin, vout)
    if vin[0] > REACH:
        raise linearity.CurveError(f"sweep starts at {vin[0]:.4g} V, not at vss")
    if vin[-1] < vdd - REACH:
        raise linearity.CurveError(f"sweep ends at {vin[-1]:.4g} V, short of vdd ({vdd:.4g} V)")
    step = float(np.max(np.diff(vin)))
    if step > LARGEST_STEP:
        raise linearity.CurveError(f"sweep steps by up to {1e3 * step:.3g} mV, more than {1e3 * LARGEST_STEP:.3g} mV")

    low_reading, high_reading = np.interp(SPAN, vin, vout)
    low_edge, high_edge = np.interp(OUTSIDE, vin, vout)
    low_worst = max(low_edge, float(np.max(vout[vin <= OUTSIDE[0]])))
    high_worst = min(high_edge, float(np.min(vout[vin >= OUTSIDE[1]])))
    return {
        "reading_065_v": float(low_reading),
        "reading_115_v": float(high_reading),
        "low_max_v": low_worst,
        "high_min_v": high_worst,
        "low_margin_mv": 1e3 * (low_reading - low_worst),
        "high_margin_mv": 1e3 * (high_worst - high_reading),
    }


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise SystemExit("post: SIGNOFF_VDD is not set")
    return float(text)


def main():
    plot = read_plot(post.run_folder() / "wide_input.raw")
    for name, value in figures(plot["vin"], plot["vout"], supply()).items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
