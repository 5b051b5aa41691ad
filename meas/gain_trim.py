"""Gain trim bench post script: the channel's gain at code zero, at each gain pin alone and at both end codes."""

import numpy as np

from meas import linearity, post
from meas.gain_taps import by_code, plot_code, range_percent
from meas.rawfile import read_raw

CODES = (0, 1, 2, 4, 8, 16, -32, 31)
PIN_CODES = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: -32}  # gain pin alone, and the code it sets


def gains_by_code(plots, celsius, codes):
    """Gain from the two points of each plot, keyed by its code; every code exactly once."""
    pairs = []
    for plot in plots:
        post.check_temperature(plot["celsius"], celsius, f"plot {plot.name!r}")
        vd, vout = linearity.ordered(plot["vd"], plot["vout"], least=2)
        pairs.append((plot_code(plot), float((vout[-1] - vout[0]) / (vd[-1] - vd[0]))))
    return by_code(pairs, codes)


def pin_errors(gains):
    """Each pin's change of gain against its weight in the code, in mean steps of the range."""
    up, down = range_percent(gains)
    step = (up - down) / 63
    if step <= 0:
        raise linearity.CurveError("the gain does not rise from code -32 to +31")
    return {pin: (100 * (gains[code] / gains[0] - 1)) / step - code for pin, code in PIN_CODES.items()}


def main():
    gains = gains_by_code(read_raw(post.run_folder() / "gain_trim.raw"), post.corner_temperature(), CODES)
    up, down = range_percent(gains)
    errors = pin_errors(gains)
    post.figure("gain_zero", gains[0])
    post.figure("up_pct", up)
    post.figure("down_pct", down)
    for pin, error in errors.items():
        post.figure(f"pin{pin}_error_steps", error)
    worst, _ = linearity.worst(np.abs(list(errors.values())))
    post.figure("pin_error_steps", worst)


if __name__ == "__main__":
    post.main_guard(main)
