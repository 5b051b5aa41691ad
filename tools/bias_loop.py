"""Loop gain of jt_bias's unit loop in the whole channel, a command bench: python3 -m tools.bias_loop."""

import sys

import numpy as np

from meas import loop, startup
from meas.linearity import CurveError
from meas.post import figure
from model import blocks
from model.blocks import ROOT, SimulationError
from tools.drift_blocks import logical_lines, nodes, subcircuit

RB_SEGMENTS = 39
SEGMENT_SENSE_V = 1.0
DIVIDER_V = 0.9
CORE_RANGE = (0.5, 1.5)

# The loop is broken at gate_n. The stack gates stay on gate_n (the loads), and every other
# terminal on it moves to gate_n_drive (the follower, its load, the injector and any capacitor).
BREAK = "gate_n"
DRIVE = "gate_n_drive"
MIDDLE = "gate_n_break"
BREAK_SOURCES = (
    f"vloop_v {MIDDLE} {DRIVE} dc 0 ac {{bias_loop_series}}",
    f"vloop_a {MIDDLE} {BREAK} dc 0",
    f"iloop vss {MIDDLE} dc 0 ac {{bias_loop_shunt}}",
)
GATELESS = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_", "sky130_fd_pr__pnp_", "sky130_fd_pr__npn_")


# NETLIST TEXT
def terminals(words):
    """Positions of the net words of one element line, and whether it is a MOSFET."""
    kind = words[0][0].lower()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if kind == "x":
        model = words[plain[-1]]
        if "fet" in model:
            if len(plain) != 6:
                raise SimulationError(f"{words[0]}: a MOSFET needs four nets")
            return plain[1:5], True
        if model.startswith(GATELESS):
            return plain[1:-1], False
        raise SimulationError(f"{words[0]}: instance of {model}, whose gates can't be told apart")
    if kind in "cr":
        return plain[1:3], False
    raise SimulationError(f"{words[0]}: element kind {kind!r} is not expected in jt_bias")


def probed_bias(text):
    """jt_bias as jt_bias_probed, with the series and shunt injections at gate_n.

    Returns the subcircuit text, the instances moved to the driver side and the number of
    stack gates left on gate_n.
    """
    ports, body = subcircuit(text, "jt_bias")
    taken = {DRIVE, MIDDLE} & nodes(text, "jt_bias")
    if taken:
        raise SimulationError(f"jt_bias already has a net called {', '.join(sorted(taken))}")
    if BREAK not in nodes(text, "jt_bias") or BREAK in ports:
        raise SimulationError(f"jt_bias has no inner net {BREAK}")

    lines, drivers, loads = [" ".join([".subckt", "jt_bias_probed"] + ports)], [], 0
    for line in body:
        words = line.split()
        positions, transistor = terminals(words)
        diode = transistor and words[positions[0]] == words[positions[1]]
        for position in positions:
            if words[position] != BREAK:
                continue
            gate = transistor and position == positions[1]
            if gate and not diode:
                loads += 1
            else:
                words[position] = DRIVE
                if words[0] not in drivers:
                    drivers.append(words[0])
        lines.append(" ".join(words))
    if not drivers or not loads:
        raise SimulationError(f"{BREAK} has {len(drivers)} drivers and {loads} stack gates")
    lines += list(BREAK_SOURCES) + [".ends"]
    return "\n".join(lines) + "\n", drivers, loads


def probed_channel(text):
    """julep_therm as jt_channel_bias_loop, with xbias on the probed copy."""
    ports, body = subcircuit(text, "julep_therm")
    lines, bias = [" ".join([".subckt", "jt_channel_bias_loop"] + ports)], 0
    for line in body:
        words = line.split()
        if words[-1] == "jt_bias":
            if words[0] != "xbias":
                raise SimulationError(f"{words[0]} is a second jt_bias in julep_therm")
            words[-1] = "jt_bias_probed"
            bias += 1
        lines.append(" ".join(words))
    lines.append(".ends")
    if bias != 1:
        raise SimulationError(f"julep_therm holds {bias} jt_bias instances, one expected")
    return "\n".join(lines) + "\n"


def same_bias(netlist_text, cell_text):
    """The sign-off netlist must carry cells/jt_bias.spice as it stands."""
    if subcircuit(netlist_text, "jt_bias") != subcircuit(cell_text, "jt_bias"):
        raise SimulationError("jt_bias in the sign-off netlist is not the one in cells/jt_bias.spice")


