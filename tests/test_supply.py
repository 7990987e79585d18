import re

import numpy as np
import pytest

from benches import held, supply
from benches.measure import MeasureError

NS = 1e-9
PS = 1e-12
F0 = 600e6
FM = 20e6


def fm_edges(deviation, periods, f0=F0, fm=FM, phase=0.0):
    """Rising edges of a clock whose frequency is f0 + deviation * cos(2 pi fm t + phase)."""
    def cycles(t):
        return f0 * t + deviation / (2 * np.pi * fm) * np.sin(2 * np.pi * fm * t + phase)

    count = np.arange(int(np.ceil(cycles(0.0))), int(cycles(periods / fm)) + 1)
    edges = count / f0
    for _ in range(6):
        edges -= (cycles(edges) - count) / (f0 + deviation * np.cos(2 * np.pi * fm * edges + phase))
    return edges


def square_fm_edges(deviation, periods, f0=F0, fm=FM):
    """Rising edges of a clock at f0 - deviation for the first half of each ripple period, f0 + deviation after."""
    half = 0.5 / fm
    edges, t, phase = [], 0.0, 0.0
    while t < periods / fm:
        frequency = f0 - deviation if (t % (2 * half)) < half else f0 + deviation
        boundary = (np.floor(t / half) + 1) * half
        to_edge = (1 - phase) / frequency
        if t + to_edge <= boundary:
            t += to_edge
            phase = 0.0
            edges.append(t)
        else:
            phase += (boundary - t) * frequency
            t = boundary
    return np.array(edges)


# FOURIER COMPONENT
def test_fourier_reads_amplitude_and_phase_beside_dc_and_a_harmonic():
    time = np.sort(np.concatenate([np.linspace(0, 200 * NS, 4001), np.linspace(3 * NS, 7 * NS, 300)[1:-1]]))
    value = 1.2 + 0.01 * np.cos(2 * np.pi * FM * time + 0.3) + 0.02 * np.cos(2 * np.pi * 3 * FM * time)
    component = supply.fourier(time, value, FM, 50 * NS, 2)
    assert abs(component) == pytest.approx(0.01, rel=1e-4)
    assert np.angle(component) == pytest.approx(0.3, abs=1e-3)


def test_fourier_phase_tells_sine_from_cosine():
    time = np.linspace(0, 100 * NS, 5001)
    component = supply.fourier(time, 0.005 * np.sin(2 * np.pi * FM * time), FM, 0.0, 2)
    assert component.real == pytest.approx(0.0, abs=1e-7)
    assert component.imag == pytest.approx(-0.005, rel=1e-4)


def test_fourier_of_a_square_wave_is_its_fundamental():
    time = np.linspace(0, 100 * NS, 20001)
    square = np.where((time * FM) % 1 < 0.5, 0.01, -0.01)
    assert abs(supply.fourier(time, square, FM, 0.0, 2)) == pytest.approx(4 / np.pi * 0.01, rel=1e-3)


@pytest.mark.parametrize("start, periods", [(60 * NS, 2), (-1 * NS, 1), (0.0, 1.5), (0.0, 0)])
def test_fourier_refuses_a_window_outside_the_run_or_of_part_periods(start, periods):
    time = np.linspace(0, 100 * NS, 5001)
    with pytest.raises(MeasureError):
        supply.fourier(time, np.cos(2 * np.pi * FM * time), FM, start, periods)


def test_fourier_refuses_a_garbled_wave():
    time = np.linspace(0, 100 * NS, 5001)
    value = np.cos(2 * np.pi * FM * time)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        supply.fourier(time, value, FM, 0.0, 2)


# FREQUENCY COMPONENT
def test_frequency_component_of_a_known_fm():
    edges = fm_edges(1e6, 6)
    component = supply.frequency_component(edges, FM, 100 * NS, 4)
    assert abs(component) == pytest.approx(1e6, rel=0.01)
    assert component.real == pytest.approx(1e6, rel=0.01)


def test_frequency_component_follows_the_modulation_phase():
    # A frequency low at t = 0 gives a component of the opposite sign.
    edges = fm_edges(-2e6, 6)
    component = supply.frequency_component(edges, FM, 100 * NS, 4)
    assert component.real == pytest.approx(-2e6, rel=0.01)


