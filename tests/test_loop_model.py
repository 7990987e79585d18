from dataclasses import replace

import numpy as np
import pytest
from scipy import optimize

from model.loop import Loop, find_bandwidth, find_crossover, find_phase_margin, pade_delay

PLAN = Loop(icp=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.30, fref=50e6, n=12)
CLASSIC = replace(PLAN, c2=0.0, delay=0.0)


# CLOSED FORMS
def classic_figures(loop):
    """Type-II loop without C2 or delay: K (1 + s tau) / s^2."""
    gain = loop.icp * loop.k * loop.fref / loop.c1
    tau = loop.r * loop.c1
    natural = np.sqrt(gain)
    zeta = tau * natural / 2
    spread = 1 + 2 * zeta**2
    bandwidth = natural * np.sqrt(spread + np.sqrt(spread**2 + 1))
    crossover = np.sqrt((gain**2 * tau**2 + np.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2)
    margin = np.degrees(np.arctan(crossover * tau))
    return bandwidth / (2 * np.pi), crossover / (2 * np.pi), margin, natural, zeta


def open_loop_by_hand(loop, f):
    """G(j w) written out factor by factor from the loop equations."""
    w = 2 * np.pi * f
    c_total = loop.c1 + loop.c2
    tau_zero = loop.r * loop.c1
    tau_pole = loop.r * loop.c1 * loop.c2 / c_total
    filter_z = (1 + 1j * w * tau_zero) / (1j * w * c_total * (1 + 1j * w * tau_pole))
    kvco = 2 * np.pi * loop.k * loop.n * loop.fref
    return (loop.icp / (2 * np.pi) * filter_z * kvco / (loop.n * 1j * w)
            * np.exp(-1j * w * loop.sampling_delay))


def crossover_by_cubic(loop):
    """Root of w^4 Ct^2 (1 + w^2 tp^2) = (Icp k fref)^2 (1 + w^2 tz^2) in x = w^2."""
    c_total = loop.c1 + loop.c2
    tau_zero = loop.r * loop.c1
    tau_pole = loop.r * loop.c1 * loop.c2 / c_total
    gain = loop.icp * loop.k * loop.fref
    roots = np.roots([c_total**2 * tau_pole**2, c_total**2, -gain**2 * tau_zero**2, -gain**2])
    positive = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    assert len(positive) == 1
    return np.sqrt(positive[0]) / (2 * np.pi)


def phase_by_hand(loop, f):
    w = 2 * np.pi * f
    tau_zero = loop.r * loop.c1
    tau_pole = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    return np.degrees(-np.pi + np.arctan(w * tau_zero) - np.arctan(w * tau_pole)
                      - w * loop.sampling_delay)


# FIRST-ORDER LOOP
@pytest.mark.parametrize("gain", [2 * np.pi * 1e6, 2 * np.pi * 2e6, 3.7e5])
def test_first_order_loop_bandwidth_is_its_gain(gain):
    def integrator(f):
        return gain / (2j * np.pi * np.asarray(f, dtype=float))

    band = (gain / 2 / np.pi * 1e-4, gain / 2 / np.pi * 1e3)
    assert find_bandwidth(integrator, band) == pytest.approx(gain / (2 * np.pi), rel=1e-9)
    assert find_crossover(integrator, band) == pytest.approx(gain / (2 * np.pi), rel=1e-9)
    assert find_phase_margin(integrator, band) == pytest.approx(90.0, abs=1e-9)


def test_first_order_loop_with_lag_has_margin_below_90():
    gain, lag = 1e6, 1e-7

    def lagging(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return gain / s * np.exp(-s * lag)

    margin = find_phase_margin(lagging, (1e1, 1e9))
    assert margin == pytest.approx(90.0 - np.degrees(gain * lag), abs=1e-9)


# CLASSIC TYPE-II LOOP
@pytest.mark.parametrize("r", [36e3, 12e3, 6e3, 120e3])
def test_classic_loop_matches_its_closed_forms(r):
    loop = replace(CLASSIC, r=r)
    bandwidth, crossover, margin, _, _ = classic_figures(loop)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-9)
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-9)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=1e-7)


def test_bandwidth_lies_above_the_peaking():
    loop = replace(CLASSIC, r=6e3)
    _, _, _, _, zeta = classic_figures(loop)
    assert zeta < 0.5
    freqs = np.geomspace(1e4, loop.bandwidth_hz(), 2000)
    assert np.max(np.abs(loop.closed_loop(freqs))) > 1.2
    assert np.all(np.abs(loop.closed_loop(freqs[:-1])) > 1 / np.sqrt(2))


