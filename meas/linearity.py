"""Gain, INL and offset of a measured transfer curve."""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


class CurveError(Exception):
    pass


def ordered(x, y, least=5):
    """Both arrays sorted by x; a sweep in either direction gives the same curve."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise CurveError(f"x and y differ in shape ({x.shape} against {y.shape})")
    if len(x) < least:
        raise CurveError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError("curve holds values that are not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise CurveError("sweep repeats an input value")
    return x, y


def best_fit(x, y):
    x, y = ordered(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def inl_percent(x, y):
    """Largest distance from the least-squares line, in % of the line's output span."""
    x, y = ordered(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * (x[-1] - x[0])
    if span <= 1e-12 * max(1.0, float(np.max(np.abs(y)))):
        raise CurveError("output does not move over the sweep")
    residual = y - (intercept + slope * x)
    return 100 * np.max(np.abs(residual)) / span


def crossing(x, y, level):
    """Input at which the least-squares line meets level (input-referred offset)."""
    slope, intercept = best_fit(x, y)
    if abs(slope) <= 1e-12:
        raise CurveError("output does not move over the sweep")
    return (level - intercept) / slope


def slope_at(x, y, at=0.0, half_width=0.1):
    """Local slope at one input from a cubic fit over at +- half_width."""
    x, y = ordered(x, y)
    near = np.abs(x - at) <= half_width
    if np.count_nonzero(near) < 5:
        raise CurveError(f"fewer than 5 points within {half_width} of {at}")
    coefficients = np.polyfit(x[near] - at, y[near], 3)
    return coefficients[-2]


def even_odd(x, y):
    """Even and odd parts of the residual about x = 0, on the points present at both signs."""
    x, y = ordered(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (intercept + slope * x)
    mirrored = np.interp(-x, x, residual)
    inside = np.abs(x) <= min(-x[0], x[-1])
    return (residual + mirrored)[inside] / 2, (residual - mirrored)[inside] / 2


def even_percent(x, y):
    """Largest even part of the residual, in % of the line's output span."""
    x, y = ordered(x, y)
    slope, _ = np.polyfit(x, y, 1)
    even, _ = even_odd(x, y)
    return 100 * np.max(np.abs(even)) / (abs(slope) * (x[-1] - x[0]))


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def worst(values):
    """Largest value and its index; every value is compared."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise CurveError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise CurveError("values that are not finite")
    index = int(np.argmax(values))
    return values[index], index


def least(values):
    values = np.asarray(values, dtype=float)
    value, index = worst(-values)
    return -value, index
