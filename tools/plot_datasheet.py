"""Datasheet plots of the channel from the transfer, ac, startup, model, psrr and gain_temperature runs."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import linearity, startup
from meas.rawfile import RawFileError, read_plot, read_raw

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (8.9, 5.6)  # inches at 90 dpi, about 800 x 500 px
DPI = 90
SOURCE = "jt_ota extracted, other blocks schematic"
LIMITS = Path("signoff/julep_therm.limits.toml")
SEGMENTS = 39  # unit segments in Rb, as the startup bench's post script is told


class MissingRun(Exception):
    pass


def find_raw(roots, bench, corner, name):
    """The one raw file BENCH/CORNER/NAME under any of the roots, at any depth."""
    found = []
    for root in roots:
        root = Path(root)
        direct = root / bench / corner / name
        if direct.is_file():
            found.append(direct)
        else:
            found.extend(sorted(root.glob(f"**/{bench}/{corner}/{name}")))
    if not found:
        raise MissingRun(f"no {bench}/{corner}/{name} under {', '.join(str(root) for root in roots)}")
    if len(found) > 1:
        raise MissingRun(f"{len(found)} copies of {bench}/{corner}/{name}: {', '.join(map(str, found))}")
    return found[0]


def inl_residual(vd, vout):
    """Input, and distance from the least-squares line in % of the line's output span."""
    vd, vout = linearity.ordered(vd, vout)
    slope, intercept = linearity.best_fit(vd, vout)
    span = abs(slope) * (vd[-1] - vd[0])
    if span <= 0:
        raise linearity.CurveError("output does not move over the sweep")
    return vd, 100 * (vout - (intercept + slope * vd)) / span


