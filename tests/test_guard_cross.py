import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import guard_cross
from meas.linearity import CurveError

ROOT = Path(__file__).parent.parent

# RAMP
# vin as the bench drives it: 0.9 V, down to 0.3 V at 0.2 V/ms, 1 ms there, back up
TIME = np.linspace(0, 10e-3, 5001)
VIN = np.interp(TIME, [0, 1e-3, 4e-3, 5e-3, 8e-3, 10e-3], [0.9, 0.9, 0.3, 0.3, 0.9, 0.9])


def tripped(trip=0.43, release=0.45):
    """Flag of a guard with hysteresis: high from the fall through trip to the rise through release."""
    down = TIME[np.flatnonzero(VIN < trip)[0]]
    up = TIME[np.flatnonzero((VIN > release) & (TIME > 5e-3))[0]]
    return np.where((TIME >= down) & (TIME < up), 1.0, 0.0)


def test_clean_trip_has_two_edges():
    assert guard_cross.edges(tripped()) == 2


def test_chatter_counts_every_edge():
    flag = tripped()
    flag[2000:2010:2] = 0.0
    assert guard_cross.edges(flag) == 12


def test_known_margin():
    # vout follows vin until the guard parks it at 20 mV: the reading at 0.65 V is 0.65 V and the
    # highest vout at or below 0.60 V is 0.60 V, where vin passes it before the trip.
    vout = np.where(tripped() > 0.5, 0.02, VIN)
    assert guard_cross.margin(TIME, VIN, vout) == pytest.approx(50.0, abs=0.3)


def test_release_spike_shrinks_margin():
    vout = np.where(tripped() > 0.5, 0.02, VIN)
    spike = np.argmin(np.abs(TIME - 4.5e-3))
    vout[spike] = 0.80
    assert guard_cross.margin(TIME, VIN, vout) == pytest.approx(-150.0, abs=0.3)


def test_gain_above_one_is_not_a_spike():
    # vout = 0.9 + 2 (vin - 0.9): 0.4 V at 0.65 V and 0.3 V at 0.60 V, a 100 mV margin, not 50
    vout = 0.9 + 2 * (VIN - 0.9)
    assert guard_cross.margin(TIME, VIN, vout) == pytest.approx(100.0, abs=0.5)


def test_ramp_that_stays_in_span_fails():
    with pytest.raises(CurveError):
        guard_cross.margin(TIME, np.full_like(TIME, 0.9), np.full_like(TIME, 0.9))


def test_time_running_back_fails():
    with pytest.raises(CurveError):
        guard_cross.margin(TIME[::-1], VIN, VIN)


def test_missing_raw_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "meas.guard_cross"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "guard_cross.raw" in run.stderr


def test_truncated_raw_fails(tmp_path):
    (tmp_path / "guard_cross.raw").write_bytes((ROOT / "tests" / "cases" / "cubic.raw").read_bytes()[:700])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "meas.guard_cross"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
