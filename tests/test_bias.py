import numpy as np
import pytest

from benches import bias, measure
from benches.measure import MeasureError
from benches.spice import SimulationError

NS = 1e-9


# CYCLE MEANS
def test_cycle_means_of_a_ramp_are_the_cycle_middles():
    time = np.linspace(0.0, 10 * NS, 11)
    edges = np.array([1, 3, 4, 8]) * NS
    means = measure.cycle_means(time, time, edges, 0.0)
    np.testing.assert_allclose(means, np.array([2.0, 3.5, 6.0]) * NS, rtol=1e-12)


def test_cycle_means_skip_cycles_before_start():
    time = np.linspace(0.0, 10 * NS, 11)
    edges = np.array([1, 3, 4, 8]) * NS
    means = measure.cycle_means(time, time, edges, 2.5 * NS)
    np.testing.assert_allclose(means, np.array([3.5, 6.0]) * NS, rtol=1e-12)


def test_cycle_means_integrate_between_samples():
    # A triangle sampled only at its corners: the mean of each whole cycle is
    # half its height, and a cycle cut off mid-slope is interpolated exactly.
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    means = measure.cycle_means(time, value, np.array([0.0, 2.0, 2.5, 4.0]) * NS, 0.0)
    np.testing.assert_allclose(means, [1.0, 0.5, 7.0 / 6.0], rtol=1e-12)


def test_cycle_means_need_two_whole_cycles():
    time = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time, np.array([1, 3, 4, 8]) * NS, 3.5 * NS)


def test_cycle_means_refuse_a_garbled_wave():
    time = np.linspace(0.0, 10 * NS, 11)
    value = time.copy()
    value[4] = np.nan
    with pytest.raises(MeasureError):
        measure.cycle_means(time, value, np.array([1, 3, 4, 8]) * NS, 0.0)


# FREQUENCY SPREAD
def test_frequency_spread_of_single_periods():
    edges = np.cumsum([0.0, 10.0, 10.0, 10.1, 9.9]) * NS
    frequency = 1 / (np.array([10.0, 10.0, 10.1, 9.9]) * NS)
    expected = 100 * (frequency.max() - frequency.min()) / frequency.mean()
    assert measure.frequency_spread_pct(edges, 0.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.0, abs=0.01)


def test_frequency_spread_over_runs_of_two_periods():
    edges = np.cumsum([0.0, 10.0, 10.0, 10.1, 9.9]) * NS
    frequency = 2 / (np.array([20.0, 20.1, 20.0]) * NS)
    expected = 100 * (frequency.max() - frequency.min()) / frequency.mean()
    assert measure.frequency_spread_pct(edges, 0.0, cycles=2) == pytest.approx(expected, rel=1e-9)


def test_frequency_spread_after_start_only():
    edges = np.cumsum([0.0, 5.0, 10.0, 10.0, 10.0]) * NS
    assert measure.frequency_spread_pct(edges, 4 * NS) == pytest.approx(0.0, abs=1e-9)
    assert measure.frequency_spread_pct(edges, 0.0) > 60


@pytest.mark.parametrize("cycles", [0, 1.5, -1])
def test_frequency_spread_refuses_a_bad_run_length(cycles):
    with pytest.raises(MeasureError):
        measure.frequency_spread_pct(np.arange(10) * NS, 0.0, cycles=cycles)


def test_frequency_spread_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency_spread_pct(np.array([1.0, 2.0]) * NS, 0.0)


