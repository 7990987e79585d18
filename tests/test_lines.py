import numpy as np
import pytest

from benches import held, lines

HIERARCHY = """
.subckt rbias vctrl nrep vbn vbp vsw_out vdda vss
XMo1 no1 nrep not vss sg13_lv_nmos w=20u l=2u ng=4 m=1
XMsw vsw nc vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1
XRsw vdda vsw vss rppd w=0.5u l=19.1u m=1 b=4
XRf vsw vswf vss rhigh w=0.5u l=200u m=1 b=0
XMfix vbn na vdda vdda sg13_lv_pmos w=97u l=2u ng=24 m=1
XCc nga nx cap_cmim w=14u l=14u m=1
.ends
.subckt dcell inp inn outp outn vbn vdda vss
XMin1 outn inp tail vss sg13_lv_nmos w=36u l=0.26u ng=18 m=1
.ends
.subckt vco vctrl s1p s1n vdda vss
xbias vctrl nrep vbn vbp vsw_out vdda vss rbias
xr1 vdda vss nrepx nrep vbn vdda vss dcell
x1 s1n s1p s1p s1n vbn vdda vss dcell
.ends vco
"""


# GROUPS
@pytest.mark.parametrize("channel, gate, group", [
    (["nrep", "vdda"], "vbp0", "replica"),
    (["xr2_tail", "xr2_nt3"], "vbc3", "replica"),
    (["xr1_nt3", "vss"], "vbn", "replica"),
    (["xbias_no1", "xbias_not"], "nrep", "replica_amp"),
    (["xbias_no2", "xbias_not"], "xbias_vswf", "replica_amp"),
    (["vbp", "vdda"], "xbias_no1", "replica_amp"),
    (["vdda", "xbias_vsw"], None, "swing"),
    (["xbias_vsw", "xbias_vswf"], None, "swing"),
    (["xbias_vswf", "xbias_vswf"], "vdda", "swing"),
    (["xbias_nbyp", "vdda"], "xbias_nb", "swing"),
    (["xbias_nbyp", "vss"], "xbias_nc", "swing"),
    (["xbias_nbypn", "vdda"], "xbias_nbyp", "swing"),
    (["vbn", "vdda"], "xbias_nga", "vi"),
    (["vbn", "vdda"], "xbias_na", "fixed"),
    (["vbn", "xbias_ndd"], "vbc", "tail_diode"),
    (["vbc", "xbias_nbc"], None, "vbc"),
    (["vbp3", "vbp"], "b3", "band_switches"),
    (["xbias_nb", "vdda"], "xbias_na", "reference"),
    (["vdda", "vdda"], "xbias_nkp", "decaps"),
    (["vbp", "xbias_nkp"], None, "decaps"),
    (["x1_tail", "x1_ntf"], "vbc", "ring_cells"),
])
def test_each_device_falls_into_its_part(channel, gate, group):
    assert lines.device_group(channel, gate) == group


def test_an_rbias_device_of_no_known_part_is_named_so():
    assert lines.device_group(["xbias_nnew", "vss"], "vbn") == "other_bias"
    assert lines.device_group(["vbn", "vss"], "xbias_nnew") == "other_bias"


def test_devices_of_the_flat_vco_take_their_noise_names(cases):
    devices = dict(lines.vco_devices((cases / "vco_flat.spice").read_text()))
    assert devices["n.xvco.x0.nsg13_lv_nmos"] == "ring_cells"
    assert devices["n.xvco.x36.nsg13_lv_nmos"] == "replica_amp"
    assert devices["n.xvco.x32.nsg13_lv_nmos"] == "reference"
    assert devices["n.xvco.x92.nsg13_lv_nmos"] == "other_bias"


