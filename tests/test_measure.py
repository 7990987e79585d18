import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

NS = 1e-9
TOP = 1.2
MID = TOP / 2


def pulse_wave(rises, falls, end, edge=20e-12):
    """Piecewise-linear clock from 0 to TOP whose edges cross MID at the given times.

    Every corner of the wave is a sample, so linear interpolation between
    samples is exact.
    """
    events = sorted([(when, TOP) for when in rises] + [(when, 0.0) for when in falls])
    level = TOP - events[0][1]
    times, values = [0.0], [level]
    for when, new in events:
        times += [when - edge / 2, when + edge / 2]
        values += [level, new]
        level = new
    times.append(end)
    values.append(level)
    grid = np.union1d(times, np.linspace(0.0, end, 2001))
    return grid, np.interp(grid, times, values)


def sawtooth(cycles=3):
    """Rises from 0 to 1 over 8 ns, falls back over 2 ns."""
    corners = np.arange(cycles + 1) * 10 * NS
    times = np.sort(np.concatenate([corners, corners[:-1] + 8 * NS]))
    values = np.where(np.isin(times, corners), 0.0, 1.0)
    grid = np.union1d(times, np.linspace(0.0, corners[-1], 3001))
    return grid, np.interp(grid, times, values)


BAD_WAVES = [
    pytest.param([], [], id="empty"),
    pytest.param([0.0], [0.0], id="one point"),
    pytest.param([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], id="nan value"),
    pytest.param([0.0, np.nan, 2.0], [0.0, 1.0, 1.0], id="nan time"),
    pytest.param([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], id="time goes back"),
    pytest.param([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], id="time stands still"),
    pytest.param([0.0, 1.0, 2.0], [0.0, 1.0], id="lengths differ"),
    pytest.param([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 0.0]], id="two-dimensional"),
]


# CROSSINGS
def test_crossings_of_asymmetric_wave_differ_by_edge():
    time, value = sawtooth()
    rises = measure.crossings(time, value, 0.25, "rise")
    falls = measure.crossings(time, value, 0.25, "fall")
    np.testing.assert_allclose(rises, [2 * NS, 12 * NS, 22 * NS], rtol=0, atol=1e-18)
    np.testing.assert_allclose(falls, [9.5 * NS, 19.5 * NS, 29.5 * NS], rtol=0, atol=1e-18)


def test_crossings_default_to_rising_edges():
    time, value = sawtooth()
    np.testing.assert_array_equal(measure.crossings(time, value, 0.25),
                                  measure.crossings(time, value, 0.25, "rise"))


def test_crossings_follow_the_level():
    time, value = sawtooth(cycles=1)
    assert measure.crossings(time, value, 0.75, "rise")[0] == pytest.approx(6 * NS, abs=1e-18)
    assert measure.crossings(time, value, 0.75, "fall")[0] == pytest.approx(8.5 * NS, abs=1e-18)


def test_crossings_interpolate_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.6, "rise"), [1.5])
    np.testing.assert_allclose(measure.crossings(time, value, 0.6, "fall"), [2.4])


def test_crossings_of_flat_wave_are_empty():
    time = np.linspace(0, 1, 10)
    assert measure.crossings(time, np.zeros(10), 0.5).size == 0