# TIAN PROBE
def probe_runs(y_out, y_in, gm, reverse=0.0):
    """Probe readings at a break between a transconductor's output and its input.

    The input side b has admittance y_in, the output side a has y_out and a
    current gm * v_b drawn from it; reverse feeds v_a back into b.
    """
    voltage, current = [], []
    for yo, yi, g in zip(np.broadcast_to(y_out, np.shape(gm)), np.broadcast_to(y_in, np.shape(gm)),
                         np.atleast_1d(gm)):
        y = np.array([[yo, g], [reverse, yi]], dtype=complex)
        # voltage run: v_b - v_a = 1, the source's current flows from b to a
        matrix = np.array([[y[0, 0], y[0, 1], -1], [y[1, 0], y[1, 1], 1], [-1, 1, 0]])
        _, v_b, _ = np.linalg.solve(matrix, [0, 0, 1])
        # current run: a and b joined, 1 A into b
        matrix = np.array([[y[0, 0] + y[0, 1], -1], [y[1, 0] + y[1, 1], 1]])
        _, i_source = np.linalg.solve(matrix, [0, 1])
        voltage.append(v_b)
        current.append(i_source)
    return np.array(voltage), np.array(current)


def test_tian_gives_the_unilateral_loop_gain():
    voltage, current = probe_runs(0.3, 0.2, np.array([5.0, 0.5]))
    np.testing.assert_allclose(measure.tian_loop_gain(voltage, current), [10.0, 1.0], rtol=1e-12)


def test_tian_gain_vanishes_with_the_closed_loop_determinant():
    # With reverse feed the closed loop's admittance is y11 + y12 + y21 + y22,
    # and 1 + T is that over y11 + 2 y21 + y22.
    y_out, y_in, reverse = 0.3 + 0.1j, 0.2 - 0.05j, 0.4
    gm = np.array([2.0 + 1.0j, -0.7])
    voltage, current = probe_runs(y_out, y_in, gm, reverse)
    gain = measure.tian_loop_gain(voltage, current)
    expected = (y_out + gm + reverse + y_in) / (y_out + 2 * reverse + y_in)
    np.testing.assert_allclose(1 + gain, expected, rtol=1e-12)


def test_tian_sign_follows_the_feedback():
    voltage, current = probe_runs(0.3, 0.2, np.array([-5.0, 5.0]))
    np.testing.assert_allclose(measure.tian_loop_gain(voltage, current), [-10.0, 10.0], rtol=1e-12)


@pytest.mark.parametrize("voltage, current", [
    pytest.param([0.1, np.nan], [0.2, 0.3], id="nan"),
    pytest.param([0.1, 0.2], [0.2], id="lengths differ"),
    pytest.param([0.5], [0.5], id="one point"),
    pytest.param([0.5, 0.2], [1.5, 0.3], id="no gain"),
])
def test_tian_refuses_garbled_runs(voltage, current):
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(voltage, current)


# PHASE MARGIN
def two_poles(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 701)
    loop = two_poles(frequency, 100.0, 1e5, 2e7)
    crossover, margin = measure.phase_margin(frequency, loop)
    # |T| = 1 solved exactly for these poles
    squares = 1e5 ** 2 + 2e7 ** 2
    x = np.sqrt((-squares + np.sqrt(squares ** 2 + 4 * (1e4 - 1) * (1e5 * 2e7) ** 2)) / 2)
    expected = 180 - np.degrees(np.arctan(x / 1e5) + np.arctan(x / 2e7))
    assert crossover == pytest.approx(x, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70


def crossings_wave(phases):
    """|T| crosses unity at 1, 10 and 100 MHz with the given phases (degrees) there."""
    frequency = np.logspace(4.005, 10.005, 601)
    decades = [4, 6, 6.5, 7, 7.5, 8, 10.005]
    level = np.interp(np.log10(frequency), decades, np.log10([10, 1, 0.5, 1, 2, 1, 0.01]))
    phase = np.interp(np.log10(frequency), [4, 6, 7, 8, 10.005], [0, *phases, -260])
    return frequency, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected", [
    ((-150, -100, -120), 30.0),
    ((-110, -100, -150), 30.0),
])
def test_phase_margin_takes_the_worst_crossing_in_either_order(phases, expected):
    frequency, loop = crossings_wave(phases)
    _, margin = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_can_be_negative():
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    loop = 100 / (1 + s / 1e6) ** 3
    _, margin = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_poles(frequency, 100.0, 1e5, 2e7))


