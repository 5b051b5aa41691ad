"""Command benches of the model: python3 -m model.bench model|ota|population."""

import argparse
import sys

import numpy as np

from meas import post, sensor
from meas.linearity import CurveError
from meas.post import figure
from model import blocks, fit
from model.blocks import SimulationError
from model.channel import GAIN_CODES
from model.fit import FitError

SPAN = 0.25
NOISE_BAND = (0.1, 1e3)


def harness_results(setting, parts=blocks.ALL_PARTS, ota_step=0.01, celsius=None):
    """Run the block harness once, at celsius or at the header's temperature when it is None."""
    for stale in setting.folder.glob("*.raw"):
        stale.unlink()
    blocks.run(setting, blocks.harness_deck(setting, ota_step, parts, celsius), "harness", "harness_done")
    return read_harness(setting, parts, celsius, ota_step)


def read_harness(setting, parts=blocks.ALL_PARTS, celsius=None, ota_step=0.01):
    """What the fits need, from the raw files of one harness run."""
    sweep = blocks.plot(setting, "blocks.raw")
    check_die(sweep, setting.temp if celsius is None else celsius)
    held = blocks.plot(setting, "ota_output.raw")
    result = {
        "vd": blocks.vector(sweep, "vd"),
        "isink": -blocks.vector(sweep, "iota"),
        "ibias": blocks.vector(sweep, "ibias"),
        "vheld": blocks.vector(held, "vheld"),
        "isink_held": -blocks.vector(held, "iota"),
    }
    if parts == ("ota",):
        return result

    count = len(result["vd"])
    planned = int(round(0.5 / ota_step)) + 1
    if count != planned:
        raise SimulationError(f"blocks sweep has {count} points, not the {planned} planned")
    plan = blocks.SweepPlan.build(setting.vcm - 0.25, ota_step, count, setting.vcm)
    codes = plan.gain_at()
    columns = {name: np.real(np.asarray(blocks.vector(sweep, name)))
               for name in ("vout", "vinn", "vinp", "ifeedback", "vtap", "va", "itrim")}
    zero = codes == 0
    taps = {code: tuple(columns[name][codes == code] for name in ("vout", "vtap", "va"))
            for code in [0] + list(GAIN_CODES)}
    trim = [-float(columns["itrim"][plan.trim_zero])] + [-float(columns["itrim"][index]) for _, index in plan.trim]
    admittance = blocks.plot(setting, "feedback.raw")
    result.update({
        "vout": columns["vout"][zero],
        "vinn": columns["vinn"][zero],
        "vinp": columns["vinp"][zero],
        "ifeedback": columns["ifeedback"][zero],
        "admittance": blocks.vector(admittance, "yfeedback")[0],
        "admittance_hz": float(np.real(blocks.vector(admittance, "frequency")[0])),
        "taps": taps,
        "trim": trim,
    })
    if "noise" in parts:
        ota_noise = blocks.plot(setting, "ota_noise.raw")
        amp_noise = blocks.plot(setting, "opamp_noise.raw")
        result["noise"] = (np.real(blocks.vector(ota_noise, "frequency")),
                           np.abs(blocks.vector(ota_noise, "ota_density")),
                           np.real(blocks.vector(amp_noise, "frequency")),
                           np.abs(blocks.vector(amp_noise, "amp_density")))
    return result


def channel_sweep(setting, sweeps, code=0, gain_code=0, with_noise=False, celsius=None, die_sweeps=()):
    """Curves (vd, vout) of each sweep, then of each die sweep, at one offset code and gain code."""
    deck = blocks.channel_deck(setting, sweeps, code, gain_code, with_noise, celsius, die_sweeps)
    blocks.run(setting, deck, "channel", "channel_done")
    base = setting.temp if celsius is None else celsius
    runs = [(f"channel{index}.raw", base) for index in range(len(sweeps))]
    runs += [(f"die{index}.raw", sweep[0]) for index, sweep in enumerate(die_sweeps)]
    curves = []
    for name, die in runs:
        plot = blocks.plot(setting, name)
        check_die(plot, die)
        curves.append((blocks.vector(plot, "vd"), blocks.vector(plot, "vout")))
    return curves


