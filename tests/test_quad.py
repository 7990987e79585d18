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


def test_quad_deck_draws_from_the_search_fixture():
    # A mismatch sample is drawn in the order of the devices, so the run must
    # hold the same circuit as the operating-point search.
    corner = {"vdd": 1.2}
    deck = quad.quad_deck(11, 0.6, corner, "quad.txt")
    assert deck.startswith(supply.fixture(11, 0.6, 1.2))
    assert "kick" not in deck and deck.count(".ic") == 1


# BENCH
def test_bench_fails_when_it_cannot_simulate(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quad.main() == 1
