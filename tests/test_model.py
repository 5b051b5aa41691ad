from pathlib import Path

import numpy as np
import pytest

from model import blocks, fit
from meas import sensor
from meas.rawfile import Plot
from model.bench import check_die, crossing, die_figures, harness_results, temperature_error, worst_error
from model.channel import Channel, Feedback, Noise, Opamp, Ota, Trim

VD = np.linspace(-0.25, 0.25, 51)
IB = 124e-9


def known_ota(**change):
    values = dict(ib=IB, vl=1.05, w=1.1, vos=-1.5e-3, even=-0.024, vheld=0.9)
    values.update(change)
    return Ota(**values)


def ideal_channel(ota=None, trim=None, gain=1e12, vos=0.0):
    return Channel(ota=ota or known_ota(),
                   trim=trim or Trim(zero=0.0, up=166e-12 * 2.0 ** np.arange(5),
                                     down=-166e-12 * 2.0 ** np.arange(5)),
                   opamp=Opamp(gain=gain, vos=vos), feedback=Feedback(rf=10.85e6, cf=14.7e-12),
                   noise=Noise(ota_shot=1e-25, ota_flicker=1e-24, opamp_white=4e-13, opamp_flicker=4e-11),
                   vref=0.9, celsius=27.0)


# OTA LAW
def test_ota_fit_recovers_law():
    truth = known_ota()
    model = fit.ota(VD, truth.law(VD), [IB / 9] * 3, 0.9)
    assert model.vl == pytest.approx(1.05, rel=1e-3)
    assert model.w == pytest.approx(1.1, rel=1e-2)
    assert model.vos == pytest.approx(-1.5e-3, abs=1e-6)
    assert model.even == pytest.approx(-0.024, rel=1e-3)
    assert np.max(np.abs(model.current(VD) - truth.law(VD))) < 1e-13


def test_ota_even_sign_follows_data():
    for even in (0.03, -0.03):
        truth = known_ota(even=even)
        model = fit.ota(VD, truth.law(VD), [IB / 9], 0.9)
        assert np.sign(model.even) == np.sign(even)
        assert np.sign(model.even_pct()) == np.sign(even)


def test_ota_residual_takes_a_fifth_order_term():
    truth = known_ota()
    x = (VD - truth.vos) / truth.vl
    data = truth.law(VD) + IB * 1e-3 * x**5
    model = fit.ota(VD, data, [IB / 9], 0.9)
    assert np.max(np.abs(model.current(VD) - data)) < 1e-3 * np.max(np.abs(IB * 1e-3 * x**5))


