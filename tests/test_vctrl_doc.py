import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import vctrl_response  # noqa: E402

HEAD = {"lock_band": 9, "lock_vctrl_v": 0.58, "flat_crossover_mhz": 1.27, "curve_k_per_v": 0.285,
        "cpu_s": 700}
BAND = {"base_mhz": 600.2, "k_per_v": 0.2854, "zero_mhz": 28.6, "zero_rhp": 1, "pole_mhz": 66.5,
        "excess_deg": -3.64, "measured_excess_deg": -2.87, "peak_gain": 2.33, "fit_phase_err_deg": 12.0,
        "gain_0p3mhz_pct": 0.1, "phase_0p3mhz_deg": -0.65, "gain_1mhz_pct": 1.0, "phase_1mhz_deg": -2.2,
        "gain_3mhz_pct": 8.3, "phase_3mhz_deg": -7.8, "gain_10mhz_pct": 70.0, "phase_10mhz_deg": -47.0}
CHECK = {"check_mhz": 1.274, "check_vs_step_pct": -0.97, "check_vs_step_deg": -0.05,
         "check_vs_fit_deg": 0.94}


def write_logs(folder, leave_out=None):
    for corner in vctrl_response.CORNERS:
        figures = dict(HEAD)
        for prefix in ("lock", "b00", "b31"):
            figures.update({f"{prefix}_{name}": value for name, value in BAND.items()})
        figures.update({f"lock_{name}": value for name, value in CHECK.items()})
        if corner == "ss" and leave_out:
            figures.pop(leave_out)
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_tables_hold_every_corner_and_band(tmp_path):
    write_logs(tmp_path)
    text = vctrl_response.write(tmp_path, "a test")
    # the fitted table and the transformed table, a row a band at each corner
    assert text.count("     - lock band") == 6 and text.count("     - band 31") == 6
    assert "-3.64" in text and "+0.94" in text and "a test" in text


@pytest.mark.parametrize("leave_out", ["b31_excess_deg", "lock_check_vs_fit_deg", "cpu_s"])
def test_a_missing_figure_fails(tmp_path, leave_out):
    write_logs(tmp_path, leave_out)
    with pytest.raises(vctrl_response.MissingFigure):
        vctrl_response.write(tmp_path, "a test")


def test_a_missing_corner_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "ff" / "command.log").unlink()
    with pytest.raises(vctrl_response.MissingFigure):
        vctrl_response.write(tmp_path, "a test")
