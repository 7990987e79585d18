import numpy as np
import pytest

from model import noise
from model.loop import Loop

PLAN = Loop(icp=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.30, fref=50e6, n=12)
PERIOD = 1 / 600e6


# IMPULSE SENSITIVITY
def kicked_edges(shifts, period=PERIOD, cycles=4, start=5):
    """Edges of a clean ring with a kick every cycles periods; returns (edges, kicks)."""
    count = start + cycles * len(shifts) + 3
    edges = np.arange(count) * period + 1e-9
    kicks = []
    for index, shift in enumerate(shifts):
        kick = edges[start + cycles * index] + (0.1 + 0.8 * index / len(shifts)) * period
        kicks.append(kick)
        edges[edges > kick] += shift
    return edges, np.array(kicks)


def test_edge_shifts_recovers_each_kick_and_the_period():
    shifts = np.array([1.5e-12, -2.0e-12, 0.3e-12, 2.5e-12, -0.7e-12])
    edges, kicks = kicked_edges(shifts)
    found, period = noise.edge_shifts(edges, kicks, 1.5 * PERIOD)
    np.testing.assert_allclose(found, shifts, rtol=0, atol=1e-18)
    assert period == pytest.approx(PERIOD, rel=1e-12)


def test_edge_shifts_leaves_out_the_recovering_edges():
    shifts = np.array([1e-12, -1e-12, 2e-12])
    edges, kicks = kicked_edges(shifts)
    # the first edge after each kick lands 0.5 ps later than the rest
    for kick in kicks:
        edges[np.searchsorted(edges, kick)] += 0.5e-12
    found, _ = noise.edge_shifts(edges, kicks, 1.5 * PERIOD)
    np.testing.assert_allclose(found, shifts, rtol=0, atol=1e-18)


def test_edge_shifts_needs_clean_edges_between_kicks():
    edges, kicks = kicked_edges([1e-12, 1e-12, 1e-12], cycles=2)
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(edges, kicks, 2.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(edges, kicks[::-1], 1.5 * PERIOD)


def test_kick_phases_are_taken_from_the_last_edge():
    edges = np.arange(10) * PERIOD
    kicks = np.array([2.25, 5.5, 7.9]) * PERIOD
    np.testing.assert_allclose(noise.kick_phases(edges, kicks, PERIOD), [0.25, 0.5, 0.9])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges + PERIOD, np.array([0.5 * PERIOD]), PERIOD)


def test_periodic_interpolation_wraps_round_the_cycle():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 0.0])
    assert noise.periodic(phases, values, 0.0) == pytest.approx(0.5)
    assert noise.periodic(phases, values, 1.25) == pytest.approx(2.5)


