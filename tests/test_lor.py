import numpy as np
import pytest

from benches import lor, measure, spice
from benches.measure import MeasureError

NS = 1e-9
TOP = 1.2


def ring_edges(periods, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# RING CYCLE
def test_ring_cycle_is_the_cycle_that_holds_the_time():
    ring = ring_edges([1 * NS, 2 * NS, 3 * NS])
    assert measure.ring_cycle(ring, 0.5 * NS) == pytest.approx(1 * NS)
    assert measure.ring_cycle(ring, 1.0 * NS) == pytest.approx(2 * NS)
    assert measure.ring_cycle(ring, 5.9 * NS) == pytest.approx(3 * NS)


@pytest.mark.parametrize("when", [-0.1 * NS, 6.0 * NS, 7 * NS, np.nan])
def test_ring_cycle_outside_the_edges_fails(when):
    with pytest.raises(MeasureError):
        measure.ring_cycle(ring_edges([1 * NS, 2 * NS, 3 * NS]), when)


# PULSE SHARES
def test_pulse_shares_follow_the_local_cycle():
    # ring at 2 ns, then 1 ns; the same 0.5 ns pulse is 25% of one and 50% of the other
    ring = ring_edges([2 * NS] * 3 + [1 * NS] * 4)
    edges = [0.5 * NS, 1.0 * NS, 2.0 * NS, 6.2 * NS, 6.7 * NS, 7.1 * NS]
    shares = measure.pulse_shares(edges, ring)
    np.testing.assert_allclose(shares, [0.25, 0.5, 2.1, 0.5, 0.4])


def test_pulse_shares_pick_the_runt_in_either_order():
    ring = ring_edges([1 * NS] * 10)
    early = measure.pulse_shares([1.0 * NS, 1.1 * NS, 1.6 * NS, 2.1 * NS], ring)
    late = measure.pulse_shares([1.0 * NS, 1.5 * NS, 2.0 * NS, 2.1 * NS], ring)
    assert np.min(early) == pytest.approx(0.1)
    assert np.min(late) == pytest.approx(0.1)


@pytest.mark.parametrize("edges", [[], [1 * NS], [1 * NS, 0.5 * NS], [1 * NS, np.nan]])
def test_pulse_shares_of_bad_edges_fail(edges):
    with pytest.raises(MeasureError):
        measure.pulse_shares(edges, ring_edges([1 * NS] * 10))


def test_pulse_after_the_ring_fails():
    with pytest.raises(MeasureError):
        measure.pulse_shares([10.5 * NS, 12 * NS], ring_edges([1 * NS] * 10))


# I AND Q CYCLES
def test_lag_is_a_quarter_cycle_for_quadrature():
    ring = ring_edges([1 * NS] * 20)
    i_rises = np.arange(2, 12) * NS + 0.1 * NS
    q_rises = i_rises + 0.25 * NS
    assert measure.lag_cycles(i_rises, q_rises, ring) == pytest.approx(0.25)
    assert measure.lag_cycles(q_rises, i_rises, ring) == pytest.approx(0.75)


def test_cycles_apart_counts_whole_cycles_and_sign():
    ring = ring_edges([1 * NS] * 30)
    lag = 0.25
    assert measure.cycles_apart(10.1 * NS, 10.35 * NS, ring, lag) == 0
    assert measure.cycles_apart(10.1 * NS, 11.35 * NS, ring, lag) == 1
    assert measure.cycles_apart(10.1 * NS, 9.35 * NS, ring, lag) == -1
    assert measure.cycles_apart(10.1 * NS, 12.35 * NS, ring, lag) == 2


def test_lag_without_lagging_edges_fails():
    ring = ring_edges([1 * NS] * 20)
    with pytest.raises(MeasureError):
        measure.lag_cycles([5 * NS, 6 * NS], [1 * NS, 2 * NS], ring)


# HELD OUTPUT
def still_wave():
    """Clock at 1 ns until 10 ns, then held low, with a 50 mV bump at 15 ns."""
    time = np.linspace(0, 20 * NS, 4001)
    clock = np.where(np.sin(2 * np.pi * time / NS) > 0, TOP, 0.0) * (time < 10 * NS)
    bump = 0.05 * (np.abs(time - 15 * NS) < 0.1 * NS)
    return time, clock + bump


def test_still_after_the_stop_and_not_before():
    time, value = still_wave()
    assert measure.still_after(time, value, 10.2 * NS, 0.12)
    assert not measure.still_after(time, value, 9.0 * NS, 0.12)
    assert not measure.still_after(time, value, 10.2 * NS, 0.04)


@pytest.mark.parametrize("start", [-1 * NS, 20 * NS, 30 * NS, np.nan])
def test_still_after_outside_the_run_fails(start):
    time, value = still_wave()
    with pytest.raises(MeasureError):
        measure.still_after(time, value, start, 0.12)


# STIMULUS
def test_reference_runs_fast_through_setup_then_at_its_period():
    steps = lor.reference_steps("high")
    rises = np.array([when for (when, level), (_, before) in zip(steps[1:], steps) if level < before])
    periods = np.diff(rises)
    setup = lor.SETUP_CYCLES - 1
    np.testing.assert_allclose(periods[:setup], lor.SETUP_PERIOD, rtol=1e-9)
    np.testing.assert_allclose(periods[setup + 1:], lor.PERIOD, rtol=1e-9)
    # three whole reference cycles from the rise that raises out_en to the stop
    enable = rises[lor.SETUP_CYCLES]
    assert lor.last_reference_edge("high") - enable == pytest.approx(3 * lor.PERIOD)


def test_reference_stops_at_its_last_edge():
    for stop in ("high", "low"):
        steps = lor.reference_steps(stop)
        changes = [when for (when, level), (_, before) in zip(steps[1:], steps) if level != before]
        assert changes[-1] == pytest.approx(lor.last_reference_edge(stop))
        # ref_clk is the source inverted
        assert steps[-1][1] == (0 if stop == "high" else 1)


def test_register_writes_are_band_then_manual():
    steps = lor.port_steps()
    release = steps["rst_n"][1][0]
    rises = [when for (when, level), (_, before)
             in zip(lor.reference_steps("high")[1:], lor.reference_steps("high")) if level < before]
    # the registers leave reset on the second rise after rst_n and take writes after it
    sampled = []
    for when in [rise for rise in rises if rise > release][2:]:

        def level(name):
            return [value for time, value in steps[name] if time <= when][-1]

        if level("reg_we"):
            address = sum(level(f"reg_addr{bit}") << bit for bit in range(3))
            data = sum(level(f"reg_wdata{bit}") << bit for bit in range(8))
            sampled.append((address, data))
    assert sampled == [(2, lor.BAND), (0, 1)]


# WHOLE RUN
RING_HZ = 500e6
ENABLE = 40.3 * NS


def square(rises, falls, grid, edge=20e-12):
    """Wave from 0 to TOP whose edges cross TOP / 2 at the given times."""
    events = sorted([(when, TOP) for when in rises] + [(when, 0.0) for when in falls])
    times, values, level = [0.0], [0.0], 0.0
    for when, new in events:
        times += [when - edge / 2, when + edge / 2]
        values += [level, new]
        level = new
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def gated(start, stop, delay, grid):
    """Ring-rate clock delayed by delay, from the first rise after start to the last before stop."""
    period = 1 / RING_HZ
    rises = np.arange(0, grid[-1], period) + delay
    rises = rises[(rises > start) & (rises < stop)]
    return square(rises, rises + period / 2, grid)


def whole_run(stop="high", flag_after=3.25, i_extra=0, runt=False, lor_rises=True, late_q=False):
    """A run's waves with known figures; the outputs stop on the ring rise after the flag."""
    last = lor.last_reference_edge(stop)
    end = last + lor.AFTER_CYCLES * lor.PERIOD
    flag = last + flag_after * lor.PERIOD
    period = 1 / RING_HZ
    grid = np.union1d(np.arange(0, end, 10e-12), [end])
    steps = lor.reference_steps(stop)
    ref_rises = [when for (when, level), (_, before) in zip(steps[1:], steps) if level < before]
    ref_falls = [when for (when, level), (_, before) in zip(steps[1:], steps) if level > before]
    phase = 2 * np.pi * RING_HZ * grid
    cut = np.ceil(flag / period) * period - 0.1 * period
    waves = {
        "time": grid,
        "v(s1p)": TOP / 2 + 0.2 * np.sin(phase),
        "v(s1n)": TOP / 2 - 0.2 * np.sin(phase),
        "v(ref_clk)": square(ref_rises, ref_falls, grid),
        "v(out_en)": square([ENABLE - 5 * NS], [flag + 0.1 * NS], grid),
        "v(lor)": square([flag] if lor_rises else [], [], grid),
        "v(cp_en)": square([ENABLE - 5 * NS], [flag], grid),
        "v(rstpfd)": square([0.0, flag], [ENABLE - 5 * NS], grid),
        "v(clk_i)": gated(ENABLE, cut + i_extra * period, 0.0, grid),
        "v(clk_q)": gated(ENABLE + period / 4, (end if late_q else cut) + period / 4,
                          period / 4, grid),
    }
    if runt:
        waves["v(clk_i)"] = np.maximum(waves["v(clk_i)"], square([81.2 * NS], [81.45 * NS], grid))
    for bit in range(5):
        waves[f"v(band{bit})"] = np.full(grid.size, TOP * ((lor.BAND >> bit) & 1))
    return waves


@pytest.mark.parametrize("stop", ["high", "low"])
def test_whole_run_gives_its_known_figures(stop):
    found, problems = lor.judge(whole_run(stop), stop, TOP)
    assert problems == []
    assert found["flag_periods"] == pytest.approx(3.25, abs=0.01)
    assert found["stopped"] == 1
    assert found["levels_held"] == 1
    assert found["min_pulse_pct"] == pytest.approx(50, abs=1)
    assert found["iq_start_cycles"] == 0
    assert found["iq_stop_cycles"] == 0
    assert found["ring_mhz"] == pytest.approx(500, rel=1e-3)


def test_later_flag_reads_longer():
    found, _ = lor.judge(whole_run(flag_after=6.5), "high", TOP)
    assert found["flag_periods"] == pytest.approx(6.5, abs=0.01)


def test_extra_i_cycle_and_runt_are_seen():
    found, _ = lor.judge(whole_run(i_extra=1, runt=True), "high", TOP)
    assert found["iq_stop_cycles"] == -1
    assert found["min_pulse_pct"] == pytest.approx(10, abs=1)


def test_output_running_after_the_flag_is_not_stopped():
    found, _ = lor.judge(whole_run("low", late_q=True), "low", TOP)
    assert found["stopped"] == 0


def test_flag_while_the_reference_runs_is_a_problem():
    found, problems = lor.judge(whole_run(flag_after=-0.5), "high", TOP)
    assert "flag_periods" not in found
    assert any("while the reference ran" in problem for problem in problems)


def test_missing_flag_is_a_problem_and_not_stopped():
    found, problems = lor.judge(whole_run(lor_rises=False), "high", TOP)
    assert "flag_periods" not in found
    assert found["stopped"] == 0
    assert problems


def test_reference_that_stops_wrong_fails():
    with pytest.raises(MeasureError):
        lor.judge(whole_run("high"), "low", TOP)


def test_missing_wave_fails():
    waves = whole_run()
    del waves["v(clk_q)"]
    with pytest.raises(KeyError):
        lor.judge(waves, "high", TOP)


# RUN LENGTH
def test_run_goes_on_a_reference_period_until_the_flag():
    waves = whole_run(lor_rises=False)
    end = waves["time"][-1]
    assert lor.run_end(waves, TOP, end + 5 * lor.PERIOD) == pytest.approx(end + lor.PERIOD)
    assert lor.run_end(waves, TOP, end + 0.5 * lor.PERIOD) == pytest.approx(end + 0.5 * lor.PERIOD)


def test_run_ends_a_hold_after_the_outputs_stop():
    waves = whole_run(flag_after=3.25)
    flag = lor.last_reference_edge("high") + 3.25 * lor.PERIOD
    quiet = flag + lor.STOP_RING_CYCLES / RING_HZ
    assert lor.run_end(waves, TOP, 1.0) == pytest.approx(quiet + lor.HOLD, abs=0.05 * NS)
    assert lor.run_end(waves, TOP, flag) == pytest.approx(flag)


def test_run_end_of_a_later_flag_is_later():
    early = lor.run_end(whole_run(flag_after=3.25), TOP, 1.0)
    late = lor.run_end(whole_run(flag_after=6.5), TOP, 1.0)
    assert late - early == pytest.approx(3.25 * lor.PERIOD, abs=0.05 * NS)


def test_run_end_with_a_stopped_ring_fails():
    waves = whole_run()
    waves["v(s1p)"] = np.full(waves["time"].size, TOP)
    with pytest.raises(MeasureError):
        lor.run_end(waves, TOP, 1.0)


def test_run_end_without_the_flag_wave_fails():
    waves = whole_run()
    del waves["v(lor)"]
    with pytest.raises(KeyError):
        lor.run_end(waves, TOP, 1.0)


def test_judged_run_is_as_long_as_run_end_asks():
    waves = whole_run("low")
    end = lor.run_end(waves, TOP, 1.0)
    keep = waves["time"] <= end
    found, problems = lor.judge({name: wave[keep] for name, wave in waves.items()}, "low", TOP)
    assert problems == []
    assert found["stopped"] == 1
    assert found["iq_stop_cycles"] == 0
    assert found["flag_periods"] == pytest.approx(3.25, abs=0.01)


# LOGIC LOAD
def test_log_of_a_design_vvp_could_not_open_fails():
    log = "Circuit: lor_high\n/tmp/run/lor_top.vvp: Unable to open input file.\nNo. of Data Rows : 10\n"
    with pytest.raises(spice.SimulationError):
        lor.check_logic_loaded(log, "run")
    lor.check_logic_loaded("Circuit: lor_high\nNo. of Data Rows : 10\n", "run")


# LOGIC BUILD
def test_logic_builds_from_the_rtl(tmp_path):
    target = lor.build_logic(tmp_path)
    assert target.is_file()
    assert "lor_top" in target.read_text(errors="replace")


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "txpll_ctrl.sv").write_text("module txpll_ctrl (input logic a;\nendmodule\n")
    with pytest.raises(spice.SimulationError):
        lor.build_logic(tmp_path / "build", rtl)


def test_rtl_without_the_top_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        lor.build_logic(tmp_path / "build", tmp_path)


def test_outputs_that_never_stop_are_a_problem_without_a_stop_count():
    found, problems = lor.judge(whole_run(lor_rises=False, late_q=True), "high", TOP)
    assert "iq_stop_cycles" not in found
    assert found["stopped"] == 0
    assert any("end of the run" in problem for problem in problems)
