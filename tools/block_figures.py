"""Runs the record benches (noise_split, pnp, opamp_dc) at the locked corners and writes doc/block_figures.md."""

import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from meas import linearity
from meas.rawfile import read_plot, read_raw

CONFIG = "signoff/julep_therm.toml"
BENCHES = ["noise_split", "pnp", "opamp_dc"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
OUT = Path("build/records")
REPORT = Path("doc/block_figures.md")

# emitter of the kit card
CARD_PERIMETER_UM = 4 * 3.4
CARD_AREA_UM2 = 3.4 * 3.4
ARM_CURRENT = 62e-9
SPAN = (0.65, 1.15)
BLOCKS = {"xota": "OTA (jt_ota)", "xamp": "op-amp (jt_opamp)", "xfeedback": "feedback (jt_feedback)",
          "xbias": "bias (jt_bias)", "xtrim": "trim (jt_trim)"}


def noise_terms(plot):
    """Each element's integrated input noise split into white and flicker parts, in V rms."""
    total = None
    parts = defaultdict(lambda: {"white": 0.0, "flicker": 0.0})
    for name, values in zip(plot.variables, plot.data):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not name.startswith("inoise_total"):
            continue
        value = float(np.real(values[0]))
        rest = name[len("inoise_total"):]
        if not rest:
            total = value
            continue
        words = rest.lstrip("._").split(".")
        leaf = words[-1]
        if words[0] == "m" or words[0].startswith("m"):
            if leaf.startswith("msky130") or leaf.startswith("sky130"):
                continue
            element, term = ".".join(words[1:-1]), leaf
        else:
            match = re.fullmatch(r"(.*)_(thermal|1overf)", leaf)
            if not match:
                continue
            element, term = ".".join(words[1:-1] + [match.group(1)]), match.group(2)
        kind = "flicker" if term == "1overf" else "white"
        parts[element][kind] += value ** 2
    if total is None:
        raise linearity.CurveError("noise_split.raw holds no inoise_total")
    summed = np.sqrt(sum(part["white"] + part["flicker"] for part in parts.values()))
    if abs(summed - total) > 0.02 * total:
        raise linearity.CurveError(f"the contributions add to {1e6 * summed:.1f} uV, the total is {1e6 * total:.1f} uV")
    return total, parts


def group(parts, key):
    grouped = defaultdict(lambda: {"white": 0.0, "flicker": 0.0})
    for element, part in parts.items():
        for kind in ("white", "flicker"):
            grouped[key(element)][kind] += part[kind]
    return grouped


def block_of(element):
    words = element.split(".")
    return words[1] if len(words) > 1 and words[0] == "xdut" else words[0]


def extracted_roles(netlist):
    """Extracted OTA devices named by model and drain, gate and source nets, so that fingers group."""
    roles, inside = {}, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "jt_ota"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and len(words) > 5:
            model = words[5].replace("sky130_fd_pr__", "")
            # fingers that share diffusion come out with drain and source either way round
            ends = sorted(words[1:4:2])
            roles[words[0].lower()] = f"{model}, gate {words[2]}, between {ends[0]} and {ends[1]}"
    return roles


def input_junctions(netlist):
    """Source junction of each input device in the extracted jt_ota, as (area in um2, perimeter in um).

    Magic shares a diffusion strip between the fingers on both sides of it, and names either end of
    a finger its source, so the junction is the sum over the arm's fingers of the end on the source net.
    """
    lines = netlist.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "jt_ota"]), None)
    if start is None:
        raise linearity.CurveError(f"{netlist} has no jt_ota")
    if start == 0 or "extracted" not in lines[start - 1]:
        raise linearity.CurveError(f"the jt_ota in {netlist} is not the extracted one, so its junctions are not drawn")
    junctions = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if len(words) < 6 or words[4] not in ("inp", "inn") or not words[5].endswith("pfet_01v8"):
            continue
        arm = "a" if words[4] == "inp" else "b"
        size = dict(word.split("=") for word in words[6:] if "=" in word)
        area, perimeter = junctions.get(arm, (0.0, 0.0))
        for terminal, end in ((words[1], "d"), (words[3], "s")):
            if terminal == f"source_{arm}":
                area += float(size["a" + end])
                perimeter += float(size["p" + end])
        junctions[arm] = (area, perimeter)
    if sorted(junctions) != ["a", "b"] or not all(area > 0 and perimeter > 0 for area, perimeter in junctions.values()):
        raise linearity.CurveError(f"no source junction of both input devices in {netlist}: {junctions}")
    return junctions


def device_of(element, roles):
    words = element.split(".")
    if words[0] != "xdut":
        return element
    if words[1] == "xota" and words[2] in roles:
        return "xota " + roles[words[2]]
    return ".".join(words[1:3])


