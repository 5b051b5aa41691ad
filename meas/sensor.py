"""Beta-law NTC and its divider, as the benches model the battery sensor."""

import numpy as np

R25 = 10e3  # ohm at 25 C
BETA = 3435.0  # K
R_PARALLEL = 7.15e3  # across the NTC
R_BOTTOM = 3.74e3  # vin to ground
VNTC = 1.8
KELVIN = 273.15


def ntc(celsius):
    return R25 * np.exp(BETA * (1 / (np.asarray(celsius) + KELVIN) - 1 / (25 + KELVIN)))


def upper(celsius):
    return 1 / (1 / ntc(celsius) + 1 / R_PARALLEL)


def divider(celsius, vntc=VNTC):
    """Open-circuit divider voltage and its Thevenin resistance."""
    top = upper(celsius)
    return vntc * R_BOTTOM / (R_BOTTOM + top), top * R_BOTTOM / (top + R_BOTTOM)


def temperature_at(vin, vntc=VNTC):
    """Battery temperature that puts the divider at vin."""
    top = R_BOTTOM * (vntc / np.asarray(vin) - 1)
    resistance = 1 / (1 / top - 1 / R_PARALLEL)
    return 1 / (np.log(resistance / R25) / BETA + 1 / (25 + KELVIN)) - KELVIN


if __name__ == "__main__":
    for celsius in (-20, 0, 20, 40, 60):
        voltage, resistance = divider(celsius)
        print(f"{celsius:4d} C  vin {voltage:.4f} V  Rth {resistance:7.1f} ohm")
    middle = temperature_at(0.9)
    print(f"vin = 0.9 V at {middle:.2f} C, Rth {divider(middle)[1]:.1f} ohm")
