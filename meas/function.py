"""Function bench post script: settled vout against vref + vd at each divider step."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot


def plateaus(time, level, least):
    """(start, end) of each run of time over which level stays put for at least least seconds."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise linearity.CurveError("time does not rise")
    edges = np.flatnonzero(np.abs(np.diff(level)) > 1e-9 * max(1.0, np.max(np.abs(level))))
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [len(time) - 1]))
    spans = [(time[s], time[e]) for s, e in zip(starts, ends) if time[e] - time[s] >= least]
    if len(spans) < 2:
        raise linearity.CurveError(f"{len(spans)} steps held for {least * 1e3:g} ms; at least 2 needed")
    return spans


def step_errors(time, vout, vref, vd, level, gain=1.0, least=5e-4, window=0.1):
    """Error of vout against vref + gain vd, averaged over the end of each step."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(vout) - (np.asarray(vref) + gain * np.asarray(vd))
    values = []
    for start, end in plateaus(time, level, least):
        tail = (time >= end - window * (end - start)) & (time <= end)
        values.append(float(np.mean(error[tail])))
    return values


def main():
    plot = read_plot(post.run_folder() / "function.raw")
    errors = step_errors(plot["time"], plot["vout"], plot["vref"], plot["vd"], plot["tbat"])
    worst, index = linearity.worst(np.abs(errors))
    post.figure("error_mv", 1e3 * worst)
    post.figure("worst_step", index + 1, digits=2)
    post.figure("steps", len(errors), digits=2)


if __name__ == "__main__":
    post.main_guard(main)
