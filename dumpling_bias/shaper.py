import math
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import signal

from .errors import DesignError

# Units of the model: ns, pF, kOhm, mS, mA, V, pC. Then R C is in ns, s in rad/ns.
ELECTRON = 1.602176634e-7  # pC
BOLTZMANN = 1.380649e-23
BAND = (1e2, 1e9)  # Hz, the noise bench's band
POINTS = 4000


@dataclass
class Rational:
    """num(s) / den(s), coefficients in ascending powers of s."""
    num: np.ndarray
    den: np.ndarray = field(default_factory=lambda: np.array([1.0]))

    @staticmethod
    def of(*coefficients):
        return Rational(np.array(coefficients, dtype=float))

    def __add__(self, other):
        other = _rational(other)
        return Rational(poly.polyadd(poly.polymul(self.num, other.den), poly.polymul(other.num, self.den)),
                        poly.polymul(self.den, other.den))

    __radd__ = __add__

    def __neg__(self):
        return Rational(-self.num, self.den)

    def __sub__(self, other):
        return self + (-_rational(other))

    def __rsub__(self, other):
        return _rational(other) - self

    def __mul__(self, other):
        other = _rational(other)
        return Rational(poly.polymul(self.num, other.num), poly.polymul(self.den, other.den))

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = _rational(other)
        return Rational(poly.polymul(self.num, other.den), poly.polymul(self.den, other.num))

    def __rtruediv__(self, other):
        return _rational(other) / self

    def at(self, s):
        return poly.polyval(s, self.num) / poly.polyval(s, self.den)


def _rational(value):
    return value if isinstance(value, Rational) else Rational.of(float(value))


S = Rational.of(0.0, 1.0)


def admittance(r_kohm=None, c_pf=0.0):
    """R parallel C as an admittance in mS."""
    return (0.0 if r_kohm is None else 1.0 / r_kohm) + S * c_pf


def amplifier_gain(a0, gbw_mhz, p2_mhz=None):
    """Open-loop gain with its dominant pole and, if given, a second pole."""
    dominant = 2 * math.pi * gbw_mhz * 1e-3 / a0  # rad/ns
    gain = Rational.of(a0) / (1 + S / dominant)
    if p2_mhz:
        gain = gain / (1 + S / (2 * math.pi * p2_mhz * 1e-3))
    return gain


def inverting(y_in, y_feedback, c_ground, gain):
    """Output per current injected at the virtual ground, and the noise gain from the amplifier input."""
    loop = y_feedback + (y_in + y_feedback + S * c_ground) / gain
    return -1 / loop, (y_in + y_feedback + S * c_ground)


@dataclass
class Stage:
    y_in: Rational            # from the source node to the virtual ground, mS
    y_feedback: Rational
    c_ground: float           # virtual ground to AC ground, pF
    gain: Rational


def chain(csa, stages):
    """Transfers to the output: per charge at the CSA input, and per current injected at each virtual ground.

    The CSA is a transconductor gm with its own output admittance y_out, feedback y_feedback (C_F parallel MF)
    and input capacitance c_input. Its output drives stage 1 through y_zero (C1 parallel Mzero), and stage 1 sees
    the CSA output as its Norton admittance rather than as a ground."""
    y_f, y_z, gm = csa["y_feedback"], csa["y_zero"], csa["gm"]
    c_input = S * csa["c_input"]
    loop = csa["y_out"] + y_f + y_z - y_f * (y_f - gm) / (c_input + y_f)
    csa_out = (y_f - gm) / (c_input + y_f) / loop  # per input current, stage 1 input held
    stages = list(stages)
    stages[0] = Stage(y_z - y_z * y_z / loop, stages[0].y_feedback, stages[0].c_ground, stages[0].gain)

    transfers = [inverting(stage.y_in, stage.y_feedback, stage.c_ground, stage.gain) for stage in stages]
    after = [Rational.of(1.0)] * len(stages)
    for k in range(len(stages) - 2, -1, -1):
        after[k] = transfers[k + 1][0] * stages[k + 1].y_in * after[k + 1]
    at_ground = [transfers[k][0] * after[k] for k in range(len(stages))]

    signal_path = csa_out * y_z * at_ground[0]
    return {"input": signal_path, "grounds": at_ground, "noise_gain": [t[1] for t in transfers],
            "series": signal_path * gm * (c_input + y_f) / (gm - y_f)}


def impulse(transfer, stop_ns=400.0, points=4001):
    """Impulse response in V per pC, on a uniform grid of stop_ns."""
    num, den = np.trim_zeros(transfer.num, "b"), np.trim_zeros(transfer.den, "b")
    if len(num) >= len(den):
        raise DesignError("the chain transfer is not strictly proper, so it has no finite impulse response")
    scale = den[-1]
    times = np.linspace(0.0, stop_ns, points)
    _, response = signal.impulse((num[::-1] / scale, den[::-1] / scale), T=times)
    if not np.all(np.isfinite(response)):
        raise DesignError("the chain impulse response is not finite")
    return times, response


def peak(transfer, stop_ns=400.0):
    """Peaking time in ns and the peak in V per pC of a positive impulse response."""
    times, response = impulse(transfer, stop_ns)
    index = int(np.argmax(response))
    if index == 0 or index == len(times) - 1 or response[index] <= 0:
        raise DesignError("the chain response has no interior positive peak")
    # parabola through the three samples around the largest one
    y0, y1, y2 = response[index - 1:index + 2]
    step = times[1] - times[0]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) if (y0 - 2 * y1 + y2) != 0 else 0.0
    return float(times[index] + shift * step), float(y1 - 0.25 * (y0 - y2) * shift)


def frequencies(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def output_noise(transfer, density, band=BAND, points=POINTS):
    """Integrated output noise in V^2 of a source of density(f) through transfer (density in units^2/Hz)."""
    f = frequencies(band, points)
    s = 2j * math.pi * f * 1e-9
    values = np.abs(transfer.at(s)) ** 2 * density(f)
    return float(np.trapezoid(values, f))


def enc(transfer, sources, band=BAND, gain=None):
    """ENC in electrons of each source and in total. sources: name -> (transfer of the source, density in mA^2/Hz or V^2/Hz)."""
    if gain is None:
        _, gain = peak(transfer)
    lines = {}
    for name, (source_transfer, density) in sources.items():
        lines[name] = math.sqrt(output_noise(source_transfer, density, band)) / (gain * ELECTRON)
    total = math.sqrt(sum(value ** 2 for value in lines.values()))
    return total, lines


def thermal_current(r_kohm, temp_c):
    """Norton noise density of a resistor, mA^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) / (r_kohm * 1e3) * 1e6


def ideal_crrc(tau_ns, order):
    """CR-RC^order with equal time constants, unit gain on the step that enters it, per pC of a charge on 1 pF."""
    transfer = Rational.of(0.0, tau_ns) / (1 + S * tau_ns)
    for _ in range(order):
        transfer = transfer / (1 + S * tau_ns)
    return transfer / S  # a step of 1 V for each pC into 1 pF
