import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure, spice, supply, two_runs  # noqa: E402

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# A row with an at key has its conditions after the corner (tt temp=105 vdd=1.14).
WHERE = re.compile(r"^(\w+)(?: \w+=[-+0-9.e]+)*(?: sample (\d+)|, (\w+) of (\d+) samples)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CELLS_TITLE = re.compile(r"^\* The cells of bench (\w+)$")
CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by .+)?$")
POWER_TOLERANCE_MW = 0.01     # the loop bench prints its total to 1 uW
NAMED_SCHEMATICS = 3          # more schematic cells than this are "schematic blocks"
SUPPLIES = (("vdda", "ring and replica bias"),
            ("vddc", "pump and filter"),
            ("vddd", "PFD, dividers, c2c buffers, output gates"))
SUPPLY_LINES = ("vsg", "vbn", "vbc", "ring", "total")   # vsg is the loads' vdda - vbp
NOISE_NAMES = {"ring": "ring cells", "ring_bias": "bias lines (vbn, vbc, vbp, band lines)", "pump": "charge pump",
               "pfd": "PFD", "filter_r": "filter resistor", "divider": "divider"}

# SOURCES
# What a bench simulated is read from the cells.spice that signoff wrote for
# each of its runs, because the configuration today may draw cells that the
# run still read as schematics. A bench with no cell runs the RTL alone. The
# rows below are figures of the phase-domain model, whatever the bench
# simulates to fit it.
MODEL_ROWS = {"bandwidth", "phase_margin", "random_jitter", "lock_time"}
RTL_BENCHES = {"lor"}         # the RTL in d_cosim beside the transistors
FLOW_BENCHES = {"flow"}       # the RTL through OpenROAD, no simulation


class DatasheetError(ValueError):
    pass


# a line of values.csv; count is the sample count of a statistic
Figure = namedtuple("Figure", "corner sample statistic value count", defaults=(None,))