def test_devices_by_level_get_the_extraction_nets():
    devices = lines.vco_devices(HIERARCHY)
    assert devices == [("n.xvco.xbias.xmo1.nsg13_lv_nmos", "replica_amp"),
                       ("n.xvco.xbias.xmsw.nsg13_lv_nmos", "swing"),
                       ("n.xvco.xbias.xrsw.nr1", "swing"),
                       ("n.xvco.xbias.xrf.nr1", "swing"),
                       ("n.xvco.xbias.xmfix.nsg13_lv_pmos", "fixed"),
                       ("n.xvco.xr1.xmin1.nsg13_lv_nmos", "replica"),
                       ("n.xvco.x1.xmin1.nsg13_lv_nmos", "ring_cells")]


def test_a_device_without_a_noise_name_is_refused():
    with pytest.raises(lines.LinesError):
        lines.vco_devices(HIERARCHY.replace("cap_cmim", "cap_new"))


# SPECTRA
def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                       for row in rows) + "\n")


def tables(folder, device_scale=1.0, garble=False):
    freqs = np.geomspace(1e3, 1e8, 11)
    first, second = 3e-6 / np.sqrt(freqs), np.full(11, 1e-9)
    total = np.sqrt(first**2 + second**2)
    write(folder / "lines_sum.txt", ["frequency", "onoise_spectrum"], [freqs, total])
    write(folder / "line_vbn.txt", ["frequency", "onoise_spectrum"], [freqs, first])
    write(folder / "line_vbp.txt", ["frequency", "onoise_spectrum"], [freqs, second])
    write(folder / "lines_devices.txt", ["frequency", "onoise_a", "onoise_b"],
          [freqs, first * device_scale, second * device_scale])
    if garble:
        (folder / "line_vbp.txt").write_text("frequency onoise_spectrum\n1e3 x\n")
    return freqs, total


def test_spectra_are_read_as_densities_and_grouped(tmp_path):
    freqs, total = tables(tmp_path)
    found = lines.read_noise(tmp_path, ["vbn", "vbp"], [("a", "replica"), ("b", "vi")])
    np.testing.assert_allclose(found["freqs"], freqs)
    np.testing.assert_allclose(found["sum"], total**2)
    np.testing.assert_allclose(found["groups"]["replica"], 9e-12 / freqs)
    np.testing.assert_allclose(found["lines"]["vbp"], 1e-18)


def test_devices_that_miss_the_sum_or_garbled_tables_fail(tmp_path):
    tables(tmp_path, device_scale=0.5)
    with pytest.raises(lines.LinesError):
        lines.read_noise(tmp_path, ["vbn", "vbp"], [("a", "replica"), ("b", "vi")])
    tables(tmp_path)
    with pytest.raises(lines.LinesError):
        lines.read_noise(tmp_path, ["vbn", "vbp"], [("a", "replica"), ("c", "vi")])
    tables(tmp_path, garble=True)
    with pytest.raises(Exception):
        lines.read_noise(tmp_path, ["vbn", "vbp"], [("a", "replica"), ("b", "vi")])


def test_every_line_needs_a_weight(tmp_path):
    weights = {line: -1.0 for line in held.BIAS_NODES if line != "vbc2"}
    with pytest.raises(lines.LinesError):
        lines.run_lines_noise(tmp_path, 1.2, {"band": 9, "vctrl": 0.6}, weights, "")


def test_only_lines_with_a_slope_run_alone():
    weights = {"vbn": -11.4, "vbc1": -0.0004, "vbp": -4.4, "vbp2": 0.0015, "vbp3": -0.02}
    assert lines.alone(weights) == ["vbn", "vbp", "vbp3"]
    deck = lines.noise_deck(1.2, 9, 0.6, weights, [("a", "replica")], "")
    runs = [line.split()[1] for line in deck.splitlines() if line.startswith("noise ")]
    assert runs == ["v(sum5)", "v(w_vbn)", "v(w_vbp)", "v(w_vbp3)"]
    assert "ew_vbc1 w_vbc1 0 xvco.vbc1 0 -4.000000e-04" in deck
    assert "es_1 sum2 sum1 w_vbc1 0 1" in deck