def check_die(plot, celsius):
    """The run's die temperature, read from the probe resistor, must be the one asked for."""
    try:
        post.check_temperature(np.real(np.asarray(blocks.vector(plot, "die"))).ravel(), celsius,
                               f"plot {plot.name!r}", tolerance=1e-6)
    except CurveError as error:
        raise SimulationError(str(error)) from None


def print_parameters(model):
    ota = model.ota
    figure("ib_na", 1e9 * ota.ib)
    figure("vl_v", ota.vl)
    figure("w", ota.w)
    figure("vos_mv", 1e3 * ota.vos)
    figure("even", ota.even)
    figure("even_pct", ota.even_pct(SPAN))
    figure("residual_pct", 100 * residual_share(model))
    figure("go_ns", 1e9 * ota.go)
    figure("rf_mohm", 1e-6 * model.feedback.rf())
    figure("string_mohm", 1e-6 * model.feedback.string)
    figure("string_leak_pa", 1e12 * model.feedback.leak)
    figure("cf_pf", 1e12 * model.feedback.cf)
    figure("opamp_gain_db", 20 * np.log10(model.opamp.gain))
    figure("opamp_vos_mv", 1e3 * model.opamp.vos)
    figure("trim_zero_pa", 1e12 * model.trim.zero)
    figure("trim_lsb_pa", 1e12 * model.trim.lsb())


def residual_share(model):
    """Largest fifth-order residual over the span, as a share of the OTA current at its edge."""
    ota = model.ota
    x = (np.linspace(-SPAN, SPAN, 101) - ota.vos) / ota.vl
    return float(np.max(np.abs(ota.ib * np.polyval(ota.residual, x))) / abs(ota.current(SPAN)))


def write_noise_table(setting, model, frequency, channel_density):
    """Model and transistor input-referred densities side by side, for the datasheet."""
    sources = model.named_sources(frequency)
    names = list(sources)
    header = "frequency_hz,channel_v2hz,model_v2hz," + ",".join(names)
    rows = np.column_stack([frequency, channel_density**2, model.input_density(frequency)]
                           + [sources[name] for name in names])
    np.savetxt(setting.folder / "noise_psd.csv", rows, delimiter=",", header=header, comments="")


def run_model(setting):
    """Fit from the blocks, then hold the model against the channel's transfer sweep."""
    model = fit.channel(harness_results(setting, ota_step=0.02), setting.vcm, setting.temp)
    print_parameters(model)

    (vd, vout), = channel_sweep(setting, [(setting.vcm - SPAN, setting.vcm + SPAN, 0.02)], with_noise=True)
    error = model.vout(vd) - vout
    figure("error_mv", 1e3 * float(np.max(np.abs(error))))
    figure("error_at_mv", 1e3 * float(vd[np.argmax(np.abs(error))]))
    np.savetxt(setting.folder / "transfer_model.csv", np.column_stack([vd, vout, model.vout(vd)]),
               delimiter=",", header="vd_v,vout_channel_v,vout_model_v", comments="")

    total = blocks.vector(blocks.plot(setting, "channel_noise_total.raw"), "vn_total")[0]
    spectrum = blocks.plot(setting, "channel_noise.raw")
    frequency = np.real(blocks.vector(spectrum, "frequency"))
    write_noise_table(setting, model, frequency, np.abs(blocks.vector(spectrum, "density")))
    figure("noise_model_uv", 1e6 * model.noise_rms(*NOISE_BAND))
    figure("noise_channel_uv", 1e6 * float(np.abs(total)))
    figure("gm_r", model.ota.gm() * model.feedback.rf())
    print_gain_codes(model)


def print_gain_codes(model):
    """Slope between the test's inputs at the end gain codes against code zero, and the mean step."""
    low, high = GAIN_CODES
    zero = model.slope()
    figure("gain_low_pct", 100 * (model.slope(gain_code=low) / zero - 1))
    figure("gain_high_pct", 100 * (model.slope(gain_code=high) / zero - 1))
    figure("gain_step_pct", 100 * (model.slope(gain_code=high) - model.slope(gain_code=low)) / (high - low) / zero)


