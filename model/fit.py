"""Model parameters from block runs."""

import numpy as np
from scipy.optimize import least_squares

from model.channel import GAIN_CODES, TRIM_BITS, Channel, Feedback, Noise, Opamp, Ota, Trim

MIRROR_RATIO = 9  # tail current over the bias current into the OTA


class FitError(Exception):
    pass


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise FitError("block data hold no points or values that are not finite")


def ota(vd, isink, ibias, vheld, go=0.0):
    """Law, even term and fifth-order residual from the OTA's DC sweep.

    The tail current is the measured bias current times the mirror ratio, so only VL, w, vos
    and the even term are fitted: over +-250 mV the law alone can't tell IB from VL and w.
    """
    vd, isink = np.asarray(vd, float), np.asarray(isink, float)
    _finite(vd, isink)
    if len(vd) < 11:
        raise FitError(f"OTA sweep has {len(vd)} points, at least 11 needed")
    if np.polyfit(vd, isink, 1)[0] <= 0:
        raise FitError("OTA current does not rise with vd")
    ib = MIRROR_RATIO * abs(float(np.median(ibias)))
    if not 1e-9 < ib < 1e-5:
        raise FitError(f"tail current {ib:.3g} A is not plausible")

    def misfit(p):
        trial = Ota(ib=ib, vl=p[0], w=p[1], vos=p[2], even=p[3])
        return (trial.law(vd) - isink) / ib

    result = least_squares(misfit, [1.0, 1.0, 0.0, 0.0],
                           bounds=([0.05, 0.0, -0.1, -1.0], [10.0, 100.0, 0.1, 1.0]))
    if not result.success:
        raise FitError(f"OTA law fit failed: {result.message}")
    vl, w, vos, even = result.x
    law = Ota(ib=ib, vl=vl, w=w, vos=vos, even=even, go=go, vheld=vheld)
    x = (vd - vos) / vl
    residual = np.polyfit(x, (isink - law.law(vd)) / ib, 5)
    return Ota(ib=ib, vl=vl, w=w, vos=vos, even=even, residual=residual, go=go, vheld=vheld)


def output_conductance(vheld, isink):
    """Slope of the sunk current against the held output voltage."""
    _finite(vheld, isink)
    if len(vheld) < 2:
        raise FitError("output conductance needs two held voltages")
    return float(np.polyfit(vheld, isink, 1)[0])


def opamp(vout, vinn, vinp, vref):
    """Gain and offset from the follower sweep: vinn - vinp = vos - (vout - vref) / A."""
    vout, difference = np.asarray(vout, float), np.asarray(vinn, float) - np.asarray(vinp, float)
    _finite(vout, difference)
    slope, intercept = np.polyfit(vout - vref, difference, 1)
    if slope >= 0:
        raise FitError("op-amp input difference does not fall as its output rises")
    return Opamp(gain=-1 / slope, vos=intercept)


def tap_share(vb, vtap, va):
    """Resistance from the selected tap to b over the whole string's, from a sweep of b with a held.

    The tap carries no current, so the string divides vb - va at the tap.
    """
    vb, vtap, va = (np.asarray(values, float) for values in (vb, vtap, va))
    _finite(vb, vtap, va)
    if not len(vb) == len(vtap) == len(va) >= 2:
        raise FitError("a tap sweep needs two points or more of vb, vtap and va")
    across = vb - va
    if np.ptp(across) < 1e-3:
        raise FitError("the tap sweep does not move b against a")
    share = float(np.polyfit(across, vb - vtap, 1)[0])
    if not 0 < share <= 1 + 1e-6:
        raise FitError(f"tap share {share:.4g} is not between a and b")
    return share


