"""Mismatch population of the channel, outside CI: python3 -m tools.population CORNER:SAMPLES ...

Writes doc/population.md, the datasheet's offset and temperature-error histograms, and the
histograms of the worst error over die temperature and of its two drifts.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CONFIG = "signoff/julep_therm.toml"
OUT = Path("build/population")
FIGURES = ("test_slope", "gain_code", "code", "untrimmed_c", "trimmed_model_c", "offset_model_mv",
           "residual_model_mv", "trimmed_gain", "trimmed_c", "residual_mv", "residual_lsb", "model_gap_c",
           "die_0c_c", "die_27c_c", "die_70c_c", "die_worst_c",
           "offset_drift_c", "gain_drift_c", "die_share_c", "offset_drift_mv", "gain_drift_pct")
RESIDUAL_LIMIT = 1.0  # LSB, the trim_residual row
GAP_LIMIT = 0.05  # C, the model_temperature row
DIE_LIMIT = 1.0  # C, the population_die rows
JOBS = max(1, (os.cpu_count() or 2) - 1)
SIZE = (8.9, 4.2)
DPI = 90


class PopulationError(Exception):
    pass


def read_sample(folder):
    """Figures and seed of one sample folder; a sample whose command failed has no figures."""
    log = folder / "command.log"
    header = folder / "header.spice"
    if not log.is_file() or not header.is_file():
        raise PopulationError(f"{folder}: command.log or header.spice is missing")
    seed = re.search(r"^\.option seed=(\d+)", header.read_text(), flags=re.MULTILINE)
    if not seed:
        raise PopulationError(f"{header}: no seed")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found and found.group(1) in FIGURES:
            # a value that is not a finite number leaves its figure out, so the sample counts as failed
            try:
                value = float(found.group(2))
            except ValueError:
                continue
            if np.isfinite(value):
                figures[found.group(1)] = value
    return int(seed.group(1)), figures


def collect(corner_folder):
    samples, failed = {}, []
    folders = sorted(corner_folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PopulationError(f"no sample folders under {corner_folder}")
    for folder in folders:
        seed, figures = read_sample(folder)
        if set(figures) == set(FIGURES):
            samples[seed] = figures
        else:
            failed.append(seed)
    return samples, failed


def run(corner, count, jobs=JOBS):
    out = OUT / corner
    command = ["signoff", "sim", CONFIG, "population", "--corner", corner, "--samples", str(count),
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    # signoff exits 1 when a sample misses a row; the misses are read back from the folders
    subprocess.run(command, check=False)
    return " ".join(command), out / "spec" / "population"


def statistics(values):
    values = np.asarray(values)
    return f"{np.mean(values):.3g} | {np.std(values):.3g} | {np.min(values):.3g} | {np.max(values):.3g}"


def pair_of_histograms(results, left, right, path):
    """Two histograms side by side, one trace a corner; left and right are (figure, axis label)."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, (samples, _) in results.items():
        for axis, (name, _) in zip(axes, (left, right)):
            values = [sample[name] for sample in samples.values()]
            axis.hist(values, bins=25, histtype="step", label=f"{corner} ({len(values)})")
    for axis, (_, label) in zip(axes, (left, right)):
        axis.set_xlabel(label)
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def die_histogram(results, path):
    """Worst error over die temperature, and the offset and gain drift that make it up."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, (samples, _) in results.items():
        values = [sample["die_worst_c"] for sample in samples.values()]
        axes[0].hist(values, bins=25, histtype="step", label=f"{corner} ({len(values)})")
        for name, style in (("offset_drift_c", "--"), ("gain_drift_c", "-")):
            values = [sample[name] for sample in samples.values()]
            axes[1].hist(values, bins=25, histtype="step", linestyle=style,
                         label=f"{corner}, {name.split('_')[0]}")
    axes[0].axvline(DIE_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_xlabel("worst error, die 0, 27 and 70 C (C)")
    axes[1].set_xlabel("drift from die 27 C, worst over the battery (C)")
    axes[0].set_ylabel("samples")
    for axis in axes:
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def drift_split(samples):
    """Mean and worst of each drift part over the samples, and how often each is the larger."""
    offset = np.array([sample["offset_drift_c"] for sample in samples.values()])
    gain = np.array([sample["gain_drift_c"] for sample in samples.values()])
    if offset.size == 0:
        raise PopulationError("no sample to split")
    return {"offset_mean": float(np.mean(offset)), "offset_worst": float(np.max(offset)),
            "gain_mean": float(np.mean(gain)), "gain_worst": float(np.max(gain)),
            "gain_larger": int(np.sum(gain > offset)), "offset_larger": int(np.sum(offset > gain))}


def worst_die(samples):
    """Seed and figures of the sample with the largest die_worst_c."""
    return max(sorted(samples.items()), key=lambda item: item[1]["die_worst_c"])


def histograms(results, path_offset, path_temperature):
    pair_of_histograms(results, ("offset_model_mv", "input-referred offset before trim, model (mV)"),
                       ("residual_mv", "offset after trim at the test's codes (mV)"), path_offset)
    pair_of_histograms(results, ("untrimmed_c", "worst battery-temperature error, untrimmed, model (C)"),
                       ("trimmed_c", "worst battery-temperature error, trimmed, transistors (C)"),
                       path_temperature)


def report(results, commands):
    lines = ["# Mismatch population", "",
             "Generated by `make population` (tools/population.py) from the population bench of "
             "signoff/julep_therm.toml. Every sample is one fixed seed of the kit's mismatch, with jt_ota "
             "from its extracted layout and the other blocks as schematics.", "",
             "A part is trimmed once at 27 C, as a charger's test does, and then read at any die "
             "temperature. Each sample runs the block harness at 27 C with the corner's process and "
             "supply and fits the model to it. On the model, the test reads vout at vin = 0.70 and "
             "1.10 V with both codes at zero (test_slope), sets the gain code from that slope and the "
             "nominal step of 0.314 % alone, and then picks the offset code whose reading at vd = 0 is "
             "closest to vref. The sample then runs on transistors at those codes, at 27 C over the "
             "battery range (0 to 60 C) and at vd = 0, and over the battery range at die 0 and 70 C. "
             "The untrimmed temperature error and offset are the model's, and every other error, "
             "offset and gain is the transistors'.", "",
             "die_0c_c, die_27c_c and die_70c_c are the largest battery-temperature errors at each die "
             "temperature (die_27c_c is trimmed_c), and die_worst_c is the largest of the three. "
             f"The population_die rows hold die_worst_c to {DIE_LIMIT:g} C. The die temperature's share "
             "is split by the line fitted to each die temperature's reading: offset_drift_c is the "
             "change of its offset from die 27 C and gain_drift_c the change of its slope, each in C "
             "of battery at its worst over 0 to 60 C and over die 0 and 70 C. die_share_c is the "
             "largest change of the error itself from die 27 C.", "",
             "Commands:", ""]
    lines += [f"    {command}" for command in commands]
    lines += ["", "![Worst error over die temperature](population_die.png)", "",
              "The histograms are drawn from the same runs."]
    for corner, (samples, failed) in results.items():
        lines += ["", f"## {corner}", "",
                  f"{len(samples)} samples gave every figure, {len(failed)} failed.", "",
                  "| Figure | mean | sigma | min | max |", "|---|---|---|---|---|"]
        for name in FIGURES:
            if samples:
                lines.append(f"| {name} | {statistics([s[name] for s in samples.values()])} |")
        misses = [(seed, s) for seed, s in sorted(samples.items())
                  if s["residual_lsb"] > RESIDUAL_LIMIT or s["model_gap_c"] > GAP_LIMIT]
        lines += ["", f"Samples beyond the rows' bounds ({RESIDUAL_LIMIT} LSB of residual offset, "
                      f"{GAP_LIMIT} C between model and transistors): {len(misses)}."]
        for seed, sample in misses:
            lines.append(f"- seed {seed}: residual {sample['residual_lsb']:.2f} LSB, "
                         f"model gap {sample['model_gap_c']:.3f} C, codes {sample['code']:.0f} "
                         f"and {sample['gain_code']:.0f}")
        if failed:
            lines.append(f"- seeds whose run failed: {', '.join(map(str, failed))}")
        if not samples:
            continue
        over = [seed for seed, sample in samples.items() if sample["die_worst_c"] > DIE_LIMIT]
        lines += ["", f"Samples over {DIE_LIMIT:g} C of die_worst_c: {len(over)} of {len(samples)}."]
        seed, sample = worst_die(samples)
        lines.append(f"The worst is seed {seed} at {sample['die_worst_c']:.2f} C "
                     f"({sample['die_0c_c']:.2f}, {sample['die_27c_c']:.2f} and "
                     f"{sample['die_70c_c']:.2f} C at die 0, 27 and 70 C), with gain code "
                     f"{sample['gain_code']:.0f} and offset code {sample['code']:.0f}.")
        gains = [s["trimmed_gain"] for s in samples.values()]
        split = drift_split(samples)
        lines += ["", f"The trimmed gain spans {min(gains):.4f} to {max(gains):.4f} "
                      f"(sigma {np.std(gains):.4f}). The offset drift is {split['offset_mean']:.2f} C on average "
                      f"and {split['offset_worst']:.2f} C at worst, the gain drift {split['gain_mean']:.2f} C "
                      f"and {split['gain_worst']:.2f} C. The gain drift is the larger in {split['gain_larger']} "
                      f"samples and the offset drift in {split['offset_larger']}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="corner and sample count, as tt:200")
    parser.add_argument("--collect", action="store_true", help="read earlier runs, simulate nothing")
    parser.add_argument("--doc", default="doc", help="folder for the record and its pictures")
    parser.add_argument("--jobs", type=int, default=JOBS, help="samples simulated at once")
    arguments = parser.parse_args(argv)

    results, commands = {}, []
    try:
        for item in arguments.runs:
            corner, _, count = item.partition(":")
            if not count.isdigit() or int(count) < 1:
                raise PopulationError(f"{item!r} is not CORNER:SAMPLES")
            if arguments.collect:
                folder = OUT / corner / "spec" / "population"
                commands.append(f"signoff sim {CONFIG} population --corner {corner} "
                                f"--samples {count} -j {arguments.jobs} --out {OUT / corner}")
            else:
                command, folder = run(corner, int(count), arguments.jobs)
                commands.append(command)
            results[corner] = collect(folder)
        text = report(results, commands)
    except PopulationError as error:
        print(f"population: {error}", file=sys.stderr)
        return 1

    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "population.md").write_text(text)
    histograms(results, doc / "datasheet_offset.png", doc / "datasheet_temperature.png")
    die_histogram(results, doc / "population_die.png")
    print(f"wrote {doc}/population.md, datasheet_offset.png, datasheet_temperature.png and population_die.png")
    failed = sum(len(seeds) for _, seeds in results.values())
    if failed:
        print(f"population: {failed} samples failed, listed in {doc}/population.md", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
