import numpy as np
import pytest

from benches import measure, spice
from benches.spice import SimulationError

NS = 1e-9


# The table was written by ngspice from rc_pulse.sp beside it: a 0 to 1.2 V
# pulse (1 ns delay, 0.1 ns edges, 2 ns wide, 5 ns period) into 1 kOhm and 1 pF.
def test_load_table_reads_every_named_column(cases):
    table = spice.load_table(cases / "rc_pulse.txt")
    assert list(table) == ["time", "v(in)", "v(out)", "i(v1)"]
    lengths = {column.size for column in table.values()}
    assert lengths == {98}
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(12 * NS, rel=1e-9)
    assert np.all(np.diff(table["time"]) > 0)


def test_load_table_keeps_the_values_of_each_row(cases):
    table = spice.load_table(cases / "rc_pulse.txt")
    row = np.nonzero(np.isclose(table["time"], 1.07 * NS, rtol=0, atol=1e-18))[0]
    assert row.size == 1
    assert table["v(in)"][row[0]] == pytest.approx(0.84, rel=1e-9)
    assert table["v(out)"][row[0]] == pytest.approx(2.921443688e-02, rel=1e-9)
    assert table["i(v1)"][row[0]] == pytest.approx(-8.107855631e-04, rel=1e-9)


def test_table_edges_and_duty_match_the_source(cases):
    table = spice.load_table(cases / "rc_pulse.txt")
    time, source = table["time"], table["v(in)"]
    np.testing.assert_allclose(measure.crossings(time, source, 0.6, "rise"),
                               np.array([1.05, 6.05, 11.05]) * NS, rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, source, 0.6, "fall"),
                               np.array([3.15, 8.15]) * NS, rtol=0, atol=1e-15)
    assert measure.duty(time, source, 0.6) == pytest.approx(0.42, abs=1e-6)


def test_table_source_delivers_current_into_the_load(cases):
    table = spice.load_table(cases / "rc_pulse.txt")
    drawn = -table["i(v1)"]
    charging = (table["time"] > 1.1 * NS) & (table["time"] < 3.1 * NS)
    np.testing.assert_allclose(drawn[charging],
                               (table["v(in)"] - table["v(out)"])[charging] / 1e3, rtol=1e-6)


@pytest.mark.parametrize("name", [
    "table_garbled.txt",
    "table_short_row.txt",
    "table_missing_name.txt",
    "table_header_only.txt",
    "table_time_only.txt",
    "table_empty.txt",
    "table_nan.txt",
])
def test_load_table_rejects_a_bad_table(cases, name):
    with pytest.raises(SimulationError):
        spice.load_table(cases / name)


def test_load_table_rejects_a_missing_file(cases, tmp_path):
    with pytest.raises(SimulationError):
        spice.load_table(cases / "no_such_table.txt")
    with pytest.raises(SimulationError):
        spice.load_table(tmp_path)


# WORKERS
def test_workers_default_to_two(monkeypatch):
    monkeypatch.delenv("BENCH_WORKERS", raising=False)
    assert spice.workers() == 2


def test_workers_follow_the_environment(monkeypatch):
    monkeypatch.setenv("BENCH_WORKERS", "1")
    assert spice.workers() == 1


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_workers_refuse_a_bad_count(monkeypatch, text):
    monkeypatch.setenv("BENCH_WORKERS", text)
    with pytest.raises(spice.SimulationError):
        spice.workers()