def test_frequency_component_needs_edges_in_the_window():
    with pytest.raises(MeasureError):
        supply.frequency_component(fm_edges(1e6, 2), FM, 150 * NS, 4)


# TIME-INTERVAL ERROR
def test_tie_of_a_sine_fm():
    # 1 MHz deviation at 20 MHz on 600 MHz: deviation / (pi fm f0) = 26.53 ps pk-pk.
    # The window starts at a peak of the error, where the best-fit clock is
    # exactly f0. From a zero crossing the fit tilts, which adds 15% in 4 periods.
    edges = fm_edges(1e6, 7)
    tie = supply.tie_pp(edges, 112.5 * NS, 312.5 * NS)
    assert tie == pytest.approx(1e6 / (np.pi * FM * F0), rel=0.01)
    assert tie == pytest.approx(26.53 * PS, rel=0.01)
    tilted = supply.tie_pp(edges, 100 * NS, 300 * NS)
    assert tilted == pytest.approx(1.149 * tie, rel=0.005)


def test_tie_of_a_square_droop():
    # Half a ripple period 1 MHz slow, half 1 MHz fast: 25 ns * 1/600 = 41.7 ps pk-pk.
    edges = square_fm_edges(1e6, 4)
    assert supply.tie_pp(edges, 0.0, 200 * NS) == pytest.approx(25 * NS / 600, rel=0.03)


def test_tie_ignores_a_steady_frequency_offset():
    edges = np.arange(200) / 601.3e6 + 7 * NS
    assert supply.tie_pp(edges, 0.0, 1e-6) == pytest.approx(0.0, abs=1e-18)


def test_tie_of_one_late_edge():
    edges = np.arange(101) / F0
    edges[50] += 10 * PS
    error = supply.time_interval_error(edges)
    assert error[50] == pytest.approx(10 * PS * (1 - 1 / 101), rel=1e-3)
    assert np.ptp(error) == pytest.approx(10 * PS, rel=1e-6)


@pytest.mark.parametrize("edges", [[], [1 * NS, 2 * NS], [1 * NS, 3 * NS, 2 * NS], [1 * NS, np.nan, 3 * NS]])
def test_tie_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(MeasureError):
        supply.time_interval_error(np.array(edges))