def test_bandwidth_is_not_the_crossover():
    assert PLAN.bandwidth_hz() > 1.4 * PLAN.crossover_hz()


# SAMPLING DELAY
@pytest.mark.parametrize("loop", [PLAN, replace(PLAN, c2=0.0), replace(PLAN, r=20e3)])
def test_delay_lowers_margin_by_its_phase_at_the_same_crossover(loop):
    prompt = replace(loop, delay=0.0)
    crossover = prompt.crossover_hz()
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-12)
    lost = np.degrees(2 * np.pi * crossover * loop.tref / 2)
    assert prompt.phase_margin_deg() - loop.phase_margin_deg() == pytest.approx(lost, abs=1e-9)


def test_default_delay_is_half_a_reference_period():
    assert PLAN.sampling_delay == pytest.approx(10e-9)
    assert replace(PLAN, delay=10e-9).phase_margin_deg() == PLAN.phase_margin_deg()
    assert replace(PLAN, delay=20e-9).phase_margin_deg() < PLAN.phase_margin_deg() - 4


# THE PLANNED LOOP
def test_planned_loop_figures():
    # Model values with C2 and half a period of delay: 1.3400 MHz, 2.0781 MHz, 64.44 deg
    assert PLAN.crossover_hz() == pytest.approx(1.34001e6, rel=1e-5)
    assert PLAN.bandwidth_hz() == pytest.approx(2.07814e6, rel=1e-5)
    assert PLAN.phase_margin_deg() == pytest.approx(64.438, abs=1e-3)


def test_planned_crossover_and_margin_match_closed_forms():
    crossover = crossover_by_cubic(PLAN)
    assert PLAN.crossover_hz() == pytest.approx(crossover, rel=1e-10)
    assert PLAN.phase_margin_deg() == pytest.approx(180 + phase_by_hand(PLAN, crossover), abs=1e-8)


def test_planned_bandwidth_solves_the_half_power_equation():
    # |G / (1 + G)|^2 = 1/2 is |G|^2 - 2 Re G - 1 = 0
    def half_power(f):
        gain = open_loop_by_hand(PLAN, f)
        return abs(gain) ** 2 - 2 * gain.real - 1

    bandwidth = optimize.brentq(half_power, 1.5e6, 3e6, xtol=1e-6, rtol=1e-14)
    assert PLAN.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-10)
    below = np.geomspace(1e3, bandwidth * 0.999, 3000)
    assert np.all([half_power(f) > 0 for f in below])


def test_open_loop_follows_its_equation():
    freqs = np.geomspace(1e4, 2e7, 50)
    gain = PLAN.open_loop(freqs)
    np.testing.assert_allclose(gain, open_loop_by_hand(PLAN, freqs), rtol=1e-12)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round((phase[0] - phase_by_hand(PLAN, freqs[0])) / 360)
    np.testing.assert_allclose(phase, phase_by_hand(PLAN, freqs), atol=1e-9)


def test_closed_loop_passes_low_frequencies_and_lags_above_bandwidth():
    assert abs(PLAN.closed_loop(1e3) - 1) < 1e-4
    assert np.angle(PLAN.closed_loop(PLAN.bandwidth_hz())) < 0
    assert abs(PLAN.closed_loop(PLAN.bandwidth_hz())) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert abs(PLAN.closed_loop(20e6)) < 0.2


@pytest.mark.parametrize("n", [8, 10, 11, 12, 15])
def test_figures_do_not_depend_on_n(n):
    loop = replace(PLAN, n=n)
    assert loop.kvco == pytest.approx(2 * np.pi * 0.30 * n * 50e6)
    assert loop.crossover_hz() == pytest.approx(PLAN.crossover_hz(), rel=1e-12)
    assert loop.bandwidth_hz() == pytest.approx(PLAN.bandwidth_hz(), rel=1e-12)
    assert loop.phase_margin_deg() == pytest.approx(PLAN.phase_margin_deg(), abs=1e-9)


@pytest.mark.parametrize("field", ["icp", "k"])
def test_doubling_the_loop_gain_moves_crossover_and_bandwidth(field):
    doubled = replace(PLAN, **{field: 2 * getattr(PLAN, field)})
    assert 1.8 < doubled.crossover_hz() / PLAN.crossover_hz() < 2.1
    assert 1.8 < doubled.bandwidth_hz() / PLAN.bandwidth_hz() < 2.4
    assert doubled.crossover_hz() == pytest.approx(crossover_by_cubic(doubled), rel=1e-10)


