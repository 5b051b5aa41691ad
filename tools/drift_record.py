"""Runs the drift_blocks bench and the channel's transfer over temperature and supply; writes doc/gain_drift.md."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tools import drift_blocks
from tools.drift_blocks import (BIAS_QUANTITIES, FED_QUANTITIES, INTERNAL, NOMINAL_TEMP, NOMINAL_VDD,
                                OTA_QUANTITIES, RB_SEGMENTS, SUPPLIES, TEMPERATURES)

CONFIG = "drift/julep_therm.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = Path("build/drift")
REPORT = Path("doc/gain_drift.md")
DESIGN = ["cells", "layout", "benches", "signoff", "meas", "model"]
JOBS = 2
RF_SEGMENTS = 108

# gain term, its figure, its name in the notes
TERMS = [("leg_ratio", "bias leg against UT ln 8 / Rb"),
         ("fed_mirror_ratio", "tail mirror ratio"),
         ("fed_g", "g")]


class DriftError(Exception):
    pass


# READING
def parse_block_log(text):
    """Figures of one drift_blocks run by point, and the jt_bias nets that it could not read."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found or found.group(1) == "tail_devices":
            continue
        name, value = found.groups()
        tagged = re.fullmatch(r"([a-z_]+?)_t(\d+)_v(\d+)", name)
        if not tagged:
            raise DriftError(f"figure {name!r} names no point")
        quantity = tagged.group(1)
        point = (float(tagged.group(2)), int(tagged.group(3)) / 100)
        try:
            number = float(value)
        except ValueError:
            raise DriftError(f"{name} reads {value!r}") from None
        if not math.isfinite(number):
            raise DriftError(f"{name} reads {value}")
        if quantity in figures.get(point, {}):
            raise DriftError(f"{name} is printed twice")
        figures.setdefault(point, {})[quantity] = number

    missing = sorted(set(re.findall(r"^drift: jt_bias has no net (\w+),", text, flags=re.MULTILINE)))
    wanted = set(BIAS_QUANTITIES + OTA_QUANTITIES + FED_QUANTITIES)
    for net in missing:
        if net not in INTERNAL:
            raise DriftError(f"the run names {net} as missing, which the bench never reads")
        wanted -= set(INTERNAL[net])
    for point in drift_blocks.points():
        lacking = wanted - set(figures.get(point, {}))
        if lacking:
            raise DriftError(f"no {', '.join(sorted(lacking))} at {point[0]:g} C, {point[1]:g} V")
    extra = set(figures) - set(drift_blocks.points())
    if extra:
        raise DriftError(f"figures at points outside the sweep: {sorted(extra)}")
    return figures, missing


def parse_post_log(text):
    """gain and ib_na from a transfer run's post.log."""
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found and found.group(1) in ("gain", "ib_na"):
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DriftError(f"{found.group(1)} reads {found.group(2)!r}") from None
    if set(values) != {"gain", "ib_na"} or not all(math.isfinite(value) for value in values.values()):
        raise DriftError("post.log lacks a finite gain or ib_na")
    return values


def run_point(folder_name):
    """(corner, temperature, supply) from a run folder named like ss_cold_temp_0.0_vdd_1.8."""
    found = re.fullmatch(r"(\w+?)((?:_(?:temp|vdd)_[0-9.]+){2})", folder_name)
    if not found:
        raise DriftError(f"run folder {folder_name!r} names no temperature and supply")
    settings = dict(re.findall(r"_(temp|vdd)_([0-9.]+)", found.group(2)))
    if set(settings) != {"temp", "vdd"}:
        raise DriftError(f"run folder {folder_name!r} does not name both temp and vdd")
    return found.group(1), float(settings["temp"]), float(settings["vdd"])


def read_channel(folder):
    """Channel figures by corner and point from the transfer runs under folder."""
    found = {}
    for run in sorted((folder / "spec" / "transfer").glob("*")):
        corner, celsius, vdd = run_point(run.name)
        log = run / "post.log"
        if not log.is_file():
            raise DriftError(f"{log} is missing")
        found.setdefault(corner, {})[(celsius, vdd)] = parse_post_log(log.read_text(errors="replace"))
    return found


