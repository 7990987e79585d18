import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

# plots is loaded from its file, because doc/plots on sys.path would hide the
# layout package behind doc/plots/layout.py for every later test.
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
from benches import model  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture
def project(cases):
    return cases / "datasheet_project"


@pytest.fixture
def run(cases):
    return cases / "datasheet_run"


@pytest.fixture
def config(project):
    return datasheet.load_config(project / "signoff" / "txpll.toml", project)


def judge_all(project, run, config):
    figures = datasheet.read_values(run / "txpll" / "spec" / "values.csv")
    report = datasheet.read_report(run / "txpll" / "report.json")
    pending = datasheet.read_pending(project / "signoff" / "pending")
    return {row["name"]: datasheet.judge(row, config, figures, report, pending, run / "txpll")
            for row in config["rows"]}


@pytest.fixture
def judged(project, run, config):
    return judge_all(project, run, config)


def copy_run(run, tmp_path):
    shutil.copytree(run, tmp_path / "run")
    return tmp_path / "run"


# MARGINS
def test_margin_is_positive_inside_and_in_the_rows_unit():
    assert datasheet.margin(349.92, {"max": 500}) == pytest.approx(150.08)
    assert datasheet.margin(997.01, {"min": 600}) == pytest.approx(397.01)
    assert datasheet.margin(112.62, {"max": 30}) == pytest.approx(-82.62)
    assert datasheet.margin(550.0, {"min": 600}) == pytest.approx(-50.0)


def test_margin_of_a_two_sided_row_is_to_the_nearer_limit():
    row = {"min": 1.5, "max": 3}
    assert datasheet.margin(1.8, row) == pytest.approx(0.3)
    assert datasheet.margin(2.9, row) == pytest.approx(0.1)
    assert datasheet.margin(3.2, row) == pytest.approx(-0.2)


def test_worst_corner_is_found_in_either_order(config, judged, run):
    # range_low is listed ss, ff, tt in the case; ff is the highest
    assert judged["range_low"]["margin"] == "+129.14 (ff)"
    assert judged["range_low"]["cells"] == {"tt": "349.92", "ss": "324.29", "ff": "370.86"}
    assert judged["range_high"]["margin"] == "+397.01 (ss)"
    assert judged["bandwidth"]["margin"] == "+0.0565 (ff)"
    report = {"items": {"range_low": {"status": "pass", "text": ""}}}
    row = next(row for row in config["rows"] if row["name"] == "range_low")
    for order in ([("tt", 400.0), ("ss", 450.0)], [("ss", 450.0), ("tt", 400.0)]):
        figures = {"range_low": [datasheet.Figure(corner, None, None, value) for corner, value in order]
                   + [datasheet.Figure("ff", None, None, 420.0)]}
        assert datasheet.judge(row, config, figures, report, {}, run / "txpll")["margin"] == "+50 (ss)"


def test_limits_read_as_written():
    assert datasheet.limit({"max": 500, "unit": "MHz"}) == "<= 500 MHz"
    assert datasheet.limit({"min": 600, "unit": "MHz"}) == ">= 600 MHz"
    assert datasheet.limit({"min": 1.5, "max": 3, "unit": "MHz"}) == "1.5 to 3 MHz"
    assert datasheet.limit({"min": 0, "max": 0}) == "= 0"


# STATUS
def test_rows_inside_every_corner_are_met(judged):
    for name in ("range_low", "range_high", "bandwidth", "power", "logic_bench", "pump_current"):
        assert judged[name]["status"] == "met", name
    assert judged["power"]["cells"] == {"tt": "3.72"}


def test_a_missing_row_is_missing_never_met(judged):
    spur = judged["reference_spur"]
    assert spur["status"] == "missing, pending"
    assert spur["reason"] == "the spur bench is not built yet"
    assert spur["cells"] == {} and spur["margin"] == ""


def test_a_row_short_of_corners_is_incomplete(judged):
    assert judged["lock_time"]["status"] == "incomplete, no figure at ss, ff"
    assert judged["lock_time"]["reason"] is None


