"""Supply rejection bench post script: the least output-referred rejection in each band."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

BANDS = {"low": (1.0, 1e3), "high": (1e3, 10e6)}  # Hz, both ends included


def rejection_db(supply):
    """Output-referred rejection, -20 log10 |vout / vdd|, of each point."""
    magnitude = np.abs(np.asarray(supply))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise linearity.CurveError("the supply response holds a zero or a value that is not finite")
    return -20 * np.log10(magnitude)


def least_in_band(frequency, rejection, low, high):
    """Least rejection with its frequency over low to high, both ends included."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != np.shape(rejection):
        raise linearity.CurveError("frequency and rejection differ in shape")
    if np.any(np.diff(frequency) <= 0):
        raise linearity.CurveError("frequency does not rise")
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise linearity.CurveError(f"the sweep spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                   f"not all of {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if np.count_nonzero(inside) < 2:
        raise linearity.CurveError(f"fewer than two points from {low:g} to {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmin(rejection[inside])]
    return float(rejection[index]), float(frequency[index])


def main():
    plot = read_plot(post.run_folder() / "psrr.raw")
    rejection = rejection_db(plot["supply"])
    frequency = plot["frequency"]
    for band, (low, high) in BANDS.items():
        least, at = least_in_band(frequency, rejection, low, high)
        post.figure(f"rejection_{band}_db", least)
        post.figure(f"rejection_{band}_hz", at)
    for name, at in (("1hz", 1.0), ("1k", 1e3), ("1m", 1e6), ("10m", 10e6)):
        post.figure(f"rejection_{name}_db", float(np.interp(np.log(at), np.log(np.real(frequency)), rejection)))


if __name__ == "__main__":
    post.main_guard(main)
