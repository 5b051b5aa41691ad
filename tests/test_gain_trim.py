import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import gain_taps, gain_trim
from meas.linearity import CurveError
from meas.rawfile import read_raw
import raw_writer

ROOT = Path(__file__).parent.parent
VD = np.array([-0.2, 0.2])
STEP = 0.00314


def gains_of(step=STEP, zero=0.99, swapped=(), codes=gain_taps.CODES):
    """Gain at each code, G0 (1 + step k), with any pair of codes swapped."""
    gains = {code: zero * (1 + step * code) for code in codes}
    for low, high in swapped:
        gains[low], gains[high] = gains[high], gains[low]
    return gains


def append_plots(path, columns_by_plot):
    """Plots appended in one file, as ngspice does with appendwrite."""
    texts = []
    for columns in columns_by_plot:
        single = path.parent / "single.raw"
        raw_writer.write_raw(single, columns, title="gain trim test case")
        texts.append(single.read_text())
        single.unlink()
    path.write_text("".join(texts))


def write_channel(path, gains, celsius=27.0, offset=0.004):
    append_plots(path, [{"vd": VD, "vout": 0.9 + gain * (VD + offset), "code": np.full(VD.size, float(code)),
                         "celsius": np.full(VD.size, celsius)} for code, gain in gains.items()])


def write_taps(path, scales=((0, 0.98), (27, 1.0), (70, 1.01)), drop=0.25, skip=()):
    """Drop from vout to the tap at every code and temperature, proportional to the gain."""
    plots = []
    for degrees, scale in scales:
        for code in gain_taps.CODES:
            if (degrees, code) in skip:
                continue
            value = drop * (1 + scale * STEP * code)
            plots.append({"drop": np.array([value]), "code": np.array([float(code)]),
                          "celsius": np.array([float(degrees)])})
    append_plots(path, plots)


# TAPS

def test_known_gains_give_known_steps_and_range():
    gains = gains_of()
    steps = gain_taps.steps_percent(gains)
    assert steps.size == 63
    assert np.max(steps) == pytest.approx(100 * STEP)
    assert np.min(steps) == pytest.approx(100 * STEP)
    up, down = gain_taps.range_percent(gains)
    assert up == pytest.approx(100 * 31 * STEP)
    assert down == pytest.approx(-100 * 32 * STEP)


def test_swapped_codes_give_a_negative_and_a_double_step():
    steps = gain_taps.steps_percent(gains_of(swapped=[(1, 2)]))
    assert np.min(steps) == pytest.approx(-100 * STEP)
    assert np.max(steps) == pytest.approx(200 * STEP)


def test_steps_are_relative_to_code_zero():
    assert np.max(gain_taps.steps_percent(gains_of(zero=0.5))) == pytest.approx(100 * STEP)


def test_codes_must_be_consecutive():
    gains = gains_of()
    del gains[5]
    with pytest.raises(CurveError, match="not consecutive"):
        gain_taps.steps_percent(gains)


def test_tap_values_by_code(tmp_path):
    write_taps(tmp_path / "gain_taps.raw")
    plots = read_raw(tmp_path / "gain_taps.raw")
    values = gain_taps.values_by_code(plots, "drop", 70, gain_taps.CODES)
    assert values[31] / values[0] == pytest.approx(1 + 1.01 * 31 * STEP)


def test_missing_and_repeated_tap_codes_fail(tmp_path):
    write_taps(tmp_path / "gain_taps.raw", skip={(27, 17)})
    plots = read_raw(tmp_path / "gain_taps.raw")
    with pytest.raises(CurveError, match=r"missing \[17\]"):
        gain_taps.values_by_code(plots, "drop", 27, gain_taps.CODES)
    with pytest.raises(CurveError, match="appears twice"):
        gain_taps.values_by_code(plots + plots[:1], "drop", 0, gain_taps.CODES)


def test_signed_worst_range_drift_in_both_orders():
    reference = (9.7, -10.0)
    assert gain_taps.drift_percent({0: (9.7 * 1.02, -10.0), 27: reference, 70: (9.7, -10.0 * 0.95)}) \
        == pytest.approx(-5.0)
    assert gain_taps.drift_percent({0: (9.7, -10.0 * 0.95), 27: reference, 70: (9.7 * 1.02, -10.0)}) \
        == pytest.approx(-5.0)
    assert gain_taps.drift_percent({0: (9.7 * 0.98, -10.0), 27: reference, 70: (9.7, -10.0 * 1.04)}) \
        == pytest.approx(4.0)


