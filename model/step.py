"""Event-driven model of the loop, one reference cycle at a time, and its step response."""

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

STEP = 0.5e-9                 # s, reference phase step
PRE_CYCLES = 150              # cycles run before the step, to the locked pump pattern


@dataclass(frozen=True)
class StepLoop:
    """Fitted blocks of the loop at one lock point."""

    icp_up: float             # A
    icp_dn: float             # A
    r: float                  # Ohm
    c1: float                 # F
    c2: float                 # F
    k: float                  # 1/V, d ln f / d vctrl at the lock point
    fref: float               # Hz
    n: int
    reset_up: float           # s, up stays on this long after the later edge
    reset_dn: float           # s
    div_delay: float = 0.0    # s, ring edge to fb edge
    ring_zero_tau: float = 0.0  # s, the ring answers vctrl with k (1 + s zero) / (1 + s pole)
    ring_pole_tau: float = 0.0  # s

    def __post_init__(self):
        for name in ("icp_up", "icp_dn", "r", "c1", "c2", "k", "fref", "n"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("reset_up", "reset_dn", "div_delay"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be zero or positive, not {value!r}")
        if self.n != int(self.n):
            raise ValueError(f"n must be a whole number, not {self.n!r}")
        if not np.isfinite(self.ring_zero_tau):
            raise ValueError(f"ring_zero_tau must be a finite number, not {self.ring_zero_tau!r}")
        if not (np.isfinite(self.ring_pole_tau) and self.ring_pole_tau >= 0):
            raise ValueError(f"ring_pole_tau must be zero or positive, not {self.ring_pole_tau!r}")

    @property
    def tref(self):
        return 1 / self.fref

    @property
    def static_error(self):
        """fb lag at which the pump's charge per cycle is zero.

        The current of the side that fires first carries the extra charge.
        """
        excess = self.icp_dn * self.reset_dn - self.icp_up * self.reset_up
        return excess / (self.icp_up if excess > 0 else self.icp_dn)


class Stepper:
    """Filter voltages and ring phase between events, solved exactly.

    State: C1 voltage and vctrl as offsets from the lock point, a phase
    integral in cycles since the last fb crossing, a constant 1, and vctrl
    through the ring's pole. With H = 1 + s (zero - pole) / (1 + s pole),
    the ring's phase is the integral of k f0 vctrl plus
    k f0 (zero - pole) times vctrl through the pole; with no pole that is
    vctrl itself.
    """

    def __init__(self, loop):
        self.loop = loop
        f0 = loop.n * loop.fref
        self._matrices = {}
        for up in (0, 1):
            for dn in (0, 1):
                current = up * loop.icp_up - dn * loop.icp_dn
                matrix = np.zeros((5, 5))
                matrix[0, 0] = -1 / (loop.r * loop.c1)
                matrix[0, 1] = 1 / (loop.r * loop.c1)
                matrix[1, 0] = 1 / (loop.r * loop.c2)
                matrix[1, 1] = -1 / (loop.r * loop.c2)
                matrix[1, 3] = current / loop.c2
                matrix[2, 1] = loop.k * f0
                matrix[2, 3] = f0
                if loop.ring_pole_tau > 0:
                    matrix[4, 1] = 1 / loop.ring_pole_tau
                    matrix[4, 4] = -1 / loop.ring_pole_tau
                self._matrices[(up, dn)] = matrix
        self.lead = loop.k * f0 * (loop.ring_zero_tau - loop.ring_pole_tau)
        self.reading = np.zeros(5)
        self.reading[2] = 1.0
        self.reading[4 if loop.ring_pole_tau > 0 else 1] = self.lead

    def phase(self, state):
        """The ring's phase in cycles since the last fb crossing."""
        return float(self.reading @ state)

    def shift(self, state, offset):
        """Both filter plates moved by offset with the ring settled there, its phase kept."""
        state = state.copy()
        state[0] += offset
        state[1] += offset
        state[4] += offset
        state[2] -= self.lead * offset
        return state

    def advance(self, state, pump, span):
        if span <= 0:
            return state
        return linalg.expm(self._matrices[pump] * span) @ state

    def crossing(self, state, pump, span, target):
        """Time within span at which the phase reaches target, or None."""
        if self.phase(self.advance(state, pump, span)) < target:
            return None
        return optimize.brentq(lambda t: self.phase(self.advance(state, pump, t)) - target,
                               0.0, span, xtol=1e-17, rtol=1e-15)


def simulate(loop, cycles, step=STEP, pre_cycles=PRE_CYCLES, start_offset=0.0):
    """Phase error (fb minus reference, s) at each of the cycles after the step.

    The reference moves step earlier from the first edge after pre_cycles, so
    a positive step makes fb lag. The run starts locked at the static error.
    At the first stepped edge both filter plates move by start_offset (V), as
    in a loop started with its filter preset off its lock voltage.
    """
    if cycles < 1 or pre_cycles < 0:
        raise ValueError("cycles must be 1 or more and pre_cycles 0 or more")
    stepper = Stepper(loop)
    tref = loop.tref
    n = loop.n
    total = pre_cycles + cycles
    ref_edges = np.arange(total + 2) * tref
    ref_edges[pre_cycles:] -= step

    # Start half a period before the first reference edge with the ring placed
    # so that fb comes at the static error.
    time = -tref / 2
    lead = tref / 2 + loop.static_error - loop.div_delay
    state = np.array([0.0, 0.0, n - lead * n * loop.fref, 1.0, 0.0])
    pump = {"up": 0, "dn": 0}
    events = [(float(edge), "ref") for edge in ref_edges]
    fb_edges = []

    while any(kind == "ref" for _, kind in events):
        events.sort()
        until, kind = events[0]
        drive = (pump["up"], pump["dn"])
        hit = stepper.crossing(state, drive, until - time, n)
        if hit is not None:
            state = stepper.advance(state, drive, hit)
            state[2] -= n
            time += hit
            events.append((time + loop.div_delay, "fb"))
            continue
        state = stepper.advance(state, drive, until - time)
        time = until
        events.pop(0)

        if kind == "ref" and until == ref_edges[pre_cycles]:
            state = stepper.shift(state, start_offset)

        # PFD
        if kind in ("ref", "fb"):
            side = "up" if kind == "ref" else "dn"
            if kind == "fb":
                fb_edges.append(time)
            pump[side] = 1
            if pump["up"] and pump["dn"]:
                events.append((time + loop.reset_up, "up_off"))
                events.append((time + loop.reset_dn, "dn_off"))
        else:
            pump[kind[:2]] = 0
    return _errors(ref_edges[pre_cycles:total], np.array(fb_edges))


def _errors(ref_edges, fb_edges):
    """fb edge nearest to each reference edge, minus that edge."""
    if fb_edges.size == 0:
        raise ValueError("the ring gave no fb edge")
    half = np.min(np.diff(ref_edges)) / 2 if ref_edges.size > 1 else np.inf
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= half:
            raise ValueError(f"no fb edge within half a period of {edge:.4g} s: the loop slipped")
        errors.append(nearest - edge)
    return np.array(errors)


def step_gap_pct(model_errors, transistor_errors, step=STEP, least=10):
    """Largest gap between two phase-error records, cycle by cycle, in % of the step.

    Both start at the first reference edge after the step; the shorter
    record sets the span, which must hold at least least cycles.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or transistor_errors.ndim != 1:
        raise ValueError("phase errors must be 1-D records")
    span = min(model_errors.size, transistor_errors.size)
    if span < least:
        raise ValueError(f"{span} cycles to compare, fewer than {least}")
    gap = model_errors[:span] - transistor_errors[:span]
    if not np.all(np.isfinite(gap)):
        raise ValueError("a phase error is NaN or infinite")
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"step must be positive, not {step!r}")
    return float(100 * np.max(np.abs(gap)) / step)