# ARITHMETIC
def change_pct(low, high):
    if low <= 0 or high <= 0:
        raise DriftError(f"a change from {low:.4g} to {high:.4g} has no meaning as a ratio")
    return 100 * (high / low - 1)


def combined_pct(changes):
    product = 1.0
    for change in changes:
        product *= 1 + change / 100
    return 100 * (product - 1)


def ends(sweep):
    """Low and high points of the temperature or supply sweep."""
    if sweep == "temperature":
        return (TEMPERATURES[0], NOMINAL_VDD), (TEMPERATURES[-1], NOMINAL_VDD)
    if sweep == "supply":
        return (NOMINAL_TEMP, SUPPLIES[0]), (NOMINAL_TEMP, SUPPLIES[-1])
    raise ValueError(f"no sweep {sweep!r}")


def sweep_change(figures, quantity, sweep):
    low, high = ends(sweep)
    return change_pct(figures[low][quantity], figures[high][quantity])


def gain_from_blocks(values):
    """G = leg ratio x mirror ratio x g x ln 8 x Rf / (3 Rb), the blocks' prediction of the channel gain."""
    return (values["leg_ratio"] * values["fed_mirror_ratio"] * values["fed_g"] * math.log(drift_blocks.BETA_RATIO)
            * RF_SEGMENTS / (3 * RB_SEGMENTS))


def current_sensitivity(values):
    """d ln g / d ln IB between the fixed bias and the bias leg's own current at one point."""
    ratio = values["fed_ib_na"] / values["ib_na"]
    if ratio <= 0 or abs(math.log(ratio)) < 0.01:
        raise DriftError("the two tail currents are too close to give a slope")
    return math.log(values["fed_g"] / values["g"]) / math.log(ratio)


def ranked(changes):
    """Terms by the size of their change, largest first; ties keep the name order."""
    return sorted(changes.items(), key=lambda item: (-abs(item[1]), item[0]))


# RUNS
def design_commit():
    status = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], capture_output=True, text=True,
                            check=True).stdout
    if status.strip():
        raise DriftError("the design has uncommitted changes, so no commit names these figures:\n" + status)
    return subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def simulate(arguments, out):
    command = ["signoff", "sim", CONFIG, *arguments, "--corner", ",".join(CORNERS), "-j", str(JOBS),
               "--out", str(out)]
    text = " ".join(command)
    print(text, flush=True)
    # signoff sim exits 1 when a tt-only row is read at another corner, so the figures decide
    finished = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(finished.stdout + finished.stderr)
    return text


def main():
    try:
        commit = design_commit()
        if OUT.exists():
            shutil.rmtree(OUT)
        OUT.mkdir(parents=True)
        commands = [
            simulate(["drift_blocks"], OUT / "blocks"),
            simulate(["transfer", "--at", f"vdd={NOMINAL_VDD:g}",
                      "--at", "temp=" + ",".join(f"{value:g}" for value in TEMPERATURES)], OUT / "channel_temperature"),
            simulate(["transfer", "--at", f"temp={NOMINAL_TEMP:g}",
                      "--at", "vdd=" + ",".join(f"{value:g}" for value in SUPPLIES)], OUT / "channel_supply"),
        ]
        blocks, missing = {}, {}
        for corner in CORNERS:
            log = OUT / "blocks" / "spec" / "drift_blocks" / corner / "command.log"
            if not log.is_file():
                raise DriftError(f"{log} is missing; see {OUT / 'blocks.log'}")
            blocks[corner], missing[corner] = parse_block_log(log.read_text(errors="replace"))
        channel = {}
        for folder in ("channel_temperature", "channel_supply"):
            for corner, found in read_channel(OUT / folder).items():
                channel.setdefault(corner, {}).update(found)
        for corner in CORNERS:
            for point in drift_blocks.points():
                if point not in channel.get(corner, {}):
                    raise DriftError(f"the channel has no transfer figures at {corner}, {point[0]:g} C, {point[1]:g} V")
        REPORT.write_text(report(commit, commands, blocks, channel, missing))
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"drift: wrote {REPORT}")
    return 0


