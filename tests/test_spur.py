import numpy as np
import pytest

from benches import spice, spur
from benches.measure import MeasureError

NS = 1e-9
PS = 1e-12
UV = 1e-6
T = spur.PERIOD
KVCO = 170e6


def ripple(periods, a1=30 * UV, a2=10 * UV, step=10 * PS, start=0.0, level=0.6, drift=0.0):
    """vctrl with a fundamental and a second harmonic of the reference, and a steady drift."""
    time = start + np.arange(int(round(periods * T / step)) + 2) * step
    value = (level + a1 * np.sin(2 * np.pi * time / T) + a2 * np.cos(4 * np.pi * time / T + 0.4)
             + drift * time / T)
    return time, value


# HARMONICS
def test_harmonics_read_a_sine_and_its_second_harmonic():
    time, value = ripple(6)
    found = spur.harmonics(time, value, 1 * T, 4)
    assert found[1] == pytest.approx(30 * UV, rel=1e-3)
    assert found[2] == pytest.approx(10 * UV, rel=1e-3)
    for order in (3, 4, 5):
        assert found[order] < 0.01 * UV


def test_harmonics_take_a_steady_drift_off():
    time, value = ripple(6, drift=20 * UV)
    found = spur.harmonics(time, value, 1 * T, 4)
    assert found[1] == pytest.approx(30 * UV, rel=1e-3)
    assert found[2] == pytest.approx(10 * UV, rel=1e-3)


def test_harmonics_of_a_short_spike_are_flat():
    # 1 mV for 100 ps mid-period: 2 x 1e-13 V s / 20 ns = 10 uV at every low order.
    # The samples sit between the pulse's ends, so its linear ramps hold exactly 100 ps.
    time = 2.5 * PS + np.arange(0, 6 * T, 5 * PS)
    phase = time % T
    value = 0.6 + 1e-3 * ((phase > 10 * NS) & (phase < 10.1 * NS))
    found = spur.harmonics(time, value, 1 * T, 4)
    for order in spur.ORDERS:
        assert found[order] == pytest.approx(10 * UV, rel=0.01)


@pytest.mark.parametrize("start, count", [
    pytest.param(4 * T, 4, id="past the end"),
    pytest.param(-1 * T, 4, id="before the start"),
    pytest.param(1 * T, 1, id="one period"),
    pytest.param(1 * T, 2.5, id="part periods"),
])
def test_harmonics_refuse_a_window_they_cannot_read(start, count):
    time, value = ripple(6)
    with pytest.raises(MeasureError):
        spur.harmonics(time, value, start, count)


def test_harmonics_refuse_a_garbled_wave():
    time, value = ripple(6)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        spur.harmonics(time, value, 1 * T, 4)
    with pytest.raises(MeasureError):
        spur.harmonics(time[::-1], value, 1 * T, 4)


# DBC
def test_spur_of_a_known_ripple():
    # 30 uV at 50 MHz on 170 MHz/V: beta = 0.102, sideband beta / 2 = 0.051 -> -85.85 dBc
    assert spur.spur_dbc(KVCO, 30 * UV, 1) == pytest.approx(20 * np.log10(5.1e-5), abs=1e-9)
    assert spur.spur_dbc(KVCO, 30 * UV, 1) == pytest.approx(-85.85, abs=0.01)


def test_spur_halves_at_the_second_harmonic():
    first = spur.spur_dbc(KVCO, 30 * UV, 1)
    assert spur.spur_dbc(KVCO, 30 * UV, 2) == pytest.approx(first - 20 * np.log10(2), abs=1e-9)
    assert spur.spur_dbc(KVCO, 60 * UV, 1) == pytest.approx(first + 20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude, order", [
    (KVCO, 0.0, 1), (0.0, 30 * UV, 1), (KVCO, 30 * UV, 0), (KVCO, np.nan, 1),
])
def test_spur_refuses_what_it_cannot_read(kvco, amplitude, order):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, order)


