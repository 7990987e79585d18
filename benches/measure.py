"""Edge, period, duty, phase, band and power measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must increase")
    return edges


def _finite(*numbers):
    for number in numbers:
        if not np.isfinite(number):
            raise MeasureError(f"{number!r} is not a finite number")


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly; edge is rise or fall."""
    time, value = _wave(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    _finite(level)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, plus, minus, edge="rise"):
    """Zero crossings of plus - minus."""
    time, plus = _wave(time, plus)
    _, minus = _wave(time, minus)
    return crossings(time, plus - minus, 0.0, edge)


def period(edges, skip=0):
    """Mean period of a run of like edges, after skipping the first ones."""
    edges = _edges(edges)[skip:]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges; a period needs three or more")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, skip=0):
    return 1.0 / period(edges, skip)


def duty(time, value, level, skip=0):
    """Share of each whole period spent above level, averaged over whole periods."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasureError("duty needs two or more rising edges")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        high.append((fall[0] - start) / (end - start))
    return float(np.mean(high))


def min_pulse(time, value, level):
    """Narrowest whole high or low pulse between two crossings."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 3:
        raise MeasureError("a pulse width needs three or more edges")
    return float(np.min(np.diff(edges)))


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the reference edge nearest to it, one value per reference edge.

    Positive means the feedback lags. A reference edge with no feedback edge
    within half a reference period is an error, because the loop has slipped.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    half = 0.5 * np.min(np.diff(ref_edges))
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= half:
            raise MeasureError(f"no feedback edge within half a period of {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def edges_between(edges, start, end):
    """Number of edges in the half-open span [start, end)."""
    edges = _edges(edges)
    _finite(start, end)
    if start > end:
        raise MeasureError(f"span starts at {start:.4g} s after its end {end:.4g} s")
    return int(np.count_nonzero((edges >= start) & (edges < end)))


def band_spans(bands):
    """Lowest and highest frequency of each band from its points over the window.

    bands maps a band number to the frequencies measured in it; the bands must
    run 0, 1, 2 ... without a hole.
    """
    if not bands:
        raise MeasureError("no bands")
    codes = sorted(bands)
    if codes != list(range(len(codes))):
        raise MeasureError(f"bands must be 0 to {len(codes) - 1} without a hole")
    spans = []
    for code in codes:
        points = np.asarray(bands[code], dtype=float)
        if points.size < 2 or not np.all(np.isfinite(points)) or np.any(points <= 0):
            raise MeasureError(f"band {code} needs two or more positive frequencies")
        spans.append((float(points.min()), float(points.max())))
    return spans


def overlap_min_pct(spans):
    """Least overlap of neighbouring bands, as a percentage of the narrower span.

    A gap between neighbours gives a negative figure.
    """
    if len(spans) < 2:
        raise MeasureError("overlap needs two or more bands")
    _finite(*np.ravel(np.asarray(spans, dtype=float)))
    worst = np.inf
    for (lo_a, hi_a), (lo_b, hi_b) in zip(spans[:-1], spans[1:]):
        shared = min(hi_a, hi_b) - max(lo_a, lo_b)
        narrower = min(hi_a - lo_a, hi_b - lo_b)
        if narrower <= 0:
            raise MeasureError("a band with no span")
        worst = min(worst, 100.0 * shared / narrower)
    return float(worst)


def coverage(spans, centre):
    """Lowest and highest frequency of the gap-free union of spans that holds centre.

    Where no piece holds centre, the widest piece (by frequency ratio) is given.
    """
    if not spans:
        raise MeasureError("no bands")
    _finite(centre)
    for lo, hi in spans:
        _finite(lo, hi)
        if not 0 < lo <= hi:
            raise MeasureError(f"band span {lo:.4g} to {hi:.4g} is not a positive range")
    pieces = []
    for lo, hi in sorted(spans):
        if pieces and lo <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], hi)
        else:
            pieces.append([lo, hi])
    for lo, hi in pieces:
        if lo <= centre <= hi:
            return lo, hi
    lo, hi = max(pieces, key=lambda piece: piece[1] / piece[0])
    return lo, hi


def average_power(time, currents, volts, start, end):
    """Mean power drawn from supplies over [start, end].

    currents holds one array per supply, positive into the circuit.
    """
    if len(currents) == 0 or len(currents) != len(volts):
        raise MeasureError("one current for each supply voltage")
    time, _ = _wave(time, currents[0])
    _finite(start, end, *volts)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("power window outside the run")

    # Window ends are interpolated, so a coarse step does not shift the window.
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    total = 0.0
    for current, volt in zip(currents, volts):
        _, current = _wave(time, current)
        total += volt * np.trapezoid(np.interp(grid, time, current), grid)
    return float(total / (end - start))
