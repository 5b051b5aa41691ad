"""What every bench post script shares: where the run is, and how figures are printed."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.linearity import CurveError
from meas.rawfile import RawFileError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise SystemExit("post: SIGNOFF_TEMP is not set")
    return float(text)


def corner_supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise SystemExit("post: SIGNOFF_VDD is not set")
    return float(text)


def check_temperature(celsius, expected, label, tolerance=0.01):
    """Stop unless every point of a sweep ran at the expected die temperature (C)."""
    celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
    if celsius.size == 0:
        raise CurveError(f"{label} holds no points")
    # written as not-within so that a NaN counts as away
    away = ~(np.abs(celsius - expected) <= tolerance)
    if np.any(away):
        raise CurveError(f"{label} ran at {celsius[away][0]:.4g} C, not at {expected:.4g} C")


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main_guard(function):
    """Run a post script; a bad input stops it with one clear line and a non-zero exit."""
    try:
        function()
    except (RawFileError, CurveError) as error:
        print(f"post: {error}", file=sys.stderr)
        raise SystemExit(1) from None
