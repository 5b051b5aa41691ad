"""Gain drift bench post script: untrimmed gain over die temperature and over supply."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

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


def figures(by_temperature, by_supply, corner_celsius):
    """by_temperature is (vd, vout, celsius) of the sweeps at 0, 27 and 70 C,
    by_supply is (vd, vout, celsius, vdd) of the sweeps at 1.62, 1.8 and 1.98 V."""
    result = {}

    # die temperature
    vd, vout, celsius = by_temperature
    gains = {}
    for degrees in TEMPERATURES:
        gains[degrees] = gain_where(vd, vout, celsius, degrees, TEMPERATURE_TOLERANCE, f"{degrees} C")
        result[f"gain_{degrees}c"] = gains[degrees]
    result["temp_drift_pct"] = drift_percent(gains, REFERENCE_TEMPERATURE)

    # supply
    vd, vout, celsius, vdd = by_supply
    post.check_temperature(celsius, corner_celsius, "supply sweep", TEMPERATURE_TOLERANCE)
    gains = {}
    for supply in SUPPLIES:
        gains[supply] = gain_where(vd, vout, vdd, supply, SUPPLY_TOLERANCE, f"{supply:.2f} V")
        result[f"gain_{supply:.2f}".replace(".", "v")] = gains[supply]
    result["supply_drift_pct"] = drift_percent(gains, REFERENCE_SUPPLY)
    return result


def main():
    folder = post.run_folder()
    plots = []
    for degrees in TEMPERATURES:
        plot = read_plot(folder / f"gain_drift_{degrees}c.raw")
        post.check_temperature(plot["celsius"], degrees, f"gain_drift_{degrees}c.raw", TEMPERATURE_TOLERANCE)
        plots.append(plot)
    by_temperature = tuple(np.concatenate([plot[name] for plot in plots]) for name in ("vd", "vout", "celsius"))
    plot = read_plot(folder / "gain_drift_supply.raw")
    by_supply = (plot["vd"], plot["vout"], plot["celsius"], plot["vdd"])
    for name, value in figures(by_temperature, by_supply, post.corner_temperature()).items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
