import numpy as np
import pytest

from benches import loop
from benches.measure import MeasureError


def test_mean_level_of_a_ramp_is_its_midpoint():
    time = np.linspace(0.0, 10e-9, 101)
    value = 0.5 + 0.01 * time / 10e-9
    assert loop.mean_level(time, value, 2e-9, 6e-9) == pytest.approx(0.504, abs=1e-9)


def test_mean_level_weights_by_time_not_by_sample():
    # dense samples at the low level must not pull the mean down
    time = np.concatenate([np.linspace(0.0, 1e-9, 50), [1e-9 + 1e-15, 4e-9]])
    value = np.concatenate([np.zeros(50), [1.0, 1.0]])
    assert loop.mean_level(time, value, 0.0, 4e-9) == pytest.approx(0.75, abs=1e-3)


def test_mean_level_needs_two_samples():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        loop.mean_level(time, np.ones(11), 20e-9, 30e-9)


# TWO-RUN FORM
from benches import two_runs  # noqa: E402

REF_PERIOD = 20e-9


def test_modulus_comes_from_the_option_then_the_environment():
    assert two_runs.modulus([], {}) == 12
    assert two_runs.modulus(["--modulus", "10"], {"LOOP_MODULUS": "11"}) == 10
    assert two_runs.modulus([], {"LOOP_MODULUS": "11"}) == 11


@pytest.mark.parametrize("argv, environ", [
    pytest.param(["--modulus", "13"], {}, id="outside the model's moduli"),
    pytest.param([], {"LOOP_MODULUS": "ten"}, id="garbled"),
])
def test_modulus_rejects_what_the_model_does_not_run(argv, environ):
    with pytest.raises(MeasureError):
        two_runs.modulus(argv, environ)


def bent_ring(vctrl):
    return 450e6 + 250e6 * vctrl - 40e6 * vctrl ** 2


def test_secant_finds_the_lock_point_of_a_bent_curve():
    calls = []

    def frequency(vctrl):
        calls.append(vctrl)
        return bent_ring(vctrl)

    vctrl, found, points = two_runs.secant_lock(frequency, 0.5, 150e6, 600e6)
    exact = (250 - np.sqrt(250 ** 2 - 4 * 40 * 150)) / 80
    assert vctrl == pytest.approx(exact, abs=1e-4)
    assert found == pytest.approx(600e6, rel=2e-4)
    assert points == len(calls) <= 4


def test_secant_fails_on_a_falling_curve_and_on_too_few_points():
    with pytest.raises(MeasureError):
        two_runs.secant_lock(lambda v: 900e6 - 300e6 * v, 0.5, 100e6, 600e6)
    with pytest.raises(MeasureError):
        two_runs.secant_lock(bent_ring, 0.3, 150e6, 600e6, tries=1)


def free_run(fb_period, modulus=12, inverter=30e-12, stop=398e-9):
    fb = np.arange(1, 40) * fb_period + 3.1e-9
    ring_edges = fb[0] - fb_period + np.arange(40 * modulus) * fb_period / modulus
    ref_clk = np.arange(20) * REF_PERIOD + two_runs.SOURCE_MID + inverter
    return fb[fb < stop], ref_clk[ref_clk < stop], ring_edges[ring_edges < stop]


@pytest.mark.parametrize("share", [-2e-3, 1e-3])
def test_reference_is_placed_the_step_ahead_of_the_next_fb_edge(share):
    fb_period = REF_PERIOD * (1 + share)
    fb, ref_clk, ring_edges = free_run(fb_period)
    placed = two_runs.place_reference(fb, ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)
    assert placed["inverter"] == pytest.approx(30e-12, abs=1e-15)
    after = 3.1e-9 + np.arange(1, 60) * fb_period
    edge = placed["delay"] + two_runs.SOURCE_MID + placed["inverter"]
    assert edge == pytest.approx(placed["target"] - 0.5e-9, abs=1e-15)
    # the PFD is released before the placed edge with no fb edge between
    assert 400e-9 <= placed["release"] < edge
    assert placed["target"] == pytest.approx(after[after > placed["release"]][0], abs=1e-15)
    assert placed["free_hz"] == pytest.approx(12 / fb_period)


def test_placing_needs_the_modulus_and_a_steady_ring():
    fb, ref_clk, ring_edges = free_run(REF_PERIOD, modulus=11)
    with pytest.raises(MeasureError):
        two_runs.place_reference(fb, ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)
    fb, ref_clk, ring_edges = free_run(REF_PERIOD)
    fb[-1] += 0.2e-9
    with pytest.raises(MeasureError):
        two_runs.place_reference(fb, ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)
    with pytest.raises(MeasureError):
        two_runs.place_reference(fb[:3], ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)