# INPUTS
def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, project):
    """Corners, rows, benches and cells of one configuration and the files it includes.

    Rows of an included (locked) file are the specification's; the
    configuration's own rows are block rows.
    """
    own = read_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for name in includes:
        included = read_toml(project / name)
        corners += [corner["name"] for corner in included.get("corner", [])]
        rows += [dict(row, kind="specification") for row in included.get("spec", [])]
    corners += [corner["name"] for corner in own.get("corner", [])]
    rows += [dict(row, kind="block") for row in own.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corner")
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise DatasheetError(f"{path}: a row without a name or a BENCH.NAME figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    benches = {bench["name"]: bench.get("cell", []) for bench in own.get("bench", [])}
    return {"name": path.stem, "corners": corners, "rows": rows, "benches": benches}


def read_values(path):
    """Figures of one configuration's run, {row: [Figure]}."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields")
            row, where, text = fields[:3]
            match = WHERE.match(where)
            if not row or not match:
                raise DatasheetError(f"{path}:{line}: no row name or an unknown place {where!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: {text!r} is not finite")
            corner, sample, statistic, count = match.groups()
            figures.setdefault(row, []).append(Figure(
                corner, int(sample) if sample else None, statistic, value,
                int(count) if count else None))
    return figures


def read_cells(path):
    """Cells of one bench run in the order of its cells.spice, and those read from an extraction."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not CELLS_TITLE.match(lines[0].strip()):
        raise DatasheetError(f"{path}: not a cell netlist of a bench")
    cells, extracted = [], []
    for line in lines[1:]:
        match = CELL_HEADER.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        group = extracted if match.group(2) else cells
        if name not in group:
            group.append(name)
    if not set(extracted) <= set(cells):
        raise DatasheetError(f"{path}: {', '.join(sorted(set(extracted) - set(cells)))} "
                             f"extracted but not included")
    return cells, extracted


def read_report(path):
    """The spec check's items by name, and the run's verdict."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return {"verdict": report["verdict"], "items": items, "report": report}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None


def read_pending(path):
    """{key: reason} of the pending list; keys may hold *."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: {parts[0]} has no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_figures(path):
    """name = value lines of a command bench's log; other lines are left alone."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{where}: no figure {name}")
    return figures[name]


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# JUDGEMENT
def margin(value, row):
    """Distance to the limit in the row's unit, positive inside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def required_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    return [corners[0]] if "samples" in row else list(corners)


def source(row, config, folder, found):
    if row["name"] in MODEL_ROWS:
        return "model"
    corners = required_corners(row, config["corners"])
    corners += [entry.corner for entry in found if entry.corner not in corners]
    measured = {entry.corner for entry in found}
    return run_source(folder, row["figure"].split(".")[0], corners, measured)


def cells_text(cells, extracted, bench):
    """extracted, schematic or both, or the RTL alone."""
    if not cells:
        return "logic flow" if bench in FLOW_BENCHES else "RTL"
    schematics = [cell for cell in cells if cell not in extracted]
    if not extracted:
        text = "schematic"
    elif not schematics:
        text = "extracted " + ", ".join(extracted)
    elif len(schematics) <= NAMED_SCHEMATICS:
        text = f"extracted {', '.join(extracted)} with schematic {', '.join(schematics)}"
    else:
        text = f"extracted {', '.join(extracted)} with schematic blocks"
    return text + " and RTL" if bench in RTL_BENCHES else text


def run_source(folder, bench, corners, measured=()):
    """What a bench simulated in the run at the given corners, from its cells.spice.

    A corner with a figure must have a run folder; a corner the bench did not
    reach is left out, and a bench with no run at all is "not run".
    """
    texts = {}
    for corner in corners:
        runs = [path for path in sorted((folder / "spec" / bench).glob(f"{corner}*"))
                if path.is_dir() and re.fullmatch(rf"{re.escape(corner)}(_sample_\d+|(_[a-z]+_[-+0-9.e]+)+)?",
                                                  path.name)]
        if not runs and corner in measured:
            raise DatasheetError(f"{folder / 'spec' / bench}: figures at {corner} but no run folder")
        for run in runs:
            text = cells_text(*read_cells(run / "cells.spice"), bench)
            if corner not in texts.setdefault(text, []):
                texts[text].append(corner)
    if not texts:
        return "not run"
    if len(texts) == 1:
        return next(iter(texts))
    return "; ".join(f"{text} ({', '.join(where)})" for text, where in texts.items())


def judge(row, config, figures, report, pending, folder):
    """One table row: figures by corner, worst margin, status, source and bench.

    folder is the configuration's run, for the cells that each bench read.
    """
    name = row["name"]
    found = figures.get(name, [])
    corners = required_corners(row, config["corners"])
    cells, absent, short = {}, [], []
    for corner in corners:
        here = [entry for entry in found if entry.corner == corner]
        if "statistic" in row:
            stats = [entry for entry in here if entry.statistic is not None]
            if stats:
                values = sorted({entry.value for entry in stats})
                count = min(entry.count for entry in stats)
                span = " to ".join(number(value) for value in values)
                cells[corner] = f"{span} ({stats[0].statistic}, {count} samples)"
                if count < row["samples"]:
                    short.append(f"{count} of {row['samples']} samples at {corner}")
            else:
                absent.append(corner)
        elif "samples" in row:
            values = [entry.value for entry in here if entry.sample is not None]
            if values:
                worst = min(values, key=lambda value: margin(value, row))
                cells[corner] = f"worst {number(worst)} of {len(values)} samples"
                if len(values) < row["samples"]:
                    short.append(f"{len(values)} of {row['samples']} samples at {corner}")
            else:
                absent.append(corner)
        elif here:
            cells[corner] = " / ".join(number(entry.value) for entry in here)
        else:
            absent.append(corner)

    # ties go to the first corner in the configuration's order
    measured = [(margin(entry.value, row), corner) for corner in corners
                for entry in found if entry.corner == corner]
    worst = min(measured, key=lambda item: item[0]) if measured else None
    inside = worst is not None and worst[0] >= 0
    item = report["items"].get(name)
    reason = pending_reason(pending, config["name"], name)

    gaps = ([f"no figure at {', '.join(absent)}"] if absent else []) + short
    if not found:
        status = "missing"
    elif gaps:
        status = "incomplete, " + "; ".join(gaps)
    elif row.get("stretch"):
        status = "met" if inside else "not met"
    elif item is None:
        raise DatasheetError(f"{config['name']}: row {name} has figures but no item in the report")
    elif item["status"] == "pass":
        if not inside:
            raise DatasheetError(f"{config['name']}: the report passes {name}, "
                                 f"whose margin here is {worst[0]:g} at {worst[1]}")
        status = "met"
    else:
        status = f"open, {item['text']}" if inside else "not met"
    if row.get("stretch"):
        status = f"stretch, {status}"
    if reason and status != "met":
        status += ", pending"
    return {
        "name": name,
        "config": config["name"],
        "kind": row["kind"],
        "limit": limit(row),
        "cells": cells,
        "margin": f"{signed(worst[0])} ({worst[1]})" if worst else "",
        "source": source(row, config, folder, found),
        "bench": row["figure"].split(".")[0],
        "status": status,
        "reason": reason if status != "met" else None,
    }


# FORMATS
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def signed(value):
    text = number(value)
    return text if text.startswith("-") else "+" + text


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"= {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    else:
        text = f"<= {number(high)}"
    return text + unit


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + str(cell)).rstrip())
    return lines + [""]


