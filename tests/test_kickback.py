import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import kickback
from meas.linearity import CurveError
from raw_writer import write_plots

ROOT = Path(__file__).parent.parent
TIME = np.linspace(0, 300e-6, 6001)
TAU = 10e-6


def sample(settled=1.14, kick=-0.3, precharge=0.0, tau=TAU):
    """vout and the held capacitor of one sample: vout jumps by kick when the switch closes at
    20 us and decays back with tau; the capacitor follows vout until the switch opens at 22 us."""
    after = TIME >= kickback.SAMPLE_START
    vout = np.full(TIME.shape, settled)
    vout[after] += kick * np.exp(-(TIME[after] - kickback.SAMPLE_START) / tau)
    held = np.where(TIME < kickback.SAMPLE_START, precharge, vout)
    held[TIME > kickback.SAMPLE_END] = np.interp(kickback.SAMPLE_END, TIME, vout)
    return vout, held


def bench_cases(tau=TAU):
    cases = []
    for battery, level in kickback.CASES:
        settled = 0.657 if battery == 0 else 1.141
        precharge = 0.0 if level == "low" else 1.8
        vout, held = sample(settled, 0.35 * (precharge - settled), precharge, tau)
        cases.append({"time": TIME, "vout": vout, "held": held, "battery_c": np.full(TIME.shape, battery),
                      "precharge_v": np.full(TIME.shape, precharge)})
    return cases


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "meas.kickback"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_known_recovery_and_error():
    vout, held = sample()
    settled, error, deviation, recovery = kickback.kick(TIME, vout, held)
    assert settled == pytest.approx(1.14)
    assert error == pytest.approx(-0.3 * np.exp(-2e-6 / TAU), rel=1e-3)
    assert deviation == pytest.approx(-0.3, rel=1e-2)
    assert recovery == pytest.approx(TAU * np.log(0.3 / kickback.LSB), rel=1e-3)


def test_ringing_is_timed_from_its_last_exit():
    vout, held = sample()
    late = np.argmin(np.abs(TIME - 150e-6))
    vout[late] += 2 * kickback.LSB
    assert kickback.kick(TIME, vout, held)[3] == pytest.approx(TIME[late] - kickback.SAMPLE_START, abs=0.2e-6)


def test_no_kick_is_no_recovery():
    vout, held = sample(kick=0.0, precharge=1.14)
    assert kickback.kick(TIME, vout, held)[3] == 0.0


def test_unsettled_start_fails():
    vout, held = sample()
    vout[TIME < kickback.SAMPLE_START] += 1e-3 * TIME[TIME < kickback.SAMPLE_START] / 20e-6
    with pytest.raises(CurveError, match="not settled"):
        kickback.kick(TIME, vout, held)


def test_no_recovery_by_the_end_fails():
    vout, held = sample(tau=200e-6)
    with pytest.raises(CurveError, match="near the end"):
        kickback.kick(TIME, vout, held)


def test_post_prints_the_worst_case(tmp_path):
    write_plots(tmp_path / "kickback.raw", bench_cases())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    worst = 0.35 * (1.8 - 0.657)
    assert float(figures["recovery_us"]) == pytest.approx(1e6 * TAU * np.log(worst / kickback.LSB), rel=1e-3)
    assert float(figures["error_mv"]) == pytest.approx(1e3 * worst * np.exp(-2e-6 / TAU), rel=1e-3)


def test_post_fails_on_a_missing_case(tmp_path):
    write_plots(tmp_path / "kickback.raw", bench_cases()[:3])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "recovery_us" not in result.stdout


def test_post_fails_on_cases_out_of_order(tmp_path):
    cases = bench_cases()
    write_plots(tmp_path / "kickback.raw", [cases[2], cases[1], cases[0], cases[3]])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not 0 C" in result.stderr


def test_post_fails_without_a_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