def test_placing_aims_with_the_last_period_while_the_ring_speeds_up():
    # each fb period 4 ps shorter than the one before, within the spread allowed
    periods = REF_PERIOD - 4e-12 * np.arange(19)
    fb = 3.1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    ring_edges = np.concatenate([np.linspace(start, end, 12, endpoint=False)
                                 for start, end in zip(fb[:-1] - 1e-9, fb[1:] - 1e-9)] + [fb[-1:] - 1e-9])
    ref_clk = np.arange(20) * REF_PERIOD + two_runs.SOURCE_MID + 30e-12
    stop = fb[-1] + 1e-9
    placed = two_runs.place_reference(fb, ref_clk, ring_edges, stop, stop, 0.5e-9, 12)
    last = periods[-1]
    ahead = np.ceil((stop + two_runs.RELEASE_LEAD + 0.5e-9 - fb[-1]) / last)
    assert placed["fb_period"] == pytest.approx(last, abs=1e-18)
    assert placed["target"] == pytest.approx(fb[-1] + ahead * last, abs=1e-15)
    assert placed["release"] >= stop


def test_placing_raises_not_steady_until_the_periods_agree():
    fb, ref_clk, ring_edges = free_run(REF_PERIOD)
    fb[-1] += 20e-12
    with pytest.raises(two_runs.NotSteady):
        two_runs.place_reference(fb, ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)
    with pytest.raises(two_runs.NotSteady):
        two_runs.place_reference(fb[:3], ref_clk, ring_edges, 398e-9, 400e-9, 0.5e-9, 12)


def test_start_check_takes_a_start_some_ps_off_and_fails_a_wild_one():
    two_runs.check_start(477.7e-12)
    two_runs.check_start(500e-12)
    for first in (250e-12, 0.8e-9, -0.5e-9, float("nan")):
        with pytest.raises(MeasureError):
            two_runs.check_start(first)


def test_settled_since_is_the_edge_after_the_last_odd_period():
    edges = np.cumsum([10e-9, 25e-9, 22e-9, 20e-9, 20e-9, 20.001e-9, 20e-9])
    assert two_runs.settled_since(edges) == pytest.approx(edges[2])


def test_correction_takes_out_the_free_ring_drift():
    ref = np.arange(11) * REF_PERIOD
    # a ring 1e-3 fast brings fb 180 ps earlier over nine cycles by itself
    drifting = np.linspace(500e-12, 320e-12, 10)
    net, drift = two_runs.correction(drifting, ref, 600.6e6, 600e6)
    assert drift == pytest.approx(-180e-12, rel=1e-6)
    assert net == pytest.approx(0.0, abs=1e-15)
    pulled = np.linspace(500e-12, 200e-12, 10)
    assert two_runs.correction(pulled, ref, 600.6e6, 600e6)[0] == pytest.approx(-120e-12, rel=1e-6)
    assert two_runs.correction(pulled, ref, 599.4e6, 600e6)[0] == pytest.approx(-480e-12, rel=1e-6)


def test_start_offset_follows_the_free_ring():
    assert two_runs.start_offset(606e6, 600e6, 0.5) == pytest.approx(0.02)
    assert two_runs.start_offset(597e6, 600e6, 0.5) == pytest.approx(-0.01)
    with pytest.raises(MeasureError):
        two_runs.start_offset(600e6, 600e6, -0.5)


def test_stand_in_edges_follow_its_phase():
    time = np.linspace(0.0, 100e-9, 10001)
    edges = two_runs.stand_in_edges(time, np.zeros_like(time), 0.5e-9, 12)
    np.testing.assert_allclose(np.diff(edges), 1 / 600e6, rtol=1e-9)
    assert edges[0] == pytest.approx(0.5e-9)
    # a phase ramp of 6e6 cycles a second is a ring 1% fast
    faster = two_runs.stand_in_edges(time, 6e6 * time, 0.5e-9, 12)
    np.testing.assert_allclose(np.diff(faster), 1 / 606e6, rtol=1e-6)
    with pytest.raises(MeasureError):
        two_runs.stand_in_edges(time, -1e9 * time, 0.5e-9, 12)


def square(time, first_rise, period):
    """1.2 V for the first half of each period from first_rise, with 10 ps edges."""
    phase = ((time - first_rise) / period) % 1.0
    return np.clip(np.minimum(phase, 0.5 - phase) * period / 10e-12 * 1.2 + 0.6, 0.0, 1.2)


def test_whole_loop_release_lets_no_fb_edge_reach_the_pfd_first():
    time = np.arange(0.0, 450e-9, 2e-12)
    # fb rises at 401 ns, just after the nominal release
    fb_period = 19.9e-9
    waves = {"time": time, "fb": square(time, 3.0e-9, fb_period),
             "ref_clk": square(time, 0.05e-9, REF_PERIOD)}
    delay, release = loop.place_reference(waves, 1.2, 0.0, 0.5e-9)
    fb = 3.0e-9 + np.arange(30) * fb_period
    ref = 0.05e-9 + delay + np.arange(30) * REF_PERIOD
    placed = ref[ref > release][0]
    after = fb[fb > release][0]
    assert release >= loop.T_RELEASE
    assert after - placed == pytest.approx(0.5e-9, abs=10e-12)
    assert placed > release


