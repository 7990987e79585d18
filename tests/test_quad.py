import re

import numpy as np
import pytest

from benches import quad, supply
from benches.measure import MeasureError

NS = 1e-9
PERIOD = 1 / 600e6


def clock(lag_deg=0.0, cycles=40, period=PERIOD):
    return 2 * NS + (np.arange(cycles) + lag_deg / 360) * period


# QUADRATURE ERROR
@pytest.mark.parametrize("lag, error", [(93.0, 3.0), (87.0, -3.0), (90.0, 0.0), (101.5, 11.5)])
def test_quadrature_error_of_a_known_lag(lag, error):
    assert quad.quadrature_error(clock(), clock(lag), 20) == pytest.approx(error, abs=1e-9)


def test_quadrature_error_of_swapped_phases_reads_180():
    assert quad.quadrature_error(clock(), clock(-90.0), 20) == pytest.approx(180.0, abs=1e-9)


def test_quadrature_error_averages_the_last_cycles_only():
    i_edges = clock()
    q_edges = clock(90.0)
    q_edges[:19] += 0.05 * PERIOD            # 18 degrees late in the first 19 cycles
    q_edges[29:] += 0.01 * PERIOD            # 3.6 degrees late in the last ten of 39
    assert quad.quadrature_error(i_edges, q_edges, 20) == pytest.approx(1.8, abs=1e-9)
    assert quad.quadrature_error(i_edges, q_edges, 10) == pytest.approx(3.6, abs=1e-9)


def test_quadrature_error_takes_each_cycle_as_its_own_period():
    # Every I cycle 2% longer than the one before; Q a quarter of each cycle late.
    periods = PERIOD * 1.02 ** np.arange(30)
    i_edges = np.concatenate([[0.0], np.cumsum(periods)])
    q_edges = i_edges[:-1] + periods * 0.25
    assert quad.quadrature_error(i_edges, q_edges, 20) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_error_refuses_a_cycle_without_one_q_edge():
    q_edges = np.delete(clock(90.0), 35)
    with pytest.raises(MeasureError):
        quad.quadrature_error(clock(), q_edges, 20)
    doubled = np.sort(np.append(clock(90.0), clock(90.0)[35] + 0.1 * PERIOD))
    with pytest.raises(MeasureError):
        quad.quadrature_error(clock(), doubled, 20)


@pytest.mark.parametrize("i_edges, q_edges, cycles", [
    pytest.param(clock(cycles=10), clock(90.0, cycles=10), 20, id="too few cycles"),
    pytest.param(np.array([]), clock(90.0), 1, id="no I edges"),
    pytest.param(clock(), np.array([]), 1, id="no Q edges"),
    pytest.param(clock(), clock(90.0), 0, id="no cycles"),
    pytest.param(clock(), clock(90.0), 2.5, id="part cycles"),
    pytest.param(clock()[::-1], clock(90.0), 20, id="I edges backwards"),
])
def test_quadrature_error_refuses_bad_input(i_edges, q_edges, cycles):
    with pytest.raises(MeasureError):
        quad.quadrature_error(i_edges, q_edges, cycles)


# START
def test_start_time_either_way():
    time = np.linspace(0, 10 * NS, 1001)
    rising = np.clip((time - 3 * NS) / NS, 0, 1) * 0.4
    assert quad.start_time(time, rising, np.zeros_like(time)) == pytest.approx(3.5 * NS, abs=0.011 * NS)
    assert quad.start_time(time, np.zeros_like(time), rising) == pytest.approx(3.5 * NS, abs=0.011 * NS)


def test_start_time_of_a_ring_that_never_leaves_balance():
    time = np.linspace(0, 10 * NS, 101)
    assert quad.start_time(time, np.full(101, 1.05), np.full(101, 1.05)) is None


def test_start_time_refuses_a_garbled_wave():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        quad.start_time(time, np.full(100, 1.05), np.full(101, 1.05))


# DECK
def test_balanced_start_sets_every_ring_node_alike():
    line = quad.balanced_start(1.2)
    levels = dict(re.findall(r"v\((\w+)\)=([0-9.]+)", line))
    assert sorted(levels) == sorted(supply.STAGES)
    assert len(set(levels.values())) == 1


def test_quad_deck_holds_the_supply_fixture():
    corner = {"vdd": 1.2}
    deck = quad.quad_deck(11, 0.6, corner)
    assert deck.startswith(supply.fixture(11, 0.6, 1.2))
    assert "kick" not in deck and deck.count(".ic") == 1


def test_later_point_sets_every_band_bit_and_vctrl():
    commands = quad.point_commands(9, 0.55, 1.2)
    assert commands == ["alter vb0 dc=1.2", "alter vb1 dc=0.0", "alter vb2 dc=0.0",
                        "alter vb3 dc=1.2", "alter vb4 dc=0.0", "alter vctrl dc=0.5500"]


