"""Operating-point table of the OTA arms at tt and ss_cold, vin at both ends of the span.

Runs the optable bench through signoff sim at each corner and prints a Markdown table.
"""

import subprocess
import sys
from pathlib import Path

from meas.linearity import thermal_voltage
from meas.rawfile import read_plot

CONFIG = "signoff/julep_therm.toml"
RUNS = Path("build/signoff/julep_therm.sim.optable/spec/optable")
CORNERS = {"tt": 27.0, "ss_cold": 0.0}


def rows(plot, celsius):
    saturation = 4 * thermal_voltage(celsius)
    for point in range(plot.points):
        value = {name: float(plot[name][point]) for name in
                 ("supply", "vin", "vref", "tail", "source_a", "source_b", "gate_a", "gate_b")}
        for arm, well in (("a", value["vref"]), ("b", value["vin"])):
            source, gate = value[f"source_{arm}"], value[f"gate_{arm}"]
            tail_vsd = value["supply"] - value["tail"]
            yield {
                "vin": value["vin"], "arm": arm,
                "tail_vsd": tail_vsd,
                "degeneration_vsg": value["tail"] - source,
                "input_vsg": source - gate,
                "gate_vgs": gate,
                "well_forward": source - well,
                "headroom": tail_vsd - saturation,
            }


def main():
    print("| Corner | vin (V) | Arm | Tail VSD | Source-degeneration VSG | Input VSG = VSD "
          "| Gate-degeneration VGS | Well forward bias | Headroom over 4 UT |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, celsius in CORNERS.items():
        run = subprocess.run(["signoff", "sim", CONFIG, "optable", "--corner", corner],
                             capture_output=True, text=True)
        if run.returncode != 0:
            sys.exit(f"optable: signoff sim failed at {corner}\n{run.stdout}{run.stderr}")
        plot = read_plot(RUNS / corner / "optable.raw")
        for row in rows(plot, celsius):
            print(f"| {corner} | {row['vin']:.3f} | {row['arm']} | "
                  + " | ".join(f"{1e3 * row[key]:.0f} mV" for key in
                               ("tail_vsd", "degeneration_vsg", "input_vsg", "gate_vgs",
                                "well_forward", "headroom")) + " |")


if __name__ == "__main__":
    main()