def corner_temperatures(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# TRANSFER

def plot_transfer(roots, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        plot = read_plot(find_raw(roots, "transfer", corner, "transfer.raw"))
        vd, vout = linearity.ordered(plot["vd"], plot["vout"])
        slope, _ = linearity.best_fit(vd, vout)
        _, residual = inl_residual(vd, vout)
        label = f"{corner}: {slope:.3f} V/V, INL {np.max(np.abs(residual)):.2f} %"
        top.plot(1e3 * vd, vout, color=COLOURS[corner], label=label)
        bottom.plot(1e3 * vd, residual, color=COLOURS[corner])
    top.set_ylabel("vout (V)")
    top.set_title(f"julep-therm transfer, vref = 0.9 V ({SOURCE})", fontsize=10)
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("vd = vin - vref (mV)")
    bottom.set_ylabel("residual from best-fit line\n(% of output span)")
    bottom.grid(True, alpha=0.3)
    save(figure, path)


# AC

def plot_ac(roots, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        plot = read_plot(find_raw(roots, "ac", corner, "ac.raw"))
        frequency = np.real(plot["frequency"])
        vout = plot["vout"]
        if not np.iscomplexobj(vout):
            raise RawFileError(f"ac/{corner}/ac.raw holds a real vout; the phase needs the complex v(vout)")
        top.semilogx(frequency, 20 * np.log10(np.abs(vout)), color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(vout))), color=COLOURS[corner])
    top.axhline(-3, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("gain (dB)")
    top.set_title(f"julep-therm, divider to vout, 2 pF load ({SOURCE})", fontsize=10)
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, path)


# START-UP

def plot_startup(roots, path):
    temperatures = corner_temperatures()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = read_plot(find_raw(roots, "startup", corner, "startup.raw"))
        time, current = linearity.ordered(plot["time"], plot["ibias"], least=20)
        segment = float(np.median(plot["rseg"]))
        nominal = startup.nominal_current(segment, SEGMENTS, temperatures[corner])
        settled, final = startup.settling_time(time, current, nominal)
        label = f"{corner}: {1e9 * final:.1f} nA, t90 {1e3 * settled:.2f} ms"
        axes.plot(1e3 * time, 1e9 * current, color=COLOURS[corner], label=label)
        axes.axhline(0.9e9 * final, color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axes.axvline(1e3 * settled, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlim(0, 1.0)
    axes.set_xlabel("time from the start of the 100 us supply ramp (ms)")
    axes.set_ylabel("bias current into the OTA (nA)")
    axes.set_title(f"julep-therm start-up, dashed at 90 % of final ({SOURCE})", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, alpha=0.3)
    save(figure, path)


# SUPPLY REJECTION

def plot_psrr(roots, path, corner="tt"):
    plot = read_plot(find_raw(roots, "psrr", corner, "psrr.raw"))
    frequency = np.real(plot["frequency"])
    supply = 20 * np.log10(np.abs(plot["supply"]))
    signal = 20 * np.log10(np.abs(plot["signal"]))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, supply, color="tab:red", label="vdd to vout")
    axes.semilogx(frequency, signal, color="tab:blue", linestyle="--", label="divider to vout")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"julep-therm supply to vout at {corner}, 2 pF load ({SOURCE})", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


# GAIN OVER TEMPERATURE

def gain_against(plots, key):
    """Best-fit gain of each plot against the value of key that the plot ran at, sorted by that value."""
    points = []
    for plot in plots:
        if key not in plot or "vd" not in plot or "vout" not in plot:
            raise RawFileError(f"plot {plot.name!r} lacks vd, vout or {key}")
        values = np.asarray(plot[key], dtype=float)
        if values.size == 0 or np.ptp(values) > 1e-6 * max(1.0, abs(float(values[0]))):
            raise RawFileError(f"plot {plot.name!r} does not hold one {key} throughout")
        points.append((float(values[0]), linearity.best_fit(plot["vd"], plot["vout"])[0]))
    points.sort()
    if len(points) < 2 or any(b[0] - a[0] <= 0 for a, b in zip(points, points[1:])):
        raise RawFileError(f"gain needs two or more plots at distinct values of {key}")
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def plot_gain_temperature(roots, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plots = read_raw(find_raw(roots, "gain_temperature", corner, "gain_temperature.raw"))
        celsius, gain = gain_against(plots, "celsius")
        reference = float(np.interp(27.0, celsius, gain))
        spread = 100 * (gain / reference - 1)
        label = f"{corner[:2]} process: {reference:.4f} V/V at 27 C, {spread.min():+.2f} to {spread.max():+.2f} %"
        axes.plot(celsius, gain, marker="o", color=COLOURS[corner], label=label)
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("gain, best-fit slope over the span (V/V)")
    axes.set_title(f"julep-therm gain at 1.8 V, untrimmed ({SOURCE})", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


# NOISE

def plot_noise(roots, path):
    """Input-referred density of the channel's .noise against the model's named sources."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = np.genfromtxt(find_raw(roots, "model", corner, "noise_psd.csv"), delimiter=",", names=True)
        frequency = table["frequency_hz"]
        axes.loglog(frequency, 1e9 * np.sqrt(table["channel_v2hz"]), color=COLOURS[corner],
                    label=f"{corner}: .noise")
        axes.loglog(frequency, 1e9 * np.sqrt(table["model_v2hz"]), color=COLOURS[corner], linestyle="--",
                    label=f"{corner}: model")
        if corner == "tt":
            for name, style in (("ota_flicker", ":"), ("ota_shot", "-."), ("opamp_input", (0, (1, 3)))):
                axes.loglog(frequency, 1e9 * np.sqrt(table[name]), color="grey", linestyle=style,
                            linewidth=0.9, label=f"tt model: {name.replace('_', ' ')}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"julep-therm noise at vd = 0, .noise and the fitted model ({SOURCE})", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.plot_datasheet")
    parser.add_argument("runs", nargs="?", default="build/signoff/julep_therm/spec",
                        help="folder holding BENCH/CORNER run folders, at any depth")
    parser.add_argument("psrr", nargs="?", help="folder holding psrr/tt (default: the runs folder)")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    arguments = parser.parse_args(argv)

    roots = [arguments.runs]
    psrr_roots = [arguments.psrr] if arguments.psrr else roots
    out = Path(arguments.out)
    try:
        plot_transfer(roots, out / "datasheet_transfer.png")
        plot_ac(roots, out / "datasheet_ac.png")
        plot_startup(roots, out / "datasheet_startup.png")
        plot_psrr(psrr_roots, out / "datasheet_psrr.png")
        plot_noise(roots, out / "datasheet_noise.png")
        plot_gain_temperature(roots, out / "datasheet_gain_temperature.png")
    except (MissingRun, RawFileError, linearity.CurveError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
