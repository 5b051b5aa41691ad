import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import plot_datasheet
from meas.rawfile import Plot, RawFileError, read_plot

CASES = Path(__file__).parent / "cases"
GRID = np.linspace(-0.25, 0.25, 101)


def cubic_inl(gain, cubic):
    """Peak residual of gain x + cubic x^3 over the grid, in % of the fitted span."""
    ratio = np.sum(GRID ** 4) / np.sum(GRID ** 2)
    slope = gain + cubic * ratio
    end = abs(cubic * (GRID[-1] ** 3 - ratio * GRID[-1]))
    return 100 * end / (slope * (GRID[-1] - GRID[0]))


def transfer_runs(root, corners=plot_datasheet.CORNERS):
    for corner in corners:
        folder = root / "transfer" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "cubic.raw", folder / "transfer.raw")


# INL RESIDUAL

def test_residual_of_known_cubic():
    plot = read_plot(CASES / "cubic.raw")
    vd, residual = plot_datasheet.inl_residual(plot["vd"], plot["vout"])
    assert np.max(np.abs(residual)) == pytest.approx(cubic_inl(1.0, 0.4), rel=1e-2)
    assert residual[-1] > 0 > residual[0]
    assert vd[0] < vd[-1]


def test_residual_same_in_both_sweep_directions():
    forward = read_plot(CASES / "cubic.raw")
    backward = read_plot(CASES / "reversed.raw")
    _, one = plot_datasheet.inl_residual(forward["vd"], forward["vout"])
    _, other = plot_datasheet.inl_residual(backward["vd"], backward["vout"])
    # ngspice solves each sweep direction to its own tolerance, about 1e-3 % apart here
    assert one == pytest.approx(other, abs=1e-2)


def test_residual_of_negative_cubic_flips_sign():
    vd = GRID[::-1]
    _, residual = plot_datasheet.inl_residual(vd, 0.9 + 2 * vd - 0.8 * vd ** 3)
    assert np.max(np.abs(residual)) == pytest.approx(cubic_inl(2.0, -0.8), rel=1e-6)
    assert residual[-1] < 0 < residual[0]


# RUN FOLDERS

def test_nested_run_folder_found(tmp_path):
    folder = tmp_path / "transfer_tt" / "spec" / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "transfer.raw").write_bytes((CASES / "cubic.raw").read_bytes())
    assert plot_datasheet.find_raw([tmp_path], "transfer", "tt", "transfer.raw") == folder / "transfer.raw"


def test_two_copies_fail(tmp_path):
    for name in ("first", "second"):
        folder = tmp_path / name / "transfer" / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "cubic.raw", folder / "transfer.raw")
    with pytest.raises(plot_datasheet.MissingRun, match="2 copies"):
        plot_datasheet.find_raw([tmp_path], "transfer", "tt", "transfer.raw")


def test_missing_corner_fails_naming_it(tmp_path, capsys):
    transfer_runs(tmp_path, corners=("tt", "ff_hot"))
    assert plot_datasheet.main([str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "transfer/ss_cold/transfer.raw" in capsys.readouterr().err
    assert not (tmp_path / "datasheet_transfer.png").exists()


def test_missing_bench_fails_after_the_plots_it_can_make(tmp_path, capsys):
    transfer_runs(tmp_path)
    assert plot_datasheet.main([str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "ac/tt/ac.raw" in capsys.readouterr().err
    assert (tmp_path / "datasheet_transfer.png").stat().st_size > 1000


def test_garbled_raw_fails(tmp_path, capsys):
    transfer_runs(tmp_path)
    (tmp_path / "transfer" / "tt" / "transfer.raw").write_text("Title: cut\nPlotname: DC\n")
    assert plot_datasheet.main([str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "transfer.raw" in capsys.readouterr().err


# GAIN OVER TEMPERATURE

def gain_plot(celsius, gain, name="DC transfer characteristic"):
    vd = np.linspace(-0.25, 0.25, 5)
    return Plot(name, "real", ["vd", "vout", "celsius"], [vd, 0.9 + gain * vd, np.full(5, celsius)])


def test_gain_against_temperature_in_both_orders():
    plots = [gain_plot(70, 1.02), gain_plot(0, 0.98), gain_plot(27, 1.0)]
    celsius, gain = plot_datasheet.gain_against(plots, "celsius")
    assert list(celsius) == [0, 27, 70]
    assert gain == pytest.approx([0.98, 1.0, 1.02])
    _, again = plot_datasheet.gain_against(plots[::-1], "celsius")
    assert again == pytest.approx(gain)


def test_gain_against_needs_one_temperature_a_plot():
    mixed = gain_plot(27, 1.0)
    mixed.data[2] = np.array([0.0, 0.0, 27.0, 27.0, 70.0])
    with pytest.raises(RawFileError, match="one celsius"):
        plot_datasheet.gain_against([gain_plot(0, 1.0), mixed], "celsius")


def test_gain_against_fails_on_a_repeated_or_missing_temperature():
    with pytest.raises(RawFileError, match="distinct"):
        plot_datasheet.gain_against([gain_plot(27, 1.0), gain_plot(27, 1.01)], "celsius")
    bare = Plot("DC", "real", ["vd", "vout"], [np.linspace(-0.25, 0.25, 5), np.zeros(5)])
    with pytest.raises(RawFileError, match="lacks"):
        plot_datasheet.gain_against([gain_plot(0, 1.0), bare], "celsius")
