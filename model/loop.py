from dataclasses import dataclass
from math import factorial

import numpy as np
from scipy import optimize, signal

HALF_POWER = 1 / np.sqrt(2)
POINTS_PER_DECADE = 400


# SEARCHES ON ANY OPEN LOOP
# open_loop maps frequencies in Hz to G(j 2 pi f); band is the (lowest,
# highest) frequency of the sweep.

def _check_band(band):
    low, high = band
    if not 0 < low < high < np.inf:
        raise ValueError(f"sweep band {band} is not a rising pair of positive frequencies")
    return low, high


def _log_sweep(band):
    low, high = _check_band(band)
    points = int(np.ceil(POINTS_PER_DECADE * np.log10(high / low))) + 1
    return np.linspace(np.log(low), np.log(high), points)


def _first_fall(curve, level, band):
    """Frequency where curve first falls through level on a rising sweep."""
    logs = _log_sweep(band)

    def gap(log_freq):
        return curve(np.exp(log_freq)) - level

    gaps = gap(logs)
    if not np.all(np.isfinite(gaps)):
        raise ValueError("open loop is not finite over the sweep")
    if gaps[0] < 0:
        raise ValueError(f"sweep starts at {band[0]:.4g} Hz already below {level:.4g}")
    falls = np.nonzero((gaps[:-1] >= 0) & (gaps[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError(f"no fall through {level:.4g} below {band[1]:.4g} Hz")
    index = falls[0]
    if gaps[index] == 0:
        return float(np.exp(logs[index]))
    root = optimize.brentq(gap, logs[index], logs[index + 1], xtol=1e-15, rtol=1e-15)
    return float(np.exp(root))


def find_crossover(open_loop, band):
    """Frequency where |G| first falls through 1."""
    return _first_fall(lambda f: np.abs(open_loop(f)), 1.0, band)


def find_bandwidth(open_loop, band):
    """The -3 dB frequency of G / (1 + G), above any peaking.

    The closed loop must start at its DC gain of 1, as every loop with an
    integrator does.
    """
    def closed(f):
        gain = open_loop(f)
        return np.abs(gain / (1 + gain))

    _check_band(band)
    start = closed(np.array([band[0]]))[0]
    if abs(start - 1) > 1e-3:
        raise ValueError(f"closed loop is {start:.4g} at {band[0]:.4g} Hz, not 1")
    return _first_fall(closed, HALF_POWER, band)


def find_phase_margin(open_loop, band):
    """180 degrees plus the phase of G at the crossover, the phase taken as a lag below 360."""
    crossing = find_crossover(open_loop, band)
    phase = np.degrees(np.angle(open_loop(np.array([crossing]))[0]))
    if phase > 0:
        phase -= 360
    return float(180 + phase)


def pade_delay(delay, order):
    """Numerator and denominator of exp(-s delay), highest power first."""
    weights = [factorial(2 * order - power) * factorial(order)
               / (factorial(2 * order) * factorial(power) * factorial(order - power))
               for power in range(order + 1)]
    numerator = [weight * (-delay) ** power for power, weight in enumerate(weights)]
    denominator = [weight * delay ** power for power, weight in enumerate(weights)]
    return np.array(numerator[::-1]), np.array(denominator[::-1])


# CHARGE-PUMP LOOP

def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class Loop:
    """Pump, second-order filter (R + C1 in parallel with C2), ring and divider.

    The PFD sampling is a delay of half a reference period unless delay is
    given; c2 = 0 leaves the filter without its ripple capacitor. The ring
    answers vctrl with k (1 + s ring_zero_tau) / (1 + s ring_pole_tau); a
    negative ring_zero_tau is a right-half-plane zero, and both at 0 give a
    flat k.
    """

    icp: float                # A
    r: float                  # Ohm
    c1: float                 # F
    c2: float                 # F
    k: float                  # 1/V, Kvco = 2 pi k f_out
    fref: float               # Hz
    n: int
    delay: float | None = None  # s
    ring_zero_tau: float = 0.0  # s
    ring_pole_tau: float = 0.0  # s

    def __post_init__(self):
        for name in ("icp", "r", "c1", "k", "fref", "n"):
            _positive(name, getattr(self, name))
        if self.n != int(self.n):
            raise ValueError(f"n must be a whole number, not {self.n!r}")
        if not (np.isfinite(self.c2) and self.c2 >= 0):
            raise ValueError(f"c2 must be zero or positive, not {self.c2!r}")
        if self.delay is not None and not (np.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"delay must be zero or positive, not {self.delay!r}")
        if not np.isfinite(self.ring_zero_tau):
            raise ValueError(f"ring_zero_tau must be a finite number, not {self.ring_zero_tau!r}")
        if not (np.isfinite(self.ring_pole_tau) and self.ring_pole_tau >= 0):
            raise ValueError(f"ring_pole_tau must be zero or positive, not {self.ring_pole_tau!r}")

    # PARAMETERS
    @property
    def tref(self):
        return 1 / self.fref

    @property
    def sampling_delay(self):
        return self.tref / 2 if self.delay is None else self.delay

    @property
    def kvco(self):
        """rad/s/V at the locked output frequency N fref."""
        return 2 * np.pi * self.k * self.n * self.fref

    @property
    def zero_tau(self):
        return self.r * self.c1

    @property
    def pole_tau(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def crossover_estimate_hz(self):
        """Icp R k fref / 2 pi, the crossover where the filter is R alone."""
        return self.icp * self.r * self.k * self.fref / (2 * np.pi)

    # TRANSFER FUNCTIONS
    def impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        s = np.asarray(s, dtype=complex)
        return ((1 + s * self.zero_tau)
                / (s * (self.c1 + self.c2) * (1 + s * self.pole_tau)))

    def ring_response(self, s):
        """The ring's response to vctrl over its DC gain k."""
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.ring_zero_tau) / (1 + s * self.ring_pole_tau)

    def open_loop(self, f):
        """G = Icp / 2 pi * Z * Kvco H / (N s) * exp(-s delay) at s = j 2 pi f."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.icp / (2 * np.pi) * self.impedance(s) * self.kvco * self.ring_response(s)
                / (self.n * s) * np.exp(-s * self.sampling_delay))

    def closed_loop(self, f):
        """Output phase over reference phase, G / (1 + G)."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    # FIGURES
    @property
    def band(self):
        """Sweep from well below the zero to well above the crossover."""
        estimate = self.crossover_estimate_hz
        return estimate * 1e-4, estimate * 1e3

    def crossover_hz(self):
        return find_crossover(self.open_loop, self.band)

    def bandwidth_hz(self):
        return find_bandwidth(self.open_loop, self.band)

    def phase_margin_deg(self):
        return find_phase_margin(self.open_loop, self.band)

    # STEP RESPONSE
    def step_response(self, time, step=1.0, pade_order=6):
        """Output phase after a reference phase step of size step at time 0.

        The sampling delay enters as a Pade approximant. Frequency is scaled
        by the crossover estimate to keep the polynomial coefficients near 1.
        """
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
            raise ValueError("time must be a rising 1-D grid from 0")
        scale = 2 * np.pi * self.crossover_estimate_hz

        # G(s) = gain * (1 + s zero_tau) H / (s^2 (1 + s pole_tau)) * delay, s in units of scale
        gain = self.icp * self.k * self.fref / (self.c1 + self.c2) / scale**2
        numerator = np.polymul([self.zero_tau * scale, 1.0], [self.ring_zero_tau * scale, 1.0]) * gain
        denominator = np.polymul(np.polymul([self.pole_tau * scale, 1.0], [1.0, 0.0, 0.0]),
                                 [self.ring_pole_tau * scale, 1.0])
        if self.sampling_delay > 0:
            delay_num, delay_den = pade_delay(self.sampling_delay * scale, pade_order)
            numerator = np.polymul(numerator, delay_num)
            denominator = np.polymul(denominator, delay_den)

        closed = signal.lti(np.trim_zeros(numerator, "f"),
                            np.trim_zeros(np.polyadd(denominator, numerator), "f"))
        _, response = closed.step(T=time * scale)
        return step * response
