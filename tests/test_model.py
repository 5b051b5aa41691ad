from pathlib import Path

import numpy as np
import pytest

import raw_writer
from model import blocks, fit
from meas import sensor
from meas.rawfile import Plot
from model.bench import (check_die, die_figures, drift_figures, harness_results, input_lsb, line,
                         offset_from_reading, read_harness, temperature_error, worst_error)
from model.channel import (GAIN_STEP, Channel, Feedback, Noise, Opamp, Ota, Trim, gain_code_from_slope)

VD = np.linspace(-0.25, 0.25, 51)
IB = 124e-9
UNIT = 10.85e6 / 108  # one 100 um segment of the string, ohm
SEGMENT = 0.334 * UNIT  # one 33 um tap segment


def tap_to_b(gain_code):
    """Resistance from the tap of a gain code to b: 97 units and one segment below tap0."""
    return 97 * UNIT + (gain_code + 33) * SEGMENT


def known_feedback():
    string = tap_to_b(31)
    return Feedback(string=string, cf=13.2e-12,
                    taps=(tap_to_b(-32) / string, tap_to_b(0) / string, 1.0))


def known_ota(**change):
    values = dict(ib=IB, vl=1.05, w=1.1, vos=-1.5e-3, even=-0.024, vheld=0.9)
    values.update(change)
    return Ota(**values)


