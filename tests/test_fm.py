import numpy as np
import pytest

from benches import fm

F0 = 600e6
START = 12e-9


def ring_edges(slope, amplitude=fm.AMPLITUDE, frequency=fm.MODULATION, delay=0.0, offset=0.0):
    """Edges of a ring whose ln f follows slope * amplitude * sin(2 pi f (t - START - delay)).

    offset is the edges' place in the cycle, as another stage or sign has it.
    """
    times = np.linspace(0, START + 200e-9, 400001)
    rate = F0 * np.exp(slope * amplitude *
                       np.sin(2 * np.pi * frequency * (times - START - delay)) * (times > START))
    phase = np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(times))])
    cycles = np.arange(1, int(phase[-1])) + offset
    return np.interp(cycles, phase, times)


def test_a_known_modulation_is_read_back():
    series = [ring_edges(-11.4), ring_edges(-11.4, offset=0.3)]
    in_phase, quadrature = fm.modulation(series, fm.MODULATION, START, fm.PERIODS)
    assert in_phase / fm.AMPLITUDE == pytest.approx(-11.4, rel=0.01)
    assert abs(quadrature / fm.AMPLITUDE) < 0.05


def test_a_modulation_of_the_other_sign_or_late_is_told_apart():
    in_phase, _ = fm.modulation([ring_edges(11.4)], fm.MODULATION, START, fm.PERIODS)
    assert in_phase / fm.AMPLITUDE == pytest.approx(11.4, rel=0.01)
    in_phase, quadrature = fm.modulation([ring_edges(-11.4, delay=0.25 / fm.MODULATION)],
                                         fm.MODULATION, START, fm.PERIODS)
    assert abs(in_phase / fm.AMPLITUDE) < 0.3
    assert quadrature / fm.AMPLITUDE == pytest.approx(11.4, rel=0.02)


def test_the_gap_is_a_signed_percentage():
    assert fm.gap_pct(-10.0, -12.5) == pytest.approx(-20.0)
    assert fm.gap_pct(-22.8, -11.4) == pytest.approx(100.0)
    assert fm.gap_pct(11.4, -11.4) == pytest.approx(-200.0)
    with pytest.raises(fm.ModulationError):
        fm.gap_pct(1.0, 0.0)


def test_too_few_edges_fail():
    with pytest.raises(fm.ModulationError):
        fm.modulation([np.array([13e-9, 14e-9])], fm.MODULATION, START, fm.PERIODS)
    with pytest.raises(fm.ModulationError):
        fm.modulation([], fm.MODULATION, START, fm.PERIODS)


def test_the_sine_starts_and_ends_at_its_level():
    points = np.array(fm.sine_points(0.5, START))
    assert points[0] == pytest.approx([START, 0.5])
    assert points[-1] == pytest.approx([START + fm.PERIODS / fm.MODULATION, 0.5])
    assert points[:, 1].max() == pytest.approx(0.5 + fm.AMPLITUDE, rel=1e-6)
    assert np.all(np.diff(points[:, 0]) > 0)
