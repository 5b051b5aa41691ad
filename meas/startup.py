"""Start-up bench post script: time for the bias current to settle within 10 % of its final value."""

import argparse

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

BETA_RATIO = 8


def settling_time(time, current, nominal, band=0.10, tolerance=0.30, window=0.10, drift=0.02):
    """Last entry into final +- band, and the final value itself.

    The final value is the mean over the last window of the run. It must not drift between the
    last two windows and must lie within tolerance of nominal; otherwise the current never
    settled where the design puts it, and the whole run length is returned.
    """
    time, current = linearity.ordered(time, current, least=20)
    length = time[-1] - time[0]
    last = time >= time[-1] - window * length
    before = (time >= time[-1] - 2 * window * length) & ~last
    if np.count_nonzero(last) < 3 or np.count_nonzero(before) < 3:
        raise linearity.CurveError("too few points in the settling windows")
    final = float(np.mean(current[last]))
    previous = float(np.mean(current[before]))
    if nominal <= 0:
        raise linearity.CurveError(f"nominal current {nominal:.3g} A is not positive")
    if abs(final - previous) > drift * abs(final) or abs(final - nominal) > tolerance * nominal:
        return time[-1], final
    outside = np.flatnonzero(np.abs(current - final) > band * abs(final))
    if outside.size == 0:
        return time[0], final
    index = outside[-1]
    if index + 1 >= len(time):
        return time[-1], final
    return time[index + 1], final


def settling_after(time, current, nominal, since):
    """Settling time counted from since (a release or the supply's return), and the final value.

    Only the points from since on are judged, so what the current did before the event does not
    count. A current that stays within the band from since on gives zero.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise linearity.CurveError(f"time and current differ in shape ({time.shape} against {current.shape})")
    if not time.size or since < time[0] or since >= time[-1]:
        raise linearity.CurveError(f"event at {since:.3g} s is outside the run")
    after = time >= since
    settled, final = settling_time(time[after], current[after], nominal)
    return settled - since, final


def supply_return(time, supply, fraction=0.999):
    """End of the supply's last return: the first point after the last one under fraction of its final value."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    if time.shape != supply.shape or time.ndim != 1 or time.size < 3:
        raise linearity.CurveError("time and supply differ in shape or hold too few points")
    if not np.all(np.isfinite(supply)):
        raise linearity.CurveError("supply holds values that are not finite")
    final = supply[-1]
    if final <= 0:
        raise linearity.CurveError(f"supply ends at {final:.3g} V, not on")
    low = np.flatnonzero(supply < fraction * final)
    if low.size == 0:
        raise linearity.CurveError("the supply never falls, so there is no return to count from")
    if low[-1] + 1 >= time.size - 1:
        raise linearity.CurveError("the supply is back only at the end of the run")
    return float(time[low[-1] + 1])


def peak_above(time, signal, reference, since):
    """Largest signal - reference from since on, and when it happened."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (time.shape == signal.shape == reference.shape) or time.ndim != 1:
        raise linearity.CurveError("time, signal and reference differ in shape")
    after = np.flatnonzero(time >= since)
    if after.size == 0:
        raise linearity.CurveError(f"no points after {since:.3g} s")
    excess = signal[after] - reference[after]
    if not np.all(np.isfinite(excess)):
        raise linearity.CurveError("signal holds values that are not finite")
    index = int(np.argmax(excess))
    return float(excess[index]), float(time[after[index]])


def nominal_current(segment_ohms, segments, celsius):
    return linearity.thermal_voltage(celsius) * np.log(BETA_RATIO) / (segments * segment_ohms)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segments", type=int, required=True, help="unit segments in Rb")
    parser.add_argument("--raw", default="startup.raw", help="raw file in the run folder")
    parser.add_argument("--since", type=float, default=0.0, help="time the settling is counted from, in s")
    parser.add_argument("--since-return", action="store_true",
                        help="count the settling from the end of the supply's last return ramp")
    parser.add_argument("--overshoot-from", type=float, help="also print vout above the supply from this time on, in s")
    arguments = parser.parse_args()
    plot = read_plot(post.run_folder() / arguments.raw)
    segment = float(np.median(plot["rseg"]))
    nominal = nominal_current(segment, arguments.segments, post.corner_temperature())
    since = arguments.since
    if arguments.since_return:
        since = supply_return(plot["time"], plot["supply"])
        post.figure("return_ms", 1e3 * since)
    t90, final = settling_after(plot["time"], plot["ibias"], nominal, since)
    post.figure("t90_ms", 1e3 * t90)
    post.figure("ib_final_na", 1e9 * final)
    post.figure("ib_nominal_na", 1e9 * nominal)
    post.figure("ib_ratio", final / nominal)
    if arguments.overshoot_from is not None:
        excess, when = peak_above(plot["time"], plot["vout"], plot["supply"], arguments.overshoot_from)
        post.figure("vout_above_vdd_mv", 1e3 * excess)
        post.figure("vout_above_vdd_at_ms", 1e3 * when)


if __name__ == "__main__":
    post.main_guard(main)