def test_worst_spur_in_both_orders():
    low_first = {1: 10 * UV, 2: 30 * UV, 3: 5 * UV}
    assert spur.worst_spur(low_first, KVCO)[0] == 2
    high_first = {1: 30 * UV, 2: 10 * UV, 3: 5 * UV}
    order, dbc = spur.worst_spur(high_first, KVCO)
    assert order == 1
    assert dbc == pytest.approx(spur.spur_dbc(KVCO, 30 * UV, 1), abs=1e-12)
    # equal amplitudes: the lowest order is the worst, by its 1 / n
    assert spur.worst_spur({2: 10 * UV, 1: 10 * UV}, KVCO)[0] == 1


def test_worst_spur_of_nothing_fails():
    with pytest.raises(MeasureError):
        spur.worst_spur({}, KVCO)


# REPEAT TEST
def test_a_settled_ripple_repeats():
    time, value = ripple(10)
    waves = spur.period_waves(time, value, 0.0, 10, points=2000)
    assert np.max(spur.repeat_changes(waves)) < 1e-3 * UV
    assert spur.repeated(waves)


def test_a_drifting_ripple_does_not_repeat():
    # 1 uV a period of drift against 5% of the 30 uV fundamental
    time, value = ripple(10, drift=1.0 * UV)
    waves = spur.period_waves(time, value, 0.0, 10, points=2000)
    assert spur.repeat_changes(waves) == pytest.approx(np.full(9, 2.0 * UV), rel=1e-3)
    assert not spur.repeated(waves)
    time, value = ripple(10, drift=0.5 * UV)
    assert spur.repeated(spur.period_waves(time, value, 0.0, 10, points=2000))


def test_repeat_changes_bound_a_known_change():
    time, value = ripple(4, step=T / 2000)
    waves = spur.period_waves(time, value, 0.0, 3, points=2000)
    waves[2] += 4 * UV * np.sin(2 * np.pi * np.arange(2000) / 2000)
    changes = spur.repeat_changes(waves)
    # 2 x mean |4 uV sin| = 16 / pi uV, the bound on a harmonic's change
    assert changes[0] == pytest.approx(0.0, abs=1e-3 * UV)
    assert changes[1] == pytest.approx(16 / np.pi * UV, rel=1e-3)
    waves[2] = waves[1] + 1 * UV
    assert spur.repeat_changes(waves)[1] == pytest.approx(2 * UV, rel=1e-6)


def test_a_ripple_that_never_repeats_fails():
    # the fundamental grows 8% a period for ever
    time = np.arange(0, 20 * T, 10 * PS)
    value = 0.6 + 30 * UV * 1.08 ** (time / T) * np.sin(2 * np.pi * time / T)
    waves = spur.period_waves(time, value, 0.0, 19)
    assert not spur.repeated(waves)
    assert not spur.repeated(waves[:5])


def test_repeat_needs_every_one_of_the_last_periods():
    time, value = ripple(8)
    waves = spur.period_waves(time, value, 0.0, 8)
    waves[-3] += 5 * UV
    waves[-3, :100] += 20 * UV                # a 0.5 ns glitch of 20 uV in one period
    assert not spur.repeated(waves, repeats=3)
    assert spur.repeated(waves, repeats=1)


def test_repeat_floor_takes_a_ripple_at_the_noise():
    rng = np.random.default_rng(4)
    waves = 0.6 + 0.01 * UV * rng.standard_normal((6, 400))
    assert spur.repeated(waves)
    assert not spur.repeated(waves, floor=0.0)


def test_repeat_needs_more_periods_than_repeats():
    time, value = ripple(3)
    waves = spur.period_waves(time, value, 0.0, 3)
    assert not spur.repeated(waves, repeats=3)
    with pytest.raises(MeasureError):
        spur.repeated(waves, repeats=0)


