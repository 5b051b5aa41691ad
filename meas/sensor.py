"""Beta-law NTC and its divider, as the benches model the battery sensor."""

import numpy as np

R25 = 10e3  # ohm at 25 C
BETA = 3435.0  # K
R_PARALLEL = 21.5e3  # across the NTC
R_SERIES = 2.1e3  # from the NTC pair to vin
R_BOTTOM = 8.25e3  # vin to ground
VNTC = 1.8
KELVIN = 273.15
SPAN = (0.65, 1.15)  # V, the channel's input span


def _values(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite: {value!r}")
    return array


def ntc(celsius):
    kelvin = _values(celsius, "temperature") + KELVIN
    if np.any(kelvin <= 0):
        raise ValueError(f"temperature below absolute zero: {celsius!r}")
    return R25 * np.exp(BETA * (1 / kelvin - 1 / (25 + KELVIN)))


def upper(resistance):
    """Resistance from vntc to vin with the NTC at resistance (0 shorted, inf open)."""
    resistance = np.asarray(resistance, dtype=float)
    with np.errstate(divide="ignore"):
        pair = 1 / (1 / resistance + 1 / R_PARALLEL)
    return R_SERIES + pair


def network(resistance, vntc=VNTC):
    """Open-circuit vin and Thevenin resistance with the NTC at resistance."""
    top = upper(resistance)
    return vntc * R_BOTTOM / (R_BOTTOM + top), top * R_BOTTOM / (top + R_BOTTOM)


def divider(celsius, vntc=VNTC):
    """Open-circuit divider voltage and its Thevenin resistance at a battery temperature."""
    return network(ntc(celsius), vntc)


def open_voltage(vntc=VNTC):
    return float(network(np.inf, vntc)[0])


def short_voltage(vntc=VNTC):
    return float(network(0.0, vntc)[0])


def temperature_at(vin, vntc=VNTC):
    """Battery temperature that puts the divider at vin; vin at or beyond an open or a short fails."""
    vin = _values(vin, "vin")
    low, high = open_voltage(vntc), short_voltage(vntc)
    if np.any(vin <= low):
        raise ValueError(f"vin {vin.min():.4g} V is at or below the open NTC ({low:.4g} V)")
    if np.any(vin >= high):
        raise ValueError(f"vin {vin.max():.4g} V is at or above the shorted NTC ({high:.4g} V)")
    pair = R_BOTTOM * (vntc / vin - 1) - R_SERIES
    resistance = 1 / (1 / pair - 1 / R_PARALLEL)
    return 1 / (np.log(resistance / R25) / BETA + 1 / (25 + KELVIN)) - KELVIN


def table():
    """Rows of (label, vin, Thevenin resistance) for the README, in rising vin."""
    marks = [float(temperature_at(voltage)) for voltage in (SPAN[0], 0.9, SPAN[1])]
    rows = [(f"{celsius:.3g} C", *divider(celsius)) for celsius in sorted([0, 15, 30, 45, 60] + marks)]
    return [("NTC open", *network(np.inf))] + rows + [("NTC shorted", *network(0.0))]


if __name__ == "__main__":
    print("| Battery | vin | Thevenin resistance |")
    print("|---|---|---|")
    for label, voltage, resistance in table():
        print(f"| {label} | {float(voltage):.3f} V | {float(resistance) / 1e3:.2f} kOhm |")
