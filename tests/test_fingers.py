import pytest

from layout import fingers

CASE = "tests/cases/extracted_fingers.spice"


def merged_devices(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    assert fingers.main(["fingers.py", str(source), str(target)]) == 0
    devices = {}
    for line in target.read_text().splitlines():
        found = fingers.device(line.split())
        if found:
            name, nets, model, params = found
            devices[name] = (nets, {key: fingers.number(value) for key, value in params.items()
                                    if key != "pre_layout"})
    return devices, target.read_text()


def test_fingers_of_one_device_merge(tmp_path):
    devices, _ = merged_devices(tmp_path, open(CASE).read())
    nets, params = devices["X0"]
    assert nets == ["outn", "inp", "tail", "vss"]
    assert params["w"] == pytest.approx(6e-6)
    assert params["ng"] == 3
    # X1 is drawn the other way round: its source area lies on outn
    assert params["ad"] == pytest.approx(0.6e-12)
    assert params["as"] == pytest.approx(0.9e-12)
    assert params["pd"] == pytest.approx(4.2e-6)
    assert params["ps"] == pytest.approx(6.6e-6)


def test_other_gates_and_finger_widths_stay_apart(tmp_path):
    devices, _ = merged_devices(tmp_path, open(CASE).read())
    assert set(devices) == {"X0", "X3", "X4", "X5"}
    assert devices["X3"][1]["w"] == pytest.approx(2e-6)
    assert devices["X5"][1]["w"] == pytest.approx(1e-6)
    assert devices["X4"][1]["ng"] == 1


def test_other_lines_are_kept(tmp_path):
    _, text = merged_devices(tmp_path, open(CASE).read())
    for line in ("X6 tail vss vss rppd w=0.5u l=4u", "Cw0 outp outn 1.5e-15",
                 "Cw1 outn vss 2.25e-15", ".ends pair"):
        assert line in text


def test_multiplier_is_refused(tmp_path):
    text = open(CASE).read().replace("X3 outp inn tail vss sg13_lv_nmos", "X3 outp inn tail vss sg13_lv_nmos m=2")
    with pytest.raises(fingers.NetlistError):
        merged_devices(tmp_path, text)


def test_missing_width_is_refused(tmp_path):
    text = open(CASE).read().replace("w=0.5u l=0.26u pre_layout=0", "l=0.26u pre_layout=0")
    with pytest.raises(fingers.NetlistError):
        merged_devices(tmp_path, text)


def test_netlist_without_subcircuit_is_refused(tmp_path):
    with pytest.raises(fingers.NetlistError):
        merged_devices(tmp_path, "* nothing\n")