def test_split_spectrum_finds_floor_and_flicker():
    freqs = np.geomspace(1e3, 1e9, 31)
    floor, flicker = noise.split_spectrum(freqs, 4e-23 + 2e-16 / freqs)
    assert floor == pytest.approx(4e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(freqs[:3], np.ones(3))


def test_stage_modes_split_a_node_into_difference_and_sum():
    phases = np.arange(16) / 16
    node = np.sin(2 * np.pi * phases) + 0.3
    difference, common = noise.stage_modes(phases, node)
    np.testing.assert_allclose(difference, 2 * np.sin(2 * np.pi * phases), atol=1e-12)
    np.testing.assert_allclose(common, 0.6, atol=1e-12)


def test_ring_noise_from_white_and_flicker():
    phases = 16
    isf = np.full(phases, 2e3)               # 2 ps per fC everywhere
    white = np.full(phases, 1e-22)
    flicker = np.full(phases, 1e-15)
    freqs = np.array([1e5, 1e6])
    found = noise.ring_time_noise([(isf, white, flicker)], 4, freqs)
    expected = 4 * 4e6 * (1e-22 + 1e-15 / freqs) / (2 * np.pi * freqs) ** 2
    np.testing.assert_allclose(found, expected, rtol=1e-12)


def test_flicker_does_not_pass_through_an_odd_sensitivity():
    phases = np.arange(16) / 16
    isf = 2e3 * np.sin(2 * np.pi * phases)
    freqs = np.array([1e4])
    only_flicker = noise.ring_time_noise([(isf, np.zeros(16), np.full(16, 1e-15))], 4, freqs)
    assert only_flicker[0] == pytest.approx(0.0, abs=1e-40)
    with pytest.raises(noise.NoiseError):
        noise.ring_time_noise([(isf, -np.ones(16), np.ones(16))], 4, freqs)
    with pytest.raises(noise.NoiseError):
        noise.ring_time_noise([(isf[:8], np.ones(16), np.ones(16))], 4, freqs)


# LOOP SHAPING
def test_reference_noise_passes_in_band_and_ring_noise_above():
    low, high = np.array([1e4]), np.array([2e8])
    assert noise.reference_side(PLAN, low, np.ones(1))[0] == pytest.approx(1.0, abs=1e-3)
    assert noise.reference_side(PLAN, high, np.ones(1))[0] < 1e-3
    assert noise.ring_side(PLAN, low, np.ones(1))[0] < 1e-3
    assert noise.ring_side(PLAN, high, np.ones(1))[0] == pytest.approx(1.0, abs=0.05)


def test_pump_noise_as_time_noise():
    # 1 pA/rtHz on a 16 uA pump at 50 MHz is 1.25 fs/rtHz
    assert noise.pump_time_noise(1e-24, 16e-6, 50e6) == pytest.approx(1.5625e-30, rel=1e-12)


def test_resistor_noise_at_low_frequency():
    freqs = np.array([1e3])
    kelvin = 300.0
    expected = (4 * noise.BOLTZMANN * kelvin * PLAN.r
                * (PLAN.k * PLAN.c1 / (PLAN.c1 + PLAN.c2) / (2 * np.pi * 1e3)) ** 2)
    found = noise.resistor_time_noise(PLAN, freqs, kelvin - 273.15)
    assert found[0] == pytest.approx(expected, rel=1e-6)
    four_r = noise.resistor_time_noise(Loop(**{**PLAN.__dict__, "r": 4 * PLAN.r}), freqs, 26.85)
    assert four_r[0] / found[0] == pytest.approx(4, rel=1e-5)


def test_control_and_edge_noise():
    freqs = np.array([1e6])
    assert noise.control_time_noise(PLAN, freqs, 1e-14)[0] == pytest.approx(
        1e-14 * (0.30 / (2 * np.pi * 1e6)) ** 2)
    assert noise.edge_time_noise(1e-12, 50e6) == pytest.approx(4e-32)


# FIGURES
def test_jitter_of_a_flat_spectrum():
    freqs = noise.grid((1e4, 1e6), 500)
    total, shares = noise.jitter({"a": np.full(500, 4e-30), "b": np.full(500, 1e-30)}, freqs)
    assert shares["a"] == pytest.approx(np.sqrt(4e-30 * (1e6 - 1e4)), rel=1e-9)
    assert shares["b"] == pytest.approx(np.sqrt(1e-30 * (1e6 - 1e4)), rel=1e-9)
    assert total == pytest.approx(np.sqrt(5e-30 * (1e6 - 1e4)), rel=1e-9)


def test_jitter_rejects_a_bad_spectrum():
    freqs = noise.grid((1e4, 1e6), 10)
    with pytest.raises(noise.NoiseError):
        noise.jitter({"a": np.full(10, np.nan)}, freqs)
    with pytest.raises(noise.NoiseError):
        noise.jitter({"a": np.full(9, 1.0)}, freqs)


def test_phase_noise_of_a_time_spectrum():
    # S_phi = (2 pi f0)^2 S_t; L = S_phi / 2
    time_noise = 1e-10 / (2 * np.pi * 600e6) ** 2
    assert noise.phase_noise_dbc(time_noise, 600e6) == pytest.approx(-103.0103, abs=1e-3)


def test_a_frequency_noise_integrates_to_time_noise():
    freqs = np.array([1e5, 1e6])
    found = noise.frequency_time_noise(freqs, np.array([4e-14, 4e-14]))
    np.testing.assert_allclose(found, 4e-14 / (2 * np.pi * freqs) ** 2)
    assert found[0] / found[1] == pytest.approx(100)


def test_abidis_bound_for_a_ring_of_2_mw():
    # 7.33 kT/P (f0/df)^2 at 300 K, 2 mW, 600 MHz, 1 MHz: -112.6 dBc/Hz
    bound = noise.ring_bound(2e-3, 26.85, 600e6, np.array([1e6]))
    assert noise.phase_noise_dbc(bound, 600e6)[0] == pytest.approx(-112.624, abs=0.01)
    twice = noise.ring_bound(4e-3, 26.85, 600e6, np.array([1e6]))
    assert noise.phase_noise_dbc(twice, 600e6)[0] == pytest.approx(-115.634, abs=0.01)
    with pytest.raises(noise.NoiseError):
        noise.ring_bound(0, 26.85, 600e6, np.array([1e6]))
