import numpy as np
import pytest

from benches import bandstep, measure
from benches.measure import MeasureError
from benches.spice import SimulationError

NS = 1e-9


def clock(periods, start=0.0):
    """Rising edges of a clock with the given periods, from start."""
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def stepped(before, after, hold, settled=30):
    """10 ns periods before a step at 100 ns, the after list, then hold periods."""
    return clock([10 * NS] * 10 + list(after) + [hold] * settled)


# SETTLING TIME
def test_settling_time_ends_with_the_last_period_outside_tolerance():
    after = [9.5 * NS, 9.3 * NS, 9.2 * NS, 9.12 * NS]
    edges = stepped(10 * NS, after, 9.1 * NS)
    settle, final = measure.settling_time(edges, 100 * NS, edges[-10], 0.005)
    # 9.2 ns is 1.1% off 9.1 ns, 9.12 ns is 0.2% off
    assert settle == pytest.approx((9.5 + 9.3 + 9.2) * NS, abs=1e-15)
    assert final == pytest.approx(1 / (9.1 * NS), rel=1e-9)


def test_settling_time_follows_the_tolerance():
    after = [9.5 * NS, 9.3 * NS, 9.2 * NS, 9.12 * NS]
    edges = stepped(10 * NS, after, 9.1 * NS)
    settle, _ = measure.settling_time(edges, 100 * NS, edges[-10], 0.002)
    assert settle == pytest.approx((9.5 + 9.3 + 9.2 + 9.12) * NS, abs=1e-15)
    settle, _ = measure.settling_time(edges, 100 * NS, edges[-10], 0.03)
    assert settle == pytest.approx(9.5 * NS, abs=1e-15)


def test_settling_time_reads_a_falling_step_like_a_rising_one():
    up = stepped(10 * NS, [10.5 * NS, 10.2 * NS, 10.01 * NS], 10.0 * NS)
    down = clock([9.0 * NS] * 10 + [9.5 * NS, 9.8 * NS, 9.99 * NS] + [10.0 * NS] * 30)
    settle_up, _ = measure.settling_time(up, 100 * NS, up[-10], 0.005)
    settle_down, _ = measure.settling_time(down, 90 * NS, down[-10], 0.005)
    assert settle_up == pytest.approx(20.7 * NS, abs=1e-15)
    assert settle_down == pytest.approx(19.3 * NS, abs=1e-15)


def test_settling_time_ignores_periods_before_the_start():
    edges = clock([12 * NS] * 10 + [10 * NS] * 30)
    settle, _ = measure.settling_time(edges, 120 * NS, edges[-10], 0.005)
    assert settle == 0.0


def test_settling_time_fails_when_the_end_still_moves():
    # a 2% swing that never dies, like a bias loop in a limit cycle
    periods = 10 * NS * (1 + 0.02 * np.sin(np.arange(60) * 0.7))
    edges = clock(periods)
    with pytest.raises(MeasureError, match="final part"):
        measure.settling_time(edges, 100 * NS, edges[-15], 0.005)


@pytest.mark.parametrize("edges, start, final_from, tolerance", [
    pytest.param(clock([10 * NS] * 20), 100 * NS, 90 * NS, 0.005, id="final before start"),
    pytest.param(clock([10 * NS] * 20), 100 * NS, 190 * NS, 0.005, id="too few final periods"),
    pytest.param(clock([10 * NS] * 20), 100 * NS, 110 * NS, 0.0, id="zero tolerance"),
    pytest.param([0.0, 2 * NS, 1 * NS, 3 * NS, 4 * NS], 0.5 * NS, 1.5 * NS, 0.005, id="edges go back"),
    pytest.param([0.0, np.nan, 2 * NS, 3 * NS], 0.5 * NS, 1.5 * NS, 0.005, id="nan edge"),
    pytest.param(clock([10 * NS] * 20), np.nan, 150 * NS, 0.005, id="nan start"),
])
def test_settling_time_rejects_bad_input(edges, start, final_from, tolerance):
    with pytest.raises(MeasureError):
        measure.settling_time(edges, start, final_from, tolerance)


# BENCH FIGURES
def write_table(path, time, clk):
    lines = [" time clk_r4 vctrl"]
    lines += [f" {t:.9e} {v:.9e} {0.6:.9e}" for t, v in zip(time, clk)]
    path.write_text("\n".join(lines) + "\n")


