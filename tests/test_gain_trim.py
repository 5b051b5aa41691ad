import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import gain_trim
from meas.linearity import CurveError
from meas.rawfile import read_raw
import raw_writer

ROOT = Path(__file__).parent.parent
VD = np.array([-0.2, 0.2])
STEP = 0.00314


def gains_of(step=STEP, zero=0.99, swapped=()):
    """Gain at every code, G0 (1 + step k), with any pair of codes swapped."""
    gains = {code: zero * (1 + step * code) for code in gain_trim.CODES}
    for low, high in swapped:
        gains[low], gains[high] = gains[high], gains[low]
    return gains


def write_plots(path, gains, celsius=27.0, offset=0.004):
    """One two-point plot a code, appended in one file as ngspice does."""
    texts = []
    for code, gain in gains.items():
        single = path.parent / "single.raw"
        raw_writer.write_raw(single, {"vd": VD, "vout": 0.9 + gain * (VD + offset),
                                      "code": np.full(VD.size, float(code)),
                                      "celsius": np.full(VD.size, celsius)}, title="gain trim test case")
        texts.append(single.read_text())
        single.unlink()
    path.write_text("".join(texts))


def test_known_gains_give_known_steps_and_range(tmp_path):
    write_plots(tmp_path / "gain_trim.raw", gains_of())
    gains = gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)
    assert gains[0] == pytest.approx(0.99)
    steps = gain_trim.steps_percent(gains)
    assert steps.size == 63
    assert np.max(steps) == pytest.approx(100 * STEP)
    assert np.min(steps) == pytest.approx(100 * STEP)
    up, down = gain_trim.range_percent(gains)
    assert up == pytest.approx(100 * 31 * STEP)
    assert down == pytest.approx(-100 * 32 * STEP)


def test_swapped_codes_give_a_negative_and_a_double_step():
    steps = gain_trim.steps_percent(gains_of(swapped=[(1, 2)]))
    assert np.min(steps) == pytest.approx(-100 * STEP)
    assert np.max(steps) == pytest.approx(200 * STEP)


def test_steps_are_relative_to_code_zero():
    steps = gain_trim.steps_percent(gains_of(zero=0.5))
    assert np.max(steps) == pytest.approx(100 * STEP)


def test_missing_and_repeated_codes_fail(tmp_path):
    gains = gains_of()
    del gains[17]
    write_plots(tmp_path / "gain_trim.raw", gains)
    with pytest.raises(CurveError, match=r"missing \[17\]"):
        gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)
    plots = read_raw(tmp_path / "gain_trim.raw")
    with pytest.raises(CurveError, match="appears twice"):
        gain_trim.gains_by_code(plots + plots[:1], 27.0, gain_trim.CODES)


def test_a_plot_at_another_temperature_fails(tmp_path):
    write_plots(tmp_path / "gain_trim.raw", gains_of(), celsius=70.0)
    with pytest.raises(CurveError, match="not at 27 C"):
        gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)


def test_signed_worst_range_drift_in_both_orders():
    reference = (9.7, -10.0)
    assert gain_trim.drift_percent({0: (9.7 * 1.02, -10.0), 27: reference, 70: (9.7, -10.0 * 0.95)}) \
        == pytest.approx(-5.0)
    assert gain_trim.drift_percent({0: (9.7, -10.0 * 0.95), 27: reference, 70: (9.7 * 1.02, -10.0)}) \
        == pytest.approx(-5.0)
    assert gain_trim.drift_percent({0: (9.7 * 0.98, -10.0), 27: reference, 70: (9.7, -10.0 * 1.04)}) \
        == pytest.approx(4.0)


def test_drift_needs_every_temperature_and_a_range_both_ways():
    with pytest.raises(CurveError, match="no end codes at 70 C"):
        gain_trim.drift_percent({0: (9.7, -10.0), 27: (9.7, -10.0)})
    with pytest.raises(CurveError, match="range at 27 C"):
        gain_trim.drift_percent({0: (9.7, -10.0), 27: (-9.7, -10.0), 70: (9.7, -10.0)})


# POST SCRIPT

def write_run(folder, corner=27.0):
    write_plots(folder / "gain_trim.raw", gains_of(), celsius=corner)
    texts = []
    for degrees, scale in ((0, 0.98), (27, 1.0), (70, 1.01)):
        if degrees == corner:
            continue
        ends = {code: 0.99 * (1 + scale * STEP * code) for code in gain_trim.END_CODES}
        write_plots(folder / "part.raw", ends, celsius=float(degrees))
        texts.append((folder / "part.raw").read_text())
    (folder / "part.raw").unlink()
    (folder / "gain_trim_ends.raw").write_text("".join(texts))


def run_post(folder, celsius="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=celsius)
    return subprocess.run([sys.executable, "-m", "meas.gain_trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def test_post_script(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["up_pct"] == pytest.approx(100 * 31 * STEP, rel=1e-4)
    assert values["down_pct"] == pytest.approx(-100 * 32 * STEP, rel=1e-4)
    assert values["step_max_pct"] == pytest.approx(100 * STEP, rel=1e-4)
    assert values["up_0c_pct"] == pytest.approx(100 * 31 * STEP * 0.98, rel=1e-4)
    assert values["range_drift_pct"] == pytest.approx(-2.0, rel=1e-3)


def test_post_script_at_a_cold_corner_takes_27_c_from_the_ends(tmp_path):
    write_run(tmp_path, corner=0.0)
    result = run_post(tmp_path, celsius="0")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["up_27c_pct"] == pytest.approx(100 * 31 * STEP, rel=1e-4)
    assert values["range_drift_pct"] == pytest.approx(1.0, rel=1e-3)


def test_post_script_fails_without_the_end_codes(tmp_path):
    write_run(tmp_path)
    (tmp_path / "gain_trim_ends.raw").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gain_trim_ends.raw: cannot be read" in result.stderr
    assert "range_drift_pct" not in result.stdout


def test_post_script_fails_on_a_truncated_raw_file(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "gain_trim.raw").read_text()
    (tmp_path / "gain_trim.raw").write_text(text[: len(text) // 2])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("post: ")
    assert "step_max_pct" not in result.stdout