def ideal_channel(ota=None, trim=None, gain=1e12, vos=0.0):
    return Channel(ota=ota or known_ota(),
                   trim=trim or Trim(zero=0.0, up=166e-12 * 2.0 ** np.arange(5),
                                     down=-166e-12 * 2.0 ** np.arange(5)),
                   opamp=Opamp(gain=gain, vos=vos), feedback=known_feedback(),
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


def tap_sweep(share, vb=(0.6, 0.9, 1.2), va=0.9):
    vb = np.asarray(vb, float)
    return vb, vb - share * (vb - va), np.full(vb.size, va)


def test_tap_share_of_a_known_division():
    assert fit.tap_share(*tap_sweep(0.912)) == pytest.approx(0.912, abs=1e-12)
    assert fit.tap_share(*tap_sweep(0.821, vb=(1.2, 0.6))) == pytest.approx(0.821, abs=1e-12)
    assert fit.tap_share(*tap_sweep(1.0)) == pytest.approx(1.0)


def test_tap_share_refuses_bad_sweeps():
    vb, vtap, va = tap_sweep(0.912)
    for bad in ((vb[:1], vtap[:1], va[:1]), (vb, vtap[:2], va), (vb, np.array([0.9, np.nan, 0.9]), va),
                (np.full(3, 0.9), vtap, va), tap_sweep(1.2), tap_sweep(-0.1), ([], [], [])):
        with pytest.raises(fit.FitError):
            fit.tap_share(*bad)


def test_string_of_a_known_sweep():
    vb = np.linspace(0.6, 1.2, 7)
    va = np.full(7, 0.9)
    resistance, leak = fit.string(vb, va, (vb - 0.9) / 11.9e6)
    assert resistance == pytest.approx(11.9e6, rel=1e-9) and leak == pytest.approx(0.0, abs=1e-18)
    # a gives the string 45 pA with b at its voltage, which the string loses
    resistance, leak = fit.string(vb[::-1], va, (vb[::-1] - 0.9) / 11.9e6 - 45e-12)
    assert resistance == pytest.approx(11.9e6, rel=1e-9) and leak == pytest.approx(45e-12, rel=1e-6)
    for bad in ((vb, va, -(vb - 0.9) / 11.9e6), (vb[:1], va[:1], np.zeros(1)), (vb, va, np.zeros(7)),
                (vb, va[:6], (vb - 0.9) / 11.9e6), (vb, np.full(7, np.nan), (vb - 0.9) / 11.9e6)):
        with pytest.raises(fit.FitError):
            fit.string(*bad)


def test_feedback_fit():
    frequency = 1e3
    string = tap_to_b(31)
    y = 1 / (1.001 * string) + 2j * np.pi * frequency * 13.2e-12
    shares = {code: tap_to_b(code) / string for code in (-32, 0, 31)}
    network = fit.feedback(string, 0.0, y, frequency, {code: tap_sweep(share) for code, share in shares.items()})
    assert network.string == pytest.approx(string)
    assert network.cf == pytest.approx(13.2e-12)
    assert network.rf(0) == pytest.approx(108.022 * UNIT, rel=1e-9)
    assert network.rf(-32) == pytest.approx(97.334 * UNIT, rel=1e-9)
    assert network.rf(31) == pytest.approx(string, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.feedback(string, 0.0, -y, frequency, {code: tap_sweep(share) for code, share in shares.items()})
    with pytest.raises(fit.FitError):
        fit.feedback(string, 0.0, y, frequency, {code: tap_sweep(shares[code]) for code in (0, 31)})
    swapped = {-32: tap_sweep(shares[0]), 0: tap_sweep(shares[-32]), 31: tap_sweep(shares[31])}
    with pytest.raises(fit.FitError):
        fit.feedback(string, 0.0, y, frequency, swapped)


def test_tap_resistance_between_the_measured_codes():
    network = known_feedback()
    for code in (-32, -17, -1, 0, 1, 9, 30, 31):
        assert network.rf(code) == pytest.approx(tap_to_b(code), rel=1e-12)
        assert network.above(code) == pytest.approx(tap_to_b(31) - tap_to_b(code), rel=1e-9, abs=1e-6)
    assert network.rf(9) - network.rf(8) == pytest.approx(SEGMENT, rel=1e-9)
    for bad in (32, -33, 1.5, "3", True, None):
        with pytest.raises(ValueError):
            network.rf(bad)


def test_trim_fit_and_code():
    zero = 9e-12
    weights = 166e-12 * 2.0 ** np.arange(5)
    trim = fit.trim(np.concatenate([[zero], zero + weights, zero - 0.95 * weights]))
    assert trim.current(0) == pytest.approx(zero)
    assert trim.current(5) == pytest.approx(zero + weights[0] + weights[2])
    assert trim.current(-31) == pytest.approx(zero - 0.95 * weights.sum())
    assert trim.lsb() == pytest.approx(166e-12 * 1.95 / 2)
    for bad in (32, -32, 2.0):
        with pytest.raises(ValueError):
            trim.current(bad)
    with pytest.raises(fit.FitError):
        fit.trim(np.concatenate([[zero], zero - weights, zero + weights]))
    with pytest.raises(fit.FitError):
        fit.trim([zero] * 5)


# CHANNEL EQUATIONS
def test_vout_is_vref_plus_tap_resistance_times_sunk_current():
    channel = ideal_channel()
    sunk = channel.ota.current(VD)
    for gain_code in (0, -32, 31, 12):
        assert np.allclose(channel.vout(VD, gain_code=gain_code), 0.9 + tap_to_b(gain_code) * sunk, atol=1e-9)
    assert channel.vout(0.2) > channel.vout(-0.2)
    assert channel.vout(0.2, gain_code=31) > channel.vout(0.2, gain_code=0) > channel.vout(0.2, gain_code=-32)


def test_vout_with_finite_gain_solves_every_equation():
    channel = ideal_channel(ota=known_ota(go=4e-9), gain=2500, vos=0.7e-3)
    for code, gain_code in ((0, 0), (5, -7), (-12, 31), (31, -32)):
        vout = channel.vout(VD, code, gain_code)
        vtap = 0.9 + 0.7e-3 - (vout - 0.9) / 2500
        string_current = (vout - vtap) / tap_to_b(gain_code)
        vsum = vtap - (tap_to_b(31) - tap_to_b(gain_code)) * string_current
        sunk = channel.ota.current(VD, vsum) + channel.trim.current(code)
        assert np.allclose(string_current, sunk, rtol=0, atol=1e-17)


def test_string_leak_adds_to_the_sunk_current():
    channel = ideal_channel()
    dry = channel.vout(VD, 3, -9)
    channel.feedback.leak = 45e-12
    assert np.allclose(channel.vout(VD, 3, -9) - dry, tap_to_b(-9) * 45e-12, rtol=1e-9, atol=0)
    assert tap_to_b(-9) * 45e-12 > 0.4e-3


def test_output_conductance_on_the_moving_summing_node():
    # ideal op-amp: Is = Iota + go (va - vref) with va = vref - Ra Is, so vout = vref + Rf Iota / (1 + go Ra)
    go = 4e-9
    loaded = ideal_channel(ota=known_ota(go=go))
    for gain_code in (0, -32, 31):
        above = tap_to_b(31) - tap_to_b(gain_code)
        expected = 0.9 + tap_to_b(gain_code) * loaded.ota.current(VD) / (1 + go * above)
        assert np.allclose(loaded.vout(VD, gain_code=gain_code), expected, rtol=0, atol=1e-9)
    assert loaded.vout(0.25) < ideal_channel().vout(0.25)
    assert loaded.vout(0.25, gain_code=31) == pytest.approx(float(ideal_channel().vout(0.25, gain_code=31)))


def test_best_code_cancels_offset():
    channel = ideal_channel(ota=known_ota(vos=8e-3))
    code = channel.best_code()
    assert code > 0
    step = 166e-12 * 10.85e6
    assert abs(channel.offset(code)) <= step / 2 + 1e-5
    assert abs(channel.offset(0)) == pytest.approx(8e-3, abs=2e-4)
    shifted = ideal_channel(ota=known_ota(vos=-8e-3))
    assert shifted.best_code() < 0


def test_best_code_reads_vd_zero_at_the_gain_code():
    channel = ideal_channel(ota=known_ota(vos=-6e-3))
    for gain_code in (-32, 0, 20):
        code = channel.best_code(gain_code)
        readings = {trial: abs(float(channel.vout(0.0, trial, gain_code)) - 0.9) for trial in range(-31, 32)}
        assert readings[code] == min(readings.values())
        assert code < 0
    # the offset step is Itrim / gm, so the code does not follow the gain code
    assert channel.best_code(-32) == channel.best_code(20)


# CHARGER'S TEST
def test_gain_code_from_a_known_slope():
    assert gain_code_from_slope(1.0) == 0
    assert gain_code_from_slope(1 / (1 + 5 * GAIN_STEP)) == 5
    assert gain_code_from_slope(1 / (1 - 7 * GAIN_STEP)) == -7
    assert gain_code_from_slope(1 / (1 + 10.4 * GAIN_STEP)) == 10
    assert gain_code_from_slope(1 / (1 + 10.6 * GAIN_STEP)) == 11
    # halves, exact in binary: (1 / 0.5 - 1) / 0.4 = 2.5 and (1 / 2 - 1) / 0.2 = -2.5
    assert gain_code_from_slope(0.5, step=0.4) == 3
    assert gain_code_from_slope(2.0, step=0.2) == -3
    assert gain_code_from_slope(1 / (1 + 8 * GAIN_STEP), step=2 * GAIN_STEP) == 4


def test_gain_code_is_held_to_the_pins():
    assert gain_code_from_slope(1 / (1 + 31.4 * GAIN_STEP)) == 31
    assert gain_code_from_slope(1 / (1 + 40 * GAIN_STEP)) == 31
    assert gain_code_from_slope(1 / (1 - 40 * GAIN_STEP)) == -32
    assert gain_code_from_slope(0.5) == 31
    assert gain_code_from_slope(2.0) == -32


def test_gain_code_refuses_a_bad_slope():
    for bad in (0.0, -1.0, np.nan, np.inf, "slope", None):
        with pytest.raises((ValueError, TypeError)):
            gain_code_from_slope(bad)


def test_slope_between_the_test_inputs():
    channel = ideal_channel()
    expected = (channel.vout(0.2) - channel.vout(-0.2)) / 0.4
    assert channel.slope() == pytest.approx(float(expected), rel=1e-12)
    ratio = channel.slope(gain_code=-32) / channel.slope()
    assert ratio == pytest.approx(tap_to_b(-32) / tap_to_b(0), rel=1e-9)


def test_factory_trim_of_a_low_and_a_high_gain():
    for scale, vos in ((0.97, 5e-3), (1.03, -5e-3)):
        channel = ideal_channel(ota=known_ota(vos=vos))
        channel.ota.ib *= scale / channel.slope()
        trim = channel.factory_trim()
        assert trim.slope == pytest.approx(scale, rel=1e-9)
        assert trim.gain_code == gain_code_from_slope(scale)
        assert np.sign(trim.gain_code) == np.sign(1 - scale)
        assert abs(trim.gain_code) == round(abs(1 / scale - 1) / GAIN_STEP)
        assert trim.code == channel.best_code(trim.gain_code)
        assert np.sign(trim.code) == np.sign(vos)
        assert abs(channel.slope(trim.code, trim.gain_code) - 1) < GAIN_STEP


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
    channel.feedback.cf = 0.0
    gm = channel.ota.gm()
    resistor = 4 * 1.380649e-23 * 300.15 / tap_to_b(0) / gm**2
    assert channel.noise_rms(0.1, 1e3) == pytest.approx(np.sqrt(resistor * (1e3 - 0.1)), rel=1e-3)


def test_noise_of_the_tapped_string_at_one_frequency():
    channel = ideal_channel(ota=known_ota(go=2e-9))
    gm, rf, above, string = channel.ota.gm(), tap_to_b(0), tap_to_b(31) - tap_to_b(0), tap_to_b(31)
    y = 2e-9 + 2j * np.pi * 1e3 * 13.2e-12
    kt4 = 4 * 1.380649e-23 * 300.15
    sources = channel.named_sources(np.array([1e3]))
    tap_to_b_part = kt4 * rf * abs(1 + y * above) ** 2 / (gm * rf) ** 2
    a_to_tap_part = kt4 * above * abs(y) ** 2 / gm**2
    assert sources["rf_thermal"][0] == pytest.approx(tap_to_b_part + a_to_tap_part, rel=1e-12)
    opamp = (4e-13 + 4e-11 / 1e3) * abs(1 + y * string) ** 2 / (gm * rf) ** 2
    assert sources["opamp_input"][0] == pytest.approx(opamp, rel=1e-12)
    assert channel.input_density(np.array([1e3]))[0] == pytest.approx(sum(v[0] for v in sources.values()))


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


def test_offset_from_one_reading():
    assert offset_from_reading(1e-4, 0.9 + 0.99 * (1e-4 - 2e-3), 0.9, 0.99) == pytest.approx(2e-3, abs=1e-12)
    assert offset_from_reading(0.0, 0.9 + 1.01 * 3e-3, 0.9, 1.01) == pytest.approx(-3e-3, abs=1e-12)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            offset_from_reading(0.0, 0.9, 0.9, bad)


def test_input_lsb_is_trim_step_over_gm():
    channel = ideal_channel()
    gm = float(channel.ota.current(0.01) - channel.ota.current(-0.01)) / 0.02
    assert input_lsb(channel) == pytest.approx(166e-12 / gm, rel=1e-12)
    assert input_lsb(channel) == pytest.approx(166e-12 / channel.ota.gm(), rel=2e-3)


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
    assert "write blocks.raw vd iota ibias die vout" in deck
    ota_alone = blocks.harness_deck(setting, 0.05, ("ota",))
    assert "option temp" not in ota_alone
    assert "write blocks.raw vd iota ibias die\n" in ota_alone
    assert "vup0 up0 0 dc 0" in ota_alone and "bup0" not in ota_alone


def test_channel_deck_reads_each_die_temperature_then_goes_back(tmp_path):
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.98, 0.9, 70.0)
    sweep = (0.66, 1.14, 0.08)
    deck = blocks.channel_deck(setting, [sweep, (0.9, 0.9, 0.01)], code=2, gain_code=-5, celsius=27.0,
                               die_sweeps=[(0.0, *sweep), (70.0, *sweep)])
    order = [deck.index(mark) for mark in ("option temp=27", "write channel0.raw", "write channel1.raw",
                                            "option temp=0", "write die0.raw", "option temp=70",
                                            "write die1.raw")]
    assert order == sorted(order)
    assert order[-1] < deck.index("option temp=27", order[-1]) < deck.index("echo channel_done")
    assert "alter vtrim" not in deck
    plain = blocks.channel_deck(setting, [sweep], die_sweeps=[(0.0, *sweep)])
    assert plain.index("write die0.raw") < plain.index("option temp=70")


def test_channel_deck_sets_both_codes(tmp_path):
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.8, 0.9, 27)
    deck = blocks.channel_deck(setting, [(0.89, 0.91, 0.01)], code=-3, gain_code=-3)
    offset = {index: "0" for index in range(10)} | {8: "1.8", 9: "1.8"}
    gain = dict(zip(range(10, 16), ("1.8", "1.8", "1.8", "1.8", "0", "1.8")))
    for index, level in (offset | gain).items():
        assert f"vtrim{index} trim{index} 0 dc {level}\n" in deck
    pins = " ".join(f"trim{index}" for index in range(16))
    assert f"xdut vdd 0 vin vref vout {pins} julep_therm" in deck
    assert "vtrim16" not in deck
    with pytest.raises(ValueError):
        blocks.channel_deck(setting, [(0.89, 0.91, 0.01)], gain_code=32)
    with pytest.raises(ValueError):
        blocks.channel_deck(setting, [(0.89, 0.91, 0.01)], code=-32)


