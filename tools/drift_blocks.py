"""Gain drift by block, a command bench: python3 -m tools.drift_blocks under signoff sim."""

import re
import sys

import numpy as np

from meas import linearity
from meas.post import figure
from model import blocks
from model.blocks import ROOT, SimulationError

BETA_RATIO = 8
RB_SEGMENTS = 39
SEGMENT_SENSE_V = 1.0
OTA_BIAS = 13.78e-9
VREF = 0.9
VD_STEP = 0.01
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.8, 1.98)

# bias output pin, the cell whose ib pin it feeds
LOADS = {"ib_ota": "jt_ota", "ib_amp": "jt_opamp", "ib_trim": "jt_trim", "ib_range": "jt_range"}

BIAS_QUANTITIES = ("leg_na", "leg_ratio", "core_ratio", "leg_over_core", "pin_v", "copy_drain_v", "diode_v")
OTA_QUANTITIES = ("gm_ns", "ib_na", "mirror_ratio", "tail_v", "tail_vsd_v", "vl_v", "g")
FED_QUANTITIES = tuple("fed_" + quantity for quantity in OTA_QUANTITIES)

# jt_bias nets read when the netlist has them, and the figures that each one gives
INTERNAL = {"source_r": ("core_ratio", "leg_over_core"), "drain_unit": ("copy_drain_v",), "gate_p": ("diode_v",)}


def points():
    """Temperature sweep at the nominal supply, then the supply ends at the nominal temperature."""
    swept = [(celsius, NOMINAL_VDD) for celsius in TEMPERATURES]
    swept += [(NOMINAL_TEMP, vdd) for vdd in SUPPLIES if vdd != NOMINAL_VDD]
    return swept


def point_tag(celsius, vdd):
    if celsius < 0 or celsius != round(celsius):
        raise ValueError(f"temperature {celsius} C has no tag; use whole degrees from 0 up")
    return f"t{round(celsius)}_v{round(100 * vdd)}"


def figure_name(quantity, celsius, vdd):
    return f"{quantity}_{point_tag(celsius, vdd)}"


# NETLIST TEXT
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Port list and element lines of one .subckt."""
    body, ports = [], None
    for line in logical_lines(text):
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line)
    raise SimulationError(f"no complete .subckt {name}")


def nodes(text, name):
    """Every net named inside a .subckt, its ports included."""
    ports, body = subcircuit(text, name)
    found = set(ports)
    for line in body:
        words = [word for word in line.split()[1:] if "=" not in word]
        kind = line[0].lower()
        found.update(words[:-1] if kind == "x" else words[:4] if kind == "m" else words[:2])
    return found


def mosfet(line):
    """(name, drain, gate, source, bulk, model) of a MOSFET instance line, or None."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) != 6 or words[0][0].lower() not in "xm" or "fet" not in words[5]:
        return None
    return tuple(words)


def diode_loads(text, cell, pin, net):
    """The cell's diode-connected devices on its bias pin, as instances on net in the testbench."""
    _, body = subcircuit(text, cell)
    loads = []
    for line in body:
        device = mosfet(line)
        if not device or device[1] != pin or device[2] != pin:
            continue
        name, _, _, source, bulk, model = device
        if source != "vdd" or bulk != "vdd":
            raise SimulationError(f"{cell} {name}: diode on {pin} is not returned to vdd")
        sizes = " ".join(word for word in line.split() if "=" in word)
        loads.append(f"{name}_{net} {net} {net} vdd vdd {model} {sizes}")
    if not loads:
        raise SimulationError(f"{cell} has no diode-connected device on {pin}")
    return loads


def probed_ota(text):
    """jt_ota as jt_ota_probed, with a zero-volt source between the tail mirror and the tail node.

    The copy is made from cells/jt_ota.spice at every run, so it always holds the cell as drawn
    in the schematic. The mirror devices are the ones gated by ib with their drain on tail.
    """
    _, body = subcircuit(text, "jt_ota")
    lines = []
    inside = False
    moved = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "jt_ota":
            inside = True
            lines.append(" ".join([words[0], "jt_ota_probed"] + words[2:]))
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            lines += ["vprobe_tail tail_mirror tail dc 0", words[0]]
            break
        device = mosfet(line)
        if device and device[1] == "tail" and device[2] == "ib":
            words[1] = "tail_mirror"
            moved += 1
        lines.append(" ".join(words))
    if "tail_mirror" in nodes(text, "jt_ota"):
        raise SimulationError("jt_ota already has a net called tail_mirror")
    if not moved:
        raise SimulationError("jt_ota has no tail mirror device (gate ib, drain tail)")
    if len(lines) != len(body) + 3:
        raise SimulationError("jt_ota could not be copied line for line")
    return "\n".join(lines) + "\n", moved


