import numpy as np
import pytest

from benches import measure, vctrl
from model import response
from model.loop import Loop

ZERO = -8e-9                  # s, right half-plane
POLE = 3e-9


def shape_of(freqs, zero_tau, pole_tau):
    s = 2j * np.pi * np.asarray(freqs)
    return (1 + s * zero_tau) / (1 + s * pole_tau)


def step_record(gain, zero_tau, pole_tau, span=300e-9, points=6000):
    """Response to a unit step of gain (1 + s zero) / (1 + s pole), sampled from just after 0."""
    delays = np.linspace(span / points, span, points)
    return delays, gain * (1 + (zero_tau / pole_tau - 1) * np.exp(-delays / pole_tau))


# FIT
@pytest.mark.parametrize("zero_tau", [ZERO, -ZERO])
def test_fit_recovers_a_known_pole_and_zero(zero_tau):
    freqs = response.fit_band()
    found = response.fit_pole_zero(freqs, shape_of(freqs, zero_tau, POLE))
    assert found == pytest.approx((zero_tau, POLE), rel=1e-4)


def test_fit_keeps_the_sign_of_the_zero():
    freqs = response.fit_band()
    right, _ = response.fit_pole_zero(freqs, shape_of(freqs, -5e-9, 1e-9))
    left, _ = response.fit_pole_zero(freqs, shape_of(freqs, 5e-9, 1e-9))
    assert right < 0 < left
    assert response.RingResponse(0.3, right, 1e-9).right_half_plane
    assert not response.RingResponse(0.3, left, 1e-9).right_half_plane
    # a right-half-plane zero lags, a left-half-plane one leads
    assert response.RingResponse(0.3, right, 1e-9).excess_phase_deg(2e6) < -2
    assert response.RingResponse(0.3, left, 1e-9).excess_phase_deg(2e6) > 2


def test_fit_holds_the_gain_far_above_the_band():
    freqs = response.fit_band()
    # a zero alone: unbounded, the fit takes no pole; bounded at 2, the pole is at least |zero| / 2
    zero_tau, pole_tau = response.fit_pole_zero(freqs, shape_of(freqs, ZERO, 0.0))
    assert zero_tau == pytest.approx(ZERO, rel=1e-3) and pole_tau < 1e-11
    zero_tau, pole_tau = response.fit_pole_zero(freqs, shape_of(freqs, ZERO, 0.0), high_gain=2.0)
    assert abs(zero_tau) / pole_tau <= 2.0 * (1 + 1e-9)


def test_fit_weights_choose_where_it_matches():
    freqs = response.fit_band()
    # two zeros cannot be one; the weights decide which end the fit follows
    shape = shape_of(freqs, -2e-9, 0.0) * shape_of(freqs, -20e-9, 0.0) / shape_of(freqs, 0.0, 10e-9)
    low = response.fit_pole_zero(freqs, shape, np.where(freqs < 1e6, 1.0, 0.0))
    high = response.fit_pole_zero(freqs, shape, np.where(freqs > 5e6, 1.0, 0.0))
    index = np.argmin(abs(freqs - 0.5e6))

    def error_at_low_end(taus):
        return abs(np.angle(shape_of(freqs[index:index + 1], *taus)[0] / shape[index]))

    assert error_at_low_end(low) < 0.2 * error_at_low_end(high)


@pytest.mark.parametrize("change", ["nan", "short", "length", "zero", "weights", "gain"])
def test_fit_rejects_garbled_input(change):
    freqs = response.fit_band()
    shape = shape_of(freqs, ZERO, POLE)
    weights, high_gain = None, None
    if change == "nan":
        shape[5] = np.nan
    elif change == "short":
        freqs, shape = freqs[:3], shape[:3]
    elif change == "length":
        shape = shape[:-1]
    elif change == "zero":
        shape[0] = 0
    elif change == "weights":
        weights = np.zeros(freqs.size)
    else:
        high_gain = 0.5
    with pytest.raises(response.ResponseError):
        response.fit_pole_zero(freqs, shape, weights, high_gain)


def test_ring_response_rejects_bad_numbers():
    for args in ((0.0, ZERO, POLE), (0.3, np.nan, POLE), (0.3, ZERO, -1e-9), (-0.3, ZERO, POLE)):
        with pytest.raises(response.ResponseError):
            response.RingResponse(*args)


# STEP
def test_step_record_gives_the_known_response_and_fit():
    delays, gains = step_record(170e6, ZERO, POLE)
    level, drift = response.dc_gain(delays, gains)
    assert level == pytest.approx(170e6, rel=1e-9) and abs(drift) < 1e-9
    freqs = response.fit_band()
    measured = response.step_to_response(delays, gains, level, freqs) / level
    np.testing.assert_allclose(measured, shape_of(freqs, ZERO, POLE), rtol=2e-3)
    found = response.fit_pole_zero(freqs, measured)
    assert found == pytest.approx((ZERO, POLE), rel=0.02)


