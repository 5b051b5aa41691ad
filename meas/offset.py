"""Offset bench post script: input-referred offset of one mismatch sample."""

from meas import linearity, post
from meas.rawfile import read_plot


def offset_mv(vd, vout, vref):
    """vd at which vout meets vref, from the least-squares line of the sweep."""
    return 1e3 * linearity.crossing(vd, vout, vref)


def main():
    plot = read_plot(post.run_folder() / "offset.raw")
    post.figure("vos_mv", offset_mv(plot["vd"], plot["vout"], float(plot["vref"][0])))


if __name__ == "__main__":
    post.main_guard(main)