def test_a_missed_row_and_a_pending_pattern(judged):
    assert judged["supply_jitter"]["status"] == "not met, pending"
    assert judged["supply_jitter"]["margin"] == "-82.623 (ff)"
    assert judged["supply_jitter"]["reason"].startswith("not met")


def test_a_row_open_in_signoff_inside_its_limit(judged):
    assert judged["drawn_top"]["status"] == "open, c2c has no layout yet; met on the schematic, pending"


def test_sample_and_statistic_rows(config, judged, run):
    assert judged["ring_starts_mismatch"]["cells"] == {"tt": "worst 1 of 3 samples"}
    assert judged["ring_starts_mismatch"]["status"] == "met"
    quad = judged["quadrature_error"]
    assert quad["cells"] == {"tt": "-16.877 to 17.105 (3sigma, 3 samples)"}
    assert quad["margin"] == "-13.105 (tt)"
    assert quad["status"] == "stretch, not met"

    row = next(row for row in config["rows"] if row["name"] == "ring_starts_mismatch")
    figures = {"ring_starts_mismatch": [datasheet.Figure("tt", 1, None, 1.0),
                                        datasheet.Figure("tt", 2, None, 1.0)]}
    report = {"items": {"ring_starts_mismatch": {"status": "pass", "text": ""}}}
    result = datasheet.judge(row, config, figures, report, {}, run / "txpll")
    assert result["status"] == "incomplete, 2 of 3 samples at tt"
    assert result["cells"] == {"tt": "worst 1 of 2 samples"}


def test_a_statistic_of_fewer_samples_is_incomplete(cases, config, run):
    figures = datasheet.read_values(cases / "datasheet_short_statistic.csv")
    assert figures["quadrature_error"][0] == ("tt", None, "3sigma", -3.1, 2)
    row = {"name": "quadrature_error", "figure": "quad.quad_err_deg", "min": -4, "max": 4,
           "samples": 20, "statistic": "3sigma", "unit": "deg", "kind": "specification"}
    report = {"items": {"quadrature_error": {"status": "pass", "text": ""}}}
    result = datasheet.judge(row, config, figures, report, {}, run / "txpll")
    assert result["cells"] == {"tt": "-3.1 to 3.4 (3sigma, 2 samples)"}
    assert result["status"] == "incomplete, 2 of 20 samples at tt"
    assert datasheet.judge(dict(row, samples=2), config, figures, report, {},
                           run / "txpll")["status"] == "met"
    stretch = datasheet.judge(dict(row, stretch=True), config, figures, report, {}, run / "txpll")
    assert stretch["status"] == "stretch, incomplete, 2 of 20 samples at tt"


def test_a_report_that_passes_a_row_outside_its_limit_fails(config):
    row = next(row for row in config["rows"] if row["name"] == "range_high")
    figures = {"range_high": [datasheet.Figure(corner, None, None, 550.0) for corner in ("tt", "ss", "ff")]}
    report = {"items": {"range_high": {"status": "pass", "text": ""}}}
    with pytest.raises(DatasheetError):
        datasheet.judge(row, config, figures, report, {}, Path("nowhere"))


def test_sources_are_read_from_the_run(judged):
    assert judged["range_low"]["source"] == "extracted vco with schematic c2c"
    assert judged["ring_starts_mismatch"]["source"] == "extracted vco with schematic c2c"
    assert judged["supply_jitter"]["source"] == "extracted vco"
    assert judged["pump_current"]["source"] == "schematic"
    assert judged["power"]["source"] == "extracted vco with schematic c2c, cp"
    assert judged["bandwidth"]["source"] == "model"
    assert judged["logic_bench"]["source"] == "RTL"
    assert judged["reference_spur"]["source"] == "not run"