def test_ota_fit_refuses_bad_data():
    truth = known_ota()
    with pytest.raises(fit.FitError):
        fit.ota(VD, -truth.law(VD), [IB / 9], 0.9)
    with pytest.raises(fit.FitError):
        fit.ota(VD[:5], truth.law(VD[:5]), [IB / 9], 0.9)
    broken = truth.law(VD)
    broken[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.ota(VD, broken, [IB / 9], 0.9)
    with pytest.raises(fit.FitError):
        fit.ota(VD, truth.law(VD), [0.0], 0.9)


# OP-AMP, FEEDBACK AND TRIM
def test_opamp_fit_gain_and_offset():
    vout = np.linspace(0.6, 1.2, 13)
    vinp = np.full_like(vout, 0.9)
    vinn = vinp + 0.7e-3 - (vout - 0.9) / 2500
    amp = fit.opamp(vout, vinn, vinp, 0.9)
    assert amp.gain == pytest.approx(2500, rel=1e-6)
    assert amp.vos == pytest.approx(0.7e-3, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.opamp(vout, vinp - 0.7e-3 + (vout - 0.9) / 2500, vinp, 0.9)


def test_feedback_fit():
    frequency = 1e3
    y = 1 / 10.85e6 + 2j * np.pi * frequency * 14.7e-12
    network = fit.feedback(y, frequency)
    assert network.rf == pytest.approx(10.85e6)
    assert network.cf == pytest.approx(14.7e-12)
    with pytest.raises(fit.FitError):
        fit.feedback(-y, frequency)


def test_trim_fit_and_code():
    zero = 9e-12
    weights = 166e-12 * 2.0 ** np.arange(5)
    trim = fit.trim(np.concatenate([[zero], zero + weights, zero - 0.95 * weights]))
    assert trim.current(0) == pytest.approx(zero)
    assert trim.current(5) == pytest.approx(zero + weights[0] + weights[2])
    assert trim.current(-31) == pytest.approx(zero - 0.95 * weights.sum())
    assert trim.lsb() == pytest.approx(166e-12 * 1.95 / 2)
    with pytest.raises(fit.FitError):
        fit.trim(np.concatenate([[zero], zero - weights, zero + weights]))
    with pytest.raises(fit.FitError):
        fit.trim([zero] * 5)


# CHANNEL EQUATIONS
def test_vout_is_vref_plus_rf_times_sunk_current():
    channel = ideal_channel()
    sunk = channel.ota.current(VD)
    assert np.allclose(channel.vout(VD), 0.9 + 10.85e6 * sunk, atol=1e-9)
    assert channel.vout(0.2) > channel.vout(-0.2)


def test_vout_with_finite_gain_solves_both_equations():
    channel = ideal_channel(ota=known_ota(go=4e-9), gain=2500, vos=0.7e-3)
    vout = channel.vout(VD)
    vsum = 0.9 + 0.7e-3 - (vout - 0.9) / 2500
    assert np.allclose(vout, vsum + 10.85e6 * channel.ota.current(VD, vsum), atol=1e-12)


def test_best_code_cancels_offset():
    channel = ideal_channel(ota=known_ota(vos=8e-3))
    code = channel.best_code()
    assert code > 0
    step = 166e-12 * 10.85e6
    assert abs(channel.offset(code)) <= step / 2 + 1e-5
    assert abs(channel.offset(0)) == pytest.approx(8e-3, abs=2e-4)
    shifted = ideal_channel(ota=known_ota(vos=-8e-3))
    assert shifted.best_code() < 0


# NOISE
def test_noise_fit_recovers_white_and_flicker():
    f = np.logspace(-1, 3, 41)
    white, flicker = fit.flicker_and_white(f, np.sqrt(1e-26 + 3e-24 / f))
    assert white == pytest.approx(1e-26, rel=1e-3)
    assert flicker == pytest.approx(3e-24, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.flicker_and_white(f, np.zeros_like(f))


def test_noise_rms_of_white_source():
    channel = ideal_channel()
    channel.noise = Noise(ota_shot=0.0, ota_flicker=0.0, opamp_white=0.0, opamp_flicker=0.0)
    gm = channel.ota.gm()
    resistor = 4 * 1.380649e-23 * 300.15 / 10.85e6 / gm**2
    assert channel.noise_rms(0.1, 1e3) == pytest.approx(np.sqrt(resistor * (1e3 - 0.1)), rel=1e-3)


# SIGN-OFF ENVIRONMENT AND FILES
def test_setting_needs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.SimulationError):
        blocks.Setting.from_environment()


def test_missing_and_garbled_harness_files_fail(tmp_path):
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.8, 0.9, 27)
    with pytest.raises(blocks.SimulationError):
        blocks.plot(setting, "ota.raw")
    (tmp_path / "ota.raw").write_text("Title: cut\nPlotname: DC\n")
    with pytest.raises(blocks.SimulationError):
        blocks.plot(setting, "ota.raw")


def test_simulation_failure_is_reported(tmp_path, monkeypatch):
    setting = blocks.Setting(tmp_path, tmp_path / "no_header.spice", tmp_path / "no_netlist.spice",
                             1.8, 0.9, 27)
    with pytest.raises(blocks.SimulationError):
        harness_results(setting, parts=("ota",))


def test_trim_code_levels():
    up, down = blocks.code_levels(5, 1.8)
    assert up == [1.8, 0.0, 1.8, 0.0, 0.0] and down == [0.0] * 5
    up, down = blocks.code_levels(-16, 1.8)
    assert up == [0.0] * 5 and down == [0.0, 0.0, 0.0, 0.0, 1.8]
    with pytest.raises(ValueError):
        blocks.code_levels(32, 1.8)


def test_temperature_error_sign():
    vin = np.array([0.7, 0.9, 1.1])
    assert np.allclose(temperature_error(vin, vin), 0)
    assert np.all(temperature_error(vin, vin + 0.01) > 0)


def test_crossing_of_a_known_line():
    vd = np.array([-0.01, 0.0, 0.01])
    assert crossing(vd, 0.9 + 0.98 * (vd - 3e-3), 0.9) == pytest.approx(3e-3)
    assert crossing(vd[::-1], (0.9 + 0.98 * (vd + 2e-3))[::-1], 0.9) == pytest.approx(-2e-3)
    with pytest.raises(ValueError):
        crossing(vd, 0.9 - vd, 0.9)


def test_worst_error_of_a_known_shift():
    vin = sensor.divider(np.array([0.0, 30.0, 60.0]))[0]
    reading = sensor.divider(np.array([0.5, 30.0, 58.0]))[0]
    assert worst_error(vin, reading) == pytest.approx(2.0, abs=1e-9)
    assert worst_error(vin[::-1], reading[::-1]) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(ValueError):
        worst_error(vin, np.array([0.7, np.nan, 1.0]))
    with pytest.raises(ValueError):
        worst_error(np.array([]), np.array([]))


def test_die_worst_is_the_largest_in_either_order():
    vin = sensor.divider(np.array([0.0, 60.0]))[0]

    def shifted(celsius):
        return vin, sensor.divider(np.array([celsius, 60.0]))[0]

    figures = die_figures({0.0: shifted(3.0), 27.0: shifted(0.2), 70.0: shifted(1.5)})
    assert figures["die_0c_c"] == pytest.approx(3.0) and figures["die_70c_c"] == pytest.approx(1.5)
    assert figures["die_worst_c"] == pytest.approx(3.0)
    figures = die_figures({70.0: shifted(3.0), 27.0: shifted(0.2), 0.0: shifted(1.5)})
    assert figures["die_worst_c"] == pytest.approx(3.0)
    assert list(figures) == ["die_0c_c", "die_27c_c", "die_70c_c", "die_worst_c"]
    with pytest.raises(ValueError):
        die_figures({})


def test_die_probe_must_show_the_asked_temperature():
    check_die(Plot("dc", "real", ["vd", "die"], [np.zeros(3), np.full(3, 27.0)]), 27.0)
    with pytest.raises(blocks.SimulationError):
        check_die(Plot("dc", "real", ["vd", "die"], [np.zeros(3), np.full(3, 0.0)]), 27.0)
    with pytest.raises(blocks.SimulationError):
        check_die(Plot("dc", "real", ["vd", "die"], [np.zeros(2), np.array([27.0, np.nan])]), 27.0)
    with pytest.raises(blocks.SimulationError):
        check_die(Plot("dc", "real", ["vd"], [np.zeros(3)]), 27.0)


def test_harness_deck_sets_the_die_temperature_first():
    setting = blocks.Setting(Path("/run"), Path("/run/header"), Path("/run/netlist"), 1.62, 0.9, 0.0)
    deck = blocks.harness_deck(setting, 0.05, ("ota", "trim"), celsius=27.0)
    assert deck.index("option temp=27") < deck.index("dc vdivider")
    assert "write ota.raw vd iota ibias die" in deck
    assert "option temp" not in blocks.harness_deck(setting, 0.05, ("ota",))


def test_channel_deck_reads_each_die_temperature_then_goes_back(tmp_path):
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.98, 0.9, 70.0)
    sweep = (0.66, 1.14, 0.08)
    deck = blocks.channel_deck(setting, [sweep], code=2, zero_sweeps=[(0.89, 0.91, 0.01)], celsius=27.0,
                               die_sweeps=[(0.0, *sweep), (70.0, *sweep)])
    order = [deck.index(mark) for mark in ("option temp=27", "write channel0.raw", "option temp=0",
                                            "write die0.raw", "option temp=70", "write die1.raw")]
    assert order == sorted(order)
    back = deck.index("option temp=27", order[-1])
    assert order[-1] < back < deck.index("alter vtrim0 dc = 0") < deck.index("write zero0.raw")
    plain = blocks.channel_deck(setting, [sweep], die_sweeps=[(0.0, *sweep)])
    assert plain.index("write die0.raw") < plain.index("option temp=70")


def test_channel_deck_returns_to_code_zero(tmp_path):
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.8, 0.9, 27)
    deck = blocks.channel_deck(setting, [(0.89, 0.91, 0.01)], code=-3, zero_sweeps=[(0.89, 0.91, 0.01)])
    assert "vtrim5 trim5 0 dc 0" in deck and "vtrim9 trim9 0 dc 1.8" in deck and "vtrim8 trim8 0 dc 1.8" in deck
    assert deck.index("write channel0.raw") < deck.index("alter vtrim0 dc = 0") < deck.index("write zero0.raw")


def instances(text, subckt):
    """Instance names and cells of one subcircuit, in order, with continuation lines joined."""
    lines, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words and words[0] == ".ends":
            break
        elif inside and words and words[0].startswith("x"):
            lines.append((words[0], words[-1]))
    return lines


def test_harness_keeps_the_channel_instance_order():
    channel = instances((blocks.ROOT / "cells" / "julep_therm.spice").read_text(), "julep_therm")
    harness = instances(blocks.HARNESS, "jt_blocks")
    assert len(channel) == 6
    assert harness == channel