@pytest.mark.parametrize("time, value", BAD_WAVES)
def test_crossings_reject_bad_waves(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_reject_unknown_edge_and_bad_level():
    time, value = sawtooth()
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings(time, value, np.nan)


def test_differential_crossings_follow_the_sign_of_plus_minus_minus():
    frequency, phase = 500e6, 0.3
    time = np.linspace(0, 4 / frequency, 4001)
    swing = 0.3 * np.sin(2 * np.pi * frequency * time + phase)
    plus, minus = 0.6 + swing, 0.6 - swing
    rise_expected = (2 * np.pi * np.arange(1, 5) - phase) / (2 * np.pi * frequency)
    fall_expected = (np.pi + 2 * np.pi * np.arange(0, 4) - phase) / (2 * np.pi * frequency)
    tolerance = 1e-4 / frequency
    np.testing.assert_allclose(measure.differential_crossings(time, plus, minus, "rise"),
                               rise_expected, rtol=0, atol=tolerance)
    np.testing.assert_allclose(measure.differential_crossings(time, plus, minus, "fall"),
                               fall_expected, rtol=0, atol=tolerance)
    np.testing.assert_allclose(measure.differential_crossings(time, minus, plus, "rise"),
                               fall_expected, rtol=0, atol=tolerance)


def test_differential_crossings_ignore_common_mode():
    time = np.linspace(0, 3, 301)
    plus = 0.6 + 0.1 * (time - 0.3)
    minus = 0.9 - 0.1 * (time - 0.3)
    common = 0.8 * time
    expected = measure.differential_crossings(time, plus, minus)
    np.testing.assert_allclose(measure.differential_crossings(time, plus + common, minus + common),
                               expected, rtol=0, atol=1e-12)
    assert expected[0] == pytest.approx(1.8, abs=1e-12)


@pytest.mark.parametrize("time, value", BAD_WAVES)
def test_differential_crossings_reject_bad_waves(time, value):
    with pytest.raises(MeasureError):
        measure.differential_crossings(time, value, value)


def test_differential_crossings_reject_a_bad_minus_leg():
    with pytest.raises(MeasureError):
        measure.differential_crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [0.5, np.nan, 0.5])


def test_differential_crossings_reject_unequal_legs():
    with pytest.raises(MeasureError):
        measure.differential_crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [1.0, 0.0])


# PERIOD AND FREQUENCY
def test_period_and_frequency_of_a_clock():
    rises = 2 * NS * np.arange(1, 9)
    time, value = pulse_wave(rises, rises + 0.7 * NS, 18 * NS)
    edges = measure.crossings(time, value, MID)
    assert measure.period(edges) == pytest.approx(2 * NS, rel=1e-9)
    assert measure.frequency(edges) == pytest.approx(500e6, rel=1e-9)


def test_period_skips_the_first_edges():
    edges = np.array([0.0, 5.0, 7.0, 9.0, 11.0]) * NS
    assert measure.period(edges) == pytest.approx(2.75 * NS)
    assert measure.period(edges, skip=1) == pytest.approx(2 * NS)
    assert measure.frequency(edges, skip=1) == pytest.approx(500e6)


@pytest.mark.parametrize("edges", [
    pytest.param([], id="empty"),
    pytest.param([1.0, 2.0], id="two edges"),
    pytest.param([1.0, np.nan, 3.0], id="nan"),
    pytest.param([1.0, 3.0, 2.0, 4.0], id="not increasing"),
])
def test_period_rejects_too_few_or_bad_edges(edges):
    with pytest.raises(MeasureError):
        measure.period(edges)
    with pytest.raises(MeasureError):
        measure.frequency(edges)


def test_period_rejects_too_few_edges_after_skip():
    with pytest.raises(MeasureError):
        measure.period([1.0, 2.0, 3.0, 4.0], skip=2)


# DUTY
def test_duty_reads_the_high_share_not_the_low():
    rises = 10 * NS * np.arange(4) + 1 * NS
    time, value = pulse_wave(rises, rises + 3 * NS, 40 * NS)
    assert measure.duty(time, value, MID) == pytest.approx(0.30, abs=1e-9)
    assert measure.duty(time, TOP - value, MID) == pytest.approx(0.70, abs=1e-9)


def test_duty_averages_whole_periods_after_skip():
    rises = 10 * NS * np.arange(5)
    highs = np.array([9.0, 2.0, 4.0, 3.0, 5.0]) * NS
    time, value = pulse_wave(rises, rises + highs, 50 * NS)
    assert measure.duty(time, value, MID) == pytest.approx(np.mean([0.9, 0.2, 0.4, 0.3]), abs=1e-9)
    assert measure.duty(time, value, MID, skip=1) == pytest.approx(0.3, abs=1e-9)


