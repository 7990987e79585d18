"""The ring's frequency response to vctrl, from a step or a sine, and its pole-zero fit."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

FIT_BAND = (0.3e6, 10e6)
FIT_POINTS = 41
GRID_STEP = 50e-12            # s, resampling grid of the step record
LATE_SHARE = 0.4              # last part of the record that gives the DC gain
TAU_MOST = 1e-6               # s, longest pole or zero time constant the fit may take


class ResponseError(ValueError):
    pass


def _record(times, values, name):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 20:
        raise ResponseError(f"{name} must be equal 1-D records of 20 points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ResponseError(f"{name} hold NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ResponseError(f"{name}: time must rise")
    return times, values


@dataclass(frozen=True)
class RingResponse:
    """k (1 + s zero_tau) / (1 + s pole_tau); a negative zero_tau is a right-half-plane zero."""

    gain: float               # 1/V, d ln f / d vctrl at DC
    zero_tau: float = 0.0     # s
    pole_tau: float = 0.0     # s

    def __post_init__(self):
        if not (np.isfinite(self.gain) and self.gain > 0):
            raise ResponseError(f"the DC gain must be positive, not {self.gain!r}")
        if not np.isfinite(self.zero_tau):
            raise ResponseError(f"the zero's time constant is {self.zero_tau!r}")
        if not (np.isfinite(self.pole_tau) and self.pole_tau >= 0):
            raise ResponseError(f"the pole's time constant must be zero or positive, not {self.pole_tau!r}")

    def shape(self, f):
        """The response over its DC gain at f (Hz)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.zero_tau) / (1 + s * self.pole_tau)

    def excess_phase_deg(self, f):
        return float(np.degrees(np.angle(self.shape(np.array([f]))[0])))

    @property
    def zero_hz(self):
        """The zero's frequency, infinite for none; right_half_plane says on which side."""
        return np.inf if self.zero_tau == 0 else 1 / (2 * np.pi * abs(self.zero_tau))

    @property
    def right_half_plane(self):
        return self.zero_tau < 0

    @property
    def pole_hz(self):
        return np.inf if self.pole_tau == 0 else 1 / (2 * np.pi * self.pole_tau)


# STEP
def step_gain(times, freqs, step_time, step_v, baseline=20e-9):
    """Frequency record after a vctrl step, as (time since the step, df/dV in Hz/V) and the base.

    The base frequency is the mean over baseline before the step.
    """
    times, freqs = _record(times, freqs, "frequency samples")
    if not (np.isfinite(step_v) and step_v != 0):
        raise ResponseError(f"the step must be a nonzero voltage, not {step_v!r}")
    before = (times > step_time - baseline) & (times < step_time)
    after = times > step_time
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 20:
        raise ResponseError("too few samples before or after the step")
    base = float(np.mean(freqs[before]))
    return times[after] - step_time, (freqs[after] - base) / step_v, base


def dc_gain(delays, gains, late=LATE_SHARE):
    """Mean of the last late share of the record, and its drift (second half less first) over it."""
    delays, gains = _record(delays, gains, "step record")
    tail = delays >= delays[-1] * (1 - late)
    if np.count_nonzero(tail) < 10:
        raise ResponseError("too few samples to read the DC gain")
    level = float(np.mean(gains[tail]))
    middle = delays[tail][0] + (delays[-1] - delays[tail][0]) / 2
    drift = float(np.mean(gains[tail & (delays >= middle)]) - np.mean(gains[tail & (delays < middle)]))
    if level == 0:
        raise ResponseError("the ring's frequency does not follow the step")
    return level, drift / level


def step_to_response(delays, gains, level, freqs):
    """H(j 2 pi f) = level + j w * integral of (gain - level) e^(-j w t) dt over the record.

    gains(t) is the response to a unit step from t = 0, which must have
    settled at level by the end of the record.
    """
    delays, gains = _record(delays, gains, "step record")
    grid = np.arange(0.0, delays[-1], GRID_STEP)
    excess = np.interp(grid, delays, gains) - level
    freqs = np.asarray(freqs, dtype=float)
    omega = 2 * np.pi * freqs[:, None]
    integral = np.trapezoid(excess[None, :] * np.exp(-1j * omega * grid[None, :]), grid, axis=1)
    return level + 1j * omega[:, 0] * integral


# SINE
def sine_response(times, freqs, start, frequency, amplitude, window):
    """Complex gain (Hz/V) at frequency from samples taken in window after a sine from start.

    The stimulus is amplitude * sin(2 pi frequency (t - start)); a constant
    and the sine's two phases are fitted by least squares.
    """
    times, freqs = _record(times, freqs, "frequency samples")
    if not (np.isfinite(amplitude) and amplitude != 0 and frequency > 0):
        raise ResponseError("the sine needs a nonzero amplitude and a positive frequency")
    inside = (times >= window[0]) & (times <= window[1])
    if np.count_nonzero(inside) < 20:
        raise ResponseError("too few samples in the sine's window")
    phase = 2 * np.pi * frequency * (times[inside] - start)
    columns = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(columns, freqs[inside], rcond=None)
    return complex(in_phase, quadrature) / amplitude


# FIT
def fit_pole_zero(freqs, shape, weights=None, high_gain=None):
    """One pole and one zero (either sign) fitted to a response over its DC gain.

    weights (one a frequency) say how much an error at each point counts.
    high_gain bounds the fit's gain far above the band, |zero_tau| / pole_tau.
    Returns the zero's and the pole's time constants.
    """
    freqs = np.asarray(freqs, dtype=float)
    shape = np.asarray(shape, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != shape.shape or freqs.size < 4:
        raise ResponseError("a fit needs four or more frequencies, one response each")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(shape))) or np.any(shape == 0):
        raise ResponseError("the response holds NaN, infinity or zero")
    weights = np.ones(freqs.size) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != freqs.shape or np.any(~np.isfinite(weights)) or np.any(weights < 0) \
            or not np.any(weights > 0):
        raise ResponseError("weights must be one non-negative number a frequency")
    if high_gain is not None and not (np.isfinite(high_gain) and high_gain >= 1):
        raise ResponseError(f"the gain far above the band must be 1 or more, not {high_gain!r}")
    s = 2j * np.pi * freqs
    scale = 1 / (2 * np.pi * freqs[-1])

    # With a bound, the pole is |zero| / high_gain plus a free part.
    def taus(params):
        zero_tau, pole_part = params * scale
        floor = abs(zero_tau) / high_gain if high_gain else 0.0
        return zero_tau, floor + pole_part

    def misfit(params):
        zero_tau, pole_tau = taus(params)
        error = ((1 + s * zero_tau) / (1 + s * pole_tau) / shape - 1) * weights
        return np.concatenate([error.real, error.imag])

    most = TAU_MOST / scale
    best = None
    for start in ((-1.0, 0.0), (1.0, 2.0), (-0.3, 1.0), (3.0, 0.3)):
        found = optimize.least_squares(misfit, start, bounds=([-most, 0.0], [most, most]))
        if best is None or found.cost < best.cost:
            best = found
    if not best.success:
        raise ResponseError(f"the pole-zero fit did not converge: {best.message}")
    zero_tau, pole_tau = taus(best.x)
    return float(zero_tau), float(pole_tau)


def fit_band(band=FIT_BAND, points=FIT_POINTS):
    return np.geomspace(band[0], band[1], points)
