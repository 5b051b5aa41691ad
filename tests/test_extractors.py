import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import function, linearity, loop, offset, startup, transfer, trim
from meas.rawfile import RawFileError, read_plot, read_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# The curves deck sweeps vd from -0.25 to 0.25 V in 5 mV steps.
GRID = np.linspace(-0.25, 0.25, 101)
# ngspice solves the behavioural sources to its own tolerances, so its curves sit within about
# 1e-4 of the exact cubic in slope and 1e-2 in INL; a factor of 2 or a lost term still shows.


def cubic_answer(gain, cubic):
    """Slope and INL of gain x + cubic x^3 over the grid, from the normal equations."""
    ratio = np.sum(GRID ** 4) / np.sum(GRID ** 2)
    slope = gain + cubic * ratio
    end = abs(cubic * (GRID[-1] ** 3 - ratio * GRID[-1]))
    return slope, 100 * end / (slope * (GRID[-1] - GRID[0]))


def curve(name):
    plot = read_plot(CASES / f"{name}.raw")
    return plot["vd"], plot["vout"]


# LINEARITY

def test_known_cubic_term():
    slope, inl = cubic_answer(1.0, 0.4)
    gain, _ = linearity.best_fit(*curve("cubic"))
    assert gain == pytest.approx(slope, rel=1e-4)
    assert linearity.inl_percent(*curve("cubic")) == pytest.approx(inl, rel=1e-2)


def test_gain_doubled_keeps_inl():
    slope, inl = cubic_answer(2.0, 0.8)
    gain, _ = linearity.best_fit(*curve("doubled"))
    assert gain == pytest.approx(slope, rel=1e-4)
    assert gain == pytest.approx(2 * linearity.best_fit(*curve("cubic"))[0], rel=1e-5)
    assert linearity.inl_percent(*curve("doubled")) == pytest.approx(inl, rel=1e-2)


def test_reversed_sweep_gives_same_figures():
    forward, backward = curve("cubic"), curve("reversed")
    assert backward[0][0] > backward[0][-1]
    assert linearity.best_fit(*backward)[0] == pytest.approx(linearity.best_fit(*forward)[0], rel=1e-6)
    assert linearity.inl_percent(*backward) == pytest.approx(linearity.inl_percent(*forward), rel=1e-4)


def test_ascii_and_binary_agree():
    binary, ascii_ = curve("cubic"), curve("cubic_ascii")
    assert np.allclose(binary[1], ascii_[1], rtol=1e-12)


def test_straight_line_has_no_inl():
    x = np.linspace(-0.25, 0.25, 51)
    assert linearity.inl_percent(x, 0.9 + 1.1 * x) < 1e-9


def test_even_part_of_a_bow():
    x = np.linspace(-0.25, 0.25, 101)
    bowed = 0.9 + x + 0.2 * x ** 2
    # the line takes the mean of the bow, so the even residual peaks at the ends: 0.2 (a^2 - mean x^2)
    expected = 100 * 0.2 * (0.25 ** 2 - np.mean(x ** 2)) / 0.5
    assert linearity.even_percent(x, bowed) == pytest.approx(expected, rel=1e-6)
    assert linearity.even_percent(x, 0.9 + x + 0.4 * x ** 3) < 1e-9


def test_flat_output_is_an_error():
    x = np.linspace(-0.25, 0.25, 51)
    with pytest.raises(linearity.CurveError, match="does not move"):
        linearity.inl_percent(x, np.full_like(x, 0.9))