def test_duty_rejects_less_than_one_period():
    rises = np.array([1.0]) * NS
    time, value = pulse_wave(rises, rises + 3 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        measure.duty(time, value, MID)
    with pytest.raises(MeasureError):
        measure.duty(time, np.zeros_like(time), MID)


@pytest.mark.parametrize("time, value", BAD_WAVES)
def test_duty_rejects_bad_waves(time, value):
    with pytest.raises(MeasureError):
        measure.duty(time, value, 0.5)


# MIN PULSE
@pytest.mark.parametrize("rises, falls, narrowest", [
    pytest.param([0, 10, 20], [5, 12, 25], 2, id="narrow high"),
    pytest.param([0, 10, 20], [5, 18, 25], 2, id="narrow low"),
    pytest.param([1, 10], [2, 15], 1, id="narrow first"),
    pytest.param([1, 10], [5, 11], 1, id="narrow last"),
])
def test_min_pulse_finds_the_narrowest_high_or_low(rises, falls, narrowest):
    time, value = pulse_wave(np.array(rises) * NS, np.array(falls) * NS, 30 * NS)
    assert measure.min_pulse(time, value, MID) == pytest.approx(narrowest * NS, abs=1e-15)
    assert measure.min_pulse(time, TOP - value, MID) == pytest.approx(narrowest * NS, abs=1e-15)


def test_min_pulse_ignores_the_partial_pulses_at_the_ends():
    time, value = pulse_wave(np.array([5, 15]) * NS, np.array([0.5, 10, 19.5]) * NS, 20 * NS)
    assert measure.min_pulse(time, value, MID) == pytest.approx(4.5 * NS, abs=1e-15)


def test_min_pulse_rejects_fewer_than_three_edges():
    time, value = pulse_wave([1 * NS], [3 * NS], 10 * NS)
    with pytest.raises(MeasureError):
        measure.min_pulse(time, value, MID)


@pytest.mark.parametrize("time, value", BAD_WAVES)
def test_min_pulse_rejects_bad_waves(time, value):
    with pytest.raises(MeasureError):
        measure.min_pulse(time, value, 0.5)


# PHASE ERRORS
REF = 20 * NS * np.arange(6)


def test_phase_error_is_positive_when_feedback_lags():
    np.testing.assert_allclose(measure.phase_errors(REF, REF + 0.5 * NS),
                               np.full(6, 0.5 * NS), rtol=0, atol=1e-18)


def test_phase_error_is_negative_when_feedback_leads():
    np.testing.assert_allclose(measure.phase_errors(REF, REF - 0.3 * NS),
                               np.full(6, -0.3 * NS), rtol=0, atol=1e-18)


def test_phase_error_per_reference_edge():
    shifts = np.array([0.1, -0.2, 0.3, 0.0, -4.0, 9.0]) * NS
    extra = np.array([REF[-1] + 20 * NS])
    np.testing.assert_allclose(measure.phase_errors(REF, np.concatenate([REF + shifts, extra])),
                               shifts, rtol=0, atol=1e-18)


def test_phase_error_raises_on_a_slipped_cycle():
    fb = np.delete(REF + 0.5 * NS, 3)
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, fb)
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, REF + 10 * NS)


@pytest.mark.parametrize("ref, fb", [
    pytest.param([], [1.0], id="no reference"),
    pytest.param([0.0], [0.1], id="one reference edge"),
    pytest.param([0.0, 1.0, 2.0], [], id="no feedback"),
    pytest.param([0.0, np.nan, 2.0], [0.1, 1.1, 2.1], id="nan reference"),
    pytest.param([0.0, 1.0, 2.0], [0.1, np.nan, 2.1], id="nan feedback"),
    pytest.param([0.0, 2.0, 1.0], [0.1, 1.1, 2.1], id="reference not increasing"),
    pytest.param([0.0, 1.0, 2.0], [1.1, 0.1, 2.1], id="feedback not increasing"),
])
def test_phase_error_rejects_bad_edges(ref, fb):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb)


# EDGES BETWEEN
def test_edges_between_counts_a_half_open_span():
    edges = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert measure.edges_between(edges, 1.0, 3.0) == 2
    assert measure.edges_between(edges, 0.5, 3.5) == 3
    assert measure.edges_between(edges, 5.0, 6.0) == 0
    assert measure.edges_between(edges, 2.0, 2.0) == 0
    uneven = np.array([0.0, 1.0, 2.5, 3.0])
    assert measure.edges_between(uneven, 1.0, 2.0) == 1
    assert measure.edges_between(uneven, 0.5, 2.5) == 1