# BENCH
def test_bench_fails_when_it_cannot_simulate(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quad.main() == 1


# OPERATING POINT SEARCH
class FakeSession:
    def __init__(self, *args, **kwargs):
        self.stopped = 0

    def stop(self):
        self.stopped += 1
        return 10.0


def fake_ring(monkeypatch, frequency_of, starts=lambda band, vctrl: True, paused=()):
    """quad_run replaced by a ring whose frequency is frequency_of(band, vctrl); returns the runs made.

    A run at a band in paused ends at its check, with no waves.
    """
    made = []

    def quad_run(session, band, vctrl, corner, folder, target, tolerance, first):
        assert first == (not made)
        made.append((band, round(vctrl, 4)))
        started = starts(band, vctrl)
        waves = None if band in paused else {"band": band}
        return waves, started, frequency_of(band, vctrl) if started else None

    monkeypatch.setattr(quad, "quad_run", quad_run)
    monkeypatch.setattr(quad.spice, "Session", FakeSession)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    return made


def band_law(f9):
    """Mid-window frequency of each band, 9 reading f9, at 0.28 of ln f a volt."""
    return lambda band, vctrl: f9 * ((13 + band) / 22) ** 0.85 * np.exp(0.28 * (vctrl - 0.6))


CORNER = {"name": "tt", "vdd": 1.2}


def test_search_stops_at_the_first_band_within_tolerance(monkeypatch, tmp_path):
    made = fake_ring(monkeypatch, band_law(612e6))
    band, vctrl, waves, started, frequency, runs, cpu = quad.search(CORNER, tmp_path)
    assert (band, vctrl, started, runs, cpu) == (9, 0.6, True, 1, 10.0)
    assert frequency == pytest.approx(612e6)
    assert made == [(9, 0.6)]


def test_search_steps_to_the_band_nearest_the_target(monkeypatch, tmp_path):
    made = fake_ring(monkeypatch, band_law(650e6), paused=(9,))     # 8% fast in band 9
    band, vctrl, waves, started, frequency, runs, _ = quad.search(CORNER, tmp_path)
    assert band == 7 and waves == {"band": 7} and runs == 2
    assert abs(frequency / 600e6 - 1) <= quad.TOLERANCE
    assert made == [(9, 0.6), (7, 0.6)]


def test_search_moves_vctrl_when_no_band_is_close(monkeypatch, tmp_path):
    # Bands 10% apart: band 9 is 5.0% fast and band 8 4.5% slow.
    made = fake_ring(monkeypatch, lambda band, vctrl: 630e6 * 1.1 ** (band - 9) * np.exp(0.28 * (vctrl - 0.6)))
    band, vctrl, _, started, frequency, runs, _ = quad.search(CORNER, tmp_path)
    assert started and abs(frequency / 600e6 - 1) <= quad.TOLERANCE
    assert band == 8 and vctrl > 0.6 and runs == len(made) <= quad.BAND_RUNS + quad.VCTRL_RUNS


def test_search_reports_a_ring_that_does_not_start(monkeypatch, tmp_path):
    fake_ring(monkeypatch, band_law(700e6), starts=lambda band, vctrl: band == 9)
    band, _, _, started, frequency, runs, _ = quad.search(CORNER, tmp_path)
    assert (started, frequency, runs) == (False, None, 2)
    assert band != 9


def test_search_fails_when_nothing_reaches_the_target(monkeypatch, tmp_path):
    fake_ring(monkeypatch, lambda band, vctrl: 900e6)
    with pytest.raises(MeasureError):
        quad.search(CORNER, tmp_path)


def test_search_starts_at_the_process_guess(monkeypatch, tmp_path):
    fake_ring(monkeypatch, lambda band, vctrl: 600e6)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert quad.search({"name": "ss_cold", "vdd": 1.08}, tmp_path)[0] == quad.FIRST_BAND["ss"]


# EARLY FREQUENCY
def test_early_frequency_reads_the_edges_after_the_bias_settles():
    time = np.linspace(0, 20 * NS, 20001)
    slow = np.sin(2 * np.pi * 500e6 * time)
    fast = np.sin(2 * np.pi * 620e6 * time)
    wave = 0.6 + 0.5 * np.where(time < 8 * NS, slow, fast)
    assert quad.early_frequency(time, wave, 1.2) == pytest.approx(620e6, rel=1e-3)


def test_early_frequency_of_a_ring_not_yet_running():
    time = np.linspace(0, 20 * NS, 20001)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 600e6 * time) * (time > 15 * NS)
    assert quad.early_frequency(time, wave, 1.2) is None


def test_early_frequency_refuses_a_garbled_wave():
    time = np.linspace(0, 20 * NS, 101)
    with pytest.raises(MeasureError):
        quad.early_frequency(time, np.full(100, 0.6), 1.2)