def test_step_gain_reads_the_step_from_its_base():
    times = np.linspace(0, 200e-9, 2001)
    freqs = np.where(times > 80e-9, 601.7e6, 600e6)
    delays, gains, base = response.step_gain(times, freqs, 80e-9, 0.01)
    assert base == pytest.approx(600e6)
    assert delays[0] > 0 and gains[-1] == pytest.approx(170e6)
    # a falling step gives the same gain
    _, falling, _ = response.step_gain(times, 2 * 600e6 - freqs, 80e-9, -0.01)
    assert falling[-1] == pytest.approx(170e6)


def test_unsettled_record_shows_its_drift():
    delays = np.linspace(1e-9, 200e-9, 2000)
    _, drift = response.dc_gain(delays, 170e6 * (1 - np.exp(-delays / 100e-9)))
    assert drift > 0.05


@pytest.mark.parametrize("change", ["nan", "before", "step", "backwards"])
def test_step_gain_rejects_garbled_records(change):
    times = np.linspace(0, 200e-9, 2001)
    freqs = np.where(times > 80e-9, 601.7e6, 600e6)
    step_time, step_v = 80e-9, 0.01
    if change == "nan":
        freqs[100] = np.nan
    elif change == "before":
        step_time = 0.5e-9
    elif change == "step":
        step_v = 0.0
    else:
        times = times[::-1]
    with pytest.raises(response.ResponseError):
        response.step_gain(times, freqs, step_time, step_v)


# SINE
def test_sine_gives_its_gain_and_phase():
    times = np.linspace(0, 1e-6, 5001)
    gain = 170e6 * np.exp(-1j * np.radians(3.0))
    start, frequency, amplitude = 100e-9, 1.3e6, 0.005
    phase = 2 * np.pi * frequency * (times - start)
    freqs = 600e6 + amplitude * abs(gain) * np.sin(phase + np.angle(gain))
    found = response.sine_response(times, freqs, start, frequency, amplitude, (200e-9, 1e-6))
    assert abs(found) == pytest.approx(abs(gain), rel=1e-9)
    assert np.degrees(np.angle(found)) == pytest.approx(-3.0, abs=1e-6)


def test_sine_rejects_an_empty_window():
    times = np.linspace(0, 1e-6, 5001)
    with pytest.raises(response.ResponseError):
        response.sine_response(times, np.ones_like(times), 0, 1e6, 0.005, (2e-6, 3e-6))


# BENCH MEASUREMENT
def ring_waves(frequency_at, stop=200e-9, points=40001):
    """Four stages of a ring whose frequency follows frequency_at(t), each an eighth of a cycle apart."""
    time = np.linspace(0, stop, points)
    cycles = np.concatenate([[0], np.cumsum(frequency_at(time[1:]) * np.diff(time))])
    waves = {"time": time}
    for k in range(1, 5):
        swing = 0.3 * np.sin(2 * np.pi * cycles - (k - 1) * np.pi / 4)
        waves[f"v(s{k}p)"] = 0.9 + swing
        waves[f"v(s{k}n)"] = 0.9 - swing
    return waves


def test_frequency_samples_follow_the_ring():
    waves = ring_waves(lambda t: np.where(t > 100e-9, 610e6, 600e6))
    times, freqs = vctrl.frequency_samples(waves)
    assert np.all(np.diff(times) > 0)
    np.testing.assert_allclose(freqs[times < 95e-9], 600e6, rtol=1e-4)
    np.testing.assert_allclose(freqs[times > 105e-9], 610e6, rtol=1e-4)
    # eight samples a cycle
    assert np.count_nonzero(times < 95e-9) == pytest.approx(8 * 95e-9 * 600e6, abs=10)


def test_frequency_samples_need_a_running_ring():
    waves = ring_waves(lambda t: 600e6 * np.ones_like(t), stop=3e-9, points=301)
    with pytest.raises(measure.MeasureError):
        vctrl.frequency_samples(waves)


def test_weights_peak_near_the_crossover():
    loop = Loop(icp=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.284, fref=50e6, n=12)
    freqs = response.fit_band()
    weights = vctrl.loop_weights(loop, freqs)
    top = freqs[np.argmax(weights)]
    assert 0.5 * loop.crossover_hz() < top < 3 * loop.crossover_hz()
    assert weights[0] < 0.3 * weights.max() and weights[-1] < 0.2 * weights.max()