def rms(part):
    return 1e6 * np.sqrt(part["white"] + part["flicker"])


def pnp_rows(plot, junctions):
    vin = plot["vin"]
    rows = {}
    inside = (vin >= SPAN[0] - 1e-9) & (vin <= SPAN[1] + 1e-9)
    for arm in ("a", "b"):
        card = np.abs(plot[f"ie_{arm}"])
        veb = plot[f"veb_{arm}"]
        area, perimeter = junctions[arm]
        by_perimeter = perimeter / CARD_PERIMETER_UM
        rows[arm] = {
            "span_veb": float(np.max(veb[inside])),
            "span_perimeter": float(np.max(card[inside])) * by_perimeter,
            "span_area": float(np.max(card[inside])) * area / CARD_AREA_UM2,
            "vss_veb": float(veb[np.argmin(vin)]),
            "vss_perimeter": float(card[np.argmin(vin)]) * by_perimeter,
            "worst_perimeter": float(np.max(card)) * by_perimeter,
            "worst_vin": float(vin[np.argmax(card)]),
        }
    return rows


def opamp_figures(channel, log):
    vout, error = linearity.ordered(channel["vout"], channel["error"])
    slope, intercept = np.polyfit(error, vout, 1)
    offset = (0.9 - intercept) / slope
    found = {}
    for name in ("offset_alone_uv", "gain_alone_db"):
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        if not match:
            raise linearity.CurveError(f"the opamp_dc log has no {name}")
        found[name] = float(match.group(1))
    return {"gain_channel_db": 20 * np.log10(abs(slope)), "offset_channel_uv": 1e6 * offset, **found}


def run_folder(bench, corner):
    return OUT / corner / "spec" / bench / corner


