# Closed-loop poles of a ring of transconductance stages
import math

import numpy as np


class PoleError(ValueError):
    pass


def check(n, gm, go, co, cm=0.0):
    if not isinstance(n, int) or n < 3 or n % 2 == 0:
        raise PoleError(f"a ring needs an odd number of inverting stages, at least 3, not {n!r}")
    if not co > 0:
        raise PoleError(f"node capacitance must be positive, not {co!r}")
    if not gm > 0 or not go >= 0:
        raise PoleError(f"gm must be positive and go not negative, not gm={gm!r}, go={go!r}")
    if not cm >= 0:
        raise PoleError(f"coupling capacitance must not be negative, not {cm!r}")


# Poles of N inverting stages -gm / (go + s Co) in a loop: (go + s Co) = gm exp(j (pi - 2 pi k / N)).
# A capacitance cm from each stage's input to its output (the discharge device's gate-drain
# overlap) loads mode k by cm (2 - 2 cos(2 pi k / N)) more, since its two ends move apart in phase.
def ring_poles(n, gm, go, co, cm=0.0):
    check(n, gm, go, co, cm)
    steps = 2 * math.pi * np.arange(n) / n
    return (-go + gm * np.exp(1j * (math.pi - steps))) / (co + 2 * cm * (1 - np.cos(steps)))


# Complex pole of the largest real part, the one the oscillation grows from
def dominant_pole(n, gm, go, co, cm=0.0):
    poles = ring_poles(n, gm, go, co, cm)
    complex_poles = poles[np.abs(poles.imag) > 1e-12 * np.abs(poles)]
    return complex_poles[np.argmax(complex_poles.real + 1e-30 * complex_poles.imag)]


def starts(n, gm, go, co):
    check(n, gm, go, co)
    return gm * math.cos(math.pi / n) > go


def growth_rate(n, gm, go, co, cm=0.0):
    return float(dominant_pole(n, gm, go, co, cm).real)


def startup_frequency(n, gm, go, co, cm=0.0):
    return abs(float(dominant_pole(n, gm, go, co, cm).imag))


def startup_period(n, gm, go, co, cm=0.0):
    return 2 * math.pi / startup_frequency(n, gm, go, co, cm)
