import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import wide_input
from meas.linearity import CurveError
from meas.rawfile import RawFileError, read_plot

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# The known curve is 0.9 + 0.9 d + 0.2 d^2 with d = vin - 0.9, rising everywhere on 0 to 1.8 V,
# so the worst low reading is at 0.60 V and the worst high one at 1.20 V.
# low margin: y(-0.25) - y(-0.30) = 0.045 - 0.0055 = 39.5 mV
# high margin: y(0.30) - y(0.25) = 0.045 + 0.0055 = 50.5 mV
KNOWN_LOW_MV = 39.5
KNOWN_HIGH_MV = 50.5
# The fold curve rises again below 0.41 V to 0.50702 + 1.05 * 0.41 = 0.93752 V at vin = 0.
FOLD_LOW_MV = 1e3 * (0.6875 - 0.93752)


def curve(name):
    plot = read_plot(CASES / f"{name}.raw")
    return plot["vin"], plot["vout"]


def known(vin):
    d = np.asarray(vin) - 0.9
    return 0.9 + 0.9 * d + 0.2 * d * d


def run_post(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "meas.wide_input"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ngspice solves the behavioural sources to its own tolerances, so its curves sit within about
# 1e-5 V of the exact expressions; a swapped range, sign or factor of 2 still shows.
NGSPICE_V = 2e-5
NGSPICE_MV = 0.05


# FIGURES

def test_known_curve():
    values = wide_input.figures(*curve("wide_known"), vdd=1.8)
    assert values["reading_065_v"] == pytest.approx(0.6875, abs=NGSPICE_V)
    assert values["reading_115_v"] == pytest.approx(1.1375, abs=NGSPICE_V)
    assert values["low_margin_mv"] == pytest.approx(KNOWN_LOW_MV, abs=NGSPICE_MV)
    assert values["high_margin_mv"] == pytest.approx(KNOWN_HIGH_MV, abs=NGSPICE_MV)


def test_worst_point_inside_a_range():
    vin = np.linspace(0, 1.8, 361)
    vout = known(vin)
    vout[60] += 0.3  # vin = 0.30 V reads 0.732 V, above the 0.648 V at 0.60 V
    vout[300] -= 0.4  # vin = 1.50 V reads 1.112 V, below the 1.188 V at 1.20 V
    values = wide_input.figures(vin, vout, vdd=1.8)
    assert values["low_max_v"] == pytest.approx(known(0.30) + 0.3, abs=1e-9)
    assert values["high_min_v"] == pytest.approx(known(1.50) - 0.4, abs=1e-9)
    assert values["low_margin_mv"] == pytest.approx(1e3 * (known(0.65) - known(0.30) - 0.3), abs=1e-6)
    assert values["high_margin_mv"] == pytest.approx(1e3 * (known(1.50) - 0.4 - known(1.15)), abs=1e-6)


def test_fold_back_gives_a_negative_margin():
    values = wide_input.figures(*curve("wide_fold"), vdd=1.8)
    assert values["low_max_v"] == pytest.approx(0.93752, abs=NGSPICE_V)
    assert values["low_margin_mv"] == pytest.approx(FOLD_LOW_MV, abs=NGSPICE_MV)
    assert values["low_margin_mv"] < 0
    assert values["high_margin_mv"] == pytest.approx(KNOWN_HIGH_MV, abs=NGSPICE_MV)


def test_reversed_sweep_gives_same_figures():
    forward = wide_input.figures(*curve("wide_known"), vdd=1.8)
    backward_vin, backward_vout = curve("wide_reversed")
    assert backward_vin[0] > backward_vin[-1]
    backward = wide_input.figures(backward_vin, backward_vout, vdd=1.8)
    for name, value in forward.items():
        assert backward[name] == pytest.approx(value, abs=1e-9)


def test_sweep_must_reach_vdd():
    with pytest.raises(CurveError, match="short of vdd"):
        wide_input.figures(*curve("wide_known"), vdd=1.98)


def test_sweep_must_start_at_vss():
    vin, vout = curve("wide_known")
    with pytest.raises(CurveError, match="not at vss"):
        wide_input.figures(vin[20:], vout[20:], vdd=1.8)


def test_coarse_sweep_fails():
    vin, vout = curve("wide_known")
    with pytest.raises(CurveError, match="steps by"):
        wide_input.figures(vin[::5], vout[::5], vdd=1.8)


def test_garbled_curve_fails():
    vin, vout = curve("wide_known")
    broken = vout.copy()
    broken[40] = np.nan
    with pytest.raises(CurveError):
        wide_input.figures(vin, broken, vdd=1.8)
    with pytest.raises(CurveError):
        wide_input.figures(vin, vout[:-1], vdd=1.8)


# POST SCRIPT

def test_post_script_prints_margins(tmp_path):
    shutil.copy(CASES / "wide_fold.raw", tmp_path / "wide_input.raw")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(printed["low_margin_mv"]) == pytest.approx(FOLD_LOW_MV, abs=NGSPICE_MV)
    assert float(printed["high_margin_mv"]) == pytest.approx(KNOWN_HIGH_MV, abs=NGSPICE_MV)


def test_post_script_fails_without_its_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert "margin" not in result.stdout


def test_post_script_fails_on_a_garbled_raw_file(tmp_path):
    text = (CASES / "wide_known.raw").read_text()
    (tmp_path / "wide_input.raw").write_text(text.replace("Values:", "Valuse:"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "margin" not in result.stdout


def test_post_script_needs_the_supply(tmp_path):
    shutil.copy(CASES / "wide_known.raw", tmp_path / "wide_input.raw")
    result = run_post(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_missing_vector_fails(tmp_path):
    text = (CASES / "wide_known.raw").read_text()
    (tmp_path / "wide_input.raw").write_text(text.replace("v(vout)", "v(vnot)"))
    with pytest.raises(RawFileError, match="vout"):
        read_plot(tmp_path / "wide_input.raw")["vout"]