# REPORT
def point_text(point):
    return f"{point[0]:g} C, {point[1]:.2f} V"


def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def budget(blocks, channel, corner, sweep):
    """Each term's change, their product and the channel's own change over one sweep, in %."""
    figures = blocks[corner]
    changes = {name: sweep_change(figures, name, sweep) for name, _ in TERMS}
    low, high = ends(sweep)
    measured = change_pct(channel[corner][low]["gain"], channel[corner][high]["gain"])
    return changes, combined_pct(changes.values()), measured


def report(commit, commands, blocks, channel, missing):
    label = dict(TERMS)
    lines = [
        "<!-- Generated by 'make drift' (tools/drift_record.py) from its signoff sim runs. -->",
        "",
        "# Gain drift over temperature and supply",
        "",
        "The channel gain is G = gm Rf with gm = IB g / (3 UT). IB is the OTA tail current, which the tail",
        "mirror makes nine times the current that jt_bias sinks from the OTA's ib pin, and that current",
        "follows UT ln 8 / Rb. Rf and Rb are 108 and 39 segments of one res_high_po unit. With the leg",
        "ratio L (bias leg over UT ln 8 / Rb) and the mirror ratio M (IB over the bias leg),",
        "",
        "    G = L M g ln 8 Rf / (3 Rb)",
        "",
        "so UT and the resistor corner cancel, and G moves only as L, M and g do. With L = 1 and M = 9",
        "this is G = 3 g ln 8 Rf / Rb. These notes split the drift of G over 0 to 70 C (at 1.8 V) and",
        "over 1.62 to 1.98 V (at 27 C) into those three terms, at the process and passives of each",
        "locked corner.",
        "",
        "## Runs",
        "",
        f"Every figure here is from the design at commit {commit}, made by `make drift` with these commands:",
        "",
    ]
    lines += [f"- `{command}`" for command in commands]
    lines += [
        "",
        "The drift_blocks bench (tools/drift_blocks.py) runs two block decks at each corner:",
        "",
        "- jt_bias alone, with each output into the diode-connected devices of the block that it feeds",
        "  (the pFET diode of jt_ota, as drawn in its cell, on ib_ota). L is the ib_ota leg over UT ln 8 / Rb, with Rb",
        "  taken as 39 times one segment sensed at the same temperature. The core ratio is the core's own",
        "  current, v(source_r) / Rb, over the same law, so L splits into the core and the leg's copy of it.",
        "- jt_ota alone, from its schematic, with an ideal 13.78 nA into ib, both inputs at 0.9 V and vd",
        "  stepped by +-10 mV, and the output held at 0.9 V. The tail current is read through a zero-volt",
        "  source in a copy of cells/jt_ota.spice that the bench makes at run time. Each point is run again",
        "  with the bias leg's current of that point into ib, as in the channel, and M and g are taken",
        "  from that second run.",
        "",
        "VL is 2 IB / (3 gm) and g is 2 UT / VL, both with the measured IB. The channel figures come from",
        "the transfer bench, which simulates jt_ota from its extracted layout, so the channel and the OTA",
        "deck also differ by the layout's parasitics.",
        "",
    ]
    for corner in CORNERS:
        for net in missing[corner]:
            lines += [f"Note that jt_bias had no net {net} at {corner}, so {' and '.join(INTERNAL[net])} "
                      "were not measured there.", ""]

    # CHANNEL AGAINST THE BLOCKS
    lines += [
        "## Channel against the blocks",
        "",
        "The block gain is L M g ln 8 Rf / (3 Rb) from the block figures of the same point, and the",
        "channel gain is the transfer bench's best-fit slope over +-250 mV. The channel's bias into ib is",
        "its ib_na figure over nine.",
        "",
        "| Corner | Point | Channel gain | Block gain | Channel bias into ib (nA) | Bias leg (nA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for point in drift_blocks.points():
            values = blocks[corner][point]
            measured = channel[corner][point]
            lines.append(f"| {corner} | {point_text(point)} | {measured['gain']:.4f} | "
                         f"{gain_from_blocks(values):.4f} | {measured['ib_na'] / 9:.3f} | {values['leg_na']:.3f} |")

    # WHAT MOVES THE GAIN
    lines += [
        "",
        "## What moves the gain",
        "",
        "Each change is from the low to the high end of the sweep. The product of the three terms is the",
        "blocks' prediction of the gain's change, and the last row of each corner is the channel's own.",
        "",
        "| Corner | Term | 0 to 70 C (%) | 1.62 to 1.98 V (%) |",
        "|---|---|---|---|",
    ]
    summary = {}
    for corner in CORNERS:
        temperature = budget(blocks, channel, corner, "temperature")
        supply = budget(blocks, channel, corner, "supply")
        summary[corner] = (temperature, supply)
        for name, text in TERMS:
            lines.append(f"| {corner} | {text} | {signed(temperature[0][name])} | {signed(supply[0][name])} |")
        lines.append(f"| {corner} | product of the three | {signed(temperature[1])} | {signed(supply[1])} |")
        lines.append(f"| {corner} | channel gain | {signed(temperature[2])} | {signed(supply[2])} |")

    gaps = [100 * (gain_from_blocks(blocks[corner][point]) / channel[corner][point]["gain"] - 1)
            for corner in CORNERS for point in drift_blocks.points()]
    lines += ["", f"The block gain lies {min(gaps):+.2f} to {max(gaps):+.2f} % from the channel gain at every point "
              f"of the table above. That offset spreads over {max(gaps) - min(gaps):.2f} points only, and it "
              "drops out of the drift.",
              "", "We read the figures as follows:", ""]
    lines += conclusions(blocks, summary, label, missing["tt"])

    # FIGURES BY CORNER
    lines += ["", "## Figures by corner", ""]
    for corner in CORNERS:
        lines += corner_tables(corner, blocks[corner])
    return "\n".join(lines).rstrip() + "\n"


def range_text(values, digits=1):
    low, high = min(values), max(values)
    if f"{low:+.{digits}f}" == f"{high:+.{digits}f}":
        return f"{signed(low, digits)} %"
    return f"{signed(low, digits)} to {signed(high, digits)} %"


def conclusions(blocks, summary, label, missing):
    bullets = []
    for index, (sweep, words) in enumerate((("temperature", "Over 0 to 70 C"), ("supply", "Over 1.62 to 1.98 V"))):
        changes, product, measured = summary["tt"][index]
        terms = ", ".join(f"{label[name]} {signed(value)} %" for name, value in ranked(changes))
        bullets.append(
            f"- {words} the channel gain changes by {signed(measured)} % at tt "
            f"({range_text([summary[corner][index][2] for corner in CORNERS])} over the three corners). "
            f"The terms at tt, largest first, are {terms}. Their product is {signed(product)} %, "
            f"{abs(product - measured):.2f} points from the channel's.")

    tt = blocks["tt"]
    cold, hot = ends("temperature")
    low, high = ends("supply")
    if "source_r" not in missing:
        text = (f"- Over supply the bias leg's {signed(sweep_change(tt, 'leg_ratio', 'supply'))} % at tt splits into "
                f"{signed(sweep_change(tt, 'core_ratio', 'supply'))} % in the core's own current and "
                f"{signed(sweep_change(tt, 'leg_over_core', 'supply'))} % in the leg's copy of it.")
        if "drain_unit" not in missing and "gate_p" not in missing:
            text += (f" In the core's pFET mirror the copy drain stays at {tt[low]['copy_drain_v']:.3f} to "
                     f"{tt[high]['copy_drain_v']:.3f} V while the diode side follows vdd "
                     f"({tt[low]['diode_v']:.3f} to {tt[high]['diode_v']:.3f} V).")
        text += (f" The leg's drain is the ib_ota pin, which follows vdd through the OTA's pFET diode "
                 f"({tt[low]['pin_v']:.3f} to {tt[high]['pin_v']:.3f} V).")
        bullets.append(text)
        bullets.append(
            f"- Over temperature the core ratio changes by {signed(sweep_change(tt, 'core_ratio', 'temperature'))} % "
            f"at tt and the leg's copy by {signed(sweep_change(tt, 'leg_over_core', 'temperature'))} %, "
            f"while the ib_ota pin goes from {tt[cold]['pin_v']:.3f} to {tt[hot]['pin_v']:.3f} V.")
    else:
        bullets.append("- The core ratio was not measured at tt, so the bias leg's drift is not split.")
    bullets.append(
        f"- The tail mirror's source-drain voltage is vdd less the tail node, and the arm stack sets the tail "
        f"node from below. Over supply the node stays at {tt[low]['fed_tail_v']:.3f} to "
        f"{tt[high]['fed_tail_v']:.3f} V at tt, so the mirror's VSD goes from {tt[low]['fed_tail_vsd_v']:.3f} to "
        f"{tt[high]['fed_tail_vsd_v']:.3f} V. Over temperature the node goes from {tt[cold]['fed_tail_v']:.3f} to "
        f"{tt[hot]['fed_tail_v']:.3f} V and the VSD from {tt[cold]['fed_tail_vsd_v']:.3f} to "
        f"{tt[hot]['fed_tail_vsd_v']:.3f} V.")
    slopes = [current_sensitivity(blocks[corner][point]) for corner in CORNERS for point in (cold, hot)]
    bullets.append(
        f"- g changes by {signed(sweep_change(tt, 'g', 'temperature'))} % over 0 to 70 C at tt with a fixed "
        f"13.78 nA into ib, and by {signed(sweep_change(tt, 'fed_g', 'temperature'))} % with the bias leg's "
        f"own current. Between those two currents at 0 and 70 C, d ln g / d ln IB is {min(slopes):+.3f} to "
        f"{max(slopes):+.3f} over the three corners{slope_words(slopes)}.")
    return bullets


def slope_words(slopes):
    if max(slopes) < 0:
        return ", so g falls slightly as the tail current rises"
    if min(slopes) > 0:
        return ", so g rises slightly with the tail current"
    return ""


def corner_tables(corner, figures):
    def cell(values, quantity, digits):
        return f"{values[quantity]:.{digits}f}" if quantity in values else "not measured"

    lines = [f"### {corner}", "", "#### jt_bias", "",
             "| Point | Bias leg (nA) | L | Core ratio | Leg over core | ib_ota pin (V) | Core copy drain (V) "
             "| Core diode (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for point in drift_blocks.points():
        values = figures[point]
        lines.append(f"| {point_text(point)} | {values['leg_na']:.3f} | {values['leg_ratio']:.4f} | "
                     f"{cell(values, 'core_ratio', 4)} | {cell(values, 'leg_over_core', 4)} | "
                     f"{values['pin_v']:.3f} | {cell(values, 'copy_drain_v', 3)} | {cell(values, 'diode_v', 3)} |")
    for prefix, words in (("", "jt_ota, 13.78 nA into ib"), ("fed_", "jt_ota, the bias leg's current into ib")):
        lines += ["", f"#### {words}", "",
                  "| Point | gm (nS) | IB (nA) | M | Tail node (V) | Tail VSD (V) | VL (V) | g |",
                  "|---|---|---|---|---|---|---|---|"]
        for point in drift_blocks.points():
            values = {quantity: figures[point][prefix + quantity] for quantity in OTA_QUANTITIES}
            lines.append(f"| {point_text(point)} | {values['gm_ns']:.2f} | {values['ib_na']:.2f} | "
                         f"{values['mirror_ratio']:.4f} | {values['tail_v']:.3f} | {values['tail_vsd_v']:.3f} | "
                         f"{values['vl_v']:.4f} | {values['g']:.5f} |")
    lines.append("")
    return lines


if __name__ == "__main__":
    sys.exit(main())