def test_repeated_input_is_an_error():
    x = np.array([0.0, 0.1, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(linearity.CurveError, match="repeats"):
        linearity.best_fit(x, x)


def test_worst_in_both_orders():
    assert linearity.worst([3.0, 7.0]) == (7.0, 1)
    assert linearity.worst([7.0, 3.0]) == (7.0, 0)
    assert linearity.least([3.0, 7.0]) == (3.0, 0)
    assert linearity.least([7.0, 3.0]) == (3.0, 1)


# OFFSET AND TRIM

def test_known_offset():
    plot = read_plot(CASES / "offset.raw")
    assert offset.offset_mv(plot["vd"], plot["vout"], 0.9) == pytest.approx(12.3, abs=1e-6)


def test_offset_sign():
    x = np.linspace(-0.03, 0.03, 31)
    assert offset.offset_mv(x, 0.9 + (x + 0.005), 0.9) == pytest.approx(-5.0)
    assert offset.offset_mv(x, 0.9 + (x - 0.005), 0.9) == pytest.approx(5.0)


def test_trim_shifts_signed_by_direction():
    x = np.linspace(-0.1, 0.1, 41)
    zero = (x, 0.9 + x, 0.9)
    raised = (x, 0.9 + x + 0.045, 0.9)
    lowered = (x, 0.9 + x - 0.040, 0.9)
    assert trim.shifts(zero, raised, lowered) == pytest.approx({"up_mv": 45.0, "down_mv": 40.0})
    # a code that moves vout the wrong way reads negative
    assert trim.shifts(zero, lowered, raised) == pytest.approx({"up_mv": -40.0, "down_mv": -45.0})


# TRANSFER

def transfer_case(vsw_a, vsw_b, gm=100e-9, tail=124e-9, celsius=27.0):
    vd = np.linspace(-0.25, 0.25, 101)
    vl = 2 * tail / (3 * gm)
    iout = -tail * np.sinh(2 * vd / vl) / (2 + np.cosh(2 * vd / vl))
    vout = 0.9 + 1.0 * vd
    ibias = np.full_like(vd, tail / transfer.MIRROR_RATIO)
    return transfer.figures(vd, vout, np.vstack([vsw_a, vsw_b]), iout, ibias, celsius)


def test_transfer_recovers_vl_and_g():
    figures = transfer_case(np.full(101, 0.1), np.full(101, 0.2))
    assert figures["gm_ns"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vl_v"] == pytest.approx(2 * 124e-9 / (3 * 100e-9), rel=1e-3)
    ut = linearity.thermal_voltage(27.0)
    assert figures["g"] == pytest.approx(2 * ut / figures["vl_v"], rel=1e-9)


def test_well_bias_worst_in_both_orders():
    low, high = np.linspace(0.1, 0.25, 101), np.linspace(0.29, -0.1, 101)
    assert transfer_case(low, high)["vsw_mv"] == pytest.approx(290.0)
    assert transfer_case(high, low)["vsw_mv"] == pytest.approx(290.0)


def test_wrong_sign_transconductance_fails():
    vd = np.linspace(-0.25, 0.25, 101)
    with pytest.raises(linearity.CurveError, match="wrong sign"):
        transfer.figures(vd, 0.9 + vd, np.zeros((2, 101)), 1e-7 * vd, np.full(101, 1e-8), 27.0)


# START-UP

def test_settling_time_of_known_exponential():
    time = np.linspace(0, 5e-3, 2501)
    tau, start, final = 150e-6, 100e-6, 13.8e-9
    current = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    t90, settled = startup.settling_time(time, current, nominal=final)
    assert settled == pytest.approx(final, rel=1e-6)
    assert t90 == pytest.approx(start + tau * np.log(10), abs=3e-6)


def test_current_stuck_at_leakage_never_settles():
    time = np.linspace(0, 5e-3, 2501)
    current = np.where(time > 100e-6, 2e-12, 0.0)
    t90, _ = startup.settling_time(time, current, nominal=13.8e-9)
    assert t90 == pytest.approx(5e-3)


def test_current_still_rising_at_the_end_never_settles():
    time = np.linspace(0, 1.2e-3, 601)
    current = 13.8e-9 * (1 - np.exp(-time / 1e-3))
    t90, _ = startup.settling_time(time, current, nominal=13.8e-9)
    assert t90 == pytest.approx(1.2e-3)


def test_nominal_current_law():
    ut = linearity.thermal_voltage(27.0)
    assert startup.nominal_current(100e3, 39, 27.0) == pytest.approx(ut * np.log(8) / 3.9e6)


# FUNCTION

def stepped(errors):
    time = np.linspace(0, 10e-3, 2001)
    level = np.floor(time / 2e-3).clip(max=len(errors) - 1)
    vd = 0.05 * level - 0.1
    vout = 0.9 + vd + np.asarray(errors)[level.astype(int)]
    return time, vout, np.full_like(time, 0.9), vd, level


def test_step_errors_and_worst_in_both_orders():
    errors = function.step_errors(*stepped([0.001, -0.004, 0.002, 0.0, 0.003]))
    assert errors == pytest.approx([0.001, -0.004, 0.002, 0.0, 0.003], abs=1e-12)
    assert linearity.worst(np.abs(errors))[1] == 1
    reversed_errors = function.step_errors(*stepped([0.003, 0.0, 0.002, -0.004, 0.001]))
    assert linearity.worst(np.abs(reversed_errors))[1] == 3


def test_function_needs_steps():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(linearity.CurveError, match="steps"):
        function.step_errors(time, time, time, time, np.zeros_like(time))


# LOOP

def two_pole(frequency, dc=1e4, first=10.0, second=100e3):
    s = 1j * frequency
    return dc / ((1 + s / first) / 1 * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 7, 141)
    margin, crossover = loop.phase_margin(frequency, two_pole(frequency))
    # |T| = 1 where f^2 (1 + f^2/f2^2) = (dc f1)^2
    exact = np.sqrt((-1 + np.sqrt(1 + 4 * (1e5 / 1e5) ** 2)) / 2) * 1e5
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 10) + np.arctan(exact / 1e5)), abs=0.5)