def simple_table(header, rows):
    """A simple table, for tables of numbers that a list-table would spread over many lines."""
    table = [[str(cell) for cell in cells] for cells in [header, *rows]]
    if any(not cells[0] or any(" " * 2 in cell for cell in cells) for cells in table):
        raise DatasheetError("a simple table needs a first cell and no double space in a cell")
    widths = [max(len(cells[column]) for cells in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(table[0]), rule, *(line(cells) for cells in table[1:]), rule, ""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


# SECTIONS
def band_table(run, corners):
    """Ring frequency at the window's ends, and middle where it was run, for every band and corner.

    A sentence ahead of the table names the netlists that the ring bench read.
    """
    netlists = run_source(run / "txpll", "ring", corners, corners)
    pattern = re.compile(r"^f_b(\d\d)_(lo|mid|hi)_mhz$")
    tables = {}
    for corner in corners:
        log = run / "txpll" / "spec" / "ring" / corner / "command.log"
        found = {}
        for name, value in read_figures(log).items():
            match = pattern.match(name)
            if match:
                found[(int(match.group(1)), match.group(2))] = value
        tables[corner] = found
    bands = sorted({band for band, _ in tables[corners[0]]})
    if not bands or bands != list(range(len(bands))):
        raise DatasheetError(f"the ring bench at {corners[0]} gives bands {bands}")
    rows = []
    for band in bands:
        cells = [band]
        for corner in corners:
            for point in ("lo", "mid", "hi"):
                if (band, point) in tables[corner]:
                    cells.append(f"{tables[corner][(band, point)]:.1f}")
                elif point == "mid":
                    cells.append("-")
                else:
                    raise DatasheetError(f"the ring bench at {corner} has no {point} point of band {band}")
        rows.append(cells)
    header = ["Band"] + [f"{corner} {point}" for corner in corners for point in ("low", "mid", "high")]
    return [f"Netlists of the ring bench in this run: {netlists}.", ""] + simple_table(header, rows)


def loop_table(run, corners):
    logs = {corner: run / "txpll" / "spec" / "model" / corner / "command.log" for corner in corners}
    figures = {corner: read_figures(path) for corner, path in logs.items()}
    moduli = sorted(int(name[1:].split("_")[0]) for name in figures[corners[0]]
                    if re.fullmatch(r"n\d+_bw_mhz", name))
    if not moduli:
        raise DatasheetError(f"{logs[corners[0]]}: no bandwidth of any modulus")
    top = moduli[-1]

    def each(corner, template, digits):
        return ", ".join(f"{need(figures[corner], template.format(n), logs[corner]):.{digits}f}"
                         for n in moduli)

    def one(corner, name, digits):
        return f"{need(figures[corner], name, logs[corner]):.{digits}f}"

    listed = ", ".join(str(n) for n in moduli)
    quantities = [
        ("R (kOhm), fitted to the filter's AC run", lambda c: one(c, "r_kohm", 2)),
        ("C1 (pF)", lambda c: one(c, "c1_pf", 2)),
        ("C2 (pF)", lambda c: one(c, "c2_pf", 3)),
        (f"Lock band and vctrl (V), N = {top}",
         lambda c: f"{int(need(figures[c], f'n{top}_band', logs[c]))}, {one(c, f'n{top}_vctrl_v', 3)}"),
        (f"Icp up and down at lock (uA), N = {top}",
         lambda c: f"{one(c, f'n{top}_icp_up_ua', 2)}, {one(c, f'n{top}_icp_dn_ua', 2)}"),
        (f"k at lock (1/V), N = {top}", lambda c: one(c, f"n{top}_k_per_v", 3)),
        (f"Icp R k, N = {top}", lambda c: one(c, f"n{top}_icp_r_k", 4)),
        (f"Bandwidth (MHz), N = {listed}", lambda c: each(c, "n{}_bw_mhz", 2)),
        (f"Phase margin (deg), N = {listed}", lambda c: each(c, "n{}_pm_deg", 1)),
        (f"Lock time from reset (us), N = {listed}", lambda c: each(c, "n{}_lock_us", 2)),
    ]
    rows = [[label, *(value(corner) for corner in corners)] for label, value in quantities]
    return list_table(["Quantity", *corners], rows)


def noise_table(run, corner):
    log = run / "txpll" / "spec" / "model" / corner / "command.log"
    figures = read_figures(log)
    rows = []
    for name, label in NOISE_NAMES.items():
        rows.append([label, f"{need(figures, f'rj_{name}_ps', log):.2f}",
                     f"{need(figures, f'rj_{name}_pct', log):.1f}"])
    jitter = need(figures, "rj_ps", log)
    rows.append(["all sources", f"{jitter:.2f}", "100"])
    ring = need(figures, "ring_pn_1mhz_dbc", log)
    bound = need(figures, "ring_pn_bound_1mhz_dbc", log)
    modulus = int(need(figures, "rj_n", log))
    loop_log = run / "txpll" / "spec" / "loop" / corner / "command.log"
    power = need(read_figures(loop_log), "power_mw", loop_log)
    merit = 10 * math.log10((jitter * 1e-12) ** 2 * power)
    lines = list_table(["Source", "Random jitter (ps rms)", "Share of the variance (%)"], rows)
    lines += [f"The free-running ring's phase noise at 1 MHz offset is {ring:.1f} dBc/Hz, "
              f"{ring - bound:.1f} dB above Abidi's thermal bound for its power ({bound:.1f} dBc/Hz), "
              f"and the loop is at N = {modulus} ({corner}, model bench). With the loop bench's "
              f"power of {power:.2f} mW the jitter-power figure of merit, 10 log10 of the variance "
              f"in s squared times the power in mW, is {merit:.1f} dB.", ""]
    return lines


def corner_noise_table(run, corners):
    """Random jitter, ring and bias-line parts, at every corner; only the typical one is a row."""
    rows = []
    for corner in corners:
        log = run / "txpll" / "spec" / "model" / corner / "command.log"
        figures = read_figures(log)
        rows.append([corner, *(f"{need(figures, name, log):.2f}" for name in
                               ("rj_ps", "rj_ring_ps", "rj_ring_bias_ps", "rj_line_vbn_ps",
                                "rj_line_vbc_ps", "rj_line_vbp_ps")),
                     f"{need(figures, 'ring_pn_1mhz_dbc', log):.1f}"])
    return list_table(["Corner", "Random jitter (ps)", "Ring cells (ps)", "Bias lines (ps)",
                       "vbn (ps)", "vbc (ps)", "vbp (ps)", "Ring at 1 MHz (dBc/Hz)"], rows)


def supply_table(run, corners):
    """Supply-induced jitter and Ks by line at each corner, from the supply bench."""
    jitter, gains = [], []
    for corner in corners:
        log = run / "txpll" / "spec" / "supply" / corner / "command.log"
        figures = read_figures(log)
        jitter.append([corner, f"{need(figures, 'sij_pp_ps', log):.2f}",
                       f"{need(figures, 'ripple_mv', log):.2f}"])
        for line in SUPPLY_LINES:
            gains.append([corner, line, *(f"{need(figures, f'ks_{line}_{hz / 1e6:.0f}_mhz_per_v', log):.1f}"
                                          for hz in supply.KS_HZ)])
    lines = list_table(["Corner", "Supply jitter (ps peak to peak)", "Ripple at 20 MHz (mV)"], jitter)
    return lines + list_table(["Corner", "Line", *(f"Ks at {hz / 1e6:.0f} MHz (MHz/V)" for hz in supply.KS_HZ)], gains)


def domain_power(table, vdd, release):
    """Power of each supply in mW over the ten reference cycles of the loop bench's transistor leg."""
    waves = spice.load_table(table)
    time = waves["time"]
    for name, _ in SUPPLIES:
        if f"i({name})" not in waves:
            raise DatasheetError(f"{table}: no current of {name}")
    ref = measure.crossings(time, waves["ref_clk"], vdd / 2, "rise")
    try:
        ref = two_runs.leg_edges(ref, release)
    except measure.MeasureError as error:
        raise DatasheetError(f"{table}: {error}") from None
    return {name: measure.average_power(time, [-waves[f"i({name})"]], [vdd], ref[0], ref[-1]) * 1e3
            for name, _ in SUPPLIES}


def power_table(run, corner, vdd):
    folder = run / "txpll" / "spec" / "loop" / corner
    log = folder / "command.log"
    figures = read_figures(log)
    total = need(figures, "power_mw", log)
    release = need(figures, "tr_release_ns", log) * 1e-9
    powers = domain_power(folder / "transistor" / "leg" / "leg.txt", vdd, release)
    if abs(sum(powers.values()) - total) > POWER_TOLERANCE_MW:
        raise DatasheetError(f"the supplies add up to {sum(powers.values()):.3f} mW, "
                             f"the loop bench printed {total:.3f} mW")
    rows = [[name, blocks, f"{powers[name]:.3f}"] for name, blocks in SUPPLIES]
    rows.append(["all", "every block of txpll (the power row)", f"{total:.3f}"])
    return list_table(["Supply", "Blocks", "Power (mW)"], rows)


def layout_table(reports):
    rows = []
    for name, report in reports.items():
        checks = report["report"]["checks"]
        figures = report["report"].get("figures", {})
        drc = {item["name"]: item for item in checks.get("drc", {}).get("items", [])}
        lvs = {item["name"]: item for item in checks.get("lvs", {}).get("items", [])}
        for cell, item in drc.items():
            if cell not in lvs or f"{cell}.area_um2" not in figures:
                raise DatasheetError(f"{name}: {cell} has a DRC result but no LVS result or area")
            wiring = figures.get(f"{cell}.wiring_fF")
            rows.append([cell, f"{figures[f'{cell}.area_um2']:,.0f}",
                         f"{item['status']}, {item['text']}",
                         f"{lvs[cell]['status']}, {lvs[cell]['text']}",
                         f"{wiring:,.0f}" if wiring is not None else "not extracted"])
    if not rows:
        raise DatasheetError("no configuration in the run checked a layout")
    return list_table(["Cell", "Area (um2)", "DRC", "LVS", "Extracted wiring (fF)"], rows)


def results_tables(judged, corners):
    lines = []
    header = ["Row", "Limit", *corners, "Margin", "Source", "Bench", "Status"]
    for kind, title in (("specification", "Specification rows"), ("block", "Block rows")):
        rows = []
        for result in judged:
            if result["kind"] != kind:
                continue
            label = result["name"]
            if result["config"] != "txpll":
                label += f" ({result['config']})"
            rows.append([label, result["limit"], *(result["cells"].get(corner, "") for corner in corners),
                         result["margin"], result["source"], result["bench"], result["status"]])
        if rows:
            lines += heading(title, "~")
            lines += list_table(header, rows)
    return lines


def open_items(judged, pending):
    lines = []
    reasons = [(result, result["reason"]) for result in judged if result["reason"]]
    if reasons:
        lines += heading("Pending rows", "~")
        for result, reason in reasons:
            lines += [f"- {result['name']}: {reason}"]
        lines.append("")
    unmet = [result["name"] for result in judged
             if result["status"] != "met" and not result["reason"] and not result["status"].startswith("stretch")]
    if unmet:
        lines += [f"Rows that are neither met nor pending: {', '.join(unmet)}.", ""]
    others = {key: reason for key, reason in pending.items() if ":" not in key}
    if others:
        lines += heading("Other open items", "~")
        for key, reason in others.items():
            lines += [f"- {key}: {reason}"]
        lines.append("")
    return lines


# DOCUMENT
def build(run, project, label):
    configs = [load_config(path, project) for path in sorted((project / "signoff").glob("*.toml"))
               if not path.name.endswith(".limits.toml")]
    if not configs:
        raise DatasheetError(f"no configuration in {project / 'signoff'}")
    pending = read_pending(project / "signoff" / "pending")
    judged, reports = [], {}
    for config in configs:
        folder = run / config["name"]
        figures = read_values(folder / "spec" / "values.csv")
        reports[config["name"]] = read_report(folder / "report.json")
        for row in config["rows"]:
            judged.append(judge(row, config, figures, reports[config["name"]], pending, folder))
    main = next((config for config in configs if config["name"] == "txpll"), None)
    if main is None:
        raise DatasheetError("no txpll configuration")
    corners = main["corners"]
    typical = corners[0]
    limits = read_toml(project / "signoff" / "txpll.limits.toml")
    vdd = next(corner["vdd"] for corner in limits["corner"] if corner["name"] == typical)

    verdicts = ", ".join(f"{name} {report['verdict']}" for name, report in reports.items())
    lines = [f".. Generated by doc/datasheet.py from the {label}; make datasheet writes it anew.", ""]
    lines += [".. part: run", "", f"The tables and plots were generated from the {label} "
              f"(verdicts: {verdicts}).", ""]
    lines += [".. part: bands", ""] + band_table(run, corners)
    lines += [".. part: loop", ""] + loop_table(run, corners)
    lines += [".. part: noise", ""] + noise_table(run, typical)
    lines += [".. part: noise_corners", ""] + corner_noise_table(run, corners)
    lines += [".. part: supply", ""] + supply_table(run, corners)
    lines += [".. part: power", ""] + power_table(run, typical, vdd)
    lines += [".. part: layout", ""] + layout_table(reports)
    lines += [".. part: results", ""] + results_tables(judged, corners)
    lines += open_items(judged, pending)
    lines += [".. part: end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Writes the datasheet's result tables from a whole signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff",
                        help="folder of a whole signoff run, with txpll/ and vco/")
    parser.add_argument("--label", required=True, help="the run's name, printed into the file")
    parser.add_argument("--project", default=str(ROOT), help="project root with signoff/")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_results.rst"))
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")
    try:
        text = build(Path(args.run), Path(args.project), args.label.strip())
    except (DatasheetError, spice.SimulationError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
