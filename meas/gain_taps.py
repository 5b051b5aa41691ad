"""Gain taps bench post script: the gain step at every code and the trim range, from the feedback network alone.

The channel's gain is gm R(tap to vout), so its ratio between two codes is the ratio of the voltage
drops from vout to the selected tap with one current in the string.
"""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_raw

CODES = range(-32, 32)
TEMPERATURES = (0, 27, 70)  # C
REFERENCE_TEMPERATURE = 27


def plot_code(plot):
    """The one whole code that a plot carries."""
    code_values = np.unique(np.real(np.asarray(plot["code"])))
    if code_values.size != 1 or code_values[0] != round(code_values[0]):
        raise linearity.CurveError(f"plot {plot.name!r} does not carry one whole code")
    return int(round(code_values[0]))


def by_code(pairs, codes, where=""):
    """{code: value} from (code, value) pairs, every code of codes exactly once and a positive value at zero."""
    values = {}
    for code, value in pairs:
        if code in values:
            raise linearity.CurveError(f"code {code} appears twice{where}")
        values[code] = value
    missing = sorted(set(codes) - set(values))
    extra = sorted(set(values) - set(codes))
    if missing or extra:
        raise linearity.CurveError(f"codes missing {missing} or unexpected {extra}{where}")
    if values[0] <= 0:
        raise linearity.CurveError(f"value at code zero is {values[0]:.4g}{where}")
    return values


def values_by_code(plots, name, celsius, codes):
    """One value a code, from the plots that ran at celsius; every code exactly once."""
    pairs = []
    for plot in plots:
        temperature = np.real(np.asarray(plot["celsius"]))
        if not np.all(np.abs(temperature - celsius) <= 0.01):
            continue
        value = np.real(np.asarray(plot[name]))
        if value.size != 1 or not np.isfinite(value[0]):
            raise linearity.CurveError(f"plot {plot.name!r} does not hold one finite {name}")
        pairs.append((plot_code(plot), float(value[0])))
    return by_code(pairs, codes, f" at {celsius:g} C")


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
        raise linearity.CurveError(f"no range at {', '.join(f'{degrees} C' for degrees in missing)}")
    reference = ranges[REFERENCE_TEMPERATURE]
    if not (reference[0] > 0 > reference[1]):
        raise linearity.CurveError(f"range at {REFERENCE_TEMPERATURE} C is {reference[0]:.4g} % up "
                                   f"and {reference[1]:.4g} % down")
    changes = [100 * (ranges[degrees][side] / reference[side] - 1)
               for degrees in TEMPERATURES if degrees != REFERENCE_TEMPERATURE for side in (0, 1)]
    _, index = linearity.worst(np.abs(changes))
    return changes[index]


def nearest_temperature(celsius):
    for degrees in TEMPERATURES:
        if abs(degrees - celsius) <= 0.01:
            return degrees
    raise linearity.CurveError(f"the corner's {celsius:g} C is not one of the bench's temperatures")


def main():
    plots = read_raw(post.run_folder() / "gain_taps.raw")
    corner = nearest_temperature(post.corner_temperature())
    ranges = {}
    for degrees in TEMPERATURES:
        gains = values_by_code(plots, "drop", degrees, CODES)
        steps = steps_percent(gains)
        ranges[degrees] = range_percent(gains)
        if degrees == corner:
            post.figure("step_max_pct", float(np.max(steps)))
            post.figure("step_min_pct", float(np.min(steps)))
            post.figure("step_mean_pct", float(np.mean(steps)))
        post.figure(f"up_{degrees}c_pct", ranges[degrees][0])
        post.figure(f"down_{degrees}c_pct", ranges[degrees][1])
    post.figure("range_drift_pct", drift_percent(ranges))


if __name__ == "__main__":
    post.main_guard(main)
