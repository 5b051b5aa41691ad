"""Datasheet tables from a signoff run: python3 -m tools.datasheet_table [SPEC_FOLDER]

Prints the electrical characteristics (least, typical and greatest over the locked corners) from
values.csv, and the fitted model at each corner from the model bench's command logs.
"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from tools.plot_datasheet import corner_temperatures

CORNERS = ("tt", "ss_cold", "ff_hot")
BOLTZMANN_OVER_Q = 8.617333262e-5

# row, what it is, unit, netlist
CHARACTERISTICS = [
    ("gain", "Gain, untrimmed", "V/V", "extracted core"),
    ("inl", "INL over the input span", "% of span", "extracted core"),
    ("well_bias", "Source-to-well forward bias of the input devices", "mV", "extracted core"),
    ("offset_sigma", "Input-referred offset sigma before trim, 50 samples", "mV", "extracted core"),
    ("offset_sigma_corners", "Input-referred offset sigma before trim, 30 samples", "mV", "extracted core"),
    ("trim_up", "Trim range, positive full scale", "mV", "extracted core"),
    ("trim_down", "Trim range, negative full scale", "mV", "extracted core"),
    ("bandwidth", "-3 dB bandwidth, 2 pF load", "kHz", "extracted core"),
    ("bandwidth_up31", "-3 dB bandwidth at gain code +31", "kHz", "extracted core"),
    ("bandwidth_down32", "-3 dB bandwidth at gain code -32", "kHz", "extracted core"),
    ("phase_margin", "Phase margin of the op-amp loop, worst of three inputs and gain codes 0, +31, -32", "deg",
     "extracted core"),
    ("bias_loop_pm", "Phase margin of the bias core's own loop", "deg", "extracted core"),
    ("noise", "Input-referred noise, 0.1 Hz to 1 kHz", "uV rms", "extracted core"),
    ("power", "Power, divider excluded", "uW", "extracted core"),
    ("startup", "Start-up, t90 of the bias from a 100 us ramp", "ms", "extracted core"),
    ("function", "Settled error, five divider steps from power-up", "mV", "extracted core"),
    ("function_mismatch", "Settled error with mismatch, 20 samples a corner", "mV", "extracted core"),
    ("model", "Model against transistors over the input sweep", "mV", "model"),
    ("ota_even", "Even-order term of the fitted OTA law at 250 mV", "%", "model"),
    ("trim_residual", "Offset after trim at the model's code, 20 samples", "LSB", "model and extracted core"),
    ("model_temperature", "Model against transistors, battery-temperature error, 20 samples", "C",
     "model and extracted core"),
    ("gain_drift_temp", "Gain at 0 and 70 C against 27 C, at the corner's process and supply", "%", "extracted core"),
    ("gain_drift_supply", "Gain at 1.62 and 1.98 V against 1.8 V, at the corner's process and temperature", "%",
     "extracted core"),
    ("gain_drift_box", "Gain over 0 to 70 C and 1.62 to 1.98 V against 27 C and 1.8 V, at the corner's process", "%",
     "extracted core"),
    ("trim_drift", "Full-scale trim step at 0 and 70 C against 27 C", "%", "extracted core"),
    ("gain_trim_up", "Gain trim, code +31 against code zero", "%", "extracted core"),
    ("gain_trim_down", "Gain trim, code -32 against code zero", "%", "extracted core"),
    ("gain_trim_pins", "Gain with one gain pin set, error against the pin's weight", "steps", "extracted core"),
    ("gain_trim_step", "Gain trim step, largest over the 63 steps", "% of gain", "feedback network"),
    ("gain_trim_monotonic", "Gain trim step, smallest over the 63 steps", "% of gain", "feedback network"),
    ("gain_trim_drift", "Gain trim range at 0 and 70 C against 27 C", "%", "feedback network"),
    ("population_die", "Battery-temperature error, both codes trimmed at 27 C, die 0 to 70 C, 20 samples", "C",
     "model's code, extracted core"),
    ("population_die_corners", "Battery-temperature error, both codes trimmed at 27 C, die 0 to 70 C, 10 samples", "C",
     "model's code, extracted core"),
    ("ntc_open", "vout with the NTC open", "V", "extracted core"),
    ("ntc_short", "vout with the NTC shorted", "V", "extracted core"),
]

# figure, what it is, unit
MODEL_FIGURES = [
    ("ib_na", "OTA tail current IB, nine times the bias into the OTA", "nA"),
    ("vl_v", "Linear range VL", "V"),
    ("w", "Bump term w", ""),
    ("vos_mv", "OTA input offset vos, output held at vref", "mV"),
    ("even", "Even-order coefficient e", ""),
    ("even_pct", "Even-order term at vd = 250 mV", "% of Iota"),
    ("residual_pct", "Largest fifth-order residual over the span", "% of Iota at 250 mV"),
    ("go_ns", "OTA output conductance go", "nS"),
    ("rf_mohm", "Rf at gain code zero, tap32 to vout", "MOhm"),
    ("string_mohm", "Whole string, summing node to vout", "MOhm"),
    ("string_leak_pa", "Current lost from the string to the switch tree's junctions", "pA"),
    ("cf_pf", "Cf", "pF"),
    ("opamp_gain_db", "Op-amp open-loop DC gain", "dB"),
    ("opamp_vos_mv", "Op-amp input offset", "mV"),
    ("trim_zero_pa", "Trim current at code zero", "pA"),
    ("trim_lsb_pa", "Trim step, mean of both halves", "pA"),
    ("gm_r", "gm Rf of the fitted law", "V/V"),
    ("gain_low_pct", "Model gain at gain code -32 against code zero", "%"),
    ("gain_high_pct", "Model gain at gain code +31 against code zero", "%"),
    ("gain_step_pct", "Model mean gain step", "%"),
    ("error_mv", "Largest model error over the channel's sweep", "mV"),
    ("noise_model_uv", "Model noise, 0.1 Hz to 1 kHz", "uV rms"),
    ("noise_channel_uv", "Channel .noise, 0.1 Hz to 1 kHz", "uV rms"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Each row's values by corner; a sampled row keeps every sample, worst first in magnitude."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = defaultdict(lambda: defaultdict(list))
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values[record["row"]][corner].append(float(record["value"]))
    return values


def characteristics(values):
    lines = ["| Parameter | Unit | Least | Typical (tt) | Greatest | Source |", "|---|---|---|---|---|---|"]
    for row, text, unit, source in CHARACTERISTICS:
        if row not in values:
            raise TableError(f"row {row} is not in values.csv")
        by_corner = values[row]
        flat = [value for corner in by_corner.values() for value in corner]
        typical = by_corner.get("tt")
        if not typical:
            typical_text = ""
        elif len(typical) == 1:
            typical_text = f"{typical[0]:.4g}"
        else:
            typical_text = f"{np.median(typical):.4g} (median)"
        corners = ", ".join(corner for corner in CORNERS if corner in by_corner)
        lines.append(f"| {text} ({corners}) | {unit} | {min(flat):.4g} | {typical_text} | {max(flat):.4g} "
                     f"| {source} |")
    return "\n".join(lines)


def read_model(folder, corner):
    log = folder / "model" / corner / "command.log"
    if not log.is_file():
        raise TableError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name, _, _ in MODEL_FIGURES if name not in figures]
    if missing:
        raise TableError(f"{log} lacks {', '.join(missing)}")
    return figures


def model_table(folder, temperatures):
    models = {corner: read_model(folder, corner) for corner in CORNERS}
    lines = ["| Parameter | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, text, unit in MODEL_FIGURES:
        lines.append(f"| {text} | {unit} | " + " | ".join(f"{models[c][name]:.4g}" for c in CORNERS) + " |")

    # gm R tracking: gm = 4 IB / ((4 + w) VL), so g = 3 UT gm / IB = 12 UT / ((4 + w) VL)
    g = []
    for corner in CORNERS:
        ut = BOLTZMANN_OVER_Q * (temperatures[corner] + 273.15)
        g.append(12 * ut / ((4 + models[corner]["w"]) * models[corner]["vl_v"]))
    lines.append("| g = 3 UT gm / IB | | " + " | ".join(f"{value:.4f}" for value in g) + " |")
    lines.append("| 3 g ln(8) Rf/Rb, with Rf/Rb = 108/39 | V/V | "
                 + " | ".join(f"{3 * value * np.log(8) * 108 / 39:.4f}" for value in g) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/julep_therm/spec")
    temperatures = corner_temperatures()
    try:
        print(characteristics(read_values(folder / "values.csv")))
        print()
        print(model_table(folder, temperatures))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