# DECK
def deck(setting, bias_text, channel_text):
    pins = " ".join(["0"] * 16)
    drive, middle = f"xdut.xbias.{DRIVE}", f"xdut.xbias.{MIDDLE}"
    lines = [
        "* julep-therm bias loop: jt_bias's unit loop broken at gate_n in the whole channel",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {ROOT / 'benches' / 'sensor.sp'}",
        f".include {ROOT / 'benches' / 'nodeset.sp'}",
        "",
        bias_text,
        channel_text,
        ".param bias_loop_series=0 bias_loop_shunt=0",
        f"vsupply vdd 0 {setting.vdd:g}",
        f"vreference reference 0 {setting.vcm:g}",
        "rreference reference vref 1k",
        f"vdivider source 0 {DIVIDER_V:g}",
        "xsource source vin jt_ntc_thevenin",
        f"xdut vdd 0 vin vref vout {pins} jt_channel_bias_loop",
        "cadc vout 0 2p",
        "",
        "* one unit segment of Rb at this corner",
        f"vsegment segment 0 dc {SEGMENT_SENSE_V:g}",
        "xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=100",
        "",
        ".control",
        "set num_threads=1",
        f"save v({drive}) v({middle}) i(v.xdut.xbias.vloop_v) i(v.xdut.xbias.vloop_a)"
        " v(xdut.xbias.source_r) i(vsegment)",
        "op",
        "let core = v(xdut.xbias.source_r)",
        "let segment = i(vsegment)",
        "write bias_loop_op.raw core segment",
        "",
        "* series voltage injection",
        "alterparam bias_loop_series = 1",
        "reset",
        "ac dec 20 1 10meg",
        f"let v_driver = v({drive})",
        f"let v_load = v({middle})",
        "write bias_loop_voltage.raw v_driver v_load",
        "",
        "* shunt current injection",
        "alterparam bias_loop_series = 0",
        "alterparam bias_loop_shunt = 1",
        "reset",
        "ac dec 20 1 10meg",
        "let i_return = i(v.xdut.xbias.vloop_v)",
        "let i_forward = i(v.xdut.xbias.vloop_a)",
        "write bias_loop_current.raw i_return i_forward",
        "echo bias_loop_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# FIGURES
def core_ratio(setting, plot):
    source_r = float(np.real(blocks.vector(plot, "core"))[0])
    sensed = float(np.real(blocks.vector(plot, "segment"))[0])
    if not sensed < 0:
        raise SimulationError(f"the sensing segment carries {sensed:.4g} A")
    segment_ohms = SEGMENT_SENSE_V / -sensed
    law = startup.nominal_current(segment_ohms, RB_SEGMENTS, setting.temp)
    return source_r / (RB_SEGMENTS * segment_ohms) / law


def margin(voltage_plot, current_plot):
    """Phase margin (deg), crossover (Hz) and the loop gain at the lowest frequency."""
    frequency = np.real(blocks.vector(voltage_plot, "frequency"))
    if not np.array_equal(frequency, np.real(blocks.vector(current_plot, "frequency"))):
        raise SimulationError("the two injections ran at different frequencies")
    runs = [{name: blocks.vector(plot, name) for name in names}
            for plot, names in ((voltage_plot, ("v_driver", "v_load")),
                                (current_plot, ("i_return", "i_forward")))]
    gain = loop.loop_gain(*runs)
    if not np.all(np.isfinite(gain)):
        raise SimulationError("the loop gain holds values that are not finite")
    phase_margin, crossover = loop.phase_margin(frequency, gain)

    # The unwrapped phase can climb past +180 degrees (positive feedback through gate_p), which
    # reads as a margin over 180; the margin is taken modulo 360 so that such a loop fails.
    phase_margin = (phase_margin + 180) % 360 - 180
    return phase_margin, crossover, abs(gain[0]), frequency[0]


def main():
    try:
        setting = blocks.Setting.from_environment()
        for stale in setting.folder.glob("*.raw"):
            stale.unlink()
        cell_text = (ROOT / "cells" / "jt_bias.spice").read_text()
        same_bias(setting.netlist.read_text(errors="replace"), cell_text)
        bias_text, drivers, loads = probed_bias(cell_text)
        channel_text = probed_channel((ROOT / "cells" / "julep_therm.spice").read_text())
        log = blocks.run(setting, deck(setting, bias_text, channel_text), "bias_loop", "bias_loop_done")

        # a self-biased core can stop short in a transient op, so only a plain op is accepted
        if "transient op started" in log.lower():
            raise SimulationError("an operating point fell back to a transient op (see bias_loop.log)")

        ratio = core_ratio(setting, blocks.plot(setting, "bias_loop_op.raw"))
        if not CORE_RANGE[0] <= ratio <= CORE_RANGE[1]:
            raise SimulationError(f"the core runs at {ratio:.3g} times UT ln 8 / Rb, so it is not running")
        phase_margin, crossover, low_gain, low_frequency = margin(
            blocks.plot(setting, "bias_loop_voltage.raw"), blocks.plot(setting, "bias_loop_current.raw"))
    except (SimulationError, CurveError, ValueError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1

    print(f"bias_loop: drivers moved off {BREAK}: {' '.join(drivers)}; {loads} stack gates left on it")
    figure("core_ratio", ratio)
    figure("gain_low_db", 20 * np.log10(low_gain))
    figure("gain_low_hz", low_frequency)
    figure("crossover_khz", 1e-3 * crossover)
    figure("pm_deg", phase_margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
