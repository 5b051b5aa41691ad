"""Transfer bench post script: gain, INL, well forward bias, and the OTA's VL and g."""

import numpy as np

from meas import linearity, post
from meas.rawfile import read_plot

MIRROR_RATIO = 9  # tail IB over the bias current into the OTA


def figures(vd, vout, source_well, iout, ibias, celsius):
    """Channel and OTA figures from one DC sweep.

    source_well holds one row a input device: its source minus its well voltage.
    iout is the OTA current sourced into the summing node, ibias the bias current into the OTA.
    """
    result = {}
    result["gain"], _ = linearity.best_fit(vd, vout)
    result["inl_pct"] = linearity.inl_percent(vd, vout)
    result["inl_even_pct"] = linearity.even_percent(vd, vout)
    result["vsw_mv"] = 1e3 * linearity.worst(np.max(np.atleast_2d(source_well), axis=1))[0]

    gm = -linearity.slope_at(vd, iout)
    if gm <= 0:
        raise linearity.CurveError(f"OTA transconductance has the wrong sign ({gm:.3g} S)")
    current = float(np.median(ibias))
    if current <= 0:
        raise linearity.CurveError(f"bias current into the OTA is {current:.3g} A")
    tail = MIRROR_RATIO * current
    vl = 2 * tail / (3 * gm)
    result["gm_ns"] = 1e9 * gm
    result["ib_na"] = 1e9 * tail
    result["vl_v"] = vl
    result["g"] = 2 * linearity.thermal_voltage(celsius) / vl
    return result


def main():
    plot = read_plot(post.run_folder() / "transfer.raw")
    source_well = np.vstack([plot["vsw_a"], plot["vsw_b"]])
    values = figures(plot["vd"], plot["vout"], source_well, plot["iout"], plot["ibias"],
                     post.corner_temperature())
    for name, value in values.items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
