import numpy as np
import pytest

from benches import measure, model, spice



# WORST CASES
def test_worst_bandwidth_is_the_one_furthest_outside():
    assert model.worst_bandwidth({10: 1.4e6, 12: 3.3e6}) == (12, 3.3e6)
    assert model.worst_bandwidth({12: 3.3e6, 10: 1.4e6}) == (12, 3.3e6)
    assert model.worst_bandwidth({10: 1.45e6, 12: 3.01e6}) == (10, 1.45e6)


def test_worst_bandwidth_inside_is_the_one_nearest_an_edge():
    assert model.worst_bandwidth({10: 1.9e6, 11: 2.2e6, 12: 2.8e6}) == (12, 2.8e6)
    assert model.worst_bandwidth({12: 2.2e6, 10: 1.6e6}) == (10, 1.6e6)
    with pytest.raises(ValueError):
        model.worst_bandwidth({})


def test_worst_margin_is_the_lowest():
    assert model.worst_margin({10: 64.5, 11: 58.0, 12: 61.0}) == (11, 58.0)
    assert model.worst_margin({12: 61.0, 11: 58.0, 10: 64.5}) == (11, 58.0)
    with pytest.raises(ValueError):
        model.worst_margin({})


# KICKS
def test_every_kick_carries_its_charge_and_steps_through_the_cycle():
    times = model.kick_times(600e6)
    assert times.size == model.KICKS
    steps = np.diff(times) * 600e6
    np.testing.assert_allclose(steps, model.KICK_CYCLES + 1 / model.KICKS, rtol=1e-12)
    words = model.kick_source(times[:2]).split("(", 1)[1].rstrip(")").split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(2 * model.KICK_CHARGE, rel=1e-9)


# LOG READING AND EDGES
def test_echoed_figures_are_read_and_a_missing_one_fails():
    log = "noise\npreset_level = 0.5983\nother = 1\n"
    assert model._echoed(log, "preset_level") == pytest.approx(0.5983)
    with pytest.raises(measure.MeasureError):
        model._echoed(log, "bias_vbn")


def test_edge_rate_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.4e-9) * 6e9, 0, 1.2)
    assert model.edge_rate(time, value, 0.5e-9) == pytest.approx(6e9, rel=1e-6)


# LOCK POINTS
def fitted_ring():
    window = np.linspace(0.35, 0.85, 5)
    curve_band = 11
    # band b at mid-window runs at 25 MHz * (13 + b), k = 0.28 /V
    freqs = 25e6 * (13 + curve_band) * np.exp(0.28 * (window - 0.6))
    from model import fits
    return {"scale": (25e6, 1.0), "band": curve_band, "curve": fits.Curve(window, freqs)}


def test_lock_points_of_each_modulus():
    points = model.lock_points(fitted_ring())
    assert [points[n]["band"] for n in (10, 11, 12)] == [7, 9, 11]
    assert points[12]["vctrl"] == pytest.approx(0.6, abs=1e-6)
    assert points[10]["vctrl"] == pytest.approx(0.6 + np.log(500 / 500) / 0.28, abs=1e-6)
    assert points[11]["k"] == pytest.approx(0.28, rel=0.02)


def test_lock_points_follow_the_search_band():
    points = model.lock_points(fitted_ring(), {10: 6, 11: 9, 12: 11})
    assert points[10]["band"] == 6
    assert points[10]["vctrl"] == pytest.approx(0.6 + np.log(500 / 475) / 0.28, abs=1e-4)


def test_pump_current_at_a_lock_point():
    pump = {"window": np.array([0.35, 0.6, 0.85]), "up": np.array([16e-6, 15e-6, 14e-6]),
            "dn": np.array([15e-6, 16e-6, 17e-6])}
    up, dn = model.pump_at(pump, 0.475)
    assert up == pytest.approx(15.5e-6)
    assert dn == pytest.approx(15.5e-6)


