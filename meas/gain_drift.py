"""Gain drift bench post script: untrimmed gain over the box of die temperature and supply."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_raw

TEMPERATURES = (0, 27, 70)  # C
SUPPLIES = (1.62, 1.80, 1.98)  # V
REFERENCE_TEMPERATURE = 27
REFERENCE_SUPPLY = 1.80
TEMPERATURE_TOLERANCE = 0.01  # C
SUPPLY_TOLERANCE = 0.001  # V


def gain_where(vd, vout, condition, value, tolerance, label):
    """Best-fit gain over the points whose condition is within tolerance of value."""
    vd, vout, condition = (np.asarray(array, dtype=float) for array in (vd, vout, condition))
    if not (vd.shape == vout.shape == condition.shape):
        raise linearity.CurveError(f"vectors differ in length ({vd.size}, {vout.size}, {condition.size})")
    picked = np.abs(condition - value) <= tolerance
    if not np.any(picked):
        raise linearity.CurveError(f"no sweep at {label}")
    gain, _ = linearity.best_fit(vd[picked], vout[picked])
    if gain <= 0:
        raise linearity.CurveError(f"gain at {label} is {gain:.4g}")
    return gain


def drift_percent(gains, reference):
    """Signed value of the largest |G / G(reference) - 1|, in %, over every other point."""
    changes = [100 * (gain / gains[reference] - 1) for key, gain in gains.items() if key != reference]
    _, index = linearity.worst(np.abs(changes))
    return changes[index]


def figures(sweeps, corner_celsius, corner_supply):
    """sweeps is (vd, vout, celsius, vdd) of the short sweeps at every pair of TEMPERATURES and
    SUPPLIES. The temperature drift is taken at the corner's supply, the supply drift at the
    corner's temperature, and the box drift over all nine pairs against 27 C and 1.8 V."""
    vd, vout, celsius, vdd = (np.asarray(array, dtype=float) for array in sweeps)
    if not (vd.shape == vout.shape == celsius.shape == vdd.shape):
        raise linearity.CurveError("vectors differ in length")
    corner_degrees = nearest(corner_celsius, TEMPERATURES, TEMPERATURE_TOLERANCE, "C")
    corner_volts = nearest(corner_supply, SUPPLIES, SUPPLY_TOLERANCE, "V")

    gains = {}
    for degrees in TEMPERATURES:
        for supply in SUPPLIES:
            at = np.abs(vdd - supply) <= SUPPLY_TOLERANCE
            label = f"{degrees} C and {supply:.2f} V"
            gains[degrees, supply] = gain_where(vd[at], vout[at], celsius[at], degrees,
                                                TEMPERATURE_TOLERANCE, label)
    result = {f"gain_{degrees}c_{supply:.2f}".replace(".", "v"): gain for (degrees, supply), gain in gains.items()}

    by_temperature = {degrees: gains[degrees, corner_volts] for degrees in TEMPERATURES}
    result["temp_drift_pct"] = drift_percent(by_temperature, REFERENCE_TEMPERATURE)
    by_supply = {supply: gains[corner_degrees, supply] for supply in SUPPLIES}
    result["supply_drift_pct"] = drift_percent(by_supply, REFERENCE_SUPPLY)
    result["box_drift_pct"] = drift_percent(gains, (REFERENCE_TEMPERATURE, REFERENCE_SUPPLY))
    return result


def nearest(value, grid, tolerance, unit):
    """The grid value that value sits on; the corner must be one of the box's points."""
    for point in grid:
        if abs(value - point) <= tolerance:
            return point
    raise linearity.CurveError(f"corner at {value:g} {unit} is not one of {', '.join(f'{point:g}' for point in grid)} {unit}")


def main():
    folder = post.run_folder()
    plots = read_raw(folder / "gain_drift.raw")
    if len(plots) != len(TEMPERATURES) * len(SUPPLIES):
        raise linearity.CurveError(f"gain_drift.raw holds {len(plots)} plots, "
                                   f"{len(TEMPERATURES) * len(SUPPLIES)} expected")
    sweeps = tuple(np.concatenate([np.real(np.asarray(plot[name])) for plot in plots])
                   for name in ("vd", "vout", "celsius", "vdd"))
    for name, value in figures(sweeps, post.corner_temperature(), post.corner_supply()).items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
