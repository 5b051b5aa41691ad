import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import gain_drift, post, trim
from meas.linearity import CurveError
import raw_writer

ROOT = Path(__file__).parent.parent
VD = np.linspace(-0.25, 0.25, 5)


TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.62, 1.80, 1.98)


def box_sweeps(gains, bow=0.0, skip=()):
    """(vd, vout, celsius, vdd) of one 5-point sweep at each (temperature, supply) in gains."""
    parts = [(VD, 0.9 + gain * VD + bow * VD ** 2, np.full(VD.size, float(degrees)), np.full(VD.size, supply))
             for (degrees, supply), gain in gains.items() if (degrees, supply) not in skip]
    return tuple(np.concatenate(column) for column in zip(*parts))


def box(temperature=None, supply=None, extra=None):
    """Gains of the nine pairs: a product of a temperature and a supply factor, plus any pair set alone."""
    temperature = temperature or {0: 1.0, 27: 1.0, 70: 1.0}
    supply = supply or {1.62: 1.0, 1.80: 1.0, 1.98: 1.0}
    gains = {(degrees, volts): temperature[degrees] * supply[volts] for degrees in TEMPERATURES for volts in SUPPLIES}
    gains.update(extra or {})
    return gains


# GAIN DRIFT

def test_known_gains_give_known_drifts():
    gains = box({0: 0.95, 27: 1.0, 70: 1.07}, {1.62: 0.96, 1.80: 1.0, 1.98: 1.03})
    values = gain_drift.figures(box_sweeps(gains), 27.0, 1.8)
    assert values["gain_0c_1v80"] == pytest.approx(0.95)
    assert values["gain_27c_1v80"] == pytest.approx(1.0)
    assert values["gain_70c_1v80"] == pytest.approx(1.07)
    assert values["temp_drift_pct"] == pytest.approx(7.0)
    assert values["gain_27c_1v62"] == pytest.approx(0.96)
    assert values["gain_27c_1v98"] == pytest.approx(1.03)
    assert values["supply_drift_pct"] == pytest.approx(-4.0)
    assert values["gain_70c_1v98"] == pytest.approx(1.07 * 1.03)
    assert values["box_drift_pct"] == pytest.approx(100 * (1.07 * 1.03 - 1))


