import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE_PATH = Path("ihp-sg13g2") / "txpll_ctrl" / "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 1800

ROUTE_KEYS = ("detailedroute__route__drc_errors",
              "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")
ELECTRICAL_KEYS = ("finish__timing__drv__max_slew",
                   "finish__timing__drv__max_cap",
                   "finish__timing__drv__max_fanout")
DESIGN_KEYS = ("finish__design__instance__count__stdcell",
               "finish__design__instance__area__stdcell",
               "finish__design__instance__utilization")

# Whole-chip density rules of the KLayout deck, which a block without the
# chip's fill around it can't meet.
DENSITY = re.compile(r"^(Global \S+ density|\S+( and \S+)? coverage ratio for any )")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
RULE = re.compile(r"^=+$")


class ReportError(ValueError):
    pass


def read_metrics(path, keys):
    """The named numbers from one of the flow's metrics files."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number for {key}")
        values[key] = value
    return values


def as_count(value, key, path):
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} = {value} is not a count")
    return int(value)


def layout_errors(path):
    """KLayout DRC errors as (counted, density rules met only by chip fill)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: not a KLayout report database")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if not name:
            raise ReportError(f"{path}: a rule without a name")
        descriptions[name] = category.findtext("description") or ""

    counted = 0
    density = {}
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"{path}: error under unknown rule {name!r}")
        try:
            multiplicity = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise ReportError(f"{path}: garbled multiplicity under {name}") from None
        if DENSITY.match(descriptions[name]):
            density[name] = density.get(name, 0) + multiplicity
        else:
            counted += multiplicity
    return counted, density


def corner_slacks(path):
    """Worst slack of each corner and side from the corner report, and check_setup's lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None

    sections = {}
    name = None
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 1 < len(lines):
            name = lines[index + 1].strip()
            if name in sections:
                raise ReportError(f"{path}: section {name!r} twice")
            sections[name] = []
            index += 2
            continue
        line = lines[index]
        if name is not None and line.strip() and not line.startswith("---"):
            sections[name].append((index + 1, line))
        index += 1

    worst = {}
    for corner in CORNERS:
        for side in ("max", "min"):
            title = f"{corner} report_checks -path_delay {side}"
            if title not in sections:
                raise ReportError(f"{path}: no section {title!r}")
            slacks = []
            for number, line in sections[title]:
                if "slack" not in line:
                    continue
                match = SLACK.match(line)
                if not match:
                    raise ReportError(f"{path}:{number}: can't read {line.strip()!r}")
                value = float(match.group(1))
                if (value < 0) != (match.group(2) == "VIOLATED"):
                    raise ReportError(f"{path}:{number}: {line.strip()!r} contradicts itself")
                slacks.append(value)
            if not slacks:
                raise ReportError(f"{path}: no path in {title!r}")
            worst[corner, side] = min(slacks)

    if "check_setup" not in sections:
        raise ReportError(f"{path}: no check_setup section")
    return worst, [line.strip() for _, line in sections["check_setup"]]


def read_run(work):
    """Every figure of one finished flow run under work."""
    logs = Path(work) / "logs" / STAGE_PATH
    reports = Path(work) / "reports" / STAGE_PATH

    route_file = logs / "5_2_route.json"
    finish_file = logs / "6_report.json"
    route = read_metrics(route_file, ROUTE_KEYS)
    finish = read_metrics(finish_file, ELECTRICAL_KEYS + DESIGN_KEYS)
    layout, density = layout_errors(reports / "6_drc.lyrdb")
    worst, setup_warnings = corner_slacks(reports / "6_corners.rpt")
    if setup_warnings:
        raise ReportError(f"check_setup is not clean, so some paths are untimed: {setup_warnings[0]}")

    figures = {
        "route_drc": as_count(route[ROUTE_KEYS[0]], ROUTE_KEYS[0], route_file),
        "antenna": sum(as_count(route[key], key, route_file) for key in ROUTE_KEYS[1:]),
        "electrical": sum(as_count(finish[key], key, finish_file) for key in ELECTRICAL_KEYS),
        "layout_drc": layout,
    }
    figures["violations"] = sum(figures.values())
    figures["setup_slack_ns"] = min(worst[corner, "max"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(worst[corner, "min"] for corner in CORNERS)
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst[corner, "max"]
        figures[f"hold_slack_{corner}_ns"] = worst[corner, "min"]
    figures["cells"] = as_count(finish[DESIGN_KEYS[0]], DESIGN_KEYS[0], finish_file)
    figures["cell_area_um2"] = finish[DESIGN_KEYS[1]]
    figures["utilisation_pct"] = 100 * finish[DESIGN_KEYS[2]]
    return figures, density


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "flow" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    log = folder / "flow.log"

    # The flow runs in a session of its own, so that a time-out stops make's children too.
    with open(log, "w") as stream:
        run = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=stream,
                               stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = run.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(run.pid, signal.SIGKILL)
            run.wait()
            code = None
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        print(f"flow failed ({'timed out' if code is None else f'exit {code}'}); see {log}")
        return 1

    try:
        figures, density = read_run(work)
    except ReportError as error:
        print(f"flow reports: {error}")
        return 1

    rules = ", ".join(f"{name} {number}" for name, number in sorted(density.items())) or "none"
    print(f"# whole-chip density rules left to the chip's fill: {rules}")
    for name in ("violations", "route_drc", "antenna", "electrical", "layout_drc", "cells"):
        print(f"{name} = {figures[name]}")
    for name in ("setup_slack_ns", "hold_slack_ns") + tuple(
            f"{side}_slack_{corner}_ns" for corner in CORNERS for side in ("setup", "hold")):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"utilisation_pct = {figures['utilisation_pct']:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
