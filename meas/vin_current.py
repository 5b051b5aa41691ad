"""vin current bench post script: the current into the vin pin over the span and below it."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

SPAN = (0.65, 1.15)
OPEN_NTC = 0.47  # V, vin with the NTC open


def main():
    plot = read_plot(post.run_folder() / "vin_current.raw")
    vin, current = linearity.ordered(plot["vin"], plot["iin"], least=10)
    if not np.all(np.isfinite(current)):
        raise linearity.CurveError("the pin current holds values that are not finite")
    inside = (vin >= SPAN[0] - 1e-6) & (vin <= SPAN[1] + 1e-6)
    below = vin < SPAN[0] - 1e-6
    if np.count_nonzero(inside) < 3 or np.count_nonzero(below) < 3:
        raise linearity.CurveError("the sweep does not cover the span and the range below it")
    post.figure("span_max_pa", 1e12 * float(np.max(np.abs(current[inside]))))
    post.figure("below_max_na", 1e9 * float(np.max(np.abs(current[below]))))
    post.figure("open_ntc_na", 1e9 * float(np.interp(OPEN_NTC, vin, current)))


if __name__ == "__main__":
    post.main_guard(main)
