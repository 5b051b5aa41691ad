"""julep-therm channel model: the OTA law into a transimpedance op-amp, and its noise."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TRIM_BITS = 5


@dataclass
class Ota:
    ib: float  # tail current, A
    vl: float  # linear range, V
    w: float  # bump ratio term
    vos: float  # input offset, V
    even: float  # even-order term, share of ib at x = 1
    residual: np.ndarray = field(default_factory=lambda: np.zeros(6))  # fifth order in x, share of ib
    go: float = 0.0  # output conductance at the summing node, S
    vheld: float = 0.9  # output voltage at which the law was taken, V

    def law(self, vd):
        x = (np.asarray(vd, dtype=float) - self.vos) / self.vl
        return self.ib * (np.sinh(2 * x) / (1 + self.w / 2 + np.cosh(2 * x)) + self.even * x**2)

    def current(self, vd, vsum=None):
        """Current that the OTA sinks from the summing node."""
        x = (np.asarray(vd, dtype=float) - self.vos) / self.vl
        total = self.law(vd) + self.ib * np.polyval(self.residual, x)
        if vsum is not None:
            total = total + self.go * (vsum - self.vheld)
        return total

    def gm(self):
        """Small-signal transconductance of the law at vd = vos."""
        return 4 * self.ib / ((4 + self.w) * self.vl)

    def even_pct(self, edge=0.25):
        """Even-order current at vd = edge, in % of the OTA current there."""
        x = (edge - self.vos) / self.vl
        return 100 * self.ib * self.even * x**2 / float(self.current(edge))


@dataclass
class Trim:
    zero: float  # current sunk from the summing node at code zero, A
    up: np.ndarray  # extra current sunk by each up bit, LSB first, A
    down: np.ndarray  # extra current sunk by each down bit, LSB first (negative), A

    def current(self, code):
        """Current that the trim block sinks from the summing node at a signed code."""
        total = self.zero
        weights = self.up if code > 0 else self.down
        for bit in range(TRIM_BITS):
            if (abs(code) >> bit) & 1:
                total += weights[bit]
        return total

    def lsb(self):
        """Mean step of both halves, A."""
        return (np.sum(self.up) - np.sum(self.down)) / (2 * (2**TRIM_BITS - 1))


@dataclass
class Opamp:
    gain: float  # open-loop DC gain, V/V
    vos: float  # input offset (inn less inp) at vout = vref, V


@dataclass
class Feedback:
    rf: float  # ohm
    cf: float  # F


@dataclass
class Noise:
    ota_shot: float  # shot-noise current of the OTA output, 2 q I, A
    ota_flicker: float  # OTA output flicker, A^2 at 1 Hz
    opamp_white: float  # op-amp input white noise, V^2/Hz
    opamp_flicker: float  # op-amp input flicker, V^2 at 1 Hz


@dataclass
class Channel:
    ota: Ota
    trim: Trim
    opamp: Opamp
    feedback: Feedback
    noise: Noise | None
    vref: float
    celsius: float

    def vout(self, vd, code=0):
        """Settled output for an input vd, solved with the op-amp's finite gain and offset.

        The op-amp holds the summing node at vsum = vref + vos - (vout - vref) / A, and the
        feedback resistor carries what the OTA and trim block sink: vout = vsum + Rf (Iota + Itrim).
        Both are linear in vout once the OTA's output conductance is taken about vheld.
        """
        ota, rf, gain = self.ota, self.feedback.rf, self.opamp.gain
        sink = ota.current(vd) + self.trim.current(code)
        loading = 1 + rf * ota.go
        held = self.vref + self.opamp.vos + self.vref / gain
        return (held * loading + rf * (sink - ota.go * ota.vheld)) / (1 + loading / gain)

    def offset(self, code=0, span=0.25):
        """Input-referred offset: the vd at which vout meets vref."""
        grid = np.linspace(-span, span, 501)
        error = self.vout(grid, code) - self.vref
        if not (error[0] < 0 < error[-1]):
            raise ValueError("model output does not cross vref over the span")
        return float(np.interp(0.0, error, grid))

    def best_code(self):
        """Trim code that brings the input-referred offset closest to zero."""
        codes = range(-(2**TRIM_BITS - 1), 2**TRIM_BITS)
        return min(codes, key=lambda code: abs(self.offset(code)))

    # NOISE
    def input_density(self, frequency):
        """Input-referred noise density, V^2/Hz, as the sum of the named sources."""
        f = np.asarray(frequency, dtype=float)
        kelvin = self.celsius + KELVIN
        gm = self.ota.gm()
        rf, cf = self.feedback.rf, self.feedback.cf
        ota = self.noise.ota_shot + self.noise.ota_flicker / f
        resistor = 4 * BOLTZMANN * kelvin / rf
        opamp = self.noise.opamp_white + self.noise.opamp_flicker / f
        feedback_admittance = np.abs(1 / rf + self.ota.go + 2j * np.pi * f * cf)
        return (ota + resistor) / gm**2 + opamp * (feedback_admittance / gm) ** 2

    def noise_rms(self, low=0.1, high=1e3):
        f = np.logspace(np.log10(low), np.log10(high), 2001)
        return float(np.sqrt(np.trapezoid(self.input_density(f), f)))

    def named_sources(self, frequency):
        """Input-referred density of each source, V^2/Hz, for the datasheet."""
        f = np.asarray(frequency, dtype=float)
        gm = self.ota.gm()
        rf, cf = self.feedback.rf, self.feedback.cf
        admittance = np.abs(1 / rf + self.ota.go + 2j * np.pi * f * cf)
        return {
            "ota_shot": self.noise.ota_shot / gm**2 + 0 * f,
            "ota_flicker": self.noise.ota_flicker / f / gm**2,
            "rf_thermal": 4 * BOLTZMANN * (self.celsius + KELVIN) / rf / gm**2 + 0 * f,
            "opamp_input": (self.noise.opamp_white + self.noise.opamp_flicker / f) * (admittance / gm) ** 2,
        }