# TRANSISTOR COMPARISON
FOUND = {
    "filter": {"r": 36e3, "c1": 16.1e-12, "c2": 0.55e-12},
    "pump": {"window": np.array([0.35, 0.85]), "up": np.full(2, 16e-6), "dn": np.full(2, 16e-6)},
    "pfd": {"up": 235e-12, "dn": 235e-12},
    "div": {"delay": 360e-12},
}
POINT = {"band": 11, "vctrl": 0.6, "k": 0.28}


def fake_loop(monkeypatch, errors, slipped=0, release=0.6):
    from benches import loop as transistor_loop

    def whole_loop(folder, start=None):
        assert start == (11, 0.6)
        return {"errors": errors, "slipped": slipped, "cpu_s": 1.0,
                "vctrl_release_v": release, "vctrl_lock_v": 0.6}

    monkeypatch.setattr(transistor_loop, "whole_loop", whole_loop)
    monkeypatch.setattr(transistor_loop, "print_whole", lambda result: None)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_step_gap_against_the_model_itself_is_zero(monkeypatch, capsys, tmp_path):
    from model import step
    fitted = model.step_loop(FOUND["filter"], FOUND["pump"], FOUND["pfd"], 360e-12, POINT)
    fake_loop(monkeypatch, step.simulate(fitted, 40))
    model.compare_with_transistors(FOUND, POINT, tmp_path)
    assert float(figures(capsys.readouterr().out)["step_err_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_a_release_off_the_lock_point_starts_the_model_there(monkeypatch, capsys, tmp_path):
    from model import step
    fitted = model.step_loop(FOUND["filter"], FOUND["pump"], FOUND["pfd"], 360e-12, POINT)
    fake_loop(monkeypatch, step.simulate(fitted, 40, start_offset=4e-3), release=0.604)
    model.compare_with_transistors(FOUND, POINT, tmp_path)
    printed = figures(capsys.readouterr().out)
    assert float(printed["start_offset_mv"]) == pytest.approx(4.0)
    assert float(printed["step_err_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_step_gap_sees_a_transistor_record_off_by_50_ps(monkeypatch, capsys, tmp_path):
    from model import step
    fitted = model.step_loop(FOUND["filter"], FOUND["pump"], FOUND["pfd"], 360e-12, POINT)
    errors = step.simulate(fitted, 40)
    errors[12] += 50e-12
    fake_loop(monkeypatch, errors)
    model.compare_with_transistors(FOUND, POINT, tmp_path)
    assert float(figures(capsys.readouterr().out)["step_err_pct"]) == pytest.approx(10.0, abs=1e-3)


def test_a_slipped_transistor_loop_prints_no_gap(monkeypatch, capsys, tmp_path):
    fake_loop(monkeypatch, np.zeros(10), slipped=1)
    model.compare_with_transistors(FOUND, POINT, tmp_path)
    captured = capsys.readouterr()
    assert "step_err_pct" not in figures(captured.out)
    assert "slipped" in captured.err


# BIAS BY PART
def test_bias_parts_add_in_power_to_the_bias_share():
    from model import noise
    from model.loop import Loop

    loop = Loop(icp=16e-6, r=36e3, c1=16.1e-12, c2=0.55e-12, k=0.30, fref=50e6, n=12)
    freqs = np.geomspace(1e3, 1e8, 26)
    replica, swing = 4e-12 / freqs, np.full(26, 1e-16)
    found = {"bias": {"noise": {"freqs": freqs, "sum": replica + swing,
                                "lines": {"vbn": replica, "vbp": 4 * swing},
                                "groups": {"replica": replica, "swing": swing}}}}
    grid = noise.grid()
    by_line, by_part = model.bias_parts(found, loop, grid)
    whole = noise.ring_side(loop, grid, noise.frequency_time_noise(grid, 4e-12 / grid + 1e-16))
    assert np.hypot(by_part["replica"], by_part["swing"]) == pytest.approx(
        np.sqrt(noise.integrate(grid, whole)), rel=1e-3)
    assert by_line["vbp"] == pytest.approx(2 * by_part["swing"], rel=1e-6)
    assert by_line["vbn"] == pytest.approx(by_part["replica"], rel=1e-6)