def test_double_injection_of_a_resistive_loop():
    # gain 1000, 10 kOhm out into 6.67 kOhm, divider 1/2: T = 1000 x 0.4 x 0.5 = 200
    voltage_run = {"v_driver": np.array([-501.5]), "v_load": np.array([1.0])}
    current_run = {"i_return": np.array([334.0]), "i_forward": np.array([1.0])}
    assert loop.loop_gain(voltage_run, current_run)[0] == pytest.approx(200.0, rel=1e-3)


def test_phase_margin_past_180_is_folded():
    frequency = np.logspace(0, 6, 601)
    # the phase climbs from +170 to +200 degrees, so the unwrapped margin would read 380 degrees;
    # folded, the loop is 20 degrees from -180
    phase = 170 + 30 * frequency / (frequency + 10)
    gain = 1e3 / (1 + frequency / 10) * np.exp(1j * np.radians(phase))
    margin, _ = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(20.0, abs=0.5)


def test_loop_gain_below_one_is_an_error():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(linearity.CurveError, match="lowest frequency"):
        loop.phase_margin(frequency, 0.5 / (1 + 1j * frequency))


# RAW FILES

def test_truncated_raw_file_fails(tmp_path):
    blob = (CASES / "cubic.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_truncated_ascii_raw_file_fails(tmp_path):
    text = (CASES / "cubic_ascii.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_garbled_raw_files_fail(tmp_path):
    text = (CASES / "cubic_ascii.raw").read_text()
    cases = {
        "number.raw": text.replace("2.500000000000000e-01", "2.5O0000000000000e-01", 1),
        "count.raw": text.replace("No. Points: 101", "No. Points: many"),
        "header.raw": text.replace("Flags: real", "Flags real"),
        "noise.raw": "\x00\x13 this is no raw file \x7f",
    }
    for name, content in cases.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(RawFileError):
            read_raw(tmp_path / name)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        read_raw(tmp_path / "absent.raw")


def test_post_script_stops_on_a_truncated_file(tmp_path):
    blob = (CASES / "offset.raw").read_bytes()
    (tmp_path / "offset.raw").write_bytes(blob[:-64])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "meas.offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "vos_mv" not in result.stdout


def test_post_script_prints_offset(tmp_path):
    shutil.copy(CASES / "offset.raw", tmp_path / "offset.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "meas.offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "vos_mv = 12.3"