def test_drift_needs_every_temperature_and_a_range_both_ways():
    with pytest.raises(CurveError, match="no range at 70 C"):
        gain_taps.drift_percent({0: (9.7, -10.0), 27: (9.7, -10.0)})
    with pytest.raises(CurveError, match="range at 27 C"):
        gain_taps.drift_percent({0: (9.7, -10.0), 27: (-9.7, -10.0), 70: (9.7, -10.0)})


# CHANNEL

def test_channel_gains_and_pin_weights(tmp_path):
    write_channel(tmp_path / "gain_trim.raw", gains_of(codes=gain_trim.CODES))
    gains = gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)
    assert gains[0] == pytest.approx(0.99)
    errors = gain_trim.pin_errors(gains)
    assert max(abs(error) for error in errors.values()) == pytest.approx(0.0, abs=1e-9)


def test_swapped_pins_show_in_their_weights():
    # gain_trim0 and gain_trim1 crossed: code 1 moves two steps and code 2 one
    gains = gains_of(codes=gain_trim.CODES)
    gains[1], gains[2] = gains[2], gains[1]
    errors = gain_trim.pin_errors(gains)
    assert errors[0] == pytest.approx(1.0)
    assert errors[1] == pytest.approx(-1.0)
    assert errors[5] == pytest.approx(0.0, abs=1e-9)


def test_channel_plot_at_another_temperature_fails(tmp_path):
    write_channel(tmp_path / "gain_trim.raw", gains_of(codes=gain_trim.CODES), celsius=70.0)
    with pytest.raises(CurveError, match="not at 27 C"):
        gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)


def test_channel_missing_code_fails(tmp_path):
    gains = gains_of(codes=gain_trim.CODES)
    del gains[16]
    write_channel(tmp_path / "gain_trim.raw", gains)
    with pytest.raises(CurveError, match=r"missing \[16\]"):
        gain_trim.gains_by_code(read_raw(tmp_path / "gain_trim.raw"), 27.0, gain_trim.CODES)


# POST SCRIPTS

def run_post(module, folder, celsius="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=celsius)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.strip().splitlines())}


def test_taps_post_script(tmp_path):
    write_taps(tmp_path / "gain_taps.raw")
    result = run_post("meas.gain_taps", tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["step_max_pct"] == pytest.approx(100 * STEP, rel=1e-4)
    assert values["up_27c_pct"] == pytest.approx(100 * 31 * STEP, rel=1e-4)
    assert values["up_0c_pct"] == pytest.approx(100 * 31 * STEP * 0.98, rel=1e-4)
    assert values["range_drift_pct"] == pytest.approx(-2.0, rel=1e-3)


def test_taps_post_script_reads_the_steps_at_the_corner(tmp_path):
    write_taps(tmp_path / "gain_taps.raw", scales=((0, 1.1), (27, 1.0), (70, 1.0)))
    result = run_post("meas.gain_taps", tmp_path, celsius="0")
    assert result.returncode == 0, result.stderr
    assert printed(result)["step_max_pct"] == pytest.approx(110 * STEP, rel=1e-3)


def test_taps_post_script_fails_without_a_temperature(tmp_path):
    write_taps(tmp_path / "gain_taps.raw", scales=((0, 0.98), (27, 1.0)))
    result = run_post("meas.gain_taps", tmp_path)
    assert result.returncode != 0
    assert "codes missing" in result.stderr and "at 70 C" in result.stderr
    assert "range_drift_pct" not in result.stdout


def test_taps_post_script_fails_on_a_truncated_raw_file(tmp_path):
    write_taps(tmp_path / "gain_taps.raw")
    text = (tmp_path / "gain_taps.raw").read_text()
    (tmp_path / "gain_taps.raw").write_text(text[: len(text) // 2])
    result = run_post("meas.gain_taps", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("post: ")
    assert "step_max_pct" not in result.stdout


def test_channel_post_script(tmp_path):
    write_channel(tmp_path / "gain_trim.raw", gains_of(codes=gain_trim.CODES))
    result = run_post("meas.gain_trim", tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["up_pct"] == pytest.approx(100 * 31 * STEP, rel=1e-4)
    assert values["down_pct"] == pytest.approx(-100 * 32 * STEP, rel=1e-4)
    assert values["pin_error_steps"] == pytest.approx(0.0, abs=1e-6)


def test_channel_post_script_fails_without_its_raw_file(tmp_path):
    result = run_post("meas.gain_trim", tmp_path)
    assert result.returncode != 0
    assert "gain_trim.raw: cannot be read" in result.stderr
    assert "up_pct" not in result.stdout
