"""julep-therm channel model: the OTA law into a transimpedance op-amp, and its noise."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TRIM_BITS = 5
GAIN_BITS = 6
GAIN_CODES = (-(2 ** (GAIN_BITS - 1)), 2 ** (GAIN_BITS - 1) - 1)  # lowest and highest gain code

# CHARGER'S TEST AT 27 C
TEST_VIN = (0.70, 1.10)  # V, the two readings whose slope sets the gain code
GAIN_STEP = 0.00314  # nominal gain change of one gain code, share of the code-zero gain


def check_code(code, low, high, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"{name} {code!r} is not an integer")
    if not low <= code <= high:
        raise ValueError(f"{name} {code} is outside {low} to {high}")


def check_trim_code(code):
    check_code(code, -(2**TRIM_BITS - 1), 2**TRIM_BITS - 1, "trim code")


def check_gain_code(code):
    check_code(code, *GAIN_CODES, "gain code")


def gain_code_from_slope(slope, step=GAIN_STEP):
    """Gain code that brings a measured slope to one, from the nominal step alone.

    Halves round away from zero, and the code is held to the pins' range.
    """
    slope = float(slope)
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"measured slope {slope!r} is not a positive number")
    steps = (1 / slope - 1) / step
    code = int(np.sign(steps) * np.floor(abs(steps) + 0.5))
    return int(np.clip(code, *GAIN_CODES))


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
        check_trim_code(code)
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
    string: float  # a to b, the whole tapped string, ohm
    cf: float  # across the whole string, F
    taps: tuple  # tap to b over the string at the lowest gain code, code zero and the highest
    leak: float = 0.0  # lost to the switches' junctions, lumped at a, A

    def rf(self, gain_code=0):
        """Resistance from the selected tap to b.

        Only the end codes and code zero are measured, and the codes between are interpolated:
        the tap segments match to far better than one step.
        """
        check_gain_code(gain_code)
        low, high = GAIN_CODES
        return self.string * float(np.interp(gain_code, [low, 0, high], self.taps))

    def above(self, gain_code=0):
        """Resistance from a to the selected tap."""
        return self.string - self.rf(gain_code)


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

    def vout(self, vd, code=0, gain_code=0):
        """Settled output for an input vd at an offset code and a gain code.

        The op-amp holds the selected tap at vtap = vref + vos - (vout - vref) / A, and the whole
        string carries what the OTA, the trim block and its own leak sink, Is. So vout = vtap + Rf Is,
        with Rf from the tap to b, and the summing node sits at va = vtap - Ra Is, with Ra from a to
        the tap. The OTA's current follows va through go about vheld:
        Is = Iota(vd) + Itrim + Ileak + go (va - vheld). Every equation is linear in vout.
        """
        ota, gain = self.ota, self.opamp.gain
        rf, ra = self.feedback.rf(gain_code), self.feedback.above(gain_code)
        sink = ota.current(vd) + self.trim.current(code) + self.feedback.leak - ota.go * ota.vheld

        # Is = (sink + go vtap) / (1 + go Ra), so vout = loading vtap + share sink
        share = rf / (1 + ota.go * ra)
        loading = 1 + share * ota.go
        held = self.vref + self.opamp.vos + self.vref / gain
        return (held * loading + share * sink) / (1 + loading / gain)

    def offset(self, code=0, gain_code=0, span=0.25):
        """Input-referred offset: the vd at which vout meets vref."""
        grid = np.linspace(-span, span, 501)
        error = self.vout(grid, code, gain_code) - self.vref
        if not (error[0] < 0 < error[-1]):
            raise ValueError("model output does not cross vref over the span")
        return float(np.interp(0.0, error, grid))

    def best_code(self, gain_code=0):
        """Offset code whose reading at vd = 0 lies closest to vref, at a gain code."""
        codes = range(-(2**TRIM_BITS - 1), 2**TRIM_BITS)
        return min(codes, key=lambda code: abs(float(self.vout(0.0, code, gain_code)) - self.vref))

    def slope(self, code=0, gain_code=0):
        """Slope of the readings at the test's two inputs."""
        low, high = (vin - self.vref for vin in TEST_VIN)
        return float((self.vout(high, code, gain_code) - self.vout(low, code, gain_code)) / (high - low))

    def factory_trim(self):
        """Codes that the charger's test picks at 27 C: the gain code from the untrimmed slope and
        the nominal step, then the offset code at that gain code."""
        slope = self.slope()
        gain_code = gain_code_from_slope(slope)
        return FactoryTrim(slope=slope, gain_code=gain_code, code=self.best_code(gain_code))

    # NOISE
    # At code zero the op-amp's noise vn sits on the tap, and the string's two parts make thermal
    # noise eb (tap to b) and ea (a to tap). With y = go + j w Cf at the summing node, each source
    # referred to the input is:
    #   OTA current   in / gm
    #   op-amp        vn (1 + y Rstring) / (gm Rf)
    #   tap to b      eb (1 + y Ra) / (gm Rf)
    #   a to tap      ea y / gm
    def named_sources(self, frequency):
        """Input-referred density of each source at gain code zero, V^2/Hz."""
        f = np.asarray(frequency, dtype=float)
        gm = self.ota.gm()
        rf, ra, string = self.feedback.rf(), self.feedback.above(), self.feedback.string
        y = self.ota.go + 2j * np.pi * f * self.feedback.cf
        thermal = 4 * BOLTZMANN * (self.celsius + KELVIN)
        return {
            "ota_shot": self.noise.ota_shot / gm**2 + 0 * f,
            "ota_flicker": self.noise.ota_flicker / f / gm**2,
            "rf_thermal": thermal * (rf * np.abs(1 + y * ra) ** 2 + ra * np.abs(y * rf) ** 2) / (gm * rf) ** 2,
            "opamp_input": (self.noise.opamp_white + self.noise.opamp_flicker / f)
            * (np.abs(1 + y * string) / (gm * rf)) ** 2,
        }

    def input_density(self, frequency):
        """Input-referred noise density, V^2/Hz, as the sum of the named sources."""
        return sum(self.named_sources(frequency).values())

    def noise_rms(self, low=0.1, high=1e3):
        f = np.logspace(np.log10(low), np.log10(high), 2001)
        return float(np.sqrt(np.trapezoid(self.input_density(f), f)))


@dataclass
class FactoryTrim:
    slope: float  # untrimmed slope between the test's two inputs
    gain_code: int
    code: int  # offset code