def string(vb, va, current):
    """Resistance of the whole string, a to b, and the current that it loses to the switches'
    junctions, from the DC sweep of b with a held.

    The admittance at 1 kHz reads the resistance 0.01 % low through the poly's own capacitance to
    the substrate, and the gain trim is judged finer than that. The junctions' leakage lands on the
    taps, next to a, so it is lumped there: the current that a gives the string with b at a's
    voltage (46 pA at ff_hot, under 1 pA at tt).
    """
    vb, va, current = (np.asarray(values, float) for values in (vb, va, current))
    _finite(vb, va, current)
    if not len(vb) == len(va) == len(current) >= 2 or np.ptp(current) <= 0:
        raise FitError("the string sweep needs two points or more with a current that moves")
    conductance, at_zero = np.polyfit(vb - va, current, 1)
    if conductance <= 0:
        raise FitError(f"string conductance {conductance:.3g} S is not positive")
    return float(1 / conductance), float(-at_zero)


def feedback(resistance, leak, admittance, frequency, taps):
    """Cf from the feedback block's admittance at one frequency, with the string's resistance and
    leak, and the tap shares at the lowest gain code, code zero and the highest, from
    {code: (vb, vtap, va)}."""
    y = complex(admittance)
    if y.real <= 0 or y.imag <= 0:
        raise FitError(f"feedback admittance {y:.3g} S is not a resistor and capacitor")
    low, high = GAIN_CODES
    missing = [code for code in (low, 0, high) if code not in taps]
    if missing:
        raise FitError(f"no tap sweep at gain code {', '.join(map(str, missing))}")
    shares = tuple(tap_share(*taps[code]) for code in (low, 0, high))
    if not shares[0] < shares[1] < shares[2]:
        raise FitError(f"tap shares {shares} do not rise with the gain code")
    return Feedback(string=resistance, cf=y.imag / (2 * np.pi * frequency), taps=shares, leak=leak)


def trim(currents):
    """Trim currents sunk at code zero, then each up bit, then each down bit, LSB first."""
    currents = np.asarray(currents, float)
    _finite(currents)
    if len(currents) != 1 + 2 * TRIM_BITS:
        raise FitError(f"{len(currents)} trim currents, {1 + 2 * TRIM_BITS} expected")
    zero = currents[0]
    up = currents[1:1 + TRIM_BITS] - zero
    down = currents[1 + TRIM_BITS:] - zero
    if np.any(up <= 0) or np.any(down >= 0):
        raise FitError("an up bit does not raise, or a down bit does not lower, the sunk current")
    return Trim(zero=zero, up=up, down=down)


def flicker_and_white(frequency, density):
    """White level and 1/f coefficient of a power density, fitted in log terms."""
    f, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    _finite(f, power)
    if np.any(power <= 0):
        raise FitError("noise density is not positive")

    def misfit(p):
        return np.log(np.exp(p[0]) + np.exp(p[1]) / f) - np.log(power)

    start = [np.log(power[-1]), np.log(power[0] * f[0])]
    result = least_squares(misfit, start)
    if not result.success or np.max(np.abs(result.fun)) > 0.5:
        raise FitError("noise density is not white plus 1/f")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1]))


def noise(ota_frequency, ota_density, amp_frequency, amp_density):
    ota_white, ota_flicker = flicker_and_white(ota_frequency, ota_density)
    amp_white, amp_flicker = flicker_and_white(amp_frequency, amp_density)
    return Noise(ota_shot=ota_white, ota_flicker=ota_flicker,
                 opamp_white=amp_white, opamp_flicker=amp_flicker)


def channel(blocks, vref, celsius):
    """Every parameter of the channel from one harness run."""
    go = output_conductance(blocks["vheld"], blocks["isink_held"])
    return Channel(
        ota=ota(blocks["vd"], blocks["isink"], blocks["ibias"], vref, go),
        trim=trim(blocks["trim"]),
        opamp=opamp(blocks["vout"], blocks["vinn"], blocks["vinp"], vref),
        feedback=feedback(*string(blocks["vout"], blocks["taps"][0][2], blocks["ifeedback"]),
                          blocks["admittance"], blocks["admittance_hz"], blocks["taps"]),
        noise=noise(*blocks["noise"]) if "noise" in blocks else None,
        vref=vref,
        celsius=celsius,
    )