# START LEVELS
RAW = """Title: * start
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	v(vctrl)	voltage
	1	v(s1p)	voltage
	2	v(xvco.vbn)	voltage
	3	v(n.xvco.x0.nsg13_lv_nmos#gp)	voltage
	4	v(xcp.vbn)	voltage
	5	i(vdda)	current
Values:
 0	5.456e-01
	9.985e-01
	5.099e-01
	5.098e-01
	4.200e-01
	-1.5e-03
"""


def test_operating_point_reads_node_voltages_by_net(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(RAW)
    levels = two_runs.operating_point(path)
    assert levels == pytest.approx({"vctrl": 0.5456, "s1p": 0.9985, "xvco.vbn": 0.5099, "xcp.vbn": 0.42})


@pytest.mark.parametrize("text", [
    pytest.param(RAW.replace("Values:", "Data:"), id="no values"),
    pytest.param(RAW.replace("5.099e-01", "5.099e-01x"), id="not a number"),
    pytest.param(RAW.replace("\t-1.5e-03\n", ""), id="short"),
    pytest.param(RAW.replace("No. Points: 1", "No. Points: 2"), id="points"),
])
def test_operating_point_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "start.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        two_runs.operating_point(path)


def op_levels():
    levels = {net: 1.0 for net in two_runs.START_NETS}
    levels.update({"vctrl": 0.55, "xvco.vbn": 0.51, "xc2c1.tail": 0.3, "xc2c2.tail": 0.3,
                   "xc2c3.tail": 0.3, "xc2c4.tail": 0.3, "xcp.vbn": 0.42})
    return levels


def loop_nets():
    inner = ["xvco.vbn", "xc2c1.tail", "xc2c2.tail", "xc2c3.tail", "xc2c4.tail", "xcp.vbn",
             "xdiv.q1", "xpfd.na", "ens", "xlf.vz"]
    return ["vctrl", "fb", "b0"] + [f"xdut.{net}" for net in (*two_runs.START_NETS, *inner)]


def test_start_levels_take_the_op_for_the_ring_and_0_v_for_the_logic():
    text = two_runs.start_levels(op_levels(), loop_nets(), 1.2)
    assert all(line.startswith(".ic ") for line in text.splitlines())
    levels = dict(item[2:].split(")=") for item in text.replace(".ic ", "").split())
    levels = {net: float(level) for net, level in levels.items()}
    assert levels["xdut.xvco.vbn"] == pytest.approx(0.51)
    assert levels["xdut.xcp.vbn"] == pytest.approx(0.42)
    assert levels["xdut.s2p"] == pytest.approx(1.0)
    assert levels["xdut.s1p"] - levels["xdut.s1n"] == pytest.approx(two_runs.STAGE_KICK)
    assert levels["xdut.xdiv.q1"] == levels["xdut.xpfd.na"] == levels["xdut.ens"] == 0.0
    # the filter is preset apart, and nets outside the PLL are the bench's
    assert not {"xdut.xlf.vz", "vctrl", "fb", "b0", "xdut.vctrl"} & set(levels)


def test_start_levels_fail_without_a_cell_of_the_op_or_on_a_foreign_net():
    levels = op_levels()
    del levels["xcp.vbn"]
    with pytest.raises(MeasureError):
        two_runs.start_levels(levels, loop_nets(), 1.2)
    levels = op_levels()
    del levels["ibcp"]
    with pytest.raises(MeasureError):
        two_runs.start_levels(levels, loop_nets(), 1.2)
    with pytest.raises(MeasureError):
        two_runs.start_levels(op_levels(), [net for net in loop_nets() if "xvco" not in net], 1.2)


# OPERATING-POINT PREDICTION
def ring_curve(monkeypatch, sweeps):
    """Band 9's curve 600 MHz + 170 MHz/V and 14 MHz/V^2 about 0.58 V; band 11 reads 650 MHz."""
    def measure_points(points, folder):
        sweeps.append(points)
        freqs = []
        for band, vctrl in points:
            if band == 11:
                freqs.append(650e6)
            else:
                offset = vctrl - 0.58
                freqs.append(600e6 + 170e6 * offset + 14e6 * offset ** 2)
        return freqs

    monkeypatch.setattr(loop.ring, "measure_points", measure_points)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


@pytest.mark.parametrize("points", [3, 5])
def test_predict_fits_the_band_curve(monkeypatch, tmp_path, points):
    sweeps = []
    ring_curve(monkeypatch, sweeps)
    band, vctrl, k, (f0, f1, f2) = loop.predict(600e6, tmp_path, points=points)
    assert band == 9
    assert len(sweeps[1]) == points and sweeps[1][0] == (9, 0.35) and sweeps[1][-1] == (9, pytest.approx(0.85))
    assert vctrl == pytest.approx(0.58, abs=0.002)
    assert f1 == pytest.approx(170e6 + 28e6 * (vctrl - 0.58), rel=1e-6)
    assert f2 == pytest.approx(14e6, rel=1e-6)
    assert k == pytest.approx(170e6 / 600e6, rel=0.05)


def test_predict_refuses_fewer_than_three_points(monkeypatch, tmp_path):
    ring_curve(monkeypatch, [])
    with pytest.raises(ValueError):
        loop.predict(600e6, tmp_path, points=2)