def test_larger_c2_costs_margin():
    assert replace(PLAN, c2=2e-12).phase_margin_deg() < PLAN.phase_margin_deg() - 5


# STEP RESPONSE
@pytest.mark.parametrize("r", [36e3, 12e3])
def test_step_response_of_the_classic_loop(r):
    loop = replace(CLASSIC, r=r)
    _, _, _, natural, zeta = classic_figures(loop)
    decay = zeta * natural
    # Imaginary when overdamped (36 kOhm), where cos and sin turn into cosh and sinh
    ringing = natural * np.sqrt(complex(1 - zeta**2))
    time = np.linspace(0, 3e-6, 1501)
    expected = 1 - np.exp(-decay * time) * (np.cos(ringing * time)
                                             - decay / ringing * np.sin(ringing * time))
    assert np.max(np.abs(expected.imag)) < 1e-9
    np.testing.assert_allclose(loop.step_response(time), expected.real, rtol=0, atol=1e-7)
    np.testing.assert_allclose(loop.step_response(time, step=0.5), expected.real / 2,
                               rtol=0, atol=1e-7)


def integrate_loop(loop, end, step):
    """Pump, filter and oscillator stepped by RK4, the delay taken exactly.

    The phase detector sees the error of one delay ago; the reference steps
    by 1 rad at time 0.
    """
    lag = round(loop.sampling_delay / step)
    assert lag * step == pytest.approx(loop.sampling_delay, rel=1e-12)
    count = round(end / step)
    phase = np.zeros(count + 1)

    def error(index, after_step):
        if index < 0 or (index == 0 and not after_step):
            return 0.0
        low = int(np.floor(index))
        share = index - low
        past = phase[low] if share == 0 else phase[low] + share * (phase[low + 1] - phase[low])
        return 1.0 - past

    def slope(state, phase_error):
        v_c1, v_ctrl, _ = state
        pump = loop.icp / (2 * np.pi) * phase_error
        through_r = (v_ctrl - v_c1) / loop.r
        return np.array([through_r / loop.c1, (pump - through_r) / loop.c2,
                         loop.kvco / loop.n * v_ctrl])

    state = np.zeros(3)
    for index in range(count):
        start = error(index - lag, True)
        middle = error(index + 0.5 - lag, True)
        finish = error(index + 1 - lag, False)
        k1 = slope(state, start)
        k2 = slope(state + step / 2 * k1, middle)
        k3 = slope(state + step / 2 * k2, middle)
        k4 = slope(state + step * k3, finish)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        phase[index + 1] = state[2]
    return np.arange(count + 1) * step, phase


@pytest.fixture(scope="module")
def planned_step():
    return integrate_loop(PLAN, 2e-6, PLAN.sampling_delay / 50)


def test_step_response_with_delay_matches_a_direct_integration(planned_step):
    time, phase = planned_step
    np.testing.assert_allclose(PLAN.step_response(time), phase, rtol=0, atol=2e-4)


def test_direct_integration_tells_delay_and_gain_apart(planned_step):
    time, phase = planned_step
    assert np.max(np.abs(replace(PLAN, delay=0.0).step_response(time) - phase)) > 0.03
    assert np.max(np.abs(replace(PLAN, icp=32e-6).step_response(time) - phase)) > 0.1


def test_step_response_settles_to_the_step():
    time = np.linspace(0, 20e-6, 4001)
    response = PLAN.step_response(time, step=2.0)
    assert response[0] == pytest.approx(0.0, abs=1e-6)
    assert response[-1] == pytest.approx(2.0, abs=1e-5)


@pytest.mark.parametrize("time", [
    pytest.param([0.0], id="one point"),
    pytest.param([1e-9, 2e-9], id="not from zero"),
    pytest.param([0.0, 2e-9, 1e-9], id="not increasing"),
    pytest.param([[0.0, 1e-9]], id="two-dimensional"),
])
def test_step_response_rejects_a_bad_grid(time):
    with pytest.raises(ValueError):
        PLAN.step_response(time)