def run_ota(setting):
    """OTA law alone, for the even-order row: bias and OTA from the harness, no noise."""
    results = harness_results(setting, parts=("ota",), ota_step=0.05)
    go = fit.output_conductance(results["vheld"], results["isink_held"])
    ota = fit.ota(results["vd"], results["isink"], results["ibias"], setting.vcm, go)
    figure("vl_v", ota.vl)
    figure("w", ota.w)
    figure("vos_mv", 1e3 * ota.vos)
    figure("even", ota.even)
    figure("even_pct", ota.even_pct(SPAN))


# POPULATION
# A part is trimmed once at TRIM_CELSIUS, whatever the corner's temperature, and then read at
# every die temperature in DIE_CELSIUS.
BATTERY_C = np.arange(0.0, 60.0 + 1e-9, 10.0)
POPULATION_PARTS = ("ota", "opamp", "feedback", "trim")
TRIM_CELSIUS = 27.0
DIE_CELSIUS = (0.0, 27.0, 70.0)


def temperature_error(vin, reading):
    """Battery temperature read through the divider's inverse, less the true one, in C."""
    return sensor.temperature_at(reading) - sensor.temperature_at(vin)


def worst_error(vin, reading):
    """Largest battery-temperature error of one sweep, C."""
    error = temperature_error(vin, reading)
    if error.size == 0:
        raise ValueError("battery sweep has no points")
    return float(np.max(np.abs(error)))


def die_figures(sweeps):
    """Worst error at each die temperature and over all of them, from {celsius: (vin, vout)}."""
    figures = {f"die_{celsius:.0f}c_c": worst_error(*sweep) for celsius, sweep in sorted(sweeps.items())}
    if not figures:
        raise ValueError("no die temperature was run")
    figures["die_worst_c"] = max(figures.values())
    return figures


