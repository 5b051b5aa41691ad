import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import raw_writer

ROOT = Path(__file__).parent.parent


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "meas.vin_current"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figures_over_and_below_the_span(tmp_path):
    vin = np.arange(0, 1.2001, 0.05)
    current = np.where(vin < 0.6, -100e-9 * np.exp(-vin / 0.1), 20e-12)
    raw_writer.write_raw(tmp_path / "vin_current.raw", {"vin": vin, "iin": current})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {k.strip(): float(v) for k, v in (line.split("=") for line in result.stdout.splitlines())}
    assert values["span_max_pa"] == pytest.approx(20, rel=1e-4)
    assert values["below_max_na"] == pytest.approx(100, rel=1e-4)
    assert values["open_ntc_na"] == pytest.approx(np.interp(0.47, vin, current) * 1e9, rel=1e-4)


def test_sweep_without_the_span_fails(tmp_path):
    vin = np.arange(0, 0.6, 0.05)
    raw_writer.write_raw(tmp_path / "vin_current.raw", {"vin": vin, "iin": np.zeros_like(vin)})
    assert run_post(tmp_path).returncode != 0


def test_missing_raw_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