def test_source_text_of_a_bench_run():
    many = ["vco", "c2c", "cp", "lf", "div", "div4"]
    assert datasheet.cells_text(many, ["vco", "c2c"], "loop") == "extracted vco, c2c with schematic blocks"
    assert datasheet.cells_text(many[:5], ["vco", "c2c"], "loop") == (
        "extracted vco, c2c with schematic cp, lf, div")
    assert datasheet.cells_text(many, [], "loop") == "schematic"
    assert datasheet.cells_text(["vco", "c2c", "div4"], ["vco"], "lor") == (
        "extracted vco with schematic c2c, div4 and RTL")
    assert datasheet.cells_text([], [], "logic") == "RTL"
    assert datasheet.cells_text([], [], "flow") == "logic flow"


def test_a_drawn_cell_the_run_read_as_schematic_stays_schematic(project, run, tmp_path):
    # the project draws c2c today; the run's ring bench still read its schematic
    copy = tmp_path / "project"
    shutil.copytree(project, copy)
    toml = copy / "signoff" / "txpll.toml"
    text = toml.read_text()
    toml.write_text(text.replace('schematic = "build/netlist/c2c.spice"\n',
                                 'schematic = "build/netlist/c2c.spice"\n'
                                 'layout = "build/layout/c2c.gds"\n'
                                 'extracted = "build/layout/c2c.spice"\n'))
    assert toml.read_text() != text
    judged = judge_all(copy, run, datasheet.load_config(toml, copy))
    assert judged["range_low"]["source"] == "extracted vco with schematic c2c"
    assert judged["drawn_top"]["source"] == "extracted vco with schematic c2c"
    out = tmp_path / "results.rst"
    assert datasheet.main([str(run), "--label", "test", "--project", str(copy), "--out", str(out)]) == 0
    assert "Netlists of the ring bench in this run: extracted vco with schematic c2c." in out.read_text()


def test_sources_by_corner_and_when_both_cells_are_extracted(run, tmp_path):
    copy = copy_run(run, tmp_path) / "txpll"
    for corner in ("tt", "ss"):
        cells = copy / "spec" / "ring" / corner / "cells.spice"
        cells.write_text(cells.read_text().replace("* c2c\n", "* c2c, extracted by the project\n* c2c\n"))
    assert datasheet.run_source(copy, "ring", ["tt", "ss"]) == "extracted vco, c2c"
    assert datasheet.run_source(copy, "ring", ["tt", "ss", "ff"]) == (
        "extracted vco, c2c (tt, ss); extracted vco with schematic c2c (ff)")
    assert datasheet.run_source(copy, "ring", ["ff", "tt"]) == (
        "extracted vco with schematic c2c (ff); extracted vco, c2c (tt)")


def test_a_missing_or_garbled_cell_netlist_fails(project, run, tmp_path):
    copy = copy_run(run, tmp_path)
    (copy / "txpll" / "spec" / "ring" / "ss" / "cells.spice").unlink()
    with pytest.raises(DatasheetError):
        datasheet.run_source(copy / "txpll", "ring", ["tt", "ss", "ff"])
    out = tmp_path / "results.rst"
    assert datasheet.main([str(copy), "--label", "test", "--project", str(project), "--out", str(out)]) == 1
    assert not out.exists()

    # figures at a corner whose run folder is gone
    shutil.rmtree(copy / "txpll" / "spec" / "pump" / "ff")
    with pytest.raises(DatasheetError):
        datasheet.run_source(copy / "txpll", "pump", ["tt", "ss", "ff"], {"ff"})
    assert datasheet.run_source(copy / "txpll", "pump", ["tt", "ss", "ff"]) == "schematic"

    cells = copy / "txpll" / "spec" / "supply" / "tt" / "cells.spice"
    cells.write_text("* vco, extracted by the project\n* vco\n")
    with pytest.raises(DatasheetError):
        datasheet.read_cells(cells)
    cells.write_text("* The cells of bench supply\n* c2c, extracted by the project\n* vco\n")
    with pytest.raises(DatasheetError):
        datasheet.read_cells(cells)