def test_drifts_follow_the_corner():
    # at 0 C and 1.62 V the temperature drift is read at 1.62 V and the supply drift at 0 C
    gains = box(extra={(70, 1.62): 1.1, (0, 1.98): 0.95})
    values = gain_drift.figures(box_sweeps(gains), 0.0, 1.62)
    assert values["temp_drift_pct"] == pytest.approx(10.0)
    assert values["supply_drift_pct"] == pytest.approx(-5.0)
    assert values["box_drift_pct"] == pytest.approx(10.0)
    values = gain_drift.figures(box_sweeps(gains), 27.0, 1.8)
    assert values["temp_drift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["supply_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_box_drift_is_relative_to_27_c_and_1v8():
    gains = box(extra={(27, 1.80): 0.8})
    values = gain_drift.figures(box_sweeps(gains), 27.0, 1.8)
    assert values["box_drift_pct"] == pytest.approx(25.0)
    assert values["temp_drift_pct"] == pytest.approx(25.0)


def test_gain_is_the_best_fit_slope():
    values = gain_drift.figures(box_sweeps(box(), bow=0.3), 27.0, 1.8)
    assert values["gain_27c_1v80"] == pytest.approx(1.0)
    assert values["box_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_signed_worst_gain_drift_in_both_orders():
    assert gain_drift.drift_percent({0: 0.95, 27: 1.0, 70: 1.02}, 27) == pytest.approx(-5.0)
    assert gain_drift.drift_percent({0: 1.02, 27: 1.0, 70: 0.95}, 27) == pytest.approx(-5.0)
    assert gain_drift.drift_percent({0: 0.98, 27: 1.0, 70: 1.05}, 27) == pytest.approx(5.0)
    assert gain_drift.drift_percent({0: 1.05, 27: 1.0, 70: 0.98}, 27) == pytest.approx(5.0)


def test_missing_pair_fails():
    with pytest.raises(CurveError, match="no sweep at 70 C and 1.98 V"):
        gain_drift.figures(box_sweeps(box(), skip={(70, 1.98)}), 27.0, 1.8)


def test_corner_outside_the_box_fails():
    with pytest.raises(CurveError, match="not one of"):
        gain_drift.figures(box_sweeps(box()), 27.0, 1.7)
    with pytest.raises(CurveError, match="not one of"):
        gain_drift.figures(box_sweeps(box()), 50.0, 1.8)


def test_sweep_short_of_points_fails():
    vd, vout, celsius, vdd = box_sweeps(box())
    keep = ~((celsius == 0) & (vdd == 1.62) & (vd == VD[-1]))
    with pytest.raises(CurveError, match="at least 5"):
        gain_drift.figures((vd[keep], vout[keep], celsius[keep], vdd[keep]), 27.0, 1.8)


def test_garbled_sweep_fails():
    vd, vout, celsius, vdd = box_sweeps(box())
    vout[3] = np.nan
    with pytest.raises(CurveError):
        gain_drift.figures((vd, vout, celsius, vdd), 27.0, 1.8)


def test_vectors_of_unequal_length_fail():
    vd, vout, celsius, vdd = box_sweeps(box())
    with pytest.raises(CurveError, match="differ in length"):
        gain_drift.figures((vd, vout[:-1], celsius, vdd), 27.0, 1.8)


# TRIM DRIFT

def steps(up, down):
    return {"up_mv": up, "down_mv": down}


def test_known_step_drift():
    known = {0: steps(52.0, 54.0), 27: steps(50.0, 50.0), 70: steps(51.0, 53.0)}
    assert trim.step_drift_percent(known) == pytest.approx(8.0)


def test_signed_worst_step_drift_in_both_orders():
    falling = {0: steps(47.0, 51.0), 27: steps(50.0, 50.0), 70: steps(52.0, 49.0)}
    assert trim.step_drift_percent(falling) == pytest.approx(-6.0)
    swapped = {0: steps(52.0, 49.0), 27: steps(50.0, 50.0), 70: steps(47.0, 51.0)}
    assert trim.step_drift_percent(swapped) == pytest.approx(-6.0)
    directions = {0: steps(51.0, 47.0), 27: steps(50.0, 50.0), 70: steps(49.0, 52.0)}
    assert trim.step_drift_percent(directions) == pytest.approx(-6.0)


def test_step_drift_from_sweeps():
    x = np.linspace(-0.02, 0.02, 5)
    curves = {}
    for degrees, shift in ((0, 0.047), (27, 0.050), (70, 0.055)):
        curves[degrees] = trim.shifts((x, 0.9 + x, 0.9), (x, 0.9 + x + shift, 0.9), (x, 0.9 + x - shift, 0.9))
    assert curves[70] == pytest.approx(steps(55.0, 55.0))
    assert trim.step_drift_percent(curves) == pytest.approx(10.0)


def test_missing_trim_temperature_fails():
    with pytest.raises(CurveError, match="no short sweeps at 0 C"):
        trim.step_drift_percent({27: steps(50.0, 50.0), 70: steps(51.0, 53.0)})


def test_wrong_way_reference_step_fails():
    with pytest.raises(CurveError, match="up step at 27 C"):
        trim.step_drift_percent({0: steps(50.0, 50.0), 27: steps(-50.0, 50.0), 70: steps(50.0, 50.0)})


def test_temperature_check():
    post.check_temperature(np.full(5, 70.0), 70.0, "sweep")
    with pytest.raises(CurveError, match="ran at 27 C, not at 70 C"):
        post.check_temperature(np.array([70.0, 70.0, 27.0]), 70.0, "sweep")


# POST SCRIPTS

def write_raw(path, columns):
    raw_writer.write_raw(path, columns, title="drift test case")


def write_gain_drift_run(folder, gains=None):
    """The nine plots of gain_drift.raw, one file as ngspice appends them."""
    gains = gains or box({0: 0.95, 27: 1.0, 70: 1.07}, {1.62: 0.96, 1.80: 1.0, 1.98: 1.03})
    texts = []
    for (degrees, supply), gain in gains.items():
        single = folder / "single.raw"
        write_raw(single, {"vd": VD, "vout": 0.9 + gain * VD, "celsius": np.full(VD.size, float(degrees)),
                           "vdd": np.full(VD.size, supply)})
        texts.append(single.read_text())
        single.unlink()
    (folder / "gain_drift.raw").write_text("".join(texts))


def write_trim_run(folder):
    short = np.linspace(-0.02, 0.02, 5)
    for code, shift in (("zero", 0.0), ("up", 0.050), ("down", -0.050)):
        for degrees, scale in ((0, 0.95), (27, 1.0), (70, 1.04)):
            write_raw(folder / f"trim_{code}_{degrees}c.raw",
                      {"vd": short, "vout": 0.9 + short + scale * shift, "vref": np.full(5, 0.9),
                       "celsius": np.full(5, float(degrees))})


def run_post(module, folder, celsius="27", supply="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=celsius, SIGNOFF_VDD=supply)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def test_gain_drift_post_script(tmp_path):
    write_gain_drift_run(tmp_path)
    result = run_post("meas.gain_drift", tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["temp_drift_pct"] == pytest.approx(7.0, rel=1e-4)
    assert values["supply_drift_pct"] == pytest.approx(-4.0, rel=1e-4)
    assert values["box_drift_pct"] == pytest.approx(100 * (1.07 * 1.03 - 1), rel=1e-4)
    assert values["gain_27c_1v80"] == pytest.approx(1.0, rel=1e-4)


def test_gain_drift_post_script_reads_the_corner(tmp_path):
    write_gain_drift_run(tmp_path, box({0: 0.95, 27: 1.0, 70: 1.07}, {1.62: 0.96, 1.80: 1.0, 1.98: 1.03},
                                       extra={(70, 1.62): 1.07 * 0.90}))
    result = run_post("meas.gain_drift", tmp_path, celsius="70", supply="1.98")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["temp_drift_pct"] == pytest.approx(7.0, rel=1e-4)
    assert values["supply_drift_pct"] == pytest.approx(-10.0, rel=1e-4)


def test_gain_drift_post_script_fails_without_a_pair(tmp_path):
    gains = box()
    del gains[70, 1.62]
    write_gain_drift_run(tmp_path, gains)
    result = run_post("meas.gain_drift", tmp_path)
    assert result.returncode != 0
    assert "8 plots, 9 expected" in result.stderr
    assert "drift" not in result.stdout


def test_gain_drift_post_script_fails_without_its_raw_file(tmp_path):
    result = run_post("meas.gain_drift", tmp_path)
    assert result.returncode != 0
    assert "gain_drift.raw: cannot be read" in result.stderr


def test_gain_drift_post_script_fails_on_a_garbled_raw_file(tmp_path):
    write_gain_drift_run(tmp_path)
    text = (tmp_path / "gain_drift.raw").read_text()
    (tmp_path / "gain_drift.raw").write_text(text.replace("No. Points: 5", "No. Points: S", 1))
    result = run_post("meas.gain_drift", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("post: ")
    assert "box_drift_pct" not in result.stdout


def test_gain_drift_post_script_rejects_a_corner_outside_the_box(tmp_path):
    write_gain_drift_run(tmp_path)
    result = run_post("meas.gain_drift", tmp_path, supply="1.7")
    assert result.returncode != 0
    assert "not one of" in result.stderr


def test_trim_post_script(tmp_path):
    write_trim_run(tmp_path)
    result = run_post("meas.trim", tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["up_mv"] == pytest.approx(50.0, rel=1e-4)
    assert values["down_mv"] == pytest.approx(50.0, rel=1e-4)
    assert values["up_0c_mv"] == pytest.approx(47.5, rel=1e-4)
    assert values["down_70c_mv"] == pytest.approx(52.0, rel=1e-4)
    assert values["step_drift_pct"] == pytest.approx(-5.0, rel=1e-4)


def test_trim_post_script_fails_without_a_temperature(tmp_path):
    write_trim_run(tmp_path)
    (tmp_path / "trim_down_0c.raw").unlink()
    result = run_post("meas.trim", tmp_path)
    assert result.returncode != 0
    assert "trim_down_0c.raw: cannot be read" in result.stderr
    assert "step_drift_pct" not in result.stdout


def test_trim_post_script_fails_on_a_garbled_raw_file(tmp_path):
    write_trim_run(tmp_path)
    text = (tmp_path / "trim_up_70c.raw").read_text()
    (tmp_path / "trim_up_70c.raw").write_text(text[: len(text) // 2])
    result = run_post("meas.trim", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "step_drift_pct" not in result.stdout


def test_trim_post_script_takes_the_rows_at_the_corner(tmp_path):
    write_trim_run(tmp_path)
    result = run_post("meas.trim", tmp_path, celsius="70")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["up_mv"] == pytest.approx(52.0, rel=1e-4)
    assert values["down_mv"] == pytest.approx(52.0, rel=1e-4)


def test_trim_post_script_checks_each_temperature(tmp_path):
    write_trim_run(tmp_path)
    short = np.linspace(-0.02, 0.02, 5)
    write_raw(tmp_path / "trim_up_70c.raw", {"vd": short, "vout": 0.9 + short + 0.052, "vref": np.full(5, 0.9),
                                             "celsius": np.full(5, 27.0)})
    result = run_post("meas.trim", tmp_path)
    assert result.returncode != 0
    assert "trim_up_70c.raw ran at 27 C, not at 70 C" in result.stderr


def test_trim_post_script_needs_the_corner_among_its_temperatures(tmp_path):
    write_trim_run(tmp_path)
    result = run_post("meas.trim", tmp_path, celsius="50")
    assert result.returncode != 0
    assert "not one of the trim sweeps' temperatures" in result.stderr


def test_temperature_check_fails_on_nan():
    with pytest.raises(CurveError, match="not at 27 C"):
        post.check_temperature([27.0, float("nan")], 27.0, "sweep")