def square(edges, vdd=1.2, edge=40e-12):
    """A clock whose rising edges cross vdd/2 at the given times, high for 40% of each period."""
    corners_t, corners_v = [0.0], [0.0]
    for begin, end in zip(edges[:-1], edges[1:]):
        fall = begin + 0.4 * (end - begin)
        corners_t += [begin - edge / 2, begin + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(edges[-1] + 1e-9)
    corners_v.append(0.0)
    # on a 1 fs grid, so that no two samples print as one time
    corners_t = np.round(np.array(corners_t) * 1e15) / 1e15
    grid = np.union1d(corners_t, np.round(np.arange(0.0, corners_t[-1], 0.1 * NS) * 1e15) / 1e15)
    return grid, np.interp(grid, corners_t, corners_v)


def test_step_figures_read_the_table(tmp_path):
    # ring/4 at 100 MHz, then 80 MHz after the band change at T_STEP
    before = round(bandstep.T_STEP / (10 * NS))
    after_run = bandstep.T_STEP + bandstep.T_AFTER
    periods = [10 * NS] * before + [11 * NS, 12 * NS, 12.4 * NS]
    periods += [12.5 * NS] * int((after_run - 70 * NS) / (12.5 * NS))
    edges = clock(periods, start=0.5 * NS)
    time, clk = square(edges)
    write_table(tmp_path / "clk.txt", time, clk)
    settle, first, final = bandstep.step_figures(tmp_path / "clk.txt", 1.2)
    assert first == pytest.approx(100e6, rel=1e-6)
    assert final == pytest.approx(80e6, rel=1e-6)
    # the 12.4 ns period is 0.8% off 12.5 ns and ends 35.9 ns after the change
    assert settle == pytest.approx(0.5 * NS + (11 + 12 + 12.4) * NS, abs=2e-12)


def test_step_figures_read_a_slow_band_before_the_step(tmp_path):
    # band 0 at ss: 12.5 ns periods leave three edges in the 40 ns before the change
    after_run = bandstep.T_STEP + bandstep.T_AFTER
    periods = [12.5 * NS] * 3 + [6 * NS, 4.6 * NS]
    periods += [4.5 * NS] * int((after_run - 49 * NS) / (4.5 * NS))
    edges = clock(periods, start=0.5 * NS)
    time, clk = square(edges)
    write_table(tmp_path / "clk.txt", time, clk)
    settle, first, final = bandstep.step_figures(tmp_path / "clk.txt", 1.2)
    assert first == pytest.approx(80e6, rel=1e-6)
    assert final == pytest.approx(1 / (4.5 * NS), rel=1e-6)
    # 4.6 ns is 2.2% off 4.5 ns and ends at 48.6 ns
    assert settle == pytest.approx(48.6 * NS - bandstep.T_STEP, abs=2e-12)


def test_step_figures_fail_on_a_garbled_table(tmp_path):
    (tmp_path / "clk.txt").write_text(" time clk_r4 vctrl\n 0 0.1\n 1e-9 0.2 0.6\n")
    with pytest.raises(SimulationError):
        bandstep.step_figures(tmp_path / "clk.txt", 1.2)


def test_step_figures_fail_on_a_silent_clock(tmp_path):
    time = np.linspace(0.0, bandstep.T_STEP + bandstep.T_AFTER, 500)
    write_table(tmp_path / "clk.txt", time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        bandstep.step_figures(tmp_path / "clk.txt", 1.2)


# WORST STEP
def settles(values):
    return dict(zip((bandstep.step_name(step) for step in bandstep.STEPS), values))


@pytest.mark.parametrize("values, worst", [
    ([10 * NS, 40 * NS, 90 * NS], 90 * NS),
    ([90 * NS, 40 * NS, 20 * NS], 90 * NS),
    ([0.0, 0.0, 5 * NS], 5 * NS),
])
def test_worst_settle_is_the_longest_step(values, worst):
    assert bandstep.worst_settle(settles(values)) == worst


def test_worst_settle_needs_every_step():
    partial = settles([10 * NS] * 3)
    partial.pop("16_8")
    with pytest.raises(MeasureError, match="16_8"):
        bandstep.worst_settle(partial)


def test_worst_settle_rejects_a_bad_value():
    with pytest.raises(MeasureError):
        bandstep.worst_settle(settles([10 * NS, np.nan, 0.0]))
    with pytest.raises(MeasureError):
        bandstep.worst_settle(settles([10 * NS, -1 * NS, 0.0]))


# POWER-UP AGAINST THE OPERATING POINT
def test_check_preset_accepts_a_power_up_that_ends_at_the_operating_point():
    bandstep.check_preset(176.0e6, {"16_8": 175.5e6, "16_24": 176.3e6})


@pytest.mark.parametrize("preset", [
    {"16_8": 175.0e6, "16_24": 176.0e6},
    {"16_8": 176.0e6, "16_24": 175.0e6},
])
def test_check_preset_fails_when_any_step_starts_elsewhere(preset):
    # 176 MHz is 0.57% above 175 MHz
    with pytest.raises(MeasureError, match="175.000"):
        bandstep.check_preset(176.0e6, preset)


def test_check_preset_needs_a_step_to_compare_with():
    with pytest.raises(MeasureError):
        bandstep.check_preset(176.0e6, {})


# POWER-UP STOP
def powerup_table(path, periods):
    time, clk = square(clock(periods, start=0.5 * NS))
    write_table(path, time, clk)


def test_powerup_stops_once_settled_for_the_final_span(tmp_path):
    # 1% off until 600 ns, then exactly 5 ns to 1.1 us
    periods = [5.05 * NS] * 119 + [5 * NS] * 100
    powerup_table(tmp_path / "clk.txt", periods)
    done, end = bandstep.powerup_done(tmp_path / "clk.txt", 1.2)
    assert done
    assert end == pytest.approx(sum(periods) + 1.5 * NS, abs=0.2 * NS)


def test_powerup_goes_on_while_settled_too_briefly(tmp_path):
    # settled only for the last 200 ns of the final span
    periods = [5.05 * NS] * 160 + [5 * NS] * 40
    powerup_table(tmp_path / "clk.txt", periods)
    done, _ = bandstep.powerup_done(tmp_path / "clk.txt", 1.2)
    assert not done


def test_powerup_goes_on_while_it_drifts(tmp_path):
    # within 0.5% of the final span's mean, but 0.3% apart across it
    periods = [5.015 * NS] * 160 + list(5 * NS * (1 + 0.003 * np.linspace(1, 0, 60)))
    powerup_table(tmp_path / "clk.txt", periods)
    done, _ = bandstep.powerup_done(tmp_path / "clk.txt", 1.2)
    assert not done


def test_powerup_stops_at_its_cap_however_it_runs(tmp_path):
    periods = [5.05 * NS, 5 * NS] * int(bandstep.POWERUP_STOP / (10.05 * NS) + 1)
    powerup_table(tmp_path / "clk.txt", periods)
    done, end = bandstep.powerup_done(tmp_path / "clk.txt", 1.2)
    assert done and end >= bandstep.POWERUP_STOP


def test_powerup_stop_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "clk.txt").write_text(" time clk_r4 vctrl\n 0 0.1\n 1e-9 0.2 0.6\n")
    with pytest.raises(SimulationError):
        bandstep.powerup_done(tmp_path / "clk.txt", 1.2)


# STEP STOP
def step_table(path, periods):
    time, clk = square(clock(periods, start=0.5 * NS))
    write_table(path, time, clk)


def test_step_stops_once_settled_for_the_final_span(tmp_path):
    # 10 ns before the change, 2% off until 100 ns, then exactly 8 ns to 210 ns
    periods = [10 * NS] * 4 + [8.16 * NS] * 8 + [8 * NS] * 14
    step_table(tmp_path / "clk.txt", periods)
    done, end = bandstep.step_done(tmp_path / "clk.txt", 1.2)
    assert done
    assert end == pytest.approx(sum(periods) + 1.5 * NS, abs=0.2 * NS)


def test_step_goes_on_while_settled_too_briefly(tmp_path):
    # settled for the last 80 ns of the 100 ns final span only
    periods = [10 * NS] * 4 + [8.16 * NS] * 13 + [8 * NS] * 10
    step_table(tmp_path / "clk.txt", periods)
    done, _ = bandstep.step_done(tmp_path / "clk.txt", 1.2)
    assert not done


def test_step_goes_on_while_it_drifts(tmp_path):
    # within 0.5% of the final span's mean, but 0.4% apart across it
    periods = [10 * NS] * 4 + [8.1 * NS] * 6 + list(8 * NS * (1 + 0.004 * np.linspace(1, 0, 16)))
    step_table(tmp_path / "clk.txt", periods)
    done, _ = bandstep.step_done(tmp_path / "clk.txt", 1.2)
    assert not done


def test_step_stops_at_its_cap_however_it_runs(tmp_path):
    periods = [8.16 * NS, 8 * NS] * int((bandstep.T_STEP + bandstep.T_AFTER) / (16.16 * NS) + 1)
    step_table(tmp_path / "clk.txt", periods)
    done, end = bandstep.step_done(tmp_path / "clk.txt", 1.2)
    assert done and end >= bandstep.T_STEP + bandstep.T_AFTER


def test_step_stop_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "clk.txt").write_text(" time clk_r4 vctrl\n 0 0.1\n 1e-9 0.2 0.6\n")
    with pytest.raises(SimulationError):
        bandstep.step_done(tmp_path / "clk.txt", 1.2)