# GARBLED INPUTS
@pytest.mark.parametrize("text", [
    "row,where,value\nrange_low,tt,349.92\n",
    "row,where,value,unit,netlist\nrange_low,tt,fast,MHz,schematic\n",
    "row,where,value,unit,netlist\nrange_low,tt,nan,MHz,schematic\n",
    "row,where,value,unit,netlist\nrange_low,tt,349.92,MHz\n",
    "row,where,value,unit,netlist\nrange_low,at tt,349.92,MHz,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_a_garbled_run_fails_the_generator(project, run, tmp_path):
    copy = copy_run(run, tmp_path)
    (copy / "txpll" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nrange_low,tt,?,MHz,x\n")
    out = tmp_path / "results.rst"
    assert datasheet.main([str(copy), "--label", "test", "--project", str(project), "--out", str(out)]) == 1
    assert not out.exists()
    shutil.rmtree(copy / "txpll" / "spec")
    assert datasheet.main([str(copy), "--label", "test", "--project", str(project), "--out", str(out)]) == 1


def test_a_garbled_report_and_pending_list_fail(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    with pytest.raises(DatasheetError):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "pending").write_text("txpll:spec:power\n")
    with pytest.raises(DatasheetError):
        datasheet.read_pending(tmp_path / "pending")


# POWER
def test_power_by_supply_over_the_ten_cycles_after_release(run):
    table = run / "txpll" / "spec" / "loop" / "tt" / "transistor" / "leg" / "leg.txt"
    powers = datasheet.domain_power(table, 1.2, 420e-9)
    # vddd draws 3 mA until 420 ns; the ten cycles after the release at 420 ns
    # run from 430 to 630 ns
    assert powers["vdda"] == pytest.approx(2.4, abs=1e-6)
    assert powers["vddc"] == pytest.approx(0.12, abs=1e-6)
    assert powers["vddd"] == pytest.approx(1.2, abs=1e-6)
    # released at 400 ns, the cycles run from 410 to 610 ns, 10 ns of them at 3 mA (3.6 mW)
    early = datasheet.domain_power(table, 1.2, 400e-9)
    assert early["vddd"] == pytest.approx(1.2 + 2.4 * 10 / 200, abs=1e-6)
    with pytest.raises(DatasheetError):
        datasheet.domain_power(table, 1.2, 500e-9)


def test_power_that_does_not_add_up_fails(run, tmp_path):
    copy = copy_run(run, tmp_path)
    log = copy / "txpll" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_mw = 3.720", "power_mw = 7.440"))
    with pytest.raises(DatasheetError):
        datasheet.power_table(copy, "tt", 1.2)


# WHOLE FILE
def test_results_file_of_the_small_run(project, run, tmp_path):
    out = tmp_path / "results.rst"
    assert datasheet.main([str(run), "--label", "small test run", "--project", str(project),
                           "--out", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. Generated by doc/datasheet.py from the small test run")
    assert "(verdicts: txpll OPEN)" in text
    for part in ("run", "bands", "loop", "noise", "power", "layout", "results", "end"):
        assert f".. part: {part}" in text
    assert "1     374.9   403.6   433.6    346.5" in text
    assert "- the spur bench is not built yet" not in text
    assert "- reference_spur: the spur bench is not built yet" in text
    assert "- datasheet: the datasheet is not written yet" in text
    assert "Rows that are neither met nor pending: lock_time." in text
    assert "     - 3.720" in text


def test_band_table_needs_every_point(run, tmp_path):
    copy = copy_run(run, tmp_path)
    log = copy / "txpll" / "spec" / "ring" / "ss" / "command.log"
    log.write_text(log.read_text().replace("f_b01_hi_mhz", "f_b01_top_mhz"))
    with pytest.raises(DatasheetError):
        datasheet.band_table(copy, ["tt", "ss", "ff"])


# PLOTS
def test_ring_curves_read_by_band(run):
    curves = plots.read_curves(run / "txpll" / "spec" / "ring" / "ss" / "ring_curves.csv")
    assert sorted(curves) == [0, 1]
    vctrl, freq = curves[1]
    assert vctrl.tolist() == [0.35, 0.57, 0.79]
    assert freq.tolist() == [346.5, 368.7, 391.2]


def test_garbled_curves_fail(tmp_path):
    path = tmp_path / "ring_curves.csv"
    for text in ("band,vctrl,f_mhz\n0,0.35,349.9\n0,0.6,x\n", "band,vctrl\n0,0.35\n0,0.6\n",
                 "band,vctrl,f_mhz\n0,0.35,349.9\n1,0.35,374.8\n"):
        path.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_curves(path)


def test_phase_noise_table_round_trip(tmp_path):
    # (2 pi f0)^2 S / 2 = 1e-10 is -100 dBc/Hz; two equal sources add 3 dB
    carrier = 600e6
    level = 2e-10 / (2 * np.pi * carrier) ** 2
    freqs = np.array([1e4, 1e5, 1e6])
    sources = {"ring": np.full(3, level), "pump": np.full(3, level)}
    path = tmp_path / "phase_noise.csv"
    model.write_phase_noise(path, freqs, sources, carrier)
    table = plots.read_phase_noise(path)
    assert list(table) == ["frequency_hz", "total", "ring", "pump"]
    assert table["ring"] == pytest.approx([-100.0] * 3, abs=1e-3)
    assert table["total"] == pytest.approx([-96.990] * 3, abs=1e-3)

    path.write_text("frequency_hz,total\n1e5,-90\n1e4,-80\n")
    with pytest.raises(plots.PlotError):
        plots.read_phase_noise(path)


def test_model_errors_need_an_unbroken_series():
    figures = {"model_perr_001_ps": 500.0, "model_perr_002_ps": 420.0, "perr_001_ps": 1.0}
    assert plots.model_errors(figures) == pytest.approx([500e-12, 420e-12])
    with pytest.raises(plots.PlotError):
        plots.model_errors({"model_perr_001_ps": 500.0, "model_perr_003_ps": 420.0})
    leg = {"tr_perr_001_ps": 499.5, "tr_perr_002_ps": 487.0, "tr_perr_010_ps": 1.0}
    with pytest.raises(plots.PlotError):
        plots.series(leg, "tr_perr_")
    assert plots.series({"settle_perr_001_ps": 501.0, "settle_perr_002_ps": -3.0},
                        "settle_perr_") == pytest.approx([501e-12, -3e-12])
    with pytest.raises(plots.PlotError):
        plots.model_errors({})


def test_tuning_curves_plot(run, tmp_path):
    out = tmp_path / "tuning.png"
    plots.tuning_curves(run, "small test run", out)
    assert 0 < out.stat().st_size < 150_000


def test_values_of_a_row_with_conditions(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "div_hot_moduli,tt temp=105 vdd=1.14,1.0,,schematic\n"
                    "div_hot_moduli,ff temp=105 vdd=1.14,0.0,,schematic\n")
    figures = datasheet.read_values(path)
    assert [(figure.corner, figure.value) for figure in figures["div_hot_moduli"]] == [("tt", 1.0), ("ff", 0.0)]
    path.write_text("row,where,value,unit,netlist\ndiv_hot_moduli,tt temp=,1.0,,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_bias_breakdown_lists_parts_and_lines_largest_first():
    figures = {"rj_part_vi_ps": 8.7, "rj_part_replica_ps": 56.0, "rj_part_replica_pct": 81.2,
               "rj_line_vbn_ps": 34.2, "rj_line_vbp_ps": 47.8, "rj_ps": 62.9}
    text = plots.bias_breakdown(figures).splitlines()
    assert text[1].split() == ["replica", "56.0"] and text[2].split() == ["vi", "8.7"]
    assert text[4].split() == ["vbp", "47.8"] and text[5].split() == ["vbn", "34.2"]
    assert not any("81.2" in line for line in text)


def test_bias_breakdown_without_parts_fails():
    with pytest.raises(plots.PlotError):
        plots.bias_breakdown({"rj_line_vbn_ps": 34.2})
    with pytest.raises(plots.PlotError):
        plots.bias_breakdown({"rj_part_vi_ps": 8.7})