def test_period_waves_refuse_a_window_outside_the_run():
    time, value = ripple(4)
    with pytest.raises(MeasureError):
        spur.period_waves(time, value, 0.0, 5)
    with pytest.raises(MeasureError):
        spur.period_waves(time, value, 0.0, 1.5)


# STATIC OFFSET
def probe_lasts(offset, share, firsts):
    return [offset + share * (first - offset) for first in firsts]


@pytest.mark.parametrize("offset, share", [(6 * PS, 0.3), (-4 * PS, -0.2), (22 * PS, 0.45)])
def test_static_offset_from_two_probe_runs_in_both_orders(offset, share):
    for firsts in ((-4 * PS, 6 * PS), (6 * PS, -4 * PS)):
        found, kept = spur.static_offset(firsts, probe_lasts(offset, share, firsts))
        assert found == pytest.approx(offset, abs=1e-6 * PS)
        assert kept == pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("firsts, lasts", [
    pytest.param((0.0, 0.0), (1 * PS, 2 * PS), id="one start"),
    pytest.param((0.0, 10 * PS), (1 * PS, 10 * PS), id="no settling"),
    pytest.param((0.0, 10 * PS), (1 * PS, np.nan), id="no error"),
])
def test_static_offset_refuses_runs_it_cannot_read(firsts, lasts):
    with pytest.raises(MeasureError):
        spur.static_offset(firsts, lasts)


# EDGES
def test_rise_times_of_a_ramp():
    time = np.linspace(0, 4 * NS, 4001)
    value = 1.2 * np.clip(((time % (2 * NS)) - 0.5 * NS) / (100 * PS), 0, 1)
    times = spur.rise_times(time, value, 0.24, 0.96, 0.0)
    assert times == pytest.approx([60 * PS, 60 * PS], abs=0.01 * PS)
    assert spur.rise_times(time, value, 0.24, 0.96, 1 * NS) == pytest.approx([60 * PS], abs=0.01 * PS)
    with pytest.raises(MeasureError):
        spur.rise_times(time, value, 0.96, 0.24, 0.0)
    with pytest.raises(MeasureError):
        spur.rise_times(time, np.zeros_like(time), 0.24, 0.96, 0.0)


def test_pulse_widths_of_known_pulses():
    time = np.linspace(0, 40 * NS, 40001)
    value = 1.2 * (((time % T) > 1 * NS) & ((time % T) < 1.25 * NS))
    widths = spur.pulse_widths(time, value, 0.6, 0.0, 40 * NS)
    assert widths == pytest.approx([250 * PS, 250 * PS], abs=2 * PS)
    with pytest.raises(MeasureError):
        spur.pulse_widths(time, value, 0.6, 2 * NS, 20 * NS)


def test_width_for_rise_interpolates_and_refuses_a_target_outside():
    widths = [0.01, 0.02, 0.04]
    rises = [40 * PS, 50 * PS, 70 * PS]
    assert spur.width_for_rise(widths, rises, 50 * PS) == pytest.approx(0.02)
    assert 0.02 < spur.width_for_rise(widths, rises, 60 * PS) < 0.04
    with pytest.raises(MeasureError):
        spur.width_for_rise(widths, rises, 80 * PS)
    with pytest.raises(MeasureError):
        spur.width_for_rise(widths, [50 * PS, 40 * PS, 70 * PS], 60 * PS)


# FIT
def test_lock_point_of_a_straight_and_a_bent_curve():
    vctrl, kvco = spur.lock_point(9, 0.6, (590e6, 170e6, 0.0))
    assert vctrl == pytest.approx(0.6 + 10 / 170, rel=1e-9)
    assert kvco == pytest.approx(170e6)
    vctrl, kvco = spur.lock_point(9, 0.6, (590e6, 170e6, 40e6))
    offset = vctrl - 0.6
    assert 590e6 + 170e6 * offset + 40e6 * offset ** 2 == pytest.approx(600e6, rel=1e-12)
    assert kvco == pytest.approx(170e6 + 80e6 * offset, rel=1e-12)


