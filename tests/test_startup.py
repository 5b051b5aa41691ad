import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import linearity, startup
import raw_writer

ROOT = Path(__file__).parent.parent
FINAL = 13.8e-9
TAU = 150e-6


def recovery(time, since, tau=TAU):
    """A current that sits at FINAL, collapses before since and rises again from since."""
    dip = (time >= since - 100e-6) & (time < since)
    rise = FINAL * (1 - np.exp(-(time - since) / tau))
    return np.where(dip, 0.0, np.where(time >= since, rise, FINAL))


def write_raw(path, columns):
    raw_writer.write_raw(path, columns, plot="Transient Analysis", title="start-up test case")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "meas.startup", "--segments", "39", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.strip().splitlines())}


# SETTLING FROM AN EVENT

def test_settling_counted_from_the_event():
    time = np.linspace(0, 3e-3, 1501)
    since = 0.6e-3
    t90, final = startup.settling_after(time, recovery(time, since), FINAL, since)
    assert final == pytest.approx(FINAL, rel=1e-6)
    assert t90 == pytest.approx(TAU * np.log(10), abs=3e-6)


def test_slower_recovery_gives_longer_time():
    time = np.linspace(0, 3e-3, 1501)
    fast, _ = startup.settling_after(time, recovery(time, 0.6e-3, TAU), FINAL, 0.6e-3)
    slow, _ = startup.settling_after(time, recovery(time, 0.6e-3, 2 * TAU), FINAL, 0.6e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_what_happened_before_the_event_is_ignored():
    time = np.linspace(0, 3e-3, 1501)
    current = np.where(time < 0.3e-3, 5 * FINAL, FINAL)
    t90, _ = startup.settling_after(time, current, FINAL, 0.6e-3)
    assert t90 == 0.0
    whole, _ = startup.settling_after(time, current, FINAL, 0.0)
    assert whole == pytest.approx(0.3e-3, abs=3e-6)


def test_current_that_never_returns_reads_the_whole_run():
    time = np.linspace(0, 3e-3, 1501)
    current = np.where(time < 0.5e-3, FINAL, 2e-12)
    t90, _ = startup.settling_after(time, current, FINAL, 0.6e-3)
    assert t90 == pytest.approx(3e-3 - 0.6e-3)


def test_event_outside_the_run_fails():
    time = np.linspace(0, 3e-3, 1501)
    for since in (-1e-6, 3e-3, 5e-3):
        with pytest.raises(linearity.CurveError, match="outside the run"):
            startup.settling_after(time, np.full_like(time, FINAL), FINAL, since)


def test_unequal_lengths_fail():
    time = np.linspace(0, 3e-3, 1501)
    with pytest.raises(linearity.CurveError, match="shape"):
        startup.settling_after(time, np.full(1500, FINAL), FINAL, 0.0)


# VOUT ABOVE THE SUPPLY

def test_peak_above_supply_in_both_orders():
    time = np.linspace(0, 1e-3, 101)
    supply = np.full_like(time, 1.98)
    early, late = supply.copy(), supply.copy()
    early[20], early[70] = 2.27, 2.08
    late[20], late[70] = 2.08, 2.27
    assert startup.peak_above(time, early, supply, 0.0) == pytest.approx((0.29, time[20]))
    assert startup.peak_above(time, late, supply, 0.0) == pytest.approx((0.29, time[70]))


def test_peak_before_since_is_ignored_and_sign_kept():
    time = np.linspace(0, 1e-3, 101)
    supply = np.full_like(time, 1.8)
    signal = np.full_like(time, 0.9)
    signal[10] = 2.4
    excess, when = startup.peak_above(time, signal, supply, 0.5e-3)
    assert excess == pytest.approx(-0.9)
    assert when == pytest.approx(0.5e-3)


def test_peak_needs_points_and_finite_values():
    time = np.linspace(0, 1e-3, 101)
    supply = np.full_like(time, 1.8)
    with pytest.raises(linearity.CurveError, match="no points"):
        startup.peak_above(time, supply, supply, 2e-3)
    broken = supply.copy()
    broken[50] = np.nan
    with pytest.raises(linearity.CurveError, match="not finite"):
        startup.peak_above(time, broken, supply, 0.0)


# POST SCRIPT

def brownout_case(folder):
    time = np.linspace(0, 3.5e-3, 1751)
    supply = np.where((time >= 0.5e-3) & (time < 0.6e-3), 0.0, 1.98)
    vout = np.full_like(time, 0.9)
    vout[400] = 2.1
    segment = np.full_like(time, 3.9e6 / 39)
    nominal = startup.nominal_current(3.9e6 / 39, 39, 27.0)
    ibias = nominal * recovery(time, 0.6e-3) / FINAL
    write_raw(folder / "brownout.raw", {"time": time, "ibias": ibias, "rseg": segment,
                                        "supply": supply, "vout": vout})
    return time[400]


def test_post_script_reads_brownout(tmp_path):
    peak_time = brownout_case(tmp_path)
    result = run_post(tmp_path, "--raw", "brownout.raw", "--since", "0.6e-3", "--overshoot-from", "0.601e-3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t90_ms"] == pytest.approx(1e3 * TAU * np.log(10), abs=4e-3)
    assert values["ib_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert values["vout_above_vdd_mv"] == pytest.approx(120, abs=1e-3)
    assert values["vout_above_vdd_at_ms"] == pytest.approx(1e3 * peak_time, rel=1e-4)


def test_post_script_fails_without_its_file(tmp_path):
    result = run_post(tmp_path, "--raw", "brownout.raw", "--since", "0.6e-3")
    assert result.returncode != 0
    assert "t90_ms" not in result.stdout


def test_post_script_fails_without_the_supply_vector(tmp_path):
    brownout_case(tmp_path)
    text = (tmp_path / "brownout.raw").read_text().replace("\tsupply\t", "\tvdd_missing\t")
    (tmp_path / "brownout.raw").write_text(text)
    result = run_post(tmp_path, "--raw", "brownout.raw", "--since", "0.6e-3", "--overshoot-from", "0.601e-3")
    assert result.returncode != 0
    assert "vout_above_vdd_mv" not in result.stdout


# SUPPLY RETURN

def dropout_supply(time, low=0.51e-3, rise=1.51e-3, back=1.61e-3, level=1.62):
    """10 us fall from 0.5 ms, 0 V from low to rise, and a linear return ramp to back."""
    fall = np.clip((time - 0.5e-3) / (low - 0.5e-3), 0, 1)
    ramp = np.clip((time - rise) / (back - rise), 0, 1)
    return level * np.where(time < rise, 1 - fall, ramp)


def test_supply_return_is_the_end_of_the_ramp():
    time = np.linspace(0, 4.61e-3, 2306)
    since = startup.supply_return(time, dropout_supply(time))
    assert since == pytest.approx(1.61e-3, abs=2.1e-6)


def test_supply_return_takes_the_last_of_two_dips():
    time = np.linspace(0, 4.61e-3, 2306)
    supply = dropout_supply(time)
    supply[(time > 2.5e-3) & (time < 2.6e-3)] = 1.0
    assert startup.supply_return(time, supply) == pytest.approx(2.6e-3, abs=2.1e-6)


def test_supply_that_never_falls_or_returns_at_the_last_point_fails():
    time = np.linspace(0, 4e-3, 2001)
    with pytest.raises(linearity.CurveError, match="never falls"):
        startup.supply_return(time, np.full_like(time, 1.62))
    with pytest.raises(linearity.CurveError, match="only at the end"):
        startup.supply_return(time, np.where(time < time[-1], 0.0, 1.62))
    with pytest.raises(linearity.CurveError, match="not on"):
        startup.supply_return(time, np.zeros_like(time))


def test_supply_return_rejects_values_that_are_not_finite():
    time = np.linspace(0, 4.61e-3, 2306)
    supply = dropout_supply(time)
    supply[100] = np.nan
    with pytest.raises(linearity.CurveError, match="not finite"):
        startup.supply_return(time, supply)


def test_post_script_counts_from_the_supply_return(tmp_path):
    time = np.linspace(0, 4.61e-3, 2306)
    segment = np.full_like(time, 3.9e6 / 39)
    nominal = startup.nominal_current(3.9e6 / 39, 39, 27.0)
    ibias = nominal * recovery(time, 1.61e-3) / FINAL
    write_raw(tmp_path / "dropout.raw", {"time": time, "ibias": ibias, "rseg": segment,
                                         "supply": dropout_supply(time)})
    result = run_post(tmp_path, "--raw", "dropout.raw", "--since-return")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["return_ms"] == pytest.approx(1.61, abs=2.1e-3)
    assert values["t90_ms"] == pytest.approx(1e3 * TAU * np.log(10), abs=4e-3)
