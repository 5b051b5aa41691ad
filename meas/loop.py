"""Loop bench post script: phase margin from a double injection at the op-amp output."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_raw

CASES = ("m250", "zero", "p250")
CODES = ("code0", "up31", "down32")  # gain codes 0, +31 and -32, in the bench's order


def loop_gain(voltage_run, current_run):
    """Return ratio from the two injections (Tian's combination of Middlebrook's two ratios).

    voltage_run: v_driver and v_load, the op-amp and load sides of the series source.
    current_run: i_return (from the break into the op-amp output) and i_forward (from the break
    into the load).
    """
    tv = -voltage_run["v_driver"] / voltage_run["v_load"]
    ti = current_run["i_return"] / current_run["i_forward"]
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """180 degrees plus the phase where the loop gain first falls through 1, and that frequency."""
    frequency = np.real(np.asarray(frequency))
    gain = np.asarray(gain)
    if np.any(np.diff(frequency) <= 0):
        raise linearity.CurveError("frequency does not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise linearity.CurveError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise linearity.CurveError("loop gain never falls to 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1]))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    # an unwrapped phase that has climbed past +180 degrees is a loop with too little margin, not more
    return (180 + at + 180) % 360 - 180, crossover


def main():
    plots = read_raw(post.run_folder() / "loop.raw")
    runs = [(code, case) for code in CODES for case in CASES]
    if len(plots) != 2 * len(runs):
        raise linearity.CurveError(f"loop.raw holds {len(plots)} plots, {2 * len(runs)} expected")
    margins, crossovers = [], []
    for number, (code, case) in enumerate(runs):
        voltage_run, current_run = plots[2 * number], plots[2 * number + 1]
        gain = loop_gain(voltage_run, current_run)
        margin, crossover = phase_margin(voltage_run["frequency"], gain)
        margins.append(margin)
        crossovers.append(crossover)
        name = f"pm_{case}_deg" if code == CODES[0] else f"pm_{code}_{case}_deg"
        post.figure(name, margin)
    worst, index = linearity.least(margins)
    post.figure("pm_deg", worst)
    post.figure("ugf_khz", 1e-3 * crossovers[index])


if __name__ == "__main__":
    post.main_guard(main)