def test_lock_point_refuses_a_falling_or_unreachable_curve():
    with pytest.raises(MeasureError):
        spur.lock_point(9, 0.6, (610e6, -170e6, 0.0))
    with pytest.raises(MeasureError):
        spur.lock_point(9, 0.6, (500e6, 0.0, -1e6))


def test_nominal_header_drops_only_the_mismatch_sections(cases):
    text = (cases / "spur_header_sample.spice").read_text()
    nominal = spur.nominal_header(text)
    assert "mismatch" not in nominal.lower()
    assert "cornerMOSlv.lib mos_ss\n" in nominal
    assert "cornerRES.lib res_wcs\n" in nominal
    assert "cornerDIO.lib dio_ss\n" in nominal
    assert ".option seed=7" in nominal
    assert spur.nominal_header(nominal) == nominal


# TABLES
def test_read_table_of_a_loop_run(cases):
    waves = spur.read_table(cases / "spur_ripple.txt", ["vctrl"])
    assert waves["time"].size == 5
    assert waves["vctrl"][2] == pytest.approx(0.57712)


@pytest.mark.parametrize("name", ["spur_garbled.txt", "spur_no_vctrl.txt", "spur_absent.txt"])
def test_read_table_fails_on_a_bad_or_missing_table(cases, name):
    with pytest.raises(spice.SimulationError):
        spur.read_table(cases / name, ["vctrl"])


# RING FIT
def fake_bands(monkeypatch, f9):
    """Ring whose band b reads f9 (13 + b) / 22 at mid-window, 170 MHz/V about it; returns the sweeps."""
    sweeps = []

    def measure_points(points, folder):
        sweeps.append(sorted({band for band, _ in points}))
        return [f9 * (13 + band) / 22 + 170e6 * (vctrl - 0.6) for band, vctrl in points]

    monkeypatch.setattr(spur.loop.ring, "measure_points", measure_points)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return sweeps


def test_ring_fit_keeps_the_first_band_when_it_holds(monkeypatch, tmp_path):
    sweeps = fake_bands(monkeypatch, 610e6)
    band, vctrl, (f0, f1, f2) = spur.ring_fit(tmp_path, "tt")
    assert band == 9 and sweeps == [[9]]
    assert vctrl == pytest.approx(0.6 - 10e6 / 170e6, abs=1e-6)
    assert f0 == pytest.approx(600e6) and f1 == pytest.approx(170e6) and f2 == pytest.approx(0, abs=1)


def test_ring_fit_moves_to_the_band_the_middle_point_calls_for(monkeypatch, tmp_path):
    sweeps = fake_bands(monkeypatch, 660e6)          # band 9 10% fast: band 7 reads 600 MHz
    band, vctrl, _ = spur.ring_fit(tmp_path, "tt")
    assert band == 7 and sweeps == [[9], [7]]
    assert vctrl == pytest.approx(0.6, abs=1e-6)


def test_ring_fit_starts_at_the_process_band(monkeypatch, tmp_path):
    sweeps = fake_bands(monkeypatch, 600e6 * 22 / 25)
    assert spur.ring_fit(tmp_path, "ss")[0] == 12 and sweeps == [[12]]


def test_ring_fit_fails_when_the_band_misses_the_target(monkeypatch, tmp_path):
    # Bands so far apart that the chosen one still misses 600 MHz within its window.
    def measure_points(points, folder):
        return [300e6 * 2.0 ** (band - 9) + 170e6 * (vctrl - 0.6) for band, vctrl in points]

    monkeypatch.setattr(spur.loop.ring, "measure_points", measure_points)
    with pytest.raises(spur.spice.SimulationError):
        spur.ring_fit(tmp_path, "tt")
