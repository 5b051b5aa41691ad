"""Block and channel decks for the model, run in ngspice through the sign-off header and netlist."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.rawfile import RawFileError, read_raw
from model.channel import GAIN_BITS, GAIN_CODES, TRIM_BITS, check_gain_code, check_trim_code

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


@dataclass
class Setting:
    """Where and at what conditions the decks run, from the sign-off environment."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vcm: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_TEMP"]))


def channel_top():
    """The julep_therm subcircuit without its .include lines; the netlist carries the blocks."""
    text = (ROOT / "cells" / "julep_therm.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def code_levels(code, vdd):
    """Pin voltages of a signed trim code: positive codes set the up bits, negative the down bits."""
    check_trim_code(code)
    up = [vdd if code > 0 and (code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]
    down = [vdd if code < 0 and (-code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]
    return up, down


def gain_levels(gain_code, vdd):
    """Pin voltages of a gain code, gain_trim5 first: the pins read as two's complement."""
    check_gain_code(gain_code)
    word = gain_code % 2**GAIN_BITS
    return [vdd if (word >> bit) & 1 else 0.0 for bit in reversed(range(GAIN_BITS))]


def _preamble(setting, title):
    # With the default reltol of 1e-3, a point of a DC sweep of the OTA settled up to 0.1 % away
    # from the same point reached another way, and the default gmin of 1e-12 S on every switch
    # junction along the feedback string moved its tap to b resistance by 0.03 % between the
    # harness and the channel. Both are the size of the errors that the model benches judge.
    return "\n".join([
        f"* {title}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {ROOT / 'benches' / 'sensor.sp'}",
        ".option reltol=1e-5 gmin=1e-15",
        "",
    ])


# BLOCK HARNESS
# The blocks sit in one subcircuit in the channel top's instance order, so a mismatch sample
# draws the same devices as the channel deck of the same seed. Each block is wired as its
# own testbench: the OTA and trim outputs are held at vcm, the op-amp follows its output
# through vshift with the feedback string and the ADC load on it, the string's far end (a) is
# held at vcm, and its selected tap is left open so that it reads the string's division. The
# op-amp's ready is tied high: the harness fits the running op-amp, and with ready on jt_bias's
# timer the DC solver found held states at ss_cold.
HARNESS = """
.subckt jt_blocks vdd vss vin vref ib_bias ib_ota ota_out trim_out amp_inn amp_out amp_enable fb_a fb_tap
+ up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 gain5 gain4 gain3 gain2 gain1 gain0
xbias vdd vss ib_bias ib_amp ib_trim ib_range bias_ready jt_bias
xota vdd vss vref vin ib_ota ota_out jt_ota
xtrim vdd vss ib_trim up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 trim_out jt_trim
xamp vdd vss vref amp_inn ib_amp amp_out amp_enable vdd jt_opamp
xfeedback fb_a amp_out fb_tap vdd vss gain5 gain4 gain3 gain2 gain1 gain0 jt_feedback
xrange vdd vss vin vref ib_range amp_enable jt_range
.ends

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 1
xsource source vin jt_ntc_thevenin
{die_probe}
xblocks vdd 0 vin vref ib_bias ib_ota ota_out trim_out amp_inn amp_out amp_enable fb_a fb_tap
+ up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 gain5 gain4 gain3 gain2 gain1 gain0 jt_blocks
vsense_ib ib_bias ib_ota dc 0
vota ota_out 0 dc {vcm}
vtrim trim_out 0 dc {vcm}
vshift amp_inn shift dc 0 ac 1
eshift shift amp_out source reference {shift_gain}
vfeedback fb_a 0 dc {vcm}
cadc amp_out 0 2p
hota ota_noise 0 vota 1
{code_sources}
"""


# BLOCKS SWEEP
# Every DC point of the harness costs a whole operating point of all the blocks, so the blocks
# share one sweep of the divider. The op-amp's output level follows it through eshift, and the
# trim and gain pins are set at one point each by sources that watch the divider: every trim bit
# alone at a point of its own, and each end gain code at two points with unlike op-amp outputs.
# The point at vcm keeps every code at zero, because the AC and noise analyses run there.
SHIFT_SPAN = 0.3


@dataclass
class SweepPlan:
    """Where each code sits on the blocks sweep, by point index."""

    points: np.ndarray
    trim: list  # (side, bit) of each trim bit, in the order of fit.trim, with its point
    trim_zero: int
    gain: dict  # gain code: its two points

    @classmethod
    def build(cls, low, step, count, vcm):
        points = low + step * np.arange(count)
        centre = [index for index in range(count) if abs(points[index] - vcm) < step / 4]
        free = [index for index in range(count) if index not in centre]
        bits = [(side, bit) for side in ("up", "dn") for bit in range(TRIM_BITS)]
        if len(free) < len(bits) + (0 if centre else 1) or len(free) < 4:
            raise SimulationError(f"the blocks sweep has {count} points, too few for one trim bit a point")
        trim_zero = centre[0] if centre else free[0]
        trim_points = [index for index in free if index != trim_zero][:len(bits)]
        low_code, high_code = GAIN_CODES
        gain = {low_code: (free[0], free[-1]), high_code: (free[1], free[-2])}
        return cls(points=points, trim=list(zip(bits, trim_points)), trim_zero=trim_zero, gain=gain)

    def gain_at(self):
        """Gain code of every point."""
        codes = np.zeros(len(self.points), dtype=int)
        for code, indices in self.gain.items():
            codes[list(indices)] = code
        return codes


def _near(points, step):
    return " || ".join(f"abs(v(source) - {point:.6f}) < {step / 4:.6f}" for point in points)


def sweep_sources(plan, step, vdd):
    """Pin sources of the blocks sweep: each is vdd at its own points and 0 elsewhere."""
    lines = []
    by_bit = dict(plan.trim)
    for side in ("up", "dn"):
        for bit in range(TRIM_BITS):
            point = plan.points[by_bit[(side, bit)]]
            lines.append(f"b{side}{bit} {side}{bit} 0 v = ({_near([point], step)}) ? {vdd:g} : 0")
    word_points = {bit: [] for bit in range(GAIN_BITS)}
    for code, indices in plan.gain.items():
        levels = gain_levels(code, vdd)
        for bit, level in zip(reversed(range(GAIN_BITS)), levels):
            if level > 0:
                word_points[bit] += [plan.points[index] for index in indices]
    for bit in range(GAIN_BITS):
        near = _near(word_points[bit], step) if word_points[bit] else "0"
        lines.append(f"bgain{bit} gain{bit} 0 v = ({near}) ? {vdd:g} : 0")
    return "\n".join(lines)


ALL_PARTS = ("ota", "opamp", "feedback", "trim", "noise")

# DIE TEMPERATURE
# A plain resistor takes the circuit temperature at each analysis, so its temp parameter,
# written beside the results, shows the temperature that a run really had. It draws no
# mismatch and carries no current.
DIE_PROBE = "vdie die 0 dc 0\nrdie die 0 1meg"


def die_lines(celsius):
    """Control lines that set the die temperature for the analyses after them; None keeps the header's."""
    return [] if celsius is None else [f"option temp={celsius:g}"]


def harness_deck(setting, ota_step=0.01, parts=ALL_PARTS, celsius=None):
    """Block harness at the header's temperature, or at celsius when given.

    The OTA alone sweeps the divider on its own. With the other blocks, one blocks sweep (see
    SweepPlan) gives the OTA law, the op-amp, the string's taps and the trim bits together.
    """
    low, high = setting.vcm - 0.25, setting.vcm + 0.25
    count = int(round((high - low) / ota_step)) + 1
    shared = parts != ("ota",)
    if shared:
        plan = SweepPlan.build(low, ota_step, count, setting.vcm)
        sources = sweep_sources(plan, ota_step, setting.vdd)
    else:
        sources = "\n".join([f"v{side}{bit} {side}{bit} 0 dc 0" for side in ("up", "dn") for bit in range(TRIM_BITS)]
                            + [f"vgain{bit} gain{bit} 0 dc 0" for bit in range(GAIN_BITS)])
    shift_gain = 2 * SHIFT_SPAN / (high - low) if shared else 0
    body = HARNESS.format(vdd=setting.vdd, vcm=setting.vcm, code_sources=sources, die_probe=DIE_PROBE,
                          shift_gain=f"{shift_gain:g}")
    sweep = f"dc vdivider {low:.4f} {high + 1e-9:.4f} {ota_step}"
    control = [".control", "set wr_singlescale", "save all"] + die_lines(celsius)

    # OTA: vin over the span with its output held at vcm (and, shared, every other block on its own bench)
    control += [
        sweep,
        "let vd = v(vin) - v(vref)",
        "let iota = i(vota)",
        "let ibias = i(vsense_ib)",
        "let die = @rdie[temp] + 0 * vd",
    ]
    if shared:
        control += [
            "let vout = v(amp_out)",
            "let vinn = v(amp_inn)",
            "let vinp = v(vref)",
            "let ifeedback = i(vfeedback)",
            "let vtap = v(fb_tap)",
            "let va = v(fb_a)",
            "let itrim = i(vtrim)",
            "write blocks.raw vd iota ibias die vout vinn vinp ifeedback vtap va itrim",
        ]
    else:
        control += ["write blocks.raw vd iota ibias die"]

    # OTA output conductance: the held voltage moved at vd = 0, where every code is zero
    control += [
        f"dc vota {setting.vcm - 0.05:.4f} {setting.vcm + 0.05 + 1e-9:.4f} 0.05",
        "let vheld = v(ota_out)",
        "let iota = i(vota)",
        "write ota_output.raw vheld iota",
    ]

    # FEEDBACK: admittance of the string and Cf at 1 kHz, driven by the op-amp output
    if "feedback" in parts:
        control += [
            "ac lin 1 1k 1k",
            "let yfeedback = i(vfeedback) / v(amp_out)",
            "write feedback.raw yfeedback",
        ]

    # NOISE: the OTA's output current, read through hota, and the op-amp referred to vshift
    if "noise" in parts:
        control += [
            "noise v(ota_noise) vdivider dec 10 0.1 1k",
            "setplot previous",
            "let ota_density = onoise_spectrum",
            "write ota_noise.raw ota_density",
            "noise v(amp_out) vshift dec 10 0.1 1k",
            "setplot previous",
            "let amp_density = inoise_spectrum",
            "write opamp_noise.raw amp_density",
        ]
    control += ["echo harness_done", ".endc", ".end"]
    return _preamble(setting, "julep-therm model: block harness") + body + "\n".join(control) + "\n"


# CHANNEL
CHANNEL = """
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 1
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout {pins} julep_therm
cadc vout 0 2p
{die_probe}
"""


def _sweep_lines(low, high, step, raw):
    return [f"dc vdivider {low:.4f} {high + 1e-9:.4f} {step}",
            "let vd = v(vin) - v(vref)",
            "let vout = v(vout)",
            "let vref = v(vref)",
            "let die = @rdie[temp] + 0 * vd",
            f"write {raw} vd vout vref die"]


def channel_deck(setting, sweeps, code=0, gain_code=0, with_noise=False, celsius=None, die_sweeps=()):
    """The whole channel at one offset code and one gain code.

    Sweeps are (low, high, step) of the divider source, and die sweeps (celsius, low, high, step)
    run after the others. Every other analysis runs at celsius, or at the header's temperature
    when it is None.
    """
    up, down = code_levels(code, setting.vdd)
    levels = list(reversed(up)) + list(reversed(down)) + gain_levels(gain_code, setting.vdd)
    pins = " ".join(f"trim{index}" for index in range(len(levels)))
    sources = "\n".join(f"vtrim{index} trim{index} 0 dc {level:g}" for index, level in enumerate(levels))
    body = CHANNEL.format(vdd=setting.vdd, vcm=setting.vcm, pins=pins, die_probe=DIE_PROBE) + sources + "\n"

    control = [".control", "save all"] + die_lines(celsius)
    for index, (low, high, step) in enumerate(sweeps):
        control += _sweep_lines(low, high, step, f"channel{index}.raw")
    for index, (die, low, high, step) in enumerate(die_sweeps):
        control += [f"option temp={die:g}"] + _sweep_lines(low, high, step, f"die{index}.raw")
    if die_sweeps:
        control += die_lines(setting.temp if celsius is None else celsius)
    if with_noise:
        control += [f"alter vdivider dc = {setting.vcm}",
                    "noise v(vout) vdivider dec 20 0.1 1k 1",
                    "let vn_total = inoise_total",
                    "write channel_noise_total.raw vn_total",
                    "setplot previous",
                    "let density = inoise_spectrum",
                    "write channel_noise.raw density"]
    control += ["echo channel_done", ".endc", ".end"]
    # The channel's DC guesses keep the solver out of a second state at ss_cold, in which it left
    # the op-amp's output near vss.
    guesses = f".include {ROOT / 'benches' / 'nodeset.sp'}\n"
    return (_preamble(setting, "julep-therm model: channel") + channel_top() + "\n" + guesses + body
            + "\n".join(control) + "\n")


def run(setting, deck_text, name, done_mark):
    """Run one deck in the run folder; any ngspice error or a missing end mark fails."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=setting.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode} (see {log.name})")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"no convergence", r"singular matrix",
                    r"doAnalyses: TRAN:  Timestep too small"):
        found = re.search(pattern, text, flags=re.IGNORECASE | re.MULTILINE)
        if found:
            raise SimulationError(f"{deck.name}: '{found.group(0).strip()}' in {log.name}")
    if done_mark not in text:
        raise SimulationError(f"{deck.name}: ngspice stopped before the end (see {log.name})")
    return text


def plot(setting, file_name, index=0):
    path = setting.folder / file_name
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise SimulationError(str(error)) from None
    if index >= len(plots):
        raise SimulationError(f"{file_name} has {len(plots)} plots, plot {index} was asked for")
    return plots[index]


def vector(plot_, name):
    if name not in plot_:
        raise SimulationError(f"plot {plot_.name!r} has no vector {name!r}")
    return np.asarray(plot_[name])
