"""Kickback bench post script: conversion error and recovery of vout after the ADC samples it."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_raw

LSB = 1.8 / 4096  # V, one step of a 12-bit ADC on a 1.8 V range
SAMPLE_START = 20e-6  # s, the sampling switch closes
SAMPLE_END = 22e-6  # s, and opens
SETTLED_FROM = 10e-6  # s, vout before the sample is read from here to the reset's release
SETTLED_TO = 19e-6
QUIET_END = 0.1  # share of the run at its end that must lie within one LSB
CASES = [(battery, level) for battery in (0, 60) for level in ("low", "high")]  # the bench's order


def crossing_time(time, values, index, level):
    """Time between points index and index + 1 at which values pass level."""
    span = values[index + 1] - values[index]
    fraction = 0.5 if span == 0 else (level - values[index]) / span
    return time[index] + min(max(fraction, 0.0), 1.0) * (time[index + 1] - time[index])


def kick(time, vout, held):
    """Settled vout, conversion error, largest excursion and recovery time of one sample.

    The error is what the capacitor holds when the switch opens, less the settled vout. The
    recovery time runs from the closing of the switch to the last time vout leaves one LSB of
    its settled value.
    """
    time, vout, held = (np.asarray(values, dtype=float) for values in (time, vout, held))
    if time.ndim != 1 or time.shape != vout.shape or time.shape != held.shape or time.size < 10:
        raise linearity.CurveError("time, vout and held differ in shape or hold too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(held))):
        raise linearity.CurveError("the transient holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise linearity.CurveError("time does not rise")
    if time[0] > SETTLED_FROM or time[-1] <= SAMPLE_END:
        raise linearity.CurveError(f"the run spans {time[0]:.3g} to {time[-1]:.3g} s, too short for the sample")

    before = (time >= SETTLED_FROM) & (time <= SETTLED_TO)
    if np.count_nonzero(before) < 3:
        raise linearity.CurveError("too few points before the sample")
    settled = float(np.mean(vout[before]))
    drift = float(np.max(np.abs(vout[before] - settled)))
    if drift > LSB / 4:
        raise linearity.CurveError(f"vout moves {1e3 * drift:.3g} mV before the sample, so it was not settled")

    error = float(np.interp(SAMPLE_END, time, held)) - settled
    after = time >= SAMPLE_START
    excursion = vout[after] - settled
    deviation = float(excursion[np.argmax(np.abs(excursion))])

    outside = np.flatnonzero(after & (np.abs(vout - settled) > LSB))
    if outside.size == 0:
        return settled, error, deviation, 0.0
    last = outside[-1]
    if time[last] >= time[-1] - QUIET_END * (time[-1] - time[0]):
        raise linearity.CurveError(f"vout is still {1e3 * (vout[last] - settled):.3g} mV away near the end of the run")
    level = settled + LSB * np.sign(vout[last] - settled)
    recovered = crossing_time(time, vout, last, level)
    return settled, error, deviation, recovered - SAMPLE_START


def main():
    plots = read_raw(post.run_folder() / "kickback.raw")
    if len(plots) != len(CASES):
        raise linearity.CurveError(f"kickback.raw holds {len(plots)} plots, {len(CASES)} expected")
    errors, recoveries = [], []
    for plot, (battery, level) in zip(plots, CASES):
        if abs(float(plot["battery_c"][0]) - battery) > 1e-9:
            raise linearity.CurveError(f"plot {plot.name!r} ran at {plot['battery_c'][0]:g} C, not {battery} C")
        settled, error, deviation, recovery = kick(plot["time"], plot["vout"], plot["held"])
        tag = f"c{battery}_{level}"
        post.figure(f"settled_{tag}_v", settled)
        post.figure(f"error_{tag}_mv", 1e3 * error)
        post.figure(f"deviation_{tag}_mv", 1e3 * deviation)
        post.figure(f"recovery_{tag}_us", 1e6 * recovery)
        errors.append(error)
        recoveries.append(recovery)
    post.figure("error_mv", 1e3 * errors[int(np.argmax(np.abs(errors)))])
    post.figure("recovery_us", 1e6 * max(recoveries))


if __name__ == "__main__":
    post.main_guard(main)
