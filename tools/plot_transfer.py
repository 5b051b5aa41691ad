"""Transfer curve and its residual from the line, from one transfer run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import linearity
from meas.rawfile import read_plot


def main(raw, picture, label):
    plot = read_plot(raw)
    vd, vout = linearity.ordered(plot["vd"], plot["vout"])
    slope, intercept = np.polyfit(vd, vout, 1)
    residual = vout - (intercept + slope * vd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(1e3 * vd, vout, color="tab:blue")
    top.set_ylabel("vout (V)")
    top.set_title(f"julep-therm transfer, {label}\ngain {slope:.3f} V/V, "
                  f"INL {linearity.inl_percent(vd, vout):.2f} %", fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.plot(1e3 * vd, 1e3 * residual, color="tab:red")
    bottom.set_xlabel("vd = vin - vref (mV)")
    bottom.set_ylabel("residual from line (mV)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