@pytest.mark.parametrize("edges, start, end", [
    pytest.param([0.0, 1.0, 2.0], 2.0, 1.0, id="span reversed"),
    pytest.param([0.0, np.nan, 2.0], 0.0, 3.0, id="nan edge"),
    pytest.param([0.0, 1.0, 2.0], np.nan, 3.0, id="nan start"),
    pytest.param([0.0, 2.0, 1.0], 0.0, 3.0, id="not increasing"),
])
def test_edges_between_rejects_bad_input(edges, start, end):
    with pytest.raises(MeasureError):
        measure.edges_between(edges, start, end)


# BANDS
def test_band_spans_give_each_band_its_extremes():
    spans = measure.band_spans({1: [560.0, 520.0, 540.0], 0: [480.0, 450.0, 530.0]})
    assert spans == [(450.0, 530.0), (520.0, 560.0)]


@pytest.mark.parametrize("bands", [
    pytest.param({}, id="no bands"),
    pytest.param({0: [1.0, 2.0], 2: [3.0, 4.0]}, id="hole"),
    pytest.param({1: [1.0, 2.0], 2: [3.0, 4.0]}, id="no band 0"),
    pytest.param({0: [1.0, 2.0], 1: [3.0]}, id="one point"),
    pytest.param({0: [1.0, 2.0], 1: []}, id="no points"),
    pytest.param({0: [1.0, np.nan], 1: [3.0, 4.0]}, id="nan"),
    pytest.param({0: [-1.0, 2.0], 1: [3.0, 4.0]}, id="negative"),
    pytest.param({0: [0.0, 2.0], 1: [3.0, 4.0]}, id="zero"),
])
def test_band_spans_reject_bad_bands(bands):
    with pytest.raises(MeasureError):
        measure.band_spans(bands)


@pytest.mark.parametrize("spans, worst", [
    pytest.param([(100, 200), (190, 300), (250, 400)], 10.0, id="narrow overlap first"),
    pytest.param([(100, 200), (150, 300), (290, 400)], 100 * 10 / 110, id="narrow overlap last"),
    pytest.param([(290, 400), (150, 300), (100, 200)], 100 * 10 / 110, id="bands falling"),
    pytest.param([(100, 200), (150, 400)], 50.0, id="share of the narrower"),
    pytest.param([(150, 400), (100, 200)], 50.0, id="narrower first"),
    pytest.param([(100, 200), (210, 310)], -10.0, id="gap"),
    pytest.param([(100, 400), (200, 300)], 100.0, id="nested"),
])
def test_overlap_min_pct_is_the_least_neighbour_overlap(spans, worst):
    assert measure.overlap_min_pct(spans) == pytest.approx(worst, rel=1e-12)


def test_overlap_compares_neighbours_by_band_code_only():
    assert measure.overlap_min_pct([(100, 200), (300, 400), (150, 350)]) == pytest.approx(-100.0)


@pytest.mark.parametrize("spans", [
    pytest.param([], id="no bands"),
    pytest.param([(100, 200)], id="one band"),
    pytest.param([(100, 100), (100, 200)], id="band without span"),
    pytest.param([(200, 100), (150, 300)], id="band reversed"),
    pytest.param([(100, np.nan), (150, 300)], id="nan"),
])
def test_overlap_min_pct_rejects_bad_spans(spans):
    with pytest.raises(MeasureError):
        measure.overlap_min_pct(spans)


COVER = [(400, 480), (470, 560), (550, 620), (700, 800)]


@pytest.mark.parametrize("spans", [
    pytest.param(COVER, id="rising"),
    pytest.param(COVER[::-1], id="falling"),
    pytest.param([COVER[2], COVER[0], COVER[3], COVER[1]], id="shuffled"),
])
def test_coverage_joins_the_pieces_around_the_centre(spans):
    assert tuple(measure.coverage(spans, 550)) == (400, 620)
    assert tuple(measure.coverage(spans, 750)) == (700, 800)


