import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import linearity, startup, supply_ramp
import raw_writer

ROOT = Path(__file__).parent.parent
RAMP = 1e-3
TAU = 100e-6
SEGMENT = 3.9e6 / 39


def ramp_case(folder, bias_start, span_entry, name="startup_ramp.raw"):
    """The bias rises from bias_start with TAU, and vout sits at vss until span_entry, then 0.9 V."""
    time = np.linspace(0, RAMP + 2e-3, 3001)
    nominal = startup.nominal_current(SEGMENT, 39, 27.0)
    ibias = np.where(time >= bias_start, nominal * (1 - np.exp(-(time - bias_start) / TAU)), 0.0)
    vout = np.where(time >= span_entry, 0.9, 0.0)
    raw_writer.write_raw(folder / name, {"time": time, "ibias": ibias, "rseg": np.full_like(time, SEGMENT),
                                         "vout": vout, "supply": np.minimum(time / RAMP, 1.0) * 1.8},
                         plot="Transient Analysis", title="supply ramp test case")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "meas.supply_ramp", "--segments", "39", "--ramp", str(RAMP),
                           *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.strip().splitlines())}


def test_parked_output_enters_the_span_after_the_bias(tmp_path):
    ramp_case(tmp_path, bias_start=0.8e-3, span_entry=1.5e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    t90 = 0.8e-3 + TAU * np.log(10)
    assert values["t90_after_ramp_ms"] == pytest.approx(1e3 * (t90 - RAMP), abs=2e-3)
    assert values["span_after_bias_ms"] == pytest.approx(1e3 * (1.5e-3 - t90), abs=2e-3)
    assert values["ib_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_output_inside_the_span_before_the_bias_is_negative(tmp_path):
    ramp_case(tmp_path, bias_start=0.8e-3, span_entry=0.5e-3)
    values = figures(run_post(tmp_path).stdout)
    assert values["span_after_bias_ms"] < 0


def test_output_that_never_reads_fails(tmp_path):
    ramp_case(tmp_path, bias_start=0.8e-3, span_entry=10.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never enters" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "startup_ramp.raw").write_bytes(b"Title: x\nNo. Variables: 2\nbroken")
    assert run_post(tmp_path).returncode != 0


def test_span_entry_needs_finite_values():
    time = np.linspace(0, 1, 5)
    with pytest.raises(linearity.CurveError):
        supply_ramp.first_inside(time, np.array([0, 0, np.nan, 0.9, 0.9]), 0.6, 1.2)
