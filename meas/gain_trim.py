"""Gain trim bench post script: gain at every code, its steps and range, and their drift with die temperature."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_raw

CODES = range(-32, 32)
END_CODES = (-32, 0, 31)
TEMPERATURES = (0, 27, 70)  # C
REFERENCE_TEMPERATURE = 27


def gains_by_code(plots, celsius, codes):
    """Gain from the two points of each plot, keyed by the code that the plot carries.

    Every code must appear exactly once and every plot must have run at celsius.
    """
    gains = {}
    for plot in plots:
        post.check_temperature(plot["celsius"], celsius, f"plot {plot.name!r}")
        code_values = np.unique(np.real(np.asarray(plot["code"])))
        if code_values.size != 1 or code_values[0] != round(code_values[0]):
            raise linearity.CurveError(f"plot {plot.name!r} does not carry one whole code")
        code = int(round(code_values[0]))
        if code in gains:
            raise linearity.CurveError(f"code {code} appears twice")
        vd, vout = linearity.ordered(plot["vd"], plot["vout"], least=2)
        gains[code] = float((vout[-1] - vout[0]) / (vd[-1] - vd[0]))
    missing = sorted(set(codes) - set(gains))
    extra = sorted(set(gains) - set(codes))
    if missing or extra:
        raise linearity.CurveError(f"codes missing {missing} or unexpected {extra}")
    if gains[0] <= 0:
        raise linearity.CurveError(f"gain at code zero is {gains[0]:.4g}")
    return gains


def steps_percent(gains):
    """Gain step from each code to the next, in % of the code-zero gain."""
    codes = sorted(gains)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise linearity.CurveError("codes are not consecutive")
    values = np.array([gains[code] for code in codes])
    return 100 * np.diff(values) / gains[0]


def range_percent(gains):
    """Gain at the highest and the lowest code against code zero, in %."""
    return 100 * (gains[max(gains)] / gains[0] - 1), 100 * (gains[min(gains)] / gains[0] - 1)


def drift_percent(ranges):
    """ranges maps each temperature to (up, down) in %. Signed value of the largest
    |side(T) / side(27 C) - 1| in %, over both sides and the other temperatures."""
    missing = [degrees for degrees in TEMPERATURES if degrees not in ranges]
    if missing:
        raise linearity.CurveError(f"no end codes at {', '.join(f'{degrees} C' for degrees in missing)}")
    reference = ranges[REFERENCE_TEMPERATURE]
    if not (reference[0] > 0 > reference[1]):
        raise linearity.CurveError(f"range at {REFERENCE_TEMPERATURE} C is {reference[0]:.4g} % up "
                                   f"and {reference[1]:.4g} % down")
    changes = [100 * (ranges[degrees][side] / reference[side] - 1)
               for degrees in TEMPERATURES if degrees != REFERENCE_TEMPERATURE for side in (0, 1)]
    _, index = linearity.worst(np.abs(changes))
    return changes[index]


def main():
    folder = post.run_folder()
    corner = post.corner_temperature()
    gains = gains_by_code(read_raw(folder / "gain_trim.raw"), corner, CODES)
    steps = steps_percent(gains)
    up, down = range_percent(gains)
    post.figure("gain_zero", gains[0])
    post.figure("up_pct", up)
    post.figure("down_pct", down)
    post.figure("step_max_pct", float(np.max(steps)))
    post.figure("step_min_pct", float(np.min(steps)))
    post.figure("step_mean_pct", float(np.mean(steps)))

    ranges = {}
    if round(corner) in TEMPERATURES:
        ranges[round(corner)] = (up, down)
    plots = read_raw(folder / "gain_trim_ends.raw")
    for degrees in TEMPERATURES:
        if degrees in ranges:
            continue
        chosen = [plot for plot in plots
                  if np.all(np.abs(np.real(np.asarray(plot["celsius"])) - degrees) <= 0.01)]
        ends = gains_by_code(chosen, degrees, END_CODES)
        ranges[degrees] = range_percent(ends)
    for degrees in TEMPERATURES:
        post.figure(f"up_{degrees}c_pct", ranges[degrees][0])
        post.figure(f"down_{degrees}c_pct", ranges[degrees][1])
    post.figure("range_drift_pct", drift_percent(ranges))


if __name__ == "__main__":
    post.main_guard(main)
