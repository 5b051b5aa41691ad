import re
from pathlib import Path

import numpy as np
import pytest

from meas import sensor

BENCH = Path(__file__).parent.parent / "benches" / "sensor.sp"

# At 25 C the NTC is 10 kOhm: the pair is 10k || 21.5k = 6825.40 ohm, the upper arm 8925.40 ohm,
# vin = 1.8 * 8250 / 17175.40 = 0.864609 V and the Thevenin resistance 8925.40 || 8250 = 4287.21 ohm.
VIN_25 = 0.864609
RTH_25 = 4287.21


def spice_value(text):
    scale = {"k": 1e3, "meg": 1e6, "": 1.0}
    number, suffix = re.fullmatch(r"([0-9.]+)(k|meg|)", text.lower()).groups()
    return float(number) * scale[suffix]


# DIVIDER

def test_known_point():
    voltage, resistance = sensor.divider(25)
    assert sensor.ntc(25) == pytest.approx(10e3, rel=1e-12)
    assert voltage == pytest.approx(VIN_25, abs=2e-6)
    assert resistance == pytest.approx(RTH_25, abs=0.05)


def test_vin_rises_with_temperature():
    voltages, _ = sensor.divider(np.arange(-20, 81, 5))
    assert np.all(np.diff(voltages) > 0)


def test_span_holds_0_to_60_c():
    cold, hot = sensor.divider([0, 60])[0]
    assert sensor.SPAN[0] + 0.003 <= cold <= sensor.SPAN[0] + 0.015
    assert sensor.SPAN[1] - 0.015 <= hot <= sensor.SPAN[1] - 0.003


def test_open_and_short_lie_outside_the_span():
    # open: 1.8 * 8250 / (8250 + 2100 + 21500); short: 1.8 * 8250 / (8250 + 2100)
    assert sensor.open_voltage() == pytest.approx(0.466248, abs=2e-6)
    assert sensor.short_voltage() == pytest.approx(1.434783, abs=2e-6)
    assert sensor.open_voltage() <= sensor.SPAN[0] - 0.1
    assert sensor.short_voltage() >= sensor.SPAN[1] + 0.1


# INVERSE

def test_round_trip_both_orders():
    for celsius in (np.array([-20.0, 0.0, 27.5, 60.0, 85.0]), np.array([85.0, 60.0, 27.5, 0.0, -20.0])):
        voltages = sensor.divider(celsius)[0]
        assert sensor.temperature_at(voltages) == pytest.approx(celsius, abs=1e-9)


def test_inverse_of_known_point():
    assert float(sensor.temperature_at(VIN_25)) == pytest.approx(25.0, abs=1e-3)


@pytest.mark.parametrize("vin", [0.0, 0.3, "open", "short", 1.6, (0.9, 1.5)])
def test_inverse_refuses_open_short_and_beyond(vin):
    vin = {"open": sensor.open_voltage(), "short": sensor.short_voltage()}.get(vin, vin)
    with pytest.raises(ValueError):
        sensor.temperature_at(vin)


@pytest.mark.parametrize("vin", ["0.9 V", None, float("nan"), [0.9, float("inf")]])
def test_inverse_refuses_garbled_input(vin):
    with pytest.raises(ValueError):
        sensor.temperature_at(vin)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(ValueError):
        sensor.ntc(-300)


# BENCH MODEL

def test_bench_network_matches():
    text = BENCH.read_text()
    values = {name: spice_value(value) for name, value in
              re.findall(r"^(rparallel|rseries|rbottom|rthevenin) \S+ \S+ (\S+)$", text, re.MULTILINE)}
    assert values["rparallel"] == sensor.R_PARALLEL
    assert values["rseries"] == sensor.R_SERIES
    assert values["rbottom"] == sensor.R_BOTTOM
    assert f"10k * exp({sensor.BETA:g} *" in text
    assert sensor.R25 == 10e3
    middle = sensor.divider(sensor.temperature_at(0.9))[1]
    assert values["rthevenin"] == pytest.approx(middle, abs=1.0)