@pytest.mark.parametrize("start, stop, gain", [
    pytest.param(3, 10, 0.5, id="never above unity"),
    pytest.param(3, 6, 100.0, id="sweep ends above unity"),
])
def test_phase_margin_refuses_a_sweep_without_a_crossing(start, stop, gain):
    frequency = np.logspace(start, stop, 301)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_poles(frequency, gain, 1e5, 2e7))


# NETLIST BREAKS
RBIAS = """** sch_path: rbias.sch
.subckt rbias vctrl vbn vdda vss
XMr2 na nb nc vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XMv2 nge nx nvt vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XMo1 no1 nrep not vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMr1 nb nc vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1
.ends
.subckt dcell inp inn
XMr2 a nb c vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_probed_netlist_moves_each_gate_in_rbias_only():
    lines = bias.probed_netlist(RBIAS).splitlines()
    assert "XMr2 na nb_core_in nc vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1" in lines
    assert "XMv2 nge nx_vi_in nvt vss sg13_lv_nmos w=10u l=1u ng=2 m=1" in lines
    assert "XMo1 no1 nrep_replica_in not vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1" in lines
    assert "XMr1 nb nc vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1" in lines
    assert "XMr2 a nb c vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines


def test_probed_netlist_breaks_every_rbias_definition():
    text = bias.probed_netlist(RBIAS + RBIAS)
    assert text.count("nb_core_in") == 2


@pytest.mark.parametrize("text", [
    pytest.param(RBIAS.replace("XMv2 nge nx", "XMv2 nge ny"), id="wrong gate"),
    pytest.param(RBIAS.replace("XMo1", "XMo5"), id="device missing"),
    pytest.param(RBIAS.replace(".subckt rbias", ".subckt rbias2"), id="no rbias"),
    pytest.param(RBIAS.split(".ends")[0], id="no ends"),
])
def test_probed_netlist_refuses_a_netlist_it_cannot_break(text):
    with pytest.raises(MeasureError):
        bias.probed_netlist(text)


# AC TABLES
def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row)
                                                        for row in rows) + "\n")


def test_margin_reads_both_runs(tmp_path):
    frequency = np.logspace(3, 10, 141)
    voltage, current = probe_runs(1e-6, 1e-12 * 2j * np.pi * frequency,
                                  1e-4 / (1 + 1j * frequency / 5e7))
    prefix = tmp_path / "band00"
    write_table(tmp_path / "band00_core_v.txt", ["frequency", "v_re", "v_im"],
                zip(frequency, voltage.real, voltage.imag))
    write_table(tmp_path / "band00_core_i.txt", ["frequency", "i_re", "i_im"],
                zip(frequency, current.real, current.imag))
    crossover, margin = bias.margin(str(prefix), "core")
    # 100 uS into 1 pF with 1 uS beside it, and a pole at 50 MHz
    fine = np.logspace(6, 9, 30001)
    loop = 1e-4 / (1 + 1j * fine / 5e7) / (1e-6 + 2j * np.pi * fine * 1e-12)
    at = np.argmin(np.abs(np.abs(loop) - 1))
    assert crossover == pytest.approx(fine[at], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop[at])), abs=1.0)
    assert 70 < margin < 75


def test_margin_refuses_a_missing_column(tmp_path):
    write_table(tmp_path / "band00_core_v.txt", ["frequency", "v_re"], [(1.0, 0.5), (2.0, 0.5)])
    write_table(tmp_path / "band00_core_i.txt", ["frequency", "i_re", "i_im"],
                [(1.0, 0.5, 0.0), (2.0, 0.5, 0.0)])
    with pytest.raises(SimulationError):
        bias.margin(str(tmp_path / "band00"), "core")


def test_margin_refuses_a_missing_run(tmp_path):
    write_table(tmp_path / "band00_core_v.txt", ["frequency", "v_re", "v_im"],
                [(1.0, 0.5, 0.0), (2.0, 0.5, 0.0)])
    with pytest.raises(SimulationError):
        bias.margin(str(tmp_path / "band00"), "core")


# POWER-UP
def steady_waves(levels, frequency, end=200 * NS, ripple=0.0):
    time = np.linspace(0.0, end, 20001)
    swing = 0.3 * np.sin(2 * np.pi * frequency * time)
    waves = {"time": time, "v(s1p)": 0.9 + swing, "v(s1n)": 0.9 - swing}
    for node, level in levels.items():
        waves[f"v({bias.node_path(node)})"] = level + ripple * np.sin(4 * np.pi * frequency * time)
    return waves


LEVELS = {"vbn": 0.49, "vbc": 0.61, "vbp": 0.32, "nb": 0.63, "nc": 0.37, "nga": 0.76, "nx": 0.60}


def test_levels_average_out_the_ring_ripple():
    found = bias.levels(steady_waves(LEVELS, 600e6, ripple=0.02), 100 * NS)
    for node, level in LEVELS.items():
        assert found[node] == pytest.approx(level, abs=1e-5)
    assert found["ring"] == pytest.approx(600e6, rel=1e-4)


def test_starts_at_the_settled_levels():
    settled = {**LEVELS, "ring": 600e6}
    started, errors = bias.starts(steady_waves(LEVELS, 600e6), settled)
    assert started == 1
    assert max(errors.values()) < 1e-3


@pytest.mark.parametrize("node, factor", [("vbp", 1.03), ("nb", 0.97), ("ring", 1.05)])
def test_starts_fails_off_the_operating_point(node, factor):
    levels = dict(LEVELS)
    frequency = 600e6
    if node == "ring":
        frequency *= factor
    else:
        levels[node] *= factor
    started, errors = bias.starts(steady_waves(levels, frequency), {**LEVELS, "ring": 600e6})
    assert started == 0
    assert errors[node] == pytest.approx(abs(factor - 1), rel=1e-2)


def test_starts_fails_without_a_running_ring():
    waves = steady_waves(LEVELS, 600e6)
    waves["v(s1p)"] = np.full_like(waves["time"], 1.0)
    waves["v(s1n)"] = np.full_like(waves["time"], 0.7)
    started, _ = bias.starts(waves, {**LEVELS, "ring": 600e6})
    assert started == 0


def test_start_time_is_the_end_of_the_last_cycle_off_the_level():
    waves = steady_waves(LEVELS, 600e6)
    time = waves["time"]
    # nb stays 10% low until 100.5 ns, a third into a ring cycle
    path = f"v({bias.node_path('nb')})"
    waves[path] = np.where(time < 100.5 * NS, 0.9 * LEVELS["nb"], LEVELS["nb"])
    found = bias.start_time(waves, {**LEVELS, "ring": 600e6})
    edges = bias.ring_edges(waves)
    after = edges[edges > 100.5 * NS][0]
    assert found == pytest.approx(after, abs=1e-12)
    assert bias.start_time(steady_waves(LEVELS, 600e6), {**LEVELS, "ring": 600e6}) == pytest.approx(
        edges[0], abs=1e-12)


# KICKED RUNS
def test_kick_figures_ignore_ring_ripple():
    figures = bias.kick_figures(steady_waves(LEVELS, 600e6, end=1.01e-6, ripple=0.05))
    assert max(figures[node] for node in bias.NODES) < 0.05
    assert figures["ring"] < 0.01


def test_kick_figures_catch_a_limit_cycle():
    waves = steady_waves(LEVELS, 600e6, end=1.01e-6)
    time = waves["time"]
    path = f"v({bias.node_path('nc')})"
    waves[path] = LEVELS["nc"] + 0.1 * np.sin(2 * np.pi * 20e6 * time)
    figures = bias.kick_figures(waves)
    assert figures["nc"] == pytest.approx(200.0, rel=0.02)
    assert figures["nb"] < 0.05


def test_kick_figures_need_a_running_ring():
    waves = steady_waves(LEVELS, 600e6, end=1.01e-6)
    waves["v(s1p)"] = np.full_like(waves["time"], 1.0)
    waves["v(s1n)"] = np.full_like(waves["time"], 0.7)
    with pytest.raises(measure.MeasureError):
        bias.kick_figures(waves)


# START-UP RELEASE
def release_waves(fall_at, end=200 * NS, vdd=1.2):
    """nsu high from 20 ns until fall_at, nc a ramp from 0 to 0.4 V over 100 ns."""
    time = np.linspace(0.0, end, 2001)
    nsu = np.where((time > 20 * NS) & (time < fall_at), vdd, 0.0)
    nc = np.clip(time / (100 * NS), 0.0, 1.0) * 0.4
    return {"time": time, f"v({bias.node_path('nsu')})": nsu, f"v({bias.node_path('nc')})": nc}


def test_release_reads_nc_when_the_start_up_lets_go():
    # nsu falls through 0.6 V between the samples at 60.0 and 60.1 ns, where nc is at 0.2402 V
    found = bias.release_pct(release_waves(60.03 * NS), {"nc": 0.4}, 1.2)
    assert found == pytest.approx(60.05, abs=0.01)
    assert bias.release_pct(release_waves(30.03 * NS), {"nc": 0.4}, 1.2) == pytest.approx(30.05, abs=0.01)


def test_release_takes_the_last_fall():
    waves = release_waves(60.03 * NS)
    nsu = waves[f"v({bias.node_path('nsu')})"]
    time = waves["time"]
    nsu[(time > 80.03 * NS) & (time < 90.03 * NS)] = 1.2
    assert bias.release_pct(waves, {"nc": 0.4}, 1.2) == pytest.approx(90.05, abs=0.01)


@pytest.mark.parametrize("fall_at", [pytest.param(1.0, id="never falls"), pytest.param(10 * NS, id="never rises")])
def test_release_refuses_a_start_up_that_never_lets_go(fall_at):
    waves = release_waves(fall_at)
    with pytest.raises(MeasureError):
        bias.release_pct(waves, {"nc": 0.4}, 1.2)


# RUN CONDITIONS
def test_analysis_temperature_is_read_from_the_log():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nmore\n" * 2
    assert bias.analysis_temperature(log) == -40.0


@pytest.mark.parametrize("log", [
    pytest.param("no analysis here\n", id="none"),
    pytest.param("Doing analysis at TEMP = 27.000000 and TNOM\nDoing analysis at TEMP = -40.000000 and TNOM\n",
                 id="two"),
])
def test_analysis_temperature_refuses_an_unclear_log(log):
    with pytest.raises(MeasureError):
        bias.analysis_temperature(log)


HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_cold_header_replaces_temperature_and_supply(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = open(bias.cold_header(source, tmp_path / "cold")).read()
    assert text == "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp -40\n.param vdd=1.14\n"


@pytest.mark.parametrize("header", [
    pytest.param(HEADER.replace(".temp 27\n", ""), id="no temperature"),
    pytest.param(HEADER.replace(".param vdd=1.2\n", ""), id="no supply"),
])
def test_cold_header_refuses_a_header_it_cannot_set(tmp_path, header):
    source = tmp_path / "header.spice"
    source.write_text(header)
    with pytest.raises(SimulationError):
        bias.cold_header(source, tmp_path)


# DECKS
CORNER = {"name": "tt", "vdd": 1.2}


def deck_kicks(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("ikick")]


def deck_tran(deck):
    return next(line.split() for line in deck.splitlines() if line.startswith("tran "))


def test_kick_deck_kicks_every_loop_at_its_own_node_and_time_for_3_ns():
    deck = bias.kick_deck(tuple(bias.LOOPS), CORNER, "kick.txt")
    kicks = deck_kicks(deck)
    assert [words[2] for words in kicks] == ["xvco.xbias.nc", "xvco.xbias.nx", "xvco.nrep"]
    times = [float(words[5]) for words in kicks]
    assert times == pytest.approx([10e-9, 23e-9, 36e-9])
    for words in kicks:
        assert words[1] == "0"
        assert float(words[4]) == pytest.approx(5e-6)
        assert float(words[8]) == pytest.approx(3e-9)
    tran = deck_tran(deck)
    # the last kick is held for 1 us as well
    assert float(tran[2]) == pytest.approx(times[-1] + 1e-6)
    assert float(tran[1]) == pytest.approx(1 / 600e6 / bias.STEPS_PER_CYCLE, rel=0.01)
    assert "uic" not in tran


def test_reference_deck_kicks_nothing():
    deck = bias.kick_deck((), CORNER, "reference.txt", bias.REFERENCE_RUN)
    assert deck_kicks(deck) == []
    assert float(deck_tran(deck)[2]) == pytest.approx(150e-9)


def test_stuck_deck_holds_the_core_at_the_stuck_levels_for_its_operating_point():
    deck = bias.stuck_deck(CORNER, "stuck.txt")
    held = [line for line in deck.splitlines() if line.startswith(".ic") and "xbias" in line]
    assert held == [".ic v(xvco.xbias.nb)=1.2000 v(xvco.xbias.nc)=0.2800"]
    tran = deck_tran(deck)
    assert "uic" not in tran
    assert float(tran[2]) == pytest.approx(300e-9)
    assert "vdda vdda 0 1.2\n" in deck


def test_power_up_deck_ramps_from_zero_and_saves_the_start_up_node():
    deck = bias.power_up_deck(CORNER, "power_up.txt")
    assert "vdda vdda 0 pwl(0 0 1.000e-07 1.2)" in deck
    assert deck_tran(deck)[-1] == "uic"
    assert "v(xvco.xbias.nsu)" in deck


def test_ac_deck_probes_the_nets_that_the_netlist_breaks():
    deck = bias.ac_deck(0, CORNER, "band00")
    broken = bias.probed_netlist(RBIAS)
    for loop, spec in bias.LOOPS.items():
        inner = bias.probe_input(loop)
        assert f" {inner} " in broken
        outer = "xvco.nrep" if loop == "replica" else f"xvco.xbias.{spec['net']}"
        assert f"vp_{loop} xvco.xbias.{inner} {outer} dc 0 ac 0" in deck
        assert f"ip_{loop} 0 xvco.xbias.{inner} dc 0 ac 0" in deck
    assert "vb0 b0_src 0 0.0" in deck and "vb4 b4_src 0 0.0" in deck
    assert "vb0 b0_src 0 1.2" in bias.ac_deck(31, CORNER, "band31")


# EXTRACTED VCO
FLAT = open("tests/cases/vco_flat.spice").read()


def test_probed_flat_netlist_moves_every_finger_of_each_break():
    lines = bias.probed_netlist(FLAT).splitlines()
    assert sum("xbias_nb_core_in" in line for line in lines) == 2
    assert sum("xbias_nx_vi_in" in line for line in lines) == 1
    assert sum("xbias_nrep_replica_in" in line for line in lines) == 1
    # the device with nb on its drain, and the V-I pair's other half, keep their nets
    assert any(line.startswith("X") and line.split()[1:3] == ["xbias_nb", "xbias_nc"] for line in lines)
    assert any(line.split()[1:3] == ["xbias_nga", "vctrl"] for line in lines)


def test_probed_flat_netlist_refuses_a_missing_break():
    with pytest.raises(MeasureError):
        bias.probed_netlist(FLAT.replace("xbias_no1 nrep", "xbias_no1 nrx"))


def test_node_path_follows_the_flat_names(monkeypatch):
    monkeypatch.setattr(bias, "FLAT", True)
    assert bias.node_path("nb") == "xvco.xbias_nb"
    assert bias.node_path("vbn") == "xvco.vbn"
    assert bias.node_path("nrep") == "xvco.nrep"
    monkeypatch.setattr(bias, "FLAT", False)
    assert bias.node_path("nb") == "xvco.xbias.nb"
