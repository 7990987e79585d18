import pytest

from benches import pfdcp_window


def log_text(levels=(0.35, 0.6, 0.85), offsets=("-0.75", "0.25", "4.65"), points=4):
    lines = ["vctrl                                      0.6"]
    for vctrl in levels:
        for point in range(points):
            offset = -100 + 40 * point
            lines.append(f"vctrl {vctrl} V: offset {offset + 0.2} ps, charge {0.0175 * offset:.5g} fC a cycle")
    for level, value in zip(("mid", "lo", "hi"), offsets):
        lines.append(f"static_offset_{level}_ps = {value}")
    return "\n".join(lines) + "\n"


def test_log_gives_points_and_offsets():
    points, offsets = pfdcp_window.read_log(log_text())
    assert sorted(points) == [0.35, 0.6, 0.85]
    assert points[0.35][0] == pytest.approx((-99.8, -1.75))
    assert points[0.85][3] == pytest.approx((20.2, 0.35))
    assert offsets == {"mid": -0.75, "lo": 0.25, "hi": 4.65}


def test_exponent_and_sign_are_read():
    text = log_text().replace("charge -1.75 fC", "charge -1.75e-03 fC")
    points, _ = pfdcp_window.read_log(text)
    assert points[0.35][0][1] == pytest.approx(-1.75e-3)


def test_missing_point_fails():
    with pytest.raises(pfdcp_window.LogError):
        pfdcp_window.read_log(log_text(points=3))


def test_missing_level_fails():
    with pytest.raises(pfdcp_window.LogError):
        pfdcp_window.read_log(log_text(levels=(0.35, 0.6)))


def test_missing_offset_without_reason_fails():
    text = "\n".join(line for line in log_text().splitlines() if "static_offset_hi" not in line)
    with pytest.raises(pfdcp_window.LogError):
        pfdcp_window.read_log(text)


def test_offset_outside_the_sweep_is_recorded():
    text = "\n".join(line for line in log_text().splitlines() if "static_offset_hi" not in line)
    text += "\npfdcp_window: the charge does not cross zero at vctrl = vdd - 0.35 V inside the sweep\n"
    _, offsets = pfdcp_window.read_log(text)
    assert offsets["hi"] is None
    assert pfdcp_window.offset_text(offsets["hi"]) == "outside the sweep"


def test_unmeasured_edge_fails():
    with pytest.raises(pfdcp_window.LogError):
        pfdcp_window.read_log(log_text() + "pfdcp_window: an edge was not measured, no offset is given\n")


def test_garbled_point_fails():
    text = log_text().replace("charge -1.75 fC", "charge nan fC")
    with pytest.raises(pfdcp_window.LogError):
        pfdcp_window.read_log(text)


def test_missing_corner_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(log_text())
    with pytest.raises(SystemExit):
        pfdcp_window.main([str(tmp_path), str(tmp_path / "out.rst"), "a test run"])


def test_table_is_written(tmp_path):
    for corner in pfdcp_window.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.log").write_text(log_text())
    target = tmp_path / "out.rst"
    pfdcp_window.main([str(tmp_path), str(target), "a test run"])
    text = target.read_text()
    assert "from a test run, on" in text
    assert "     - +0.25\n     - -0.75\n     - +4.65" in text
    assert text.count("   * - ss\n") == 1 + 12
