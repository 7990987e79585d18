"""Phase noise by source and random jitter of the locked loop.

These are model estimates: device noise comes from .noise runs and the ring's
impulse sensitivity from charge kicks in a noiseless transient, because
ngspice devices are silent in transient. Spectra are one-sided; time noise
is in s^2/Hz of edge-time deviation.
"""

import numpy as np

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 25e6)
GRID_POINTS = 2000


class NoiseError(ValueError):
    pass


# IMPULSE SENSITIVITY
def edge_shifts(edges, kicks, guard):
    """Time shift of the edges caused by each kick, and the ring period.

    edges are like edges of one ring node. They are fitted with one period
    and an offset for each stretch between kicks; a kick's shift is the step
    between the offsets on either side of it. Edges within guard after a
    kick are left out, because the swing is still recovering there.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("two or more rising kick times are needed")
    if edges.ndim != 1 or edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be three or more rising times")
    stretch = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + guard))
    counts = np.bincount(stretch[keep], minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise NoiseError("every stretch between kicks needs two clean edges")
    design = np.zeros((edges.size, kicks.size + 2))
    design[:, 0] = np.arange(edges.size)
    design[np.arange(edges.size), 1 + stretch] = 1
    solution, *_ = np.linalg.lstsq(design[keep], edges[keep], rcond=None)
    return np.diff(solution[1:]), float(solution[0])


def kick_phases(edges, kicks, period):
    """Phase of each kick in the cycle, 0 to 1 from the last edge before it."""
    edges = np.asarray(edges, dtype=float)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first edge")
    return np.mod((np.asarray(kicks) - edges[before]) / period, 1.0)


def periodic(phases, values, at):
    """Linear interpolation of a function of phase over one whole cycle."""
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.mod(at, 1.0), wrapped, np.tile(values, 3))


def split_spectrum(freqs, density, band=(1e4, 1e8)):
    """White floor and flicker coefficient of density = white + flicker / f.

    Fitted in the log domain over band by a non-negative least squares on the
    relative error, so that both ends weigh alike.
    """
    from scipy import optimize

    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if np.count_nonzero(inside) < 4 or np.any(density[inside] <= 0):
        raise NoiseError("the noise spectrum has too few positive points in the fitting band")
    f, s = freqs[inside], density[inside]
    design = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    solution, _ = optimize.nnls(design, np.ones_like(f))
    return float(solution[0]), float(solution[1])


def stage_modes(phases, isf):
    """Differential and common-mode sensitivity of a stage from one node's.

    The other node of the stage runs half a cycle later, so its sensitivity
    is this one's shifted by half a cycle. For noise currents d into outp
    and -d into outn the shift is isf_p - isf_n; for c into both it is
    isf_p + isf_n.
    """
    phases = np.asarray(phases, dtype=float)
    own = np.asarray(isf, dtype=float)
    other = periodic(phases, own, phases + 0.5)
    return own - other, own + other


def ring_time_noise(modes, stages, freqs):
    """Free-running ring: time-deviation spectrum from every stage.

    modes holds (isf, white, flicker) for each independent noise pattern of
    one stage: the edge shift per injected charge (s/C) and the noise
    (white in A^2/Hz, flicker in A^2) at evenly spaced phases of the cycle.
    Every stage carries the same pattern shifted in phase. White noise folds
    through the whole sensitivity, flicker only through its mean.
    """
    rate_white = rate_flicker = 0.0
    for isf, white, flicker in modes:
        isf = np.asarray(isf, dtype=float)
        white = np.asarray(white, dtype=float)
        flicker = np.asarray(flicker, dtype=float)
        if not (isf.shape == white.shape == flicker.shape) or isf.size < 4:
            raise NoiseError("sensitivity and noise need the same four or more phases")
        if np.any(white < 0) or np.any(flicker < 0):
            raise NoiseError("noise densities must not be negative")
        rate_white += stages * np.mean(isf**2 * white)
        rate_flicker += stages * np.mean(isf * np.sqrt(flicker)) ** 2
    freqs = np.asarray(freqs, dtype=float)
    return (rate_white + rate_flicker / freqs) / (2 * np.pi * freqs) ** 2


# LOOP SHAPING
def reference_side(loop, freqs, time_noise):
    """Time noise entering at the PFD (reference, pump, divider) seen at the output."""
    return np.abs(loop.closed_loop(freqs)) ** 2 * time_noise


def ring_side(loop, freqs, time_noise):
    """Free-running ring noise seen at the output: high-passed by the loop."""
    return np.abs(1 / (1 + loop.open_loop(freqs))) ** 2 * time_noise


def pump_time_noise(current_noise, icp, fref):
    """A pump current noise as PFD time noise: a time error t gives Icp t fref of mean current."""
    return current_noise / (icp * fref) ** 2


def resistor_time_noise(loop, freqs, temp_c):
    """Filter resistor noise (4kTR in series with R) on the free ring, open loop."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    kelvin = temp_c + 273.15
    to_vctrl = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    return 4 * BOLTZMANN * kelvin * loop.r * np.abs(loop.k * to_vctrl / s) ** 2


def control_time_noise(loop, freqs, voltage_noise):
    """A noise voltage that acts like one on vctrl, on the free ring."""
    return frequency_time_noise(freqs, voltage_noise * loop.k**2)


def frequency_time_noise(freqs, fractional):
    """Time noise of the free ring from a noise of d ln f (1/Hz): its integral over time."""
    freqs = np.asarray(freqs, dtype=float)
    return np.asarray(fractional, dtype=float) / (2 * np.pi * freqs) ** 2


def ring_bound(power, temp_c, carrier, freqs):
    """Abidi's least phase noise of a ring at this power, as time noise (s^2/Hz).

    A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE
    Journal of Solid-State Circuits, 2006: no ring of any stage count can do
    better than 7.33 kT/P (f0/df)^2, which a CMOS inverter ring nearly reaches.
    """
    if power <= 0:
        raise NoiseError("the ring's power must be positive")
    freqs = np.asarray(freqs, dtype=float)
    level = 7.33 * BOLTZMANN * (temp_c + 273.15) / power * (carrier / freqs) ** 2
    return 2 * level / (2 * np.pi * carrier) ** 2


def edge_time_noise(sigma, fref):
    """White edge jitter of sigma rms on every reference-rate edge."""
    return 2 * sigma**2 / fref


# FIGURES
def grid(band=JITTER_BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def integrate(freqs, density):
    """Area under a spectrum sampled on a log grid."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or freqs.size < 2:
        raise NoiseError("a spectrum needs two or more points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a spectrum is negative, NaN or infinite")
    return float(np.trapezoid(density, freqs))


def jitter(sources, freqs):
    """rms jitter (s) of each source and of all together, over the grid's band."""
    shares = {name: integrate(freqs, density) for name, density in sources.items()}
    total = np.sqrt(sum(shares.values()))
    return total, {name: np.sqrt(value) for name, value in shares.items()}


def phase_noise_dbc(time_noise, frequency):
    """Single-sideband phase noise of a time-deviation spectrum at a carrier."""
    return 10 * np.log10((2 * np.pi * frequency) ** 2 * np.asarray(time_noise) / 2)