def main():
    # --jobs N runs the corners one after another with N simulations at once, for a shared machine
    jobs = sys.argv[sys.argv.index("--jobs") + 1] if "--jobs" in sys.argv else None
    command = ["signoff", "sim", CONFIG, *BENCHES, "-j", jobs or "3"]
    if "--report-only" in sys.argv:
        write_report(command)
        return
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)

    # one output folder a corner, so the three corners can run side by side
    runs = []
    for corner in CORNERS:
        process = subprocess.Popen(command + ["--corner", corner, "--out", str(OUT / corner)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        runs.append((corner, process, process.communicate()[0] if jobs else None))
    for corner, process, output in runs:
        if output is None:
            output, _ = process.communicate()
        if process.returncode != 0:
            sys.exit(f"block_figures: signoff sim failed at {corner}\n{output}")
    write_report(command)


def write_report(command):
    lines = ["<!-- Generated by 'make records' (tools/block_figures.py) from signoff sim runs of the "
             "noise_split, pnp and opamp_dc benches. -->", "",
             "# Block figures", "",
             "These figures come from `" + " ".join(command) + " --corner CORNER --out build/records/CORNER` at tt, ss_cold and ff_hot,",
             "on the netlists that signoff/julep_therm.toml names (the extracted OTA core where its layout key is set).", ""]

    lines += ["## Noise by source", "",
              "Input-referred noise from 0.1 Hz to 1 kHz at vd = 0, referred to the divider's Thevenin source as",
              "in the noise bench. ngspice's noise_details splits each device's integrated noise into its terms.",
              "White is the channel's thermal or shot noise and the resistors' thermal noise, flicker is the 1/f term.", "",
              "| Corner | Block | White (uV rms) | Flicker (uV rms) | Total (uV rms) |", "|---|---|---|---|---|"]
    top_lines = ["", "The largest devices, with the extracted OTA's fingers grouped by model and nets:", "", "| Corner | Device | White (uV rms) | Flicker (uV rms) |",
                 "|---|---|---|---|"]
    for corner in CORNERS:
        plots = read_raw(run_folder("noise_split", corner) / "noise_split.raw")
        total, parts = noise_terms(plots[-1])
        for block, part in sorted(group(parts, block_of).items(), key=lambda item: -rms(item[1])):
            lines.append(f"| {corner} | {BLOCKS.get(block, block)} | {1e6 * np.sqrt(part['white']):.1f} | "
                         f"{1e6 * np.sqrt(part['flicker']):.1f} | {rms(part):.1f} |")
        lines.append(f"| {corner} | all | | | {1e6 * total:.1f} |")
        roles = extracted_roles(run_folder("noise_split", corner) / "cells.spice")
        for device, part in sorted(group(parts, lambda element: device_of(element, roles)).items(),
                                   key=lambda item: -rms(item[1]))[:6]:
            top_lines.append(f"| {corner} | {device} | {1e6 * np.sqrt(part['white']):.1f} | "
                             f"{1e6 * np.sqrt(part['flicker']):.1f} |")
    lines += top_lines

    junctions = {corner: input_junctions(run_folder("pnp", corner) / "cells.spice") for corner in CORNERS}
    if any(found != junctions[CORNERS[0]] for found in junctions.values()):
        raise linearity.CurveError(f"the corners ran different extractions of jt_ota: {junctions}")
    drawn = junctions[CORNERS[0]]
    if drawn["a"] == drawn["b"]:
        sizes = f"{drawn['a'][0]:.0f} um2 and {drawn['a'][1]:.0f} um for each device"
    else:
        sizes = (f"{drawn['a'][0]:.0f} um2 and {drawn['a'][1]:.0f} um for the vref device, "
                 f"{drawn['b'][0]:.0f} um2 and {drawn['b'][1]:.0f} um for the vin device")
    lines += ["", "## Parasitic PNP of the input devices", "",
              "Each input device's p+ source, its n-well and the substrate form a vertical PNP. The pnp bench",
              "sweeps vin from 0 to 1.8 V and applies each device's source-to-well bias (VEB) and well-to-substrate",
              "bias to a kit sky130_fd_pr__pnp_05v5_W3p40L3p40 card. The card's current is scaled to the drawn",
              "source of each input device, which is read from the extracted jt_ota that the bench ran. Its area",
              "and perimeter are summed over the source sides of the device's fingers, gate edges included:",
              f"{sizes}, against {CARD_AREA_UM2:.2f} um2 and {CARD_PERIMETER_UM:.1f} um for the card's emitter.",
              "The kit's card scales with perimeter, so the figures by area are for comparison only.",
              f"An arm carries about {1e9 * ARM_CURRENT:.0f} nA at tt.", "",
              "| Corner | Device | Largest VEB over the span (mV) | PNP over the span, by perimeter | by area "
              "| VEB at vin = 0 (mV) | PNP at vin = 0, by perimeter | Largest over 0 to 1.8 V |",
              "|---|---|---|---|---|---|---|---|"]
    span_worst, fold = 0.0, []
    for corner in CORNERS:
        rows = pnp_rows(read_plot(run_folder("pnp", corner) / "pnp.raw"), junctions[corner])
        for arm, label in (("a", "vref device"), ("b", "vin device")):
            row = rows[arm]
            span_worst = max(span_worst, row["span_perimeter"])
            lines.append(f"| {corner} | {label} | {1e3 * row['span_veb']:.0f} | {amps(row['span_perimeter'])} | "
                         f"{amps(row['span_area'])} | {1e3 * row['vss_veb']:.0f} | {amps(row['vss_perimeter'])} | "
                         f"{amps(row['worst_perimeter'])} at vin = {row['worst_vin']:.2f} V |")
        fold.append((rows["b"]["vss_perimeter"], rows["b"]["vss_veb"]))

    tail = 2 * ARM_CURRENT
    currents, biases = [current for current, _ in fold], [bias for _, bias in fold]
    lines += ["", f"Over the span the estimate stays at or under {amps(span_worst)}, which is "
              f"{span_worst / ARM_CURRENT:.1e} of an arm's current.",
              f"With vin at vss the vin device's source sits {1e3 * min(biases):.0f} to {1e3 * max(biases):.0f} mV "
              "above its well, and the card gives",
              f"a PNP current of {amps(min(currents))} to {amps(max(currents))}, {min(currents) / tail:.0%} to "
              f"{max(currents) / tail:.0%} of the tail current (about {1e9 * tail:.0f} nA at tt),",
              "which then flows to the substrate.",
              "This is the fold-back region, where the range guard holds vout at its low end, so it changes no reading."]
    lines += ["", "## Op-amp gain and offset", "",
              "In the channel, the opamp_dc bench sweeps vin over the span and reads vref - v(tap), the op-amp's",
              "input error, against vout. Its slope is the loaded DC gain, and the error where vout = 0.9 V is the",
              "input offset in the channel. Alone, a second op-amp with its own bias core and 2 pF load is held",
              "as a follower through 1 TOhm, which gives its systematic offset (vref - out), and driven through",
              "1 F for the open-loop gain at 0.1 mHz.", "",
              "| Corner | DC gain in the channel (dB) | Input error at vout = 0.9 V (uV) | Open-loop gain alone (dB) "
              "| Offset alone, vref - out (uV) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        folder = run_folder("opamp_dc", corner)
        figures = opamp_figures(read_plot(folder / "opamp_channel.raw"), (folder / "run.log").read_text())
        lines.append(f"| {corner} | {figures['gain_channel_db']:.1f} | {figures['offset_channel_uv']:.0f} | "
                     f"{figures['gain_alone_db']:.1f} | {figures['offset_alone_uv']:.0f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"block_figures: wrote {REPORT}")


def amps(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-18:.3g} aA"


if __name__ == "__main__":
    main()