def line(vin, vout, vref):
    """Slope and offset (output-referred, at vin = vref) of the line fitted to one sweep."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.size < 2 or vin.size != vout.size or not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise ValueError("a sweep needs two finite points or more to fit a line")
    slope, offset = np.polyfit(vin - vref, vout - vref, 1)
    return float(slope), float(offset)


def drift_figures(sweeps, vref, reference=TRIM_CELSIUS):
    """The die temperature's share of the error, split into the drift of each sweep's line.

    Each die temperature's line is held against the reference's. Its offset drift is read as a
    shift of every reading, its gain drift as a change of slope about vref, and each is given in C
    of battery at its worst over the reference sweep. The die share is the largest change of the
    error itself from the reference. Every figure is the worst over the die temperatures.
    """
    if reference not in sweeps or len(sweeps) < 2:
        raise ValueError("the drift needs the reference die temperature and one other")
    vin, vout = (np.asarray(values, float) for values in sweeps[reference])
    slope, offset = line(vin, vout, vref)
    error = temperature_error(vin, vout)
    figures = {"offset_drift_c": 0.0, "gain_drift_c": 0.0, "die_share_c": 0.0,
               "offset_drift_mv": 0.0, "gain_drift_pct": 0.0}
    for celsius, (vin_die, vout_die) in sorted(sweeps.items()):
        if celsius == reference:
            continue
        vin_die = np.asarray(vin_die, float)
        if vin_die.shape != vin.shape or np.max(np.abs(vin_die - vin)) > 1e-4:
            raise ValueError(f"the sweep at die {celsius:g} C does not read the reference's inputs")
        slope_die, offset_die = line(vin_die, vout_die, vref)
        shift, change = offset_die - offset, slope_die - slope
        candidates = {
            "offset_drift_c": worst_error(vin, vin + shift),
            "gain_drift_c": worst_error(vin, vin + change * (vin - vref)),
            "die_share_c": float(np.max(np.abs(temperature_error(vin_die, vout_die) - error))),
        }
        for name, value in candidates.items():
            figures[name] = max(figures[name], value)
        if abs(shift) > abs(figures["offset_drift_mv"]) / 1e3:
            figures["offset_drift_mv"] = 1e3 * shift
        if abs(change / slope) > abs(figures["gain_drift_pct"]) / 100:
            figures["gain_drift_pct"] = 100 * change / slope
    return figures


def offset_from_reading(vd, vout, vref, gain):
    """Input-referred offset from one reading near vd = 0 and the gain about it."""
    if not gain > 0:
        raise ValueError(f"gain {gain!r} is not positive")
    return float(vd - (vout - vref) / gain)


def run_population(setting):
    """One mismatch sample, trimmed at TRIM_CELSIUS as a charger's test does on the model's fit, then
    read on transistors at each die temperature with those codes."""
    results = harness_results(setting, POPULATION_PARTS, ota_step=0.05, celsius=TRIM_CELSIUS)
    model = fit.channel(results, setting.vcm, TRIM_CELSIUS)
    vin = sensor.divider(BATTERY_C)[0]
    vd = vin - setting.vcm

    # TEST ON THE MODEL
    # The firmware reads vout as vin, at unity gain about vref.
    trim = model.factory_trim()
    code, gain_code = trim.code, trim.gain_code
    figure("test_slope", trim.slope)
    figure("gain_code", gain_code)
    figure("code", code)
    figure("untrimmed_c", float(np.max(np.abs(temperature_error(vin, model.vout(vd))))))
    figure("trimmed_model_c", float(np.max(np.abs(temperature_error(vin, model.vout(vd, code, gain_code))))))
    figure("offset_model_mv", 1e3 * model.offset())
    figure("residual_model_mv", 1e3 * model.offset(code, gain_code))

    # TRANSISTORS AT THE TEST'S CODES
    # One run reads the battery range and vd = 0 at TRIM_CELSIUS, then the battery range at each
    # other die temperature.
    low, high = float(vin[0]), float(vin[-1])
    step = (high - low) / (len(vin) - 1)
    others = [celsius for celsius in DIE_CELSIUS if celsius != TRIM_CELSIUS]
    die_sweeps = [(celsius, low, high, step) for celsius in others]
    curves = channel_sweep(setting, [(low, high, step), (setting.vcm, setting.vcm, 0.01)], code, gain_code,
                           celsius=TRIM_CELSIUS, die_sweeps=die_sweeps)
    (vd_battery, vout_battery), (vd_centre, vout_centre) = curves[:2]
    vin_battery = vd_battery + setting.vcm
    if vd_centre.size != 1 or abs(float(vd_centre[0])) > 1e-4:
        raise SimulationError(f"the reading at vd = 0 has {vd_centre.size} points at {vd_centre} V")
    gain = line(vin_battery, vout_battery, setting.vcm)[0]
    residual = offset_from_reading(float(vd_centre[0]), float(vout_centre[0]), setting.vcm, gain)
    measured = temperature_error(vin_battery, vout_battery)
    predicted = temperature_error(vin_battery, model.vout(vd_battery, code, gain_code))
    figure("trimmed_gain", gain)
    figure("trimmed_c", float(np.max(np.abs(measured))))
    figure("residual_mv", 1e3 * residual)
    figure("residual_lsb", abs(residual) / input_lsb(model))
    figure("model_gap_c", float(np.max(np.abs(predicted - measured))))

    # DIE TEMPERATURE
    sweeps = {TRIM_CELSIUS: (vin_battery, vout_battery)}
    for celsius, (vd_die, vout_die) in zip(others, curves[2:]):
        sweeps[celsius] = (vd_die + setting.vcm, vout_die)
    for name, value in die_figures(sweeps).items():
        figure(name, value)
    for name, value in drift_figures(sweeps, setting.vcm).items():
        figure(name, value)


def input_lsb(model):
    """One offset trim step referred to the input, Itrim / gm with gm the fitted OTA's slope about vd = 0, V."""
    gm = float(model.ota.current(0.01) - model.ota.current(-0.01)) / 0.02
    return model.trim.lsb() / gm


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "ota", "population"])
    arguments = parser.parse_args(argv)
    try:
        setting = blocks.Setting.from_environment()
        {"model": run_model, "ota": run_ota, "population": run_population}[arguments.bench](setting)
    except (SimulationError, FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
