from dataclasses import replace

import numpy as np
import pytest

from model import step
from model.loop import Loop

PLAN = step.StepLoop(icp_up=16e-6, icp_dn=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.30,
                     fref=50e6, n=12, reset_up=235e-12, reset_dn=235e-12, div_delay=360e-12)


@pytest.fixture(scope="module")
def planned():
    return step.simulate(PLAN, 60)


def test_step_starts_at_the_step_and_settles(planned):
    assert planned[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert abs(planned[-1]) < 25e-12
    assert np.min(planned) < -40e-12          # 64 deg of margin overshoots


def test_step_follows_the_continuous_loop_late_in_the_response(planned):
    continuous = Loop(icp=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.30, fref=50e6, n=12)
    time = np.linspace(0, 60 / 50e6, 6001)
    response = continuous.step_response(time)
    sampled = 0.5e-9 * (1 - np.interp(np.arange(60) / 50e6, time, response))
    np.testing.assert_allclose(planned[20:], sampled[20:], rtol=0, atol=8e-12)


def test_a_negative_step_mirrors_the_response(planned):
    mirrored = step.simulate(PLAN, 60, step=-0.5e-9)
    # the pump pulse and the ring's edge overlap a little differently on either side
    np.testing.assert_allclose(mirrored, -planned, rtol=0, atol=1e-12)


def test_double_pump_current_responds_faster(planned):
    faster = step.simulate(replace(PLAN, icp_up=32e-6, icp_dn=32e-6), 60)
    assert faster[3] < planned[3] - 100e-12


def test_divider_delay_barely_changes_the_response(planned):
    prompt = step.simulate(replace(PLAN, div_delay=0.0), 60)
    np.testing.assert_allclose(prompt, planned, rtol=0, atol=1.5e-12)


@pytest.mark.parametrize("icp_dn", [17e-6, 15e-6])
def test_unequal_currents_settle_at_the_static_error(icp_dn):
    loop = replace(PLAN, icp_dn=icp_dn)
    expected = 235e-12 * (icp_dn - 16e-6) / min(icp_dn, 16e-6)
    assert loop.static_error == pytest.approx(expected, rel=1e-12)
    errors = step.simulate(loop, 150)
    # the ripple on C2 while both currents flow moves the ring by a few tenths of a ps
    assert errors[-1] == pytest.approx(expected, abs=0.5e-12)


def test_step_loop_rejects_bad_parameters():
    for changes in ({"icp_up": 0}, {"r": -1}, {"n": 11.5}, {"reset_up": -1e-12},
                    {"div_delay": np.nan}):
        with pytest.raises(ValueError):
            replace(PLAN, **changes)


# COMPARISON
def test_gap_is_the_largest_cycle_difference_in_percent_of_the_step():
    model = np.full(12, 100e-12)
    transistors = model.copy()
    transistors[4] = 150e-12
    transistors[7] = 80e-12
    assert step.step_gap_pct(model, transistors) == pytest.approx(10.0)
    assert step.step_gap_pct(transistors, model) == pytest.approx(10.0)
    assert step.step_gap_pct(model, transistors, step=0.25e-9) == pytest.approx(20.0)


def test_gap_uses_the_shorter_record():
    model = np.zeros(20)
    transistors = np.zeros(12)
    model[15] = 1e-9
    assert step.step_gap_pct(model, transistors) == 0.0


@pytest.mark.parametrize("model, transistors", [
    pytest.param(np.zeros(5), np.zeros(5), id="too short"),
    pytest.param(np.full(12, np.nan), np.zeros(12), id="nan"),
    pytest.param(np.zeros((12, 2)), np.zeros(12), id="two-dimensional"),
])
def test_gap_rejects_bad_records(model, transistors):
    with pytest.raises(ValueError):
        step.step_gap_pct(model, transistors)


def test_a_start_above_the_lock_point_makes_fb_lead(planned):
    # a filter preset high runs the ring fast, so fb comes earlier than after the step alone
    fast = step.simulate(PLAN, 60, start_offset=5e-3)
    slow = step.simulate(PLAN, 60, start_offset=-5e-3)
    assert fast[5] < planned[5] - 50e-12
    assert slow[5] > planned[5] + 50e-12
    assert fast[0] == pytest.approx(planned[0], abs=1e-12)


# RING RESPONSE
def test_equal_ring_pole_and_zero_change_nothing(planned):
    same = step.simulate(replace(PLAN, ring_zero_tau=6e-9, ring_pole_tau=6e-9), 60)
    np.testing.assert_allclose(same, planned, rtol=0, atol=1e-15)


def ring_phase_by_hand(loop, time, vctrl):
    """Cycles of a ring at n fref driven by vctrl through k (1 + s zero) / (1 + s pole), by Euler steps."""
    dt = time[1] - time[0]
    ratio = loop.ring_zero_tau / loop.ring_pole_tau
    slow, driven = 0.0, []
    for level in vctrl:
        driven.append(ratio * level + (1 - ratio) * slow)
        slow += dt * (level - slow) / loop.ring_pole_tau
    driven = np.array(driven)
    f0 = loop.n * loop.fref
    steps = np.concatenate([[0.0], np.cumsum((driven[1:] + driven[:-1]) / 2 * dt)])
    return f0 * time + loop.k * f0 * steps


@pytest.mark.parametrize("zero_tau, pole_tau", [(-10e-9, 4e-9), (6e-9, 3e-9)])
def test_stepper_phase_follows_the_ring_response(zero_tau, pole_tau):
    loop = replace(PLAN, ring_zero_tau=zero_tau, ring_pole_tau=pole_tau)
    stepper = step.Stepper(loop)
    flat = step.Stepper(PLAN)
    time = np.linspace(0, 40e-9, 8001)
    states, plain = [], []
    state = flat_state = np.array([0.0, 0.0, 0.0, 1.0, 0.0])
    for now in time:
        states.append(state)
        plain.append(flat_state)
        pump = (1, 0) if now < 5e-9 else (0, 0)
        state = stepper.advance(state, pump, time[1])
        flat_state = flat.advance(flat_state, pump, time[1])
    vctrl = np.array([state[1] for state in states])
    phase = np.array([stepper.phase(state) for state in states])
    expected = ring_phase_by_hand(loop, time, vctrl)
    assert np.max(np.abs(phase - expected)) < 1e-4
    # the response moves the phase well beyond that
    assert np.max(np.abs(phase - [flat.phase(state) for state in plain])) > 0.01


def test_a_right_half_plane_zero_holds_the_correction_back(planned):
    slow = step.simulate(replace(PLAN, ring_zero_tau=-10e-9, ring_pole_tau=4e-9), 60)
    assert np.max(slow[:5] - planned[:5]) > 10e-12
    assert abs(slow[-1]) < 25e-12


def test_a_start_offset_with_a_ring_zero_keeps_the_phase():
    flat = step.simulate(PLAN, 3, start_offset=0.01)
    zero = step.simulate(replace(PLAN, ring_zero_tau=-10e-9, ring_pole_tau=4e-9), 3,
                         start_offset=0.01)
    # the ring is taken as settled at the offset, so the first edge does not jump
    assert zero[0] == pytest.approx(flat[0], abs=1e-12)


def test_step_loop_rejects_a_bad_ring_response():
    for changes in ({"ring_pole_tau": -1e-9}, {"ring_zero_tau": np.inf}):
        with pytest.raises(ValueError):
            replace(PLAN, **changes)
