import importlib.util
import json
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_time", Path(__file__).resolve().parent.parent / "doc" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)


def bench_run(folder, start, end, text, stem="command.log"):
    folder.mkdir(parents=True)
    (folder / f"{stem}.cmd").write_text("python3 -m benches.x\n")
    (folder / stem).write_text(text)
    os.utime(folder / f"{stem}.cmd", (start, start))
    os.utime(folder / stem, (end, end))


@pytest.fixture
def run(tmp_path):
    config = tmp_path / "txpll"
    bench_run(config / "spec" / "ring" / "tt", 1000, 1600, "f = 1\ncpu_s = 500.0\n")
    bench_run(config / "spec" / "ring" / "ff", 1000, 1900, "cpu_s = 700.0\n")
    bench_run(config / "spec" / "quad" / "tt_sample_2", 0, 60, "cpu_s = 50\n")
    bench_run(config / "spec" / "quad" / "tt_sample_1", 0, 120, "cpu_s = 100\n")
    bench_run(config / "spec" / "div" / "ss", 0, 300, "div_ok = 1\n", stem="run.log")
    (config / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 900.0}, "faults": {"seconds": 5}}}))
    return config


def test_walls_and_cpu_add_up_by_bench(run):
    rows = {row["bench"]: row for row in cpu_time.bench_rows(run, {"ring": 60, "quad": 10, "div": 30})}
    assert rows["ring"]["longest"] == 900 and rows["ring"]["wall"] == 1500 and rows["ring"]["cpu"] == 1200
    assert rows["ring"]["runs"] == "tt, ff"
    assert rows["quad"]["runs"] == "2 samples at tt" and rows["quad"]["cpu"] == 150
    assert rows["div"]["cpu"] is None and rows["div"]["wall"] == 300


def test_longest_run_over_half_its_minutes_is_named(run):
    rows = cpu_time.bench_rows(run, {"ring": 20, "quad": 10, "div": 30})
    assert cpu_time.over_half(rows) == ["ring"]
    rows = cpu_time.bench_rows(run, {"ring": 40, "quad": 1, "div": 30})
    assert cpu_time.over_half(rows) == ["quad"]


def test_command_bench_without_cpu_fails(run):
    (run / "spec" / "ring" / "tt" / "command.log").write_text("f = 1\n")
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.bench_rows(run, {"ring": 60, "quad": 10, "div": 30})


def test_bench_missing_from_configuration_fails(run):
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.bench_rows(run, {"ring": 60, "quad": 10})


def test_whole_run_from_time_output(tmp_path):
    log = tmp_path / "time.txt"
    log.write_text("\tUser time (seconds): 28763.5\n\tSystem time (seconds): 173.0\n"
                   "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:41:02\n")
    wall, cpu = cpu_time.whole_run(log)
    assert wall == 6062 and cpu == 28936.5
    log.write_text("\tElapsed (wall clock) time (h:mm:ss or m:ss): 12:30.5\n"
                   "\tUser time (seconds): 10\n\tSystem time (seconds): 2\n")
    assert cpu_time.whole_run(log) == (750.5, 12)


def test_garbled_time_output_fails(tmp_path):
    log = tmp_path / "time.txt"
    log.write_text("real 1m2s\n")
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.whole_run(log)