# ARITHMETIC
def bias_law(celsius, segment_ohms):
    """UT ln 8 / Rb, A."""
    if segment_ohms <= 0:
        raise SimulationError(f"sensed segment reads {segment_ohms:.4g} Ohm")
    return linearity.thermal_voltage(celsius) * np.log(BETA_RATIO) / (RB_SEGMENTS * segment_ohms)


def bias_figures(celsius, leg, segment_ohms, pin, internal):
    """Leg and core currents against the law; internal holds the jt_bias nets that were read."""
    law = bias_law(celsius, segment_ohms)
    if leg <= 0:
        raise SimulationError(f"ib_ota leg carries {leg:.4g} A, so the core is not running")
    result = {"leg_na": 1e9 * leg, "leg_ratio": leg / law, "pin_v": pin}
    if "source_r" in internal:
        core = internal["source_r"] / (RB_SEGMENTS * segment_ohms)
        if core <= 0:
            raise SimulationError(f"source_r reads {internal['source_r']:.4g} V")
        result["core_ratio"] = core / law
        result["leg_over_core"] = leg / core
    if "drain_unit" in internal:
        result["copy_drain_v"] = internal["drain_unit"]
    if "gate_p" in internal:
        result["diode_v"] = internal["gate_p"]
    return result


def ota_figures(celsius, vdd, vd, iout, itail, vtail, bias=OTA_BIAS):
    """gm from the ends of the vd steps, the rest at vd = 0."""
    vd, iout, itail, vtail = (np.asarray(values, dtype=float) for values in (vd, iout, itail, vtail))
    if not (vd.shape == iout.shape == itail.shape == vtail.shape) or vd.size < 3:
        raise SimulationError("the OTA sweep needs three points or more in every vector")
    order = np.argsort(vd)
    vd, iout, itail, vtail = vd[order], iout[order], itail[order], vtail[order]
    if not np.all(np.isfinite(np.concatenate([vd, iout, itail, vtail]))) or vd[-1] <= vd[0]:
        raise SimulationError("the OTA sweep holds values that are not finite, or no vd step")
    middle = int(np.argmin(np.abs(vd)))
    if abs(vd[middle]) > 1e-6:
        raise SimulationError(f"the OTA sweep has no point at vd = 0 (nearest {vd[middle]:.3g} V)")

    # the OTA sinks from the held output as vd rises
    gm = -(iout[-1] - iout[0]) / (vd[-1] - vd[0])
    tail = itail[middle]
    if gm <= 0:
        raise SimulationError(f"OTA transconductance has the wrong sign ({gm:.3g} S)")
    if tail <= 0:
        raise SimulationError(f"tail current reads {tail:.3g} A")
    vl = 2 * tail / (3 * gm)
    return {
        "gm_ns": 1e9 * gm,
        "ib_na": 1e9 * tail,
        "mirror_ratio": tail / bias,
        "tail_v": vtail[middle],
        "tail_vsd_v": vdd - vtail[middle],
        "vl_v": vl,
        "g": 2 * linearity.thermal_voltage(celsius) / vl,
    }


# DECKS
def condition(celsius, vdd):
    return [f"option temp={celsius:g}", f"alter vsupply dc = {vdd:g}"]


