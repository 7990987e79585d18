import pytest

from layout import fingers

CASE = "tests/cases/extracted_fingers.spice"


def merged(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    assert fingers.main(["fingers.py", str(source), str(target)]) == 0
    devices = {}
    for line in target.read_text().splitlines():
        words = line.split()
        if words[5:6] and words[5] in fingers.MOS:
            params = dict(word.split("=", 1) for word in words[6:])
            devices[words[0]] = (words[1:5], {key: fingers.number(value) for key, value in params.items()
                                              if key != "pre_layout"})
    return devices, target.read_text()


def test_identical_fingers_become_one_instance(tmp_path):
    devices, _ = merged(tmp_path, open(CASE).read())
    nets, params = devices["X0"]
    assert nets == ["outn", "inp", "tail", "vss"]
    # X1 is written the other way round, with its junctions swapped to match
    assert params["m"] == 3
    assert params["w"] == pytest.approx(2e-6)
    assert params["ad"] == pytest.approx(0.2e-12)
    assert params["as"] == pytest.approx(0.3e-12)
    assert params["pd"] == pytest.approx(1.4e-6)


def test_fingers_that_differ_stay_apart(tmp_path):
    devices, _ = merged(tmp_path, open(CASE).read())
    assert set(devices) == {"X0", "X3", "X4", "X5"}
    assert devices["X3"][1]["m"] == 1
    assert devices["X5"][1]["w"] == pytest.approx(1e-6)
    assert devices["X4"][1]["w"] == pytest.approx(0.5e-6)


def test_a_finger_with_other_junctions_is_not_merged(tmp_path):
    text = open(CASE).read().replace(
        "X2 outn inp tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p",
        "X2 outn inp tail vss sg13_lv_nmos ad=0.25p pd=1.4u as=0.3p")
    devices, _ = merged(tmp_path, text)
    assert devices["X0"][1]["m"] == 2
    assert devices["X2"][1]["m"] == 1


def test_other_lines_are_kept(tmp_path):
    _, text = merged(tmp_path, open(CASE).read())
    for line in ("X6 tail vss vss rppd w=0.5u l=4u", "Cw0 outp outn 1.5e-15",
                 "Cw1 outn vss 2.25e-15", ".ends pair"):
        assert line in text


def test_multiplier_is_refused(tmp_path):
    text = open(CASE).read().replace("X3 outp inn tail vss sg13_lv_nmos", "X3 outp inn tail vss sg13_lv_nmos m=2")
    with pytest.raises(fingers.NetlistError):
        merged(tmp_path, text)


def test_missing_width_is_refused(tmp_path):
    text = open(CASE).read().replace("w=0.5u l=0.26u pre_layout=0", "l=0.26u pre_layout=0")
    with pytest.raises(fingers.NetlistError):
        merged(tmp_path, text)


def test_netlist_without_subcircuit_is_refused(tmp_path):
    with pytest.raises(fingers.NetlistError):
        merged(tmp_path, "* nothing\n")
