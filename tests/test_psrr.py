import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import psrr
from meas.linearity import CurveError

ROOT = Path(__file__).parent.parent
FREQUENCY = np.logspace(0, 7, 281)  # 40 points a decade, 1 Hz to 10 MHz, as the bench sweeps


def supply_response(floor_db=-43.0, peak_db=-26.0, peak_hz=40e3):
    """A response flat at floor_db that rises to peak_db at peak_hz and falls back above it."""
    bump = np.exp(-np.log10(FREQUENCY / peak_hz) ** 2 / 0.5)
    level = floor_db + (peak_db - floor_db) * bump
    return 10 ** (level / 20) * np.exp(1j * np.radians(30))


def write_ac_raw(path, columns):
    """One complex plot in ngspice's ASCII form, its first column the frequency."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * test case", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [complex(columns[name][point]) for name in names]
        lines.append(f" {point}\t{values[0].real:.15e},{values[0].imag:.15e}")
        lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "meas.psrr"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_rejection_is_output_referred():
    assert psrr.rejection_db(np.array([0.01, 1.0, 0.1j])) == pytest.approx([40.0, 0.0, 20.0])


def test_least_in_each_band():
    rejection = psrr.rejection_db(supply_response())
    low, low_at = psrr.least_in_band(FREQUENCY, rejection, 1.0, 1e3)
    high, high_at = psrr.least_in_band(FREQUENCY, rejection, 1e3, 10e6)
    assert low_at == pytest.approx(1e3)
    assert high == pytest.approx(26.0, abs=0.01)
    assert high_at == pytest.approx(40e3, rel=0.03)
    assert low < 43.0


def test_dip_at_a_band_edge_counts():
    rejection = np.full(FREQUENCY.shape, 50.0)
    rejection[-1] = 12.0
    assert psrr.least_in_band(FREQUENCY, rejection, 1e3, 10e6) == (12.0, pytest.approx(10e6))


def test_short_sweep_fails():
    rejection = np.full(FREQUENCY.shape, 50.0)
    with pytest.raises(CurveError, match="not all of"):
        psrr.least_in_band(FREQUENCY[:-40], rejection[:-40], 1e3, 10e6)


def test_zero_response_fails():
    with pytest.raises(CurveError):
        psrr.rejection_db(np.array([0.01, 0.0]))


def test_post_prints_both_bands(tmp_path):
    write_ac_raw(tmp_path / "psrr.raw", {"frequency": FREQUENCY, "supply": supply_response(),
                                         "signal": np.ones(FREQUENCY.shape)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rejection_high_db"]) == pytest.approx(26.0, abs=0.01)
    assert float(figures["rejection_1hz_db"]) == pytest.approx(43.0, abs=0.01)


def test_post_fails_without_a_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert "rejection" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    write_ac_raw(tmp_path / "psrr.raw", {"frequency": FREQUENCY, "supply": supply_response()})
    text = (tmp_path / "psrr.raw").read_text().replace("No. Points: 281", "No. Points: 300")
    (tmp_path / "psrr.raw").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rejection" not in result.stdout


def test_post_fails_without_the_supply_vector(tmp_path):
    write_ac_raw(tmp_path / "psrr.raw", {"frequency": FREQUENCY, "signal": np.ones(FREQUENCY.shape)})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "supply" in result.stderr
