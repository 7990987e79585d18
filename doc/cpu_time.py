import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ("txpll", "vco")
CPU = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SAMPLE = re.compile(r"^(\w+?)_sample_\d+$")


class CpuTimeError(RuntimeError):
    pass


# RUN FOLDERS
def run_span(folder):
    """Wall seconds of one bench run: its command line written, then its log's last write."""
    folder = Path(folder)
    for stem in ("command.log", "run.log"):
        started, ended = folder / f"{stem}.cmd", folder / stem
        if started.is_file() and ended.is_file():
            return ended.stat().st_mtime - started.stat().st_mtime, stem
    raise CpuTimeError(f"{folder}: no command.log or run.log with its .cmd")


def run_cpu(folder, stem):
    """The bench's own cpu_s, or None for a deck, which prints none."""
    if stem == "run.log":
        return None
    found = CPU.findall((Path(folder) / stem).read_text(errors="replace"))
    if not found:
        raise CpuTimeError(f"{folder}: the command bench printed no cpu_s")
    return float(found[-1])


def describe_runs(names):
    """Corners as tt, ss, ff first, then any others, and the samples with their corner."""
    order = {"tt": 0, "ss": 1, "ff": 2}
    corners, samples = [], {}
    for name in names:
        match = SAMPLE.match(name)
        if match:
            samples[match.group(1)] = samples.get(match.group(1), 0) + 1
        else:
            corners.append(name)
    corners.sort(key=lambda name: (order.get(name.split("_")[0], 3), name))
    parts = corners + [f"{count} samples at {corner}" for corner, count in samples.items()]
    return ", ".join(parts)


def bench_rows(config_dir, minutes):
    """One row a bench: runs, minutes, longest wall, wall and CPU of all runs, in seconds."""
    spec = Path(config_dir) / "spec"
    if not spec.is_dir():
        raise CpuTimeError(f"no spec folder in {config_dir}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise CpuTimeError(f"{bench}: no runs")
        walls, cpus = [], []
        for run in runs:
            wall, stem = run_span(run)
            walls.append(wall)
            cpus.append(run_cpu(run, stem))
        if bench.name not in minutes:
            raise CpuTimeError(f"bench {bench.name} is not in the configuration")
        cpu = None if None in cpus else sum(cpus)
        rows.append({"bench": bench.name, "runs": describe_runs([run.name for run in runs]),
                     "minutes": minutes[bench.name], "longest": max(walls), "wall": sum(walls),
                     "cpu": cpu})
    return rows


def fault_rows(config_dir):
    faults = Path(config_dir) / "faults"
    rows = []
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else ():
        started = fault / "patch.log.cmd"
        ended = fault / "run.log"
        if not (started.is_file() and ended.is_file()):
            raise CpuTimeError(f"{fault}: no patch.log.cmd or run.log")
        rows.append({"fault": fault.name, "wall": ended.stat().st_mtime - started.stat().st_mtime})
    return rows


def bench_minutes(config_path):
    """{bench: minutes} of a configuration, signoff's default of 30 where none is set."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    return {bench["name"]: bench.get("minutes", 30) for bench in config.get("bench", [])}


def group_seconds(config_dir):
    report = json.loads((Path(config_dir) / "report.json").read_text())
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise CpuTimeError(f"{config_dir}/report.json has no spec check")
    return {name: float(check.get("seconds", 0.0)) for name, check in checks.items()}


def whole_run(time_log):
    """Wall and CPU seconds of the whole run from GNU time -v."""
    text = Path(time_log).read_text()
    fields = {}
    for line in text.splitlines():
        name, _, value = line.strip().partition(": ")
        fields[name] = value.strip()
    try:
        user = float(fields["User time (seconds)"])
        system = float(fields["System time (seconds)"])
        clock = fields["Elapsed (wall clock) time (h:mm:ss or m:ss)"]
    except (KeyError, ValueError):
        raise CpuTimeError(f"{time_log}: not the output of time -v") from None
    parts = [float(part) for part in clock.split(":")]
    wall = 0.0
    for part in parts:
        wall = wall * 60 + part
    return wall, user + system


# TABLE
def minutes_text(seconds):
    return f"{seconds / 60:.1f}"


def bench_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - Minutes", "     - Longest wall (min)",
             "     - Wall, all runs (min)", "     - CPU, all runs (min)"]
    for row in sorted(rows, key=lambda row: -(row["cpu"] if row["cpu"] is not None else row["wall"])):
        cpu = minutes_text(row["cpu"]) if row["cpu"] is not None else "not printed (a deck)"
        lines += [f"   * - {row['bench']}", f"     - {row['runs']}", f"     - {row['minutes']}",
                  f"     - {minutes_text(row['longest'])}", f"     - {minutes_text(row['wall'])}",
                  f"     - {cpu}"]
    return lines


def over_half(rows):
    return [row["bench"] for row in rows if row["longest"] > 30 * row["minutes"]]


def page(run_dir, label, time_log, root):
    lines = ["CPU time of the benches", "=======================", "",
             f".. Generated by doc/cpu_time.py from {label}; edit the generator, not this file.", "",
             "Every ngspice run is single-threaded. make test runs each command bench with one",
             "ngspice job at a time (BENCH_WORKERS=1) and gives signoff every core. Wall time is",
             "from the start of a bench run's command to the last write of its log, and CPU is",
             "the bench's own ngspice CPU time (cpu_s, read from the child processes). The deck",
             "benches print no CPU time; a deck is one ngspice run, so its CPU time is close to",
             f"its wall time. Every figure on this page is from {label}.", ""]
    lines += ["Whole run", "---------", ""]
    if time_log:
        wall, cpu = whole_run(time_log)
        lines += [f".ci/run took {minutes_text(wall)} minutes of wall time and {minutes_text(cpu)} CPU minutes",
                  "(user and system time of the whole process tree, from /usr/bin/time -v).", ""]
    else:
        lines += ["The whole run's wall and CPU time were not recorded.", ""]
    missed = []
    for name in CONFIGS:
        config_dir = Path(run_dir) / name
        groups = group_seconds(config_dir)
        rows = bench_rows(config_dir, bench_minutes(Path(root) / "signoff" / f"{name}.toml"))
        missed += over_half(rows)
        named = ", ".join(f"{group} {seconds:.0f} s" for group, seconds in groups.items() if seconds >= 1)
        title = f"The {name} configuration"
        lines += [title, "-" * len(title), "", f"Checks that took a second or more: {named}.", ""]
        lines += bench_table(rows) + [""]
        faults = fault_rows(config_dir)
        if faults:
            lines += ["Each fault's copy ran beside the others, from its patch to the end of its run: "
                      + ", ".join(f"{row['fault']} {minutes_text(row['wall'])} min" for row in faults) + ".", ""]
    if missed:
        lines += ["Benches whose longest run took over half of their minutes: " + ", ".join(missed) + ".", ""]
    else:
        lines += ["Every bench's longest run took under half of its minutes.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of every bench of a signoff run")
    parser.add_argument("run_dir", help="build/signoff of a whole make test")
    parser.add_argument("--label", required=True, help="the run, as the page names it")
    parser.add_argument("--time-log", help="/usr/bin/time -v output of the whole .ci/run")
    parser.add_argument("--out", default="doc/cpu_time.rst")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        text = page(args.run_dir, args.label, args.time_log, root)
    except (CpuTimeError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
