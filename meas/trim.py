"""Trim bench post script: input-referred shift of each full-scale code."""

from meas import post
from meas.offset import offset_mv
from meas.rawfile import read_plot


def shifts(zero, up, down):
    """Each argument is (vd, vout, vref) of one code. Positive figures only when the code
    moves vout the way its name says."""
    base = offset_mv(*zero)
    return {"up_mv": base - offset_mv(*up), "down_mv": offset_mv(*down) - base}


def main():
    folder = post.run_folder()
    curves = []
    for code in ("zero", "up", "down"):
        plot = read_plot(folder / f"trim_{code}.raw")
        curves.append((plot["vd"], plot["vout"], float(plot["vref"][0])))
    for name, value in shifts(*curves).items():
        post.figure(name, value)


if __name__ == "__main__":
    post.main_guard(main)