def bias_deck(setting, loads, internal):
    lines = [
        "* julep-therm drift: jt_bias alone with its outputs into diode loads like the blocks' own",
        f".include {setting.header}",
        f".include {setting.netlist}",
        "",
        "vsupply vdd 0 1.8",
        "xbias vdd 0 ib_ota ib_amp ib_trim ib_range jt_bias",
    ]
    for pin, cell_loads in loads.items():
        lines.append(f"vsense_{pin} load_{pin} {pin} dc 0")
        lines += cell_loads
    lines += [
        "",
        "* one unit segment of Rb at this corner and temperature",
        f"vsegment segment 0 dc {SEGMENT_SENSE_V:g}",
        "xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=100",
        "",
        ".control",
        "set num_threads=1",
        "save i(vsense_ib_ota) i(vsegment) v(ib_ota) " + " ".join(f"v(xbias.{net})" for net in internal),
    ]
    for celsius, vdd in points():
        lines += condition(celsius, vdd) + [
            "op",
            "let leg = i(vsense_ib_ota)",
            "let segment = i(vsegment)",
            "let pin = v(ib_ota)",
        ]
        lines += [f"let {net} = v(xbias.{net})" for net in internal]
        lines.append(f"write bias_{point_tag(celsius, vdd)}.raw leg segment pin " + " ".join(internal))
    lines += ["echo drift_bias_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ota_deck(setting, probed, fed):
    """Each point twice: the fixed bias, then the current that the bias leg gives at that point."""
    lines = [
        "* julep-therm drift: jt_ota alone, ideal bias into ib, output held at vref",
        f".include {setting.header}",
        "",
        probed,
        "vsupply vdd 0 1.8",
        f"vreference vref 0 {VREF:g}",
        "vdelta vin vref dc 0",
        f"vhold out 0 {VREF:g}",
        f"ibias ib 0 {OTA_BIAS:g}",
        "xdut vdd 0 vref vin ib out jt_ota_probed",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save i(vhold) i(v.xdut.vprobe_tail) v(xdut.tail) v(vin) v(vref)",
    ]
    for celsius, vdd in points():
        for prefix, bias in (("", OTA_BIAS), ("fed_", fed[(celsius, vdd)])):
            lines += condition(celsius, vdd) + [
                f"alter ibias dc = {bias:.6e}",
                f"dc vdelta {-VD_STEP:g} {VD_STEP + 1e-9:g} {VD_STEP:g}",
                "let vd = v(vin) - v(vref)",
                "let iout = i(vhold)",
                "let itail = i(v.xdut.vprobe_tail)",
                "let vtail = v(xdut.tail)",
                f"write ota_{prefix}{point_tag(celsius, vdd)}.raw vd iout itail vtail",
            ]
    lines += ["echo drift_ota_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def scalar(plot, name):
    values = np.real(blocks.vector(plot, name))
    if values.size != 1 or not np.isfinite(values[0]):
        raise SimulationError(f"{name} in plot {plot.name!r} is not one finite value")
    return float(values[0])


# RUNS
def run_bias(setting):
    present = nodes(setting.netlist.read_text(errors="replace"), "jt_bias")
    internal = [net for net in INTERNAL if net in present]
    for net in INTERNAL:
        if net not in present:
            # printed to both streams, so that the run's table and its log both carry it
            warning = f"drift: jt_bias has no net {net}, so {' and '.join(INTERNAL[net])} NOT measured"
            print(warning)
            print(warning, file=sys.stderr)
    loads = {pin: diode_loads((ROOT / "cells" / f"{cell}.spice").read_text(), cell, "ib", f"load_{pin}")
             for pin, cell in LOADS.items()}
    log = blocks.run(setting, bias_deck(setting, loads, internal), "drift_bias", "drift_bias_done")

    # a self-biased core can stop short in a transient op, so only a plain op is accepted
    if "transient op started" in log.lower():
        raise SimulationError("the bias operating point fell back to a transient op (see drift_bias.log)")

    results = {}
    for celsius, vdd in points():
        plot = blocks.plot(setting, f"bias_{point_tag(celsius, vdd)}.raw")
        results[(celsius, vdd)] = bias_figures(
            celsius, scalar(plot, "leg"), SEGMENT_SENSE_V / -scalar(plot, "segment"), scalar(plot, "pin"),
            {net: scalar(plot, net) for net in internal})
    return results


def run_ota(setting, fed):
    probed, moved = probed_ota((ROOT / "cells" / "jt_ota.spice").read_text())
    figure("tail_devices", moved)
    blocks.run(setting, ota_deck(setting, probed, fed), "drift_ota", "drift_ota_done")

    results = {}
    for celsius, vdd in points():
        for prefix, bias in (("", OTA_BIAS), ("fed_", fed[(celsius, vdd)])):
            plot = blocks.plot(setting, f"ota_{prefix}{point_tag(celsius, vdd)}.raw")
            values = ota_figures(celsius, vdd, *(np.real(blocks.vector(plot, name))
                                                 for name in ("vd", "iout", "itail", "vtail")), bias=bias)
            results.setdefault((celsius, vdd), {}).update(
                {prefix + quantity: value for quantity, value in values.items()})
    return results


def main():
    try:
        setting = blocks.Setting.from_environment()
        for stale in setting.folder.glob("*.raw"):
            stale.unlink()
        bias = run_bias(setting)
        fed = {point: 1e-9 * values["leg_na"] for point, values in bias.items()}
        measured = [bias, run_ota(setting, fed)]
    except (SimulationError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for results in measured:
        for (celsius, vdd), values in results.items():
            for quantity, value in values.items():
                figure(figure_name(quantity, celsius, vdd), value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
