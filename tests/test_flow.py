import shutil
import subprocess
import time
from pathlib import Path

import pytest

from benches import flow


def make_run(tmp_path, cases, corners="flow_corners.rpt"):
    logs = tmp_path / "logs" / flow.STAGE_PATH
    reports = tmp_path / "reports" / flow.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(cases / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(cases / "flow_finish.json", logs / "6_report.json")
    shutil.copy(cases / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(cases / corners, reports / "6_corners.rpt")
    return tmp_path


def test_every_figure_of_a_run(tmp_path, cases):
    figures, density = flow.read_run(make_run(tmp_path, cases))
    assert figures["route_drc"] == 2
    assert figures["antenna"] == 2
    assert figures["electrical"] == 4
    assert figures["layout_drc"] == 3
    assert figures["violations"] == 11
    assert figures["setup_slack_ns"] == pytest.approx(0.1483)
    assert figures["hold_slack_ns"] == pytest.approx(0.0548)
    assert figures["cells"] == 1975
    assert figures["cell_area_um2"] == pytest.approx(33178.1)
    assert figures["utilisation_pct"] == pytest.approx(44.3232)
    assert density == {"M1.j/k": 1, "M2Fil.h/k": 1}


def test_slow_setup_and_fast_hold_worse(cases):
    worst, warnings = flow.corner_slacks(cases / "flow_corners.rpt")
    assert worst == {("slow", "max"): 0.1483, ("slow", "min"): 0.2119,
                     ("fast", "max"): 1.4563, ("fast", "min"): 0.0548}
    assert warnings == []


def test_fast_setup_and_slow_hold_worse(tmp_path, cases):
    worst, _ = flow.corner_slacks(cases / "flow_corners_swapped.rpt")
    assert worst[("fast", "max")] == 0.1483
    assert worst[("slow", "min")] == 0.0548
    figures, _ = flow.read_run(make_run(tmp_path, cases, "flow_corners_swapped.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.1483)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.1483)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.4563)
    assert figures["hold_slack_ns"] == pytest.approx(0.0548)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0548)


def test_negative_slack_stays_negative(tmp_path, cases):
    figures, _ = flow.read_run(make_run(tmp_path, cases, "flow_corners_violated.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0312)


@pytest.mark.parametrize("name, message", [
    ("flow_corners_missing.rpt", "no section 'fast report_checks -path_delay min'"),
    ("flow_corners_garbled.rpt", "can't read"),
])
def test_missing_section_or_garbled_line_fails(cases, name, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.corner_slacks(cases / name)


@pytest.mark.parametrize("old, new, message", [
    ("0.0548   slack (MET)", "0.0548   slack (VIOLATED)", "contradicts"),
    ("check_setup\n", "", "no check_setup"),
])
def test_edited_corner_reports_fail(tmp_path, cases, old, new, message):
    text = (cases / "flow_corners.rpt").read_text()
    assert old in text
    path = tmp_path / "corners.rpt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(flow.ReportError, match=message):
        flow.corner_slacks(path)


def test_section_without_paths_fails(tmp_path, cases):
    text = (cases / "flow_corners.rpt").read_text()
    head = "slow report_checks -path_delay min\n" + "-" * 74 + "\n"
    start = text.index(head) + len(head)
    end = text.index("=" * 74, start)
    path = tmp_path / "corners.rpt"
    path.write_text(text[:start] + "No paths found.\n\n" + text[end:])
    with pytest.raises(flow.ReportError, match="no path in 'slow report_checks -path_delay min'"):
        flow.corner_slacks(path)


def test_untimed_paths_fail_the_run(tmp_path, cases):
    run = make_run(tmp_path, cases)
    report = run / "reports" / flow.STAGE_PATH / "6_corners.rpt"
    report.write_text(report.read_text() + "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    with pytest.raises(flow.ReportError, match="check_setup"):
        flow.read_run(run)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_or_garbled_metrics_fail(tmp_path, cases, name):
    run = make_run(tmp_path, cases)
    path = run / "logs" / flow.STAGE_PATH / name
    text = path.read_text()
    path.unlink()
    with pytest.raises(flow.ReportError):
        flow.read_run(run)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(flow.ReportError):
        flow.read_run(run)


def test_missing_metric_fails(tmp_path, cases):
    path = tmp_path / "route.json"
    path.write_text((cases / "flow_route.json").read_text().replace('"detailedroute__route__drc_errors":', '"x":'))
    with pytest.raises(flow.ReportError, match="detailedroute__route__drc_errors"):
        flow.read_metrics(path, flow.ROUTE_KEYS)


def test_layout_report_faults_fail(tmp_path, cases):
    text = (cases / "flow_drc.lyrdb").read_text()
    path = tmp_path / "drc.lyrdb"
    path.write_text(text.replace("<category>'M1.a'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(flow.ReportError, match="unknown rule"):
        flow.layout_errors(path)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(flow.ReportError):
        flow.layout_errors(path)
    with pytest.raises(flow.ReportError):
        flow.layout_errors(tmp_path / "absent.lyrdb")


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    class FailedFlow:
        pid = 0

        def __init__(self, *args, **kwargs):
            pass

        def wait(self, timeout=None):
            return 2

    monkeypatch.setattr(subprocess, "Popen", FailedFlow)
    assert flow.main() == 1
    output = capsys.readouterr().out
    assert "flow failed (exit 2)" in output
    assert "violations" not in output


def test_hung_flow_is_stopped_with_its_children(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text(f"#!/usr/bin/env bash\nsleep 60 &\necho $! > {tmp_path}/child\nwait\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    # a loaded machine can take over a second to start the script and its child
    monkeypatch.setattr(flow, "FLOW_TIMEOUT_S", 5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "timed out" in capsys.readouterr().out
    status = Path("/proc") / (tmp_path / "child").read_text().strip() / "status"
    # SIGKILL is delivered asynchronously, so the child may take a moment to go
    for _ in range(100):
        if not status.exists() or "\nState:\tZ" in status.read_text():
            break
        time.sleep(0.02)
    assert not status.exists() or "\nState:\tZ" in status.read_text()
