"""The bias loop bench's copies of jt_bias and julep_therm must differ from the product only by the break."""

import numpy as np
import pytest
from scipy import optimize

from model.blocks import ROOT, SimulationError
from tools import bias_loop
from tools.drift_blocks import subcircuit

BIAS = (ROOT / "cells" / "jt_bias.spice").read_text()
CHANNEL = (ROOT / "cells" / "julep_therm.spice").read_text()

# the series source and the ammeter short their nodes; the shunt injection is open
SHORTING = {"vloop_v", "vloop_a"}
OPEN = {"iloop"}


def elements(body):
    """name: (nets, the rest) for each element line."""
    result = {}
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name in result:
            raise AssertionError(f"{name} appears twice")
        if name[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            result[name] = (plain[:-1], [plain[-1]] + [word for word in words[1:] if "=" in word])
        elif name[0] in "vicr":
            result[name] = (words[1:3], words[3:])
        else:
            raise AssertionError(f"{name}: element kind {name[0]!r} is not expected")
    return result


def differences(product_text, product_name, copy_text, copy_name):
    product_ports, product_body = subcircuit(product_text, product_name)
    copy_ports, copy_body = subcircuit(copy_text, copy_name)
    product, copy = elements(product_body), elements(copy_body)
    found = []
    if product_ports != copy_ports:
        found.append(f"ports differ: {product_ports} against {copy_ports}")

    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for name in SHORTING & set(copy):
        first, second = (root(net) for net in copy[name][0])
        if first != second:
            parent[max(first, second)] = min(first, second)
    kept = {name: ([root(net) for net in nets], rest)
            for name, (nets, rest) in copy.items() if name not in SHORTING | OPEN}

    # nets of the copy map one to one onto the product's; ports map onto themselves
    mapping = {root(port): port for port in copy_ports}
    for name in sorted(set(product) | set(kept)):
        if name not in kept:
            found.append(f"{name} is in the product only")
        elif name not in product:
            found.append(f"{name} is in the copy only")
        elif product[name][1] != kept[name][1] or len(product[name][0]) != len(kept[name][0]):
            found.append(f"{name} differs: {product[name][1]} against {kept[name][1]}")
        else:
            for net, copy_net in zip(product[name][0], kept[name][0]):
                if mapping.setdefault(copy_net, net) != net:
                    found.append(f"{name}: copy net {copy_net} stands for both {mapping[copy_net]} and {net}")
    if len(set(mapping.values())) != len(mapping):
        found.append("two nets of the copy stand for one net of the product")
    return found


def probed():
    return bias_loop.probed_bias(BIAS)[0]


# COPIES
def test_bias_copy_matches_product():
    assert differences(BIAS, "jt_bias", probed(), "jt_bias_probed") == []


def test_channel_copy_matches_product():
    copy = bias_loop.probed_channel(CHANNEL).replace("jt_bias_probed", "jt_bias")
    assert differences(CHANNEL, "julep_therm", copy, "jt_channel_bias_loop") == []


def test_channel_copy_uses_the_probed_bias():
    _, body = subcircuit(bias_loop.probed_channel(CHANNEL), "jt_channel_bias_loop")
    assert [line.split()[-1] for line in body if line.startswith("xbias ")] == ["jt_bias_probed"]


def test_break_sources_are_there():
    names = {line.split()[0] for line in subcircuit(probed(), "jt_bias_probed")[1]}
    assert SHORTING | OPEN <= names


# BREAK
def break_faults(text):
    """Terminals on the wrong side of the break: gate_n must hold stack gates and the ammeter alone."""
    _, body = subcircuit(text, "jt_bias_probed")
    found = []
    for name, (nets, _) in elements(body).items():
        if name in SHORTING | OPEN:
            continue
        mosfet = name.startswith("x") and len(nets) == 4
        stack_gate = mosfet and nets[1] in ("gate_n", "gate_n_drive") and nets[0] not in ("gate_n", "gate_n_drive")
        for order, net in enumerate(nets):
            if stack_gate and order == 1 and net != "gate_n":
                found.append(f"{name}: stack gate on {net}")
            elif net == "gate_n" and not (stack_gate and order == 1):
                found.append(f"{name}: terminal {order} stays on gate_n")
    return found


def test_break_separates_drivers_from_stack_gates():
    assert break_faults(probed()) == []


def test_stack_gate_on_the_driver_side_is_caught():
    text = probed().replace("xunit_top unit_low gate_n ", "xunit_top unit_low gate_n_drive ")
    assert text != probed()
    assert break_faults(text) == ["xunit_top: stack gate on gate_n_drive"]


def test_driver_left_on_gate_n_is_caught():
    text = probed().replace("cwire_gate_n gate_n_drive", "cwire_gate_n gate_n")
    assert text != probed()
    assert break_faults(text) == ["cwire_gate_n: terminal 0 stays on gate_n"]


def test_every_driver_leaves_gate_n():
    _, drivers, loads = bias_loop.probed_bias(BIAS)
    assert {"xfollower", "xfollower_load", "xinjector_bottom"} <= set(drivers)
    assert loads > 20


def test_compensation_capacitor_is_a_driver():
    text = BIAS.replace(".ends", "xcompensation drain_unit gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends")
    copy, drivers, _ = bias_loop.probed_bias(text)
    assert "xcompensation" in drivers
    assert differences(text, "jt_bias", copy, "jt_bias_probed") == []


# FAULTS OF THE COPY
def test_moved_net_is_caught():
    text = probed().replace("xunit_top unit_low gate_n unit_mid", "xunit_top unit_mid gate_n unit_mid")
    assert text != probed()
    assert any("stands for" in line for line in differences(BIAS, "jt_bias", text, "jt_bias_probed"))


def test_extra_element_is_caught():
    text = probed().replace(".ends", "cextra drain_unit vss 1p\n.ends")
    assert "cextra is in the copy only" in differences(BIAS, "jt_bias", text, "jt_bias_probed")


def test_missing_element_is_caught():
    text = "\n".join(line for line in probed().splitlines() if not line.startswith("xsense "))
    assert "xsense is in the product only" in differences(BIAS, "jt_bias", text, "jt_bias_probed")


def test_changed_size_is_caught():
    text = probed().replace("xfollower vdd drain_unit gate_n_drive vss sky130_fd_pr__nfet_01v8_lvt w=2",
                            "xfollower vdd drain_unit gate_n_drive vss sky130_fd_pr__nfet_01v8_lvt w=3")
    assert text != probed()
    assert any(line.startswith("xfollower differs") for line in differences(BIAS, "jt_bias", text, "jt_bias_probed"))


# REFUSALS
def test_unknown_element_is_refused():
    text = BIAS.replace(".ends", "eideal gate_n vss drain_unit vss 1\n.ends")
    with pytest.raises(SimulationError):
        bias_loop.probed_bias(text)


def test_unknown_subcircuit_is_refused():
    text = BIAS.replace(".ends", "xbuffer gate_n drain_unit jt_buffer\n.ends")
    with pytest.raises(SimulationError):
        bias_loop.probed_bias(text)


def test_taken_net_name_is_refused():
    text = BIAS.replace(".ends", "cwire_spare gate_n_drive vss 2f\n.ends")
    with pytest.raises(SimulationError):
        bias_loop.probed_bias(text)


def test_second_bias_in_channel_is_refused():
    text = CHANNEL.replace(".ends", "xspare vdd vss a b c d jt_bias\n.ends")
    with pytest.raises(SimulationError):
        bias_loop.probed_channel(text)


def test_netlist_with_another_bias_is_refused():
    changed = BIAS.replace("xfollower vdd", "xfollower vss")
    with pytest.raises(SimulationError):
        bias_loop.same_bias(changed, BIAS)
    bias_loop.same_bias(BIAS, BIAS)


# LOOP GAIN
class Plot(dict):
    name = "test case"


def two_pole(frequency, low=1e3, first=10.0, second=20e3):
    s = 2j * np.pi * frequency
    return low / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(frequency, gain, load_over_driver=0.5):
    """The two runs at an ideal break whose closed loop gain is gain.

    The driver is a controlled source -T v_load behind an admittance Yd, into a load Yl, and
    loading leaves gain = T / (1 + Yl / Yd).
    """
    ratio = load_over_driver
    controlled = gain * (1 + ratio)
    v_load = 1 / (1 + controlled + ratio)
    voltage = Plot(frequency=frequency, v_load=v_load, v_driver=v_load - 1)
    node = 1 / (1 + controlled + ratio)
    current = Plot(frequency=frequency, i_return=(1 + controlled) * node, i_forward=ratio * node)
    return voltage, current


def test_margin_of_a_known_loop():
    frequency = np.logspace(0, 7, 281)
    gain = two_pole(frequency)
    margin, crossover, low, lowest = bias_loop.margin(*injections(frequency, gain))
    exact = optimize.brentq(lambda hertz: abs(two_pole(np.array([hertz]))[0]) - 1, 1e3, 1e6)
    assert lowest == pytest.approx(1.0)
    assert low == pytest.approx(abs(gain[0]), rel=1e-9)
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(np.array([crossover]))[0])), abs=0.2)


def test_margin_past_180_is_wrapped():
    frequency = np.logspace(0, 7, 281)
    step = np.arange(frequency.size) / (frequency.size - 1)

    # gain falls through 1 halfway, where the phase has risen to +100 degrees
    gain = 10 ** (3 - 6 * step) * np.exp(1j * np.radians(200 * step))
    margin, _, _, _ = bias_loop.margin(*injections(frequency, gain))
    assert margin == pytest.approx(-80, abs=0.5)


def test_missing_vector_fails():
    frequency = np.logspace(0, 7, 141)
    voltage, current = injections(frequency, two_pole(frequency))
    del current["i_forward"]
    with pytest.raises(SimulationError):
        bias_loop.margin(voltage, current)


def test_runs_at_other_frequencies_fail():
    frequency = np.logspace(0, 7, 141)
    voltage, current = injections(frequency, two_pole(frequency))
    current["frequency"] = 2 * frequency
    with pytest.raises(SimulationError):
        bias_loop.margin(voltage, current)