def test_tie_window_must_hold_edges():
    with pytest.raises(MeasureError):
        supply.tie_pp(np.arange(100) / F0, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        supply.tie_pp(np.arange(100) / F0, 100 * NS, 50 * NS)


# FIGURES OF A RUN
def synthetic_run(ripple=0.01, deviation=1e6, periods=supply.SETTLE_PERIODS + supply.JUDGED_PERIODS):
    """vdda with a cosine ripple, and o1 modulated so that its error peaks where the judged window starts."""
    stop = supply.INJECTOR_DELAY + periods / FM + 5 * NS
    start = supply.INJECTOR_DELAY + supply.SETTLE_PERIODS / FM
    time = np.arange(0.0, stop, 10 * PS)
    cycles = F0 * time + deviation / (2 * np.pi * FM) * np.cos(2 * np.pi * FM * (time - start))
    return {
        "time": time,
        "v(vdda)": 1.2 + ripple * np.cos(2 * np.pi * FM * time),
        "v(o1)": 0.6 + 0.6 * np.sin(2 * np.pi * cycles),
    }


def test_supply_figures_of_a_known_run():
    figures = supply.supply_figures(synthetic_run(), 1.2, supply.SETTLE_PERIODS, supply.JUDGED_PERIODS)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["ripple_pp_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vdda_mean_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["f_mhz"] == pytest.approx(600.0, rel=1e-3)
    assert figures["ks_mhz_per_v"] == pytest.approx(100.0, rel=0.01)
    assert figures["sij_pp_ps"] == pytest.approx(26.53, rel=0.02)


def test_supply_figures_scale_with_the_ripple():
    figures = supply.supply_figures(synthetic_run(ripple=0.02, deviation=0.5e6), 1.2, 3, 4)
    assert figures["ripple_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["ks_mhz_per_v"] == pytest.approx(25.0, rel=0.01)
    assert figures["sij_pp_ps"] == pytest.approx(26.53 / 2, rel=0.02)


def test_supply_figures_read_ratio_and_harmonics():
    # cos x + 0.5 cos 2x swings from -0.75 to 1.5, so 22.5 mV pk-pk for 20 mV at 20 MHz.
    waves = synthetic_run()
    time = waves["time"]
    waves["v(vdda)"] = waves["v(vdda)"] + 0.005 * np.cos(4 * np.pi * FM * time)
    figures = supply.supply_figures(waves, 1.2, 3, 4)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["ripple_pp_mv"] == pytest.approx(22.5, rel=1e-3)
    assert figures["ripple_ratio"] == pytest.approx(1.125, rel=1e-3)
    assert figures["ripple_h2_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ripple_h3_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["ripple_h10_mv"] == pytest.approx(0.0, abs=1e-3)


def test_supply_figures_ratio_of_a_sine_is_one():
    figures = supply.supply_figures(synthetic_run(), 1.2, 3, 4)
    assert figures["ripple_ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("name", ["v(vdda)", "v(o1)", "time"])
def test_supply_figures_refuse_a_run_without_a_vector(name):
    waves = synthetic_run()
    del waves[name]
    with pytest.raises(MeasureError):
        supply.supply_figures(waves, 1.2, 3, 4)


def test_supply_figures_refuse_a_quiet_supply():
    with pytest.raises(MeasureError):
        supply.supply_figures(synthetic_run(ripple=0.0), 1.2, 3, 4)


def test_supply_figures_refuse_a_run_that_is_too_short():
    with pytest.raises(MeasureError):
        supply.supply_figures(synthetic_run(periods=5), 1.2, 3, 4)


# OPERATING POINT
def test_next_control_from_one_point_uses_the_gain():
    assert supply.next_control([(0.6, 580e6)], 600e6, gain=0.3) == pytest.approx(0.6 + np.log(600 / 580) / 0.3)
    assert supply.next_control([(0.6, 620e6)], 600e6, gain=0.3) < 0.6


def test_next_control_secant_lands_on_an_exponential_curve():
    # f = 500 MHz * exp(0.3 (vctrl - 0.35)) reaches 600 MHz at 0.35 + ln(1.2) / 0.3.
    def curve(vctrl):
        return 500e6 * np.exp(0.3 * (vctrl - 0.35))

    points = [(0.35, curve(0.35)), (0.85, curve(0.85)), (0.2, curve(0.2))]
    expected = 0.35 + np.log(1.2) / 0.3
    assert supply.next_control(points, 600e6) == pytest.approx(expected, abs=1e-12)
    assert supply.next_control(points[::-1], 600e6) == pytest.approx(expected, abs=1e-12)


def test_next_control_takes_the_two_points_nearest_the_target():
    # The far point lies off the line through the near two and must not count.
    points = [(0.6, 590e6), (0.65, 610e6), (1.0, 900e6)]
    slope = np.log(610 / 590) / 0.05
    expected = 0.65 + np.log(600 / 610) / slope
    assert supply.next_control(points, 600e6) == pytest.approx(expected, abs=1e-12)
    assert supply.next_control(points[::-1], 600e6) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("points", [[], [(0.6, 600e6), (0.7, 580e6)], [(0.6, 590e6), (0.6, 610e6)],
                                    [(0.6, 0.0)]])
def test_next_control_refuses_points_without_a_rising_slope(points):
    with pytest.raises(MeasureError):
        supply.next_control(points, 600e6)


# INJECTOR SCALE
def test_next_scale_from_one_point_is_proportional():
    assert supply.next_scale([(10.0, 10.2)], 20.4) == pytest.approx(20.0)
    assert supply.next_scale([(10.0, 40.8)], 20.4) == pytest.approx(5.0)


def test_next_scale_lands_on_a_power_law():
    # ripple = 3 * scale ** 0.7 reaches 20.4 mV at (20.4 / 3) ** (1 / 0.7) = 15.45.
    def ripple(scale):
        return 3 * scale ** 0.7

    points = [(8.0, ripple(8.0)), (30.0, ripple(30.0)), (1.0, ripple(1.0))]
    expected = (20.4 / 3) ** (1 / 0.7)
    assert supply.next_scale(points, 20.4) == pytest.approx(expected, rel=1e-9)
    assert supply.next_scale(points[::-1], 20.4) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("points", [[], [(10.0, 20.0), (20.0, 15.0)], [(10.0, 15.0), (10.0, 18.0)],
                                    [(10.0, 0.0)], [(-1.0, 5.0)]])
def test_next_scale_refuses_points_without_a_rising_slope(points):
    with pytest.raises(MeasureError):
        supply.next_scale(points, 20.4)


def test_next_band_from_the_span_law():
    # (13 + 11) * (600 / 500) ** (1 / 0.85) - 13 = 16.9, and 7.0 from 700 MHz
    assert supply.next_band({11: 500e6}, 600e6) == 17
    assert supply.next_band({11: 600e6}, 600e6) == 11
    assert supply.next_band({11: 700e6}, 600e6) == 7


def test_next_band_fits_the_measured_bands_in_either_order():
    # f = 25 MHz * (13 + band): the exponent fitted is 1, and 600 MHz is band 11.
    one = supply.next_band({9: 550e6, 15: 700e6}, 600e6)
    two = supply.next_band({15: 700e6, 9: 550e6}, 600e6)
    assert one == two == 11


def test_next_band_stays_in_the_code_range():
    assert supply.next_band({11: 100e6}, 600e6) == 31
    assert supply.next_band({11: 5e9}, 600e6) == 0


def test_next_band_refuses_bands_that_fall_with_the_code():
    with pytest.raises(MeasureError):
        supply.next_band({9: 700e6, 15: 550e6}, 600e6)
    with pytest.raises(MeasureError):
        supply.next_band({}, 600e6)


# FIXTURE
def component(deck, name):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    return float(line.split()[-1])


def test_fixture_states_the_bond_wire_and_injector():
    deck = supply.fixture(11, 0.6, 1.2, injector=5.0)
    assert component(deck, "lwire") == pytest.approx(0.1e-9)
    assert component(deck, "rwire") == pytest.approx(50e-3)
    assert re.search(r"^rwire vsup nwire", deck, re.M) and re.search(r"^lwire nwire vdda", deck, re.M)
    assert re.search(r"^xrf vdda vinj 0 rsil ", deck, re.M)
    assert re.search(r"^xcf vinj 0 cap_cmim ", deck, re.M)
    assert re.search(r"^xmip inj clk vinj vinj sg13_lv_pmos", deck, re.M)


def geometry(deck, name):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    sizes = dict(word.split("=") for word in line.split() if "=" in word)
    return {key: float(value.rstrip("u")) * (1e-6 if value.endswith("u") else 1) for key, value in sizes.items()}


@pytest.mark.parametrize("scale", [0.5, 5.0, 18.0])
def test_injector_load_scales_and_its_filter_does_not(scale):
    deck = supply.injector_lines(scale, 1.2)
    assert geometry(deck, "xrinj")["w"] == pytest.approx(9e-6 * scale, rel=1e-3)
    assert geometry(deck, "xcinj")["w"] == pytest.approx(1000e-6 * scale, rel=1e-3)
    assert geometry(deck, "xrinj")["l"] == geometry(supply.injector_lines(1.0, 1.2), "xrinj")["l"]
    assert geometry(deck, "xrf") == geometry(supply.injector_lines(1.0, 1.2), "xrf")
    assert geometry(deck, "xcf") == geometry(supply.injector_lines(1.0, 1.2), "xcf")
    assert geometry(deck, "xmip")["w"] == pytest.approx(2000e-6 * scale, rel=1e-3)


def test_injector_clock_has_slow_edges_and_half_duty():
    deck = supply.injector_lines(5.0, 1.2)
    pulse = re.search(r"pulse\(([^)]*)\)", deck).group(1).split()
    low, high, delay, rise, fall, width, period = (float(word) for word in pulse)
    assert (low, high) == (0.0, 1.2)
    assert rise == fall == pytest.approx(5e-9)
    assert period == pytest.approx(50e-9)
    assert width + (rise + fall) / 2 == pytest.approx(period / 2)


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan")])
def test_injector_refuses_a_scale_that_is_not_positive(scale):
    with pytest.raises(MeasureError):
        supply.injector_lines(scale, 1.2)


def test_fixture_without_injector_feeds_vdda_directly():
    deck = supply.fixture(11, 0.6, 1.2)
    assert re.search(r"^vdda vdda 0 1.2$", deck, re.M)
    assert "lwire" not in deck and "xmip" not in deck


# KS BY LINE
def test_band_weights_split_each_group_by_fingers():
    # Band 9 switches in copies 0 and 3: 13 + 1 + 8 fingers.
    weights = supply.band_weights(9)
    assert weights["vsg"] == pytest.approx({"vbp": 13 / 22, "vbp0": 1 / 22, "vbp3": 8 / 22})
    assert weights["vbc"] == pytest.approx({"vbc": 13 / 22, "vbc0": 1 / 22, "vbc3": 8 / 22})
    assert weights["vbn"] == {"vbn": 1.0}
    assert supply.band_weights(0)["vsg"] == {"vbp": 1.0}
    assert sum(supply.band_weights(31)["vbc"].values()) == pytest.approx(1.0)


def band_transfers(value, vbp=0.9):
    transfers = {node: np.full(2, value, dtype=complex) for node in held.BIAS_NODES}
    for node in held.BIAS_NODES:
        if node.startswith("vbp"):
            transfers[node] = np.full(2, vbp, dtype=complex)
    return transfers


def test_ks_parts_of_known_slopes_and_transfers():
    # Band 0, 600 MHz; vbp follows vdda by 0.9, so VSG moves by -0.1 of vdda.
    slopes = {"vbp": -0.01, "vbn": -0.02, "vbc": 0.004, "vdda": -0.0003}
    transfers = band_transfers(0.0)
    transfers["vbp"] = np.array([0.9, 0.8])
    transfers["vbn"] = np.array([0.05j, 0.1j])
    transfers["vbc"] = np.array([0.1, 0.2])
    parts = supply.ks_by_line(slopes, transfers, 600e6, 0)
    assert parts["vsg"] == pytest.approx(600e6 * -0.01 * np.array([-0.1, -0.2]))
    assert parts["vbn"] == pytest.approx(600e6 * -0.02 * np.array([0.05j, 0.1j]))
    assert parts["vbc"] == pytest.approx(600e6 * 0.004 * np.array([0.1, 0.2]))
    assert parts["ring"] == pytest.approx(600e6 * np.array([-0.0103, -0.0103]))
    assert abs(parts["vsg"][0]) / 1e6 == pytest.approx(0.6)


def test_ks_weights_the_copies_by_their_fingers():
    # Band 8: vbp on 13 fingers at 0.9, vbp3 on 8 at 0.8; VSG moves by (13 * 0.1 + 8 * 0.2) / 21.
    slopes = {"vbp": -0.01, "vbn": 0.0, "vbc": 0.0, "vdda": 0.0}
    transfers = band_transfers(0.0)
    transfers["vbp3"] = np.full(2, 0.8, dtype=complex)
    parts = supply.ks_by_line(slopes, transfers, 1e9, 8)
    assert parts["vsg"] == pytest.approx(np.full(2, 1e9 * -0.01 * -(13 * 0.1 + 8 * 0.2) / 21))


def test_ks_total_is_the_sum_of_every_line_as_it_moves():
    rng = np.random.default_rng(3)
    slopes = {line: float(rng.normal(0, 0.01)) for line in ("vbp", "vbn", "vbc", "vdda")}
    transfers = {node: rng.normal(0, 1, 2) + 1j * rng.normal(0, 1, 2) for node in held.BIAS_NODES}
    parts = supply.ks_by_line(slopes, transfers, 600e6, 9)
    shares = supply.band_weights(9)
    moved = {group: sum(share * transfers[line] for line, share in shares[group].items()) for group in shares}
    direct = 600e6 * (slopes["vdda"] + slopes["vbp"] * moved["vsg"] + slopes["vbn"] * moved["vbn"]
                      + slopes["vbc"] * moved["vbc"])
    assert parts["total"] == pytest.approx(direct)


def test_ks_with_the_loads_following_vdda_is_the_ring_and_the_lower_lines():
    slopes = {"vbp": 0.02, "vbn": -0.01, "vbc": 0.0, "vdda": 0.001}
    parts = supply.ks_by_line(slopes, band_transfers(0.0, vbp=1.0), 500e6, 9)
    assert np.all(parts["vsg"] == 0)
    assert parts["total"] == pytest.approx(parts["ring"])
    assert parts["ring"][0].real == pytest.approx(500e6 * 0.021)


def test_ks_refuses_a_missing_slope_or_transfer():
    slopes = {"vbp": 0.02, "vbn": -0.01, "vbc": 0.0, "vdda": 0.001}
    transfers = band_transfers(0.1)
    with pytest.raises(MeasureError):
        supply.ks_by_line({k: v for k, v in slopes.items() if k != "vdda"}, transfers, 6e8, 9)
    del transfers["vbc3"]
    with pytest.raises(MeasureError):
        supply.ks_by_line(slopes, transfers, 6e8, 9)
    with pytest.raises(MeasureError):
        supply.ks_by_line(slopes, band_transfers(0.1), 0.0, 9)


def test_grouped_deck_steps_each_copy_with_its_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    body = ["X1 s1n vbp3 vdda vdda sg13_lv_pmos w=0.5u l=0.26u",
            "X2 s1n vbc0 x1_tail vss sg13_lv_nmos w=2u l=0.26u",
            "X3 vbn xbias_na vdda vdda sg13_lv_pmos w=4u l=2u"]
    netlist.write_text("\n".join([".subckt vco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda vss",
                                  *body, ".ends vco"]) + "\n")
    levels = {node: 0.5 for node in held.BIAS_NODES}
    deck, segments = supply.grouped_deck(str(netlist), 1.2, levels, 9, 600e6)
    assert [segment[2] for segment in segments] == [None, "vbp", "vbp", "vbn", "vbn", "vbc", "vbc", "vdda", "vdda"]
    sources = {line.split()[1]: line for line in deck.splitlines() if line.startswith("vhold_")}
    first_step = f"{segments[1][0]:.6e}"
    for line in ("vbp", "vbp0", "vbp3"):
        assert first_step in sources[line]
    for line in ("vbp1", "vbn", "vbc", "vbc3"):
        assert first_step not in sources[line]
    assert f"{segments[5][0]:.6e}" in sources["vbc3"]
    assert re.search(r"^vdda vdda 0 pwl\(", deck, re.M)


def band_levels(band, vdd=1.2):
    levels = {node: 0.5 for node in held.BIAS_NODES}
    for k in range(5):
        if not (band >> k) & 1:
            levels[f"vbp{k}"] = vdd
            levels[f"vbc{k}"] = 0.0
    return levels


def test_off_band_lines_must_sit_on_their_rails():
    supply.check_off_lines(9, band_levels(9), 1.2)
    for line, level in (("vbp1", 1.1), ("vbc4", 0.05), ("vbp2", 0.325)):
        levels = band_levels(9)
        levels[line] = level
        with pytest.raises(MeasureError):
            supply.check_off_lines(9, levels, 1.2)


def ac_table(frequencies=supply.KS_HZ):
    waves = {"frequency": np.array(frequencies, dtype=float)}
    for index, node in enumerate(held.BIAS_NODES):
        waves[f"re_{node}"] = np.full(len(frequencies), 0.1 * index)
        waves[f"im_{node}"] = np.full(len(frequencies), -0.01 * index)
    return waves


def test_read_transfers_pairs_real_and_imaginary_parts():
    transfers = supply.read_transfers(ac_table())
    index = held.BIAS_NODES.index("vbn")
    assert transfers["vbn"] == pytest.approx(np.full(len(supply.KS_HZ), 0.1 * index - 0.01j * index))


def test_read_transfers_picks_the_ks_frequencies_off_a_grid():
    grid = np.arange(20e6, 101e6, 10e6)
    waves = ac_table(grid)
    waves["re_vbn"] = grid / 1e7
    assert supply.read_transfers(waves)["vbn"].real == pytest.approx([2.0, 4.0, 6.0, 8.0, 10.0])


def test_read_transfers_refuses_a_missing_line_or_the_wrong_frequencies():
    waves = ac_table()
    del waves["im_vbc"]
    with pytest.raises(MeasureError):
        supply.read_transfers(waves)
    with pytest.raises(MeasureError):
        supply.read_transfers(ac_table((20e6, 30e6)))


def test_transfer_deck_puts_ac_on_vdda_and_reads_every_line():
    deck = supply.transfer_deck(9, 0.58, 1.2, "transfers.txt")
    assert re.search(r"^vdda vdda 0 1.2 ac 1$", deck, re.M)
    assert re.search(r"^ac lin 9 2.0000e\+07 1.0000e\+08$", deck, re.M)
    assert "lwire" not in deck and "xmip" not in deck
    for node in held.BIAS_NODES:
        assert f"echo line_{node} = " in deck and f"re_{node} im_{node}" in deck


# BENCH
def test_bench_fails_when_it_cannot_simulate(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main() == 1
