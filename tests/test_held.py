import numpy as np
import pytest

from benches import held, spice

LEVELS = {node: 0.1 * index for index, node in enumerate(held.BIAS_NODES)}
F0 = 600e6


def edges_for(segments, slopes, frequency=F0, step=held.STEP_V, jitter=0.0):
    """Rising and falling edges of a ring whose ln f moves by slope * offset in each segment."""
    rng = np.random.default_rng(1)
    rises, time = [], held.START
    for start, end, line, offset in segments:
        rate = frequency * np.exp(slopes.get(line, 0.0) * offset) if line else frequency
        time = max(time, start)
        while time < end:
            rises.append(time)
            time += 1 / rate
    rises = np.array(rises) + jitter * rng.standard_normal(len(rises))
    return [rises + shift / frequency for shift in (0, 0.4, 0.25, 0.65)]


def test_sensitivities_return_a_known_slope_and_sign():
    lines = ("vbn", "vbp", "vdda")
    known = {"vbn": -11.4, "vbp": -7.45, "vdda": -0.1}
    segments = held.schedule(lines, F0)
    series = edges_for(segments, known)
    slopes, nominal = held.sensitivities(series, segments, F0)
    assert nominal == pytest.approx(F0, rel=1e-9)
    for line, slope in known.items():
        assert slopes[line] == pytest.approx(slope, rel=1e-3)


def test_a_swapped_step_flips_the_slope():
    lines = ("vbn",)
    segments = held.schedule(lines, F0)
    swapped = [(start, end, line, -offset if line else offset)
               for start, end, line, offset in segments]
    series = edges_for(swapped, {"vbn": -11.4})
    slopes, _ = held.sensitivities(series, segments, F0)
    assert slopes["vbn"] == pytest.approx(11.4, rel=1e-3)


def test_segments_without_edges_fail():
    segments = held.schedule(("vbn", "vbc"), F0)
    series = edges_for(segments, {})
    cut = segments[3][0]
    with pytest.raises(held.SensitivityError):
        held.sensitivities([edges[edges < cut] for edges in series], segments, F0)


def test_a_line_with_one_step_fails():
    segments = held.schedule(("vbn",), F0)
    series = edges_for(segments, {})
    with pytest.raises(held.SensitivityError):
        held.sensitivities(series, segments[:-1], F0)


def test_step_wave_steps_only_its_own_segments():
    segments = held.schedule(("vbn", "vbc"), F0)
    words = held.step_wave(0.5, "vbc", segments)[4:-1].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    middle = [(start + end) / 2 for start, end, _, _ in segments]
    values = np.interp(middle, points[:, 0], points[:, 1])
    np.testing.assert_allclose(values, [0.5, 0.5, 0.5, 0.5 + held.STEP_V, 0.5 - held.STEP_V])


def test_unknown_lines_are_refused(tmp_path):
    with pytest.raises(held.SensitivityError):
        held.run_sensitivities(tmp_path, 1.2, LEVELS, F0, lines=("vbx",))
    with pytest.raises(held.SensitivityError):
        held.run_sensitivities(tmp_path, 1.2, LEVELS, F0, lines=("vbn",), follow=("vbp",))


def test_a_line_that_follows_the_supply_steps_with_it(cases):
    deck, segments = held.sensitivity_deck(cases / "model_vco.spice", 1.2, LEVELS,
                                           ("vbn", "vdda"), F0, follow=("vbp",))
    supply = next(line for line in deck.splitlines() if line.startswith("vdda "))
    follower = next(line for line in deck.splitlines() if line.startswith("vhold_vbp "))
    middle = [(start + end) / 2 for start, end, _, _ in segments]
    for line, level in ((supply, 1.2), (follower, LEVELS["vbp"])):
        points = np.array(line.split("(", 1)[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
        assert np.all(np.diff(points[:, 0]) > 0)
        np.testing.assert_allclose(np.interp(middle, points[:, 0], points[:, 1]),
                                   level + np.array([0, 0, 0, 0.003, -0.003]))


def test_held_vco_takes_out_rbias_and_holds_every_bias_line(cases):
    text = held.held_vco(cases / "model_vco.spice", LEVELS, {"vbn": "pwl(0 0.1 1n 0.2)"})
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "vco_held"]
    assert lines[-1].startswith(".ends")
    assert not any(line.lower().startswith(("xbias", "+")) for line in lines)
    assert "vhold_vbn vbn vss pwl(0 0.1 1n 0.2)" in lines
    for node, level in LEVELS.items():
        if node != "vbn":
            assert f"vhold_{node} {node} vss {level:.6f}" in lines


def test_held_vco_fails_without_a_vco_or_its_bias(cases, tmp_path):
    with pytest.raises(spice.SimulationError):
        held.held_vco(cases / "model_vco_nobias.spice", LEVELS)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(spice.SimulationError):
        held.held_vco(empty, LEVELS)


def test_held_vco_takes_rbias_out_of_the_extracted_vco():
    text = held.held_vco("tests/cases/vco_flat.spice", LEVELS)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "vco_held"]
    assert not any("xbias_" in line for line in lines)
    assert not any(line.startswith(("X90 ", "X91 ", "X92 ")) for line in lines)
    assert "Cw2 s1p vss 0.4e-15" in lines
    assert "Cw4 s2n vbn 0.6e-15" in lines
    assert not any(line.startswith("Cw3 ") for line in lines)
    assert sum(line.startswith("X") for line in lines) == 4 * 8
    for node, level in LEVELS.items():
        assert f"vhold_{node} {node} vss {level:.6f}" in lines


def test_ring_power_is_the_mean_over_whole_periods():
    time = np.linspace(0, 10e-9, 2001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 600e6 * time))
    edges = np.arange(1, 6) / 600e6
    assert held.ring_power(time, current, 1.2, edges) == pytest.approx(1.2e-3, rel=1e-3)
    with pytest.raises(held.SensitivityError):
        held.ring_power(time, -current, 1.2, edges)
    with pytest.raises(held.SensitivityError):
        held.ring_power(time, current, 1.2, edges[:1])