def test_coverage_joins_touching_bands():
    assert tuple(measure.coverage([(500, 550), (400, 500)], 450)) == (400, 550)


@pytest.mark.parametrize("spans", [
    pytest.param([(100, 250), (300, 500)], id="widest first"),
    pytest.param([(300, 500), (100, 250)], id="widest last"),
])
def test_coverage_without_the_centre_gives_the_widest_ratio(spans):
    assert tuple(measure.coverage(spans, 280)) == (100, 250)


@pytest.mark.parametrize("spans, centre", [
    pytest.param([], 500, id="no bands"),
    pytest.param([(500, 400)], 450, id="reversed"),
    pytest.param([(0, 400)], 200, id="zero"),
    pytest.param([(np.nan, 400)], 200, id="nan span"),
    pytest.param([(100, 400)], np.nan, id="nan centre"),
])
def test_coverage_rejects_bad_spans(spans, centre):
    with pytest.raises(MeasureError):
        measure.coverage(spans, centre)


# POWER
POWER_TIME = np.linspace(0, 10 * NS, 11)


def test_average_power_of_steady_and_ramping_supplies():
    steady = np.full(11, 2e-3)
    ramp = np.linspace(0, 1e-3, 11)
    power = measure.average_power(POWER_TIME, [steady, ramp], [1.2, 0.8], 2.5 * NS, 8.2 * NS)
    # The window ends fall between samples; the ramp's mean is its value at 5.35 ns.
    assert power == pytest.approx(1.2 * 2e-3 + 0.8 * 0.535e-3, rel=1e-12)


def test_average_power_counts_current_into_the_circuit_as_drawn():
    steady = np.full(11, 2e-3)
    assert measure.average_power(POWER_TIME, [steady], [1.2], 0, 10 * NS) == pytest.approx(2.4e-3)
    assert measure.average_power(POWER_TIME, [-steady], [1.2], 0, 10 * NS) == pytest.approx(-2.4e-3)


def test_average_power_within_one_step():
    ramp = np.linspace(0, 1e-3, 11)
    power = measure.average_power(POWER_TIME, [ramp], [1.0], 3.2 * NS, 3.6 * NS)
    assert power == pytest.approx(0.34e-3, rel=1e-12)


@pytest.mark.parametrize("time, currents, volts, start, end", [
    pytest.param(POWER_TIME, [], [], 0, 5 * NS, id="no supply"),
    pytest.param(POWER_TIME, [np.ones(11)], [1.2, 1.2], 0, 5 * NS, id="fewer currents"),
    pytest.param(POWER_TIME, [np.ones(11)], [1.2], -1 * NS, 5 * NS, id="starts early"),
    pytest.param(POWER_TIME, [np.ones(11)], [1.2], 1 * NS, 11 * NS, id="ends late"),
    pytest.param(POWER_TIME, [np.ones(11)], [1.2], 5 * NS, 5 * NS, id="no window"),
    pytest.param(POWER_TIME, [np.ones(11)], [1.2], 6 * NS, 5 * NS, id="reversed window"),
    pytest.param(POWER_TIME, [np.ones(10)], [1.2], 0, 5 * NS, id="short current"),
    pytest.param(POWER_TIME, [np.ones(11), np.ones(9)], [1.2, 1.2], 0, 5 * NS, id="short second"),
    pytest.param(POWER_TIME, [np.where(POWER_TIME > 8 * NS, np.nan, 1.0)], [1.2], 0, 5 * NS,
                 id="nan current"),
    pytest.param(POWER_TIME, [np.ones(11)], [np.nan], 0, 5 * NS, id="nan volts"),
    pytest.param([], [np.array([])], [1.2], 0, 5 * NS, id="empty"),
    pytest.param(POWER_TIME[::-1], [np.ones(11)], [1.2], 0, 5 * NS, id="time reversed"),
])
def test_average_power_rejects_bad_input(time, currents, volts, start, end):
    with pytest.raises(MeasureError):
        measure.average_power(time, currents, volts, start, end)
