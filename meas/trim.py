"""Trim bench post script: input-referred shift of each full-scale code at 0, 27 and 70 C, and its drift."""

import numpy as np

from meas import linearity, post
from meas.offset import offset_mv
from meas.rawfile import read_plot

CODES = ("zero", "up", "down")
TEMPERATURES = (0, 27, 70)  # C, short sweeps
REFERENCE_TEMPERATURE = 27


def shifts(zero, up, down):
    """Each argument is (vd, vout, vref) of one code. Positive figures only when the code
    moves vout the way its name says."""
    base = offset_mv(*zero)
    return {"up_mv": base - offset_mv(*up), "down_mv": offset_mv(*down) - base}


def step_drift_percent(steps):
    """steps maps each temperature to its shifts(). Signed value of the largest
    |step(T) / step(27 C) - 1| in %, over both directions."""
    missing = [degrees for degrees in TEMPERATURES if degrees not in steps]
    if missing:
        raise linearity.CurveError(f"no short sweeps at {', '.join(f'{degrees} C' for degrees in missing)}")
    reference = steps[REFERENCE_TEMPERATURE]
    changes = []
    for name in ("up_mv", "down_mv"):
        if reference[name] <= 0:
            raise linearity.CurveError(f"{name[:-3]} step at {REFERENCE_TEMPERATURE} C is "
                                       f"{reference[name]:.4g} mV")
        for degrees in TEMPERATURES:
            if degrees != REFERENCE_TEMPERATURE:
                changes.append(100 * (steps[degrees][name] / reference[name] - 1))
    _, index = linearity.worst(np.abs(changes))
    return changes[index]


def curve(folder, name, celsius):
    plot = read_plot(folder / f"{name}.raw")
    post.check_temperature(plot["celsius"], celsius, f"{name}.raw")
    return plot["vd"], plot["vout"], float(plot["vref"][0])


def main():
    folder = post.run_folder()
    corner = post.corner_temperature()
    values, steps = {}, {}
    for degrees in TEMPERATURES:
        steps[degrees] = shifts(*(curve(folder, f"trim_{code}_{degrees}c", degrees) for code in CODES))
        for name, value in steps[degrees].items():
            values[name.replace("_mv", f"_{degrees}c_mv")] = value
    at_corner = [degrees for degrees in TEMPERATURES if abs(degrees - corner) <= 0.01]
    if not at_corner:
        raise linearity.CurveError(f"the corner's {corner:g} C is not one of the trim sweeps' temperatures")
    values["up_mv"] = steps[at_corner[0]]["up_mv"]
    values["down_mv"] = steps[at_corner[0]]["down_mv"]
    values["step_drift_pct"] = step_drift_percent(steps)

    for name, value in values.items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