def test_pade_delay_matches_the_exponential():
    delay = 10e-9
    numerator, denominator = pade_delay(delay, 6)
    s = 2j * np.pi * np.array([1e5, 1e6, 1e7])
    approximation = np.polyval(numerator, s) / np.polyval(denominator, s)
    np.testing.assert_allclose(approximation, np.exp(-s * delay), rtol=1e-9, atol=1e-12)


# BAD INPUT
@pytest.mark.parametrize("field", ["icp", "r", "c1", "k", "fref", "n"])
@pytest.mark.parametrize("value", [0, -1, np.nan, np.inf])
def test_loop_rejects_parameters_that_are_not_positive(field, value):
    with pytest.raises(ValueError):
        replace(PLAN, **{field: value})


@pytest.mark.parametrize("changes", [
    pytest.param({"c2": -1e-12}, id="negative c2"),
    pytest.param({"c2": np.nan}, id="nan c2"),
    pytest.param({"delay": -1e-9}, id="negative delay"),
    pytest.param({"delay": np.nan}, id="nan delay"),
    pytest.param({"n": 11.5}, id="fractional n"),
])
def test_loop_rejects_bad_filter_delay_and_divider(changes):
    with pytest.raises(ValueError):
        replace(PLAN, **changes)


def test_searches_reject_a_bad_band_or_loop():
    def integrator(f):
        return 1e6 / (2j * np.pi * np.asarray(f, dtype=float))

    with pytest.raises(ValueError):
        find_bandwidth(integrator, (1e6, 1e3))
    with pytest.raises(ValueError):
        find_bandwidth(integrator, (0.0, 1e6))
    with pytest.raises(ValueError):
        find_crossover(integrator, (1e6, 1e8))
    with pytest.raises(ValueError):
        find_bandwidth(integrator, (1e1, 1e4))
    with pytest.raises(ValueError):
        find_bandwidth(lambda f: np.full(np.shape(f), 0.5 + 0j), (1e1, 1e6))
    with pytest.raises(ValueError):
        find_crossover(lambda f: np.full(np.shape(f), np.nan + 0j), (1e1, 1e6))


# RING RESPONSE
def test_ring_response_enters_the_open_loop_as_its_own_factor():
    loop = replace(PLAN, ring_zero_tau=-8e-9, ring_pole_tau=3e-9)
    f = np.geomspace(1e5, 2e7, 50)
    s = 2j * np.pi * f
    np.testing.assert_allclose(loop.open_loop(f),
                               PLAN.open_loop(f) * (1 - s * 8e-9) / (1 + s * 3e-9), rtol=1e-12)


def test_right_half_plane_zero_costs_its_phase_at_the_crossover():
    loop = replace(PLAN, ring_zero_tau=-8e-9)
    crossing = loop.crossover_hz()
    lag = np.degrees(np.arctan(2 * np.pi * crossing * 8e-9))
    assert loop.phase_margin_deg() == pytest.approx(phase_by_hand(PLAN, crossing) + 180 - lag, abs=1e-6)
    assert loop.phase_margin_deg() < PLAN.phase_margin_deg() - 2
    # the same zero in the left half-plane adds the phase instead
    assert replace(PLAN, ring_zero_tau=8e-9).phase_margin_deg() > PLAN.phase_margin_deg() + 2


def test_equal_ring_pole_and_zero_leave_the_loop_flat():
    loop = replace(PLAN, ring_zero_tau=5e-9, ring_pole_tau=5e-9)
    assert loop.bandwidth_hz() == pytest.approx(PLAN.bandwidth_hz(), rel=1e-9)
    time = np.linspace(0, 2e-6, 2001)
    # The pole and zero stay in the polynomials uncancelled, so SciPy's step
    # rounds differently; on a unit step that was 3e-8 in SciPy 1.18.
    np.testing.assert_allclose(loop.step_response(time), PLAN.step_response(time), rtol=0, atol=1e-6)


def test_step_response_carries_the_ring_zero():
    loop = replace(PLAN, ring_zero_tau=-20e-9)
    time = np.linspace(0, 3e-6, 3001)
    gap = loop.step_response(time) - PLAN.step_response(time)
    # a right-half-plane zero first holds the output back, then it settles the same
    assert np.min(gap[:300]) < -0.01
    assert abs(gap[-1]) < 1e-3


@pytest.mark.parametrize("changes", [{"ring_pole_tau": -1e-9}, {"ring_zero_tau": np.nan},
                                     {"ring_pole_tau": np.inf}])
def test_loop_rejects_a_bad_ring_response(changes):
    with pytest.raises(ValueError):
        replace(PLAN, **changes)