def test_gain_code_levels_read_as_twos_complement():
    assert blocks.gain_levels(0, 1.8) == [0.0] * 6
    assert blocks.gain_levels(-32, 1.8) == [1.8, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert blocks.gain_levels(31, 1.8) == [0.0, 1.8, 1.8, 1.8, 1.8, 1.8]
    assert blocks.gain_levels(-1, 1.8) == [1.8] * 6
    assert blocks.gain_levels(5, 1.62) == [0.0, 0.0, 0.0, 1.62, 0.0, 1.62]
    assert blocks.gain_levels(-6, 1.8) == [1.8, 1.8, 1.8, 0.0, 1.8, 0.0]
    for bad in (32, -33, 2.5, "1"):
        with pytest.raises(ValueError):
            blocks.gain_levels(bad, 1.8)


def test_blocks_sweep_gives_every_code_a_point_of_its_own():
    plan = blocks.SweepPlan.build(0.65, 0.05, 11, 0.9)
    assert plan.trim_zero == 5
    trim_points = [index for _, index in plan.trim]
    assert len(set(trim_points)) == 10 and 5 not in trim_points
    assert [bit for bit, _ in plan.trim] == [(side, bit) for side in ("up", "dn") for bit in range(5)]
    codes = plan.gain_at()
    assert codes[5] == 0
    assert sorted(np.flatnonzero(codes == -32)) == [0, 10]
    assert sorted(np.flatnonzero(codes == 31)) == [1, 9]
    # a grid without a point at vcm still keeps the point at vcm at zero, for the AC and noise runs
    off_grid = blocks.SweepPlan.build(0.65, 0.02, 26, 0.9)
    assert all(abs(off_grid.points[index] - 0.9) > 0.005 for _, index in off_grid.trim)
    with pytest.raises(blocks.SimulationError, match="too few"):
        blocks.SweepPlan.build(0.65, 0.1, 6, 0.9)


def test_harness_deck_drives_each_pin_at_its_own_points():
    setting = blocks.Setting(Path("/run"), Path("/run/header"), Path("/run/netlist"), 1.8, 0.9, 27.0)
    deck = blocks.harness_deck(setting, 0.05, ("ota", "opamp", "feedback", "trim"))
    assert "eshift shift amp_out source reference 1.2" in deck
    assert "bup0 up0 0 v = (abs(v(source) - 0.650000) < 0.012500) ? 1.8 : 0" in deck
    assert "bdn4 dn4 0 v = (abs(v(source) - 1.150000) < 0.012500) ? 1.8 : 0" in deck
    assert "0.900000" not in deck
    assert "bgain5 gain5 0 v = (abs(v(source) - 0.650000) < 0.012500 || abs(v(source) - 1.150000) < 0.012500)" in deck
    assert "bgain0 gain0 0 v = (abs(v(source) - 0.700000) < 0.012500 || abs(v(source) - 1.100000) < 0.012500)" in deck
    assert "alter" not in deck
    assert ".option reltol=1e-5 gmin=1e-15" in deck
    assert deck.count("dc vdivider") == 1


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


# HARNESS FILES
def write_ac_raw(path, frequency, admittance):
    lines = ["Title: * harness test case", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tyfeedback\tcurrent",
             "Values:", f" 0\t{frequency:.15e},0.000000000000000e+00",
             f"\t{admittance.real:.15e},{admittance.imag:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def write_plots(path, plots):
    """Plots one after another in one file, as appendwrite leaves them."""
    text = ""
    for columns in plots:
        raw_writer.write_raw(path, columns, title="harness test case")
        text += path.read_text()
    path.write_text(text)


STEP = 0.01


def write_harness_case(folder):
    """Raw files of one harness run with known blocks: the law of known_ota, an op-amp of gain 2500,
    the string of known_feedback and binary trim bits, on the blocks sweep's plan."""
    truth = known_ota()
    plan = blocks.SweepPlan.build(0.65, STEP, VD.size, 0.9)
    codes = plan.gain_at()
    network = known_feedback()
    share = dict(zip((-32, 0, 31), network.taps))
    vout = 0.9 - 0.3 * VD / 0.25
    vtap = vout - np.array([share[code] for code in codes]) * (vout - 0.9)
    weights = 166e-12 * 2.0 ** np.arange(5)
    itrim = np.full(VD.size, 9e-12)
    for (side, bit), index in plan.trim:
        itrim[index] += weights[bit] if side == "up" else -weights[bit]
    raw_writer.write_raw(folder / "blocks.raw", {
        "vd": VD, "iota": -truth.law(VD), "ibias": np.full(VD.size, -IB / 9), "die": np.full(VD.size, 27.0),
        "vout": vout, "vinn": 0.9 + 0.7e-3 - (vout - 0.9) / 2500, "vinp": np.full(VD.size, 0.9),
        "ifeedback": (vout - 0.9) / network.string - 30e-12, "vtap": vtap, "va": np.full(VD.size, 0.9),
        "itrim": -itrim})
    raw_writer.write_raw(folder / "ota_output.raw", {"vheld": np.array([0.85, 0.9, 0.95]),
                                                     "iota": -(1e-11 + 4e-9 * np.array([-0.05, 0.0, 0.05]))})
    # the admittance's real part, 0.1 % off here, must not set the string
    write_ac_raw(folder / "feedback.raw", 1e3, 1 / (1.001 * network.string) + 2j * np.pi * 1e3 * network.cf)


def test_harness_files_give_the_known_blocks(tmp_path):
    write_harness_case(tmp_path)
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.8, 0.9, 27.0)
    model = fit.channel(read_harness(setting, ("ota", "opamp", "feedback", "trim"), ota_step=STEP), 0.9, 27.0)
    network = known_feedback()
    assert model.feedback.string == pytest.approx(network.string, rel=1e-9)
    assert model.feedback.cf == pytest.approx(13.2e-12, rel=1e-9)
    assert model.feedback.leak == pytest.approx(30e-12, rel=1e-6)
    for code in (-32, -3, 0, 17, 31):
        assert model.feedback.rf(code) == pytest.approx(tap_to_b(code), rel=1e-9)
    assert model.opamp.gain == pytest.approx(2500, rel=1e-6)
    assert model.ota.go == pytest.approx(4e-9, rel=1e-6)
    assert model.trim.lsb() == pytest.approx(166e-12, rel=1e-9)
    assert model.trim.zero == pytest.approx(9e-12, rel=1e-9)


def test_harness_of_another_length_or_without_its_files_fails(tmp_path):
    write_harness_case(tmp_path)
    setting = blocks.Setting(tmp_path, tmp_path / "header", tmp_path / "netlist", 1.8, 0.9, 27.0)
    parts = ("ota", "opamp", "feedback", "trim")
    with pytest.raises(blocks.SimulationError, match="not the 26 planned"):
        read_harness(setting, parts, ota_step=0.02)
    text = (tmp_path / "blocks.raw").read_text()
    (tmp_path / "blocks.raw").write_text(text.replace("No. Points: 51", "No. Points: 5l", 1))
    with pytest.raises(blocks.SimulationError):
        read_harness(setting, parts, ota_step=STEP)
    (tmp_path / "blocks.raw").write_text(text)
    (tmp_path / "feedback.raw").unlink()
    with pytest.raises(blocks.SimulationError):
        read_harness(setting, parts, ota_step=STEP)
    (tmp_path / "blocks.raw").unlink()
    with pytest.raises(blocks.SimulationError):
        read_harness(setting, parts, ota_step=STEP)


# DIE-TEMPERATURE SPLIT
BATTERY_VIN = sensor.divider(np.arange(0.0, 60.1, 10.0))[0]


def reading(offset=0.0, gain=1.0, bow=0.0):
    """vout of a channel read as vin: offset in V at vref, gain about vref and a bow at the ends."""
    vd = BATTERY_VIN - 0.9
    return BATTERY_VIN, 0.9 + offset + gain * vd + bow * vd**2


def test_line_of_a_known_reading():
    slope, offset = line(*reading(2e-3, 1.01), 0.9)
    assert slope == pytest.approx(1.01, rel=1e-12) and offset == pytest.approx(2e-3, abs=1e-12)
    slope, offset = line(*(values[::-1] for values in reading(-1e-3, 0.98)), 0.9)
    assert slope == pytest.approx(0.98, rel=1e-12) and offset == pytest.approx(-1e-3, abs=1e-12)
    for bad in ((np.array([0.9]), np.array([0.9])), (BATTERY_VIN, BATTERY_VIN[:3]),
                (BATTERY_VIN, np.where(BATTERY_VIN > 1, np.nan, BATTERY_VIN))):
        with pytest.raises(ValueError):
            line(*bad, 0.9)


def test_drift_split_of_an_offset_and_a_gain_in_either_order():
    vin = BATTERY_VIN
    offset_c = worst_error(vin, vin + 2e-3)
    gain_c = worst_error(vin, vin + 0.01 * (vin - 0.9))
    assert offset_c > 0.2 and gain_c > 0.2
    for offset_die, gain_die in ((0.0, 70.0), (70.0, 0.0)):
        sweeps = {27.0: reading(), offset_die: reading(2e-3), gain_die: reading(0.0, 1.01)}
        figures = drift_figures(sweeps, 0.9)
        assert figures["offset_drift_c"] == pytest.approx(offset_c, rel=1e-9)
        assert figures["gain_drift_c"] == pytest.approx(gain_c, rel=1e-9)
        assert figures["die_share_c"] == pytest.approx(max(offset_c, gain_c), rel=1e-9)
        assert figures["offset_drift_mv"] == pytest.approx(2.0, rel=1e-9)
        assert figures["gain_drift_pct"] == pytest.approx(1.0, rel=1e-9)


def test_drift_split_keeps_the_larger_signed_drift():
    sweeps = {27.0: reading(1e-3, 1.002), 0.0: reading(-2e-3, 0.99), 70.0: reading(2.5e-3, 1.005)}
    figures = drift_figures(sweeps, 0.9)
    assert figures["offset_drift_mv"] == pytest.approx(-3.0, rel=1e-9)
    assert figures["gain_drift_pct"] == pytest.approx(100 * -0.012 / 1.002, rel=1e-9)
    swapped = drift_figures({27.0: reading(1e-3, 1.002), 0.0: reading(2.5e-3, 1.005), 70.0: reading(-2e-3, 0.99)}, 0.9)
    assert swapped == pytest.approx(figures)


def test_die_share_is_the_change_of_the_error_itself():
    # a bow that only one die temperature has is in the share, but in neither drift of the line
    sweeps = {27.0: reading(), 70.0: reading(bow=0.02)}
    figures = drift_figures(sweeps, 0.9)
    vin, vout = reading(bow=0.02)
    assert figures["die_share_c"] == pytest.approx(worst_error(vin, vout), rel=1e-9)
    slope, offset = line(vin, vout, 0.9)
    assert figures["offset_drift_c"] == pytest.approx(worst_error(vin, vin + offset), rel=1e-9)


def test_drift_split_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        drift_figures({27.0: reading()}, 0.9)
    with pytest.raises(ValueError):
        drift_figures({0.0: reading(), 70.0: reading()}, 0.9)
    vin, vout = reading()
    with pytest.raises(ValueError):
        drift_figures({27.0: (vin, vout), 0.0: (vin + 1e-3, vout)}, 0.9)
    with pytest.raises(ValueError):
        drift_figures({27.0: (vin, vout), 0.0: (vin[:4], vout[:4])}, 0.9)
    with pytest.raises(ValueError):
        drift_figures({27.0: (vin, vout), 0.0: (vin, np.where(vin > 1, np.nan, vout))}, 0.9)
