import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

FIX = ROOT / "layout" / "fix_gds.py"

# Builds a two-cell layout in KLayout's Python, runs fix_gds on it, and prints
# the EXTBlock boxes of each cell in nm.
PROBE = r"""
import json, sys
import klayout.db as db
sys.path.insert(0, sys.argv[1])
import fix_gds
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
res = layout.create_cell("res")
top.insert(db.CellInstArray(res.cell_index(), db.Trans(db.Point(10000, 0))))
poly, body = layout.layer(5, 0), layout.layer(52, 0)
# a straight resistor: body 0.5 by 8.72 um, poly heads of 0.43 um
res.shapes(body).insert(db.Box(0, 430, 500, 9150))
res.shapes(poly).insert(db.Box(0, 0, 500, 430))
res.shapes(poly).insert(db.Box(0, 9150, 500, 9580))
# a transistor gate in the top cell, which must stay without EXTBlock
top.shapes(poly).insert(db.Box(0, 0, 130, 2000))
# an rhigh, the same shapes with its mark on the body
high = layout.create_cell("high")
top.insert(db.CellInstArray(high.cell_index(), db.Trans(db.Point(20000, 0))))
high.shapes(body).insert(db.Box(0, 430, 500, 20430))
high.shapes(poly).insert(db.Box(0, 0, 500, 430))
high.shapes(poly).insert(db.Box(0, 20430, 500, 20860))
high.shapes(body).insert(db.Text("rhigh", db.Trans(db.Point(250, 5000))))
if sys.argv[2] == "write":
    layout.write(sys.argv[3])
    sys.exit(0)
count = fix_gds.fix(layout)
ext = layout.layer(111, 0)
nsd = layout.layer(7, 0)
print(json.dumps({"count": count,
    "res": [[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in db.Region(res.shapes(ext)).merged().each()],
    "top": db.Region(top.shapes(ext)).count(),
    "nsd": {cell.name: [[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                        for p in db.Region(cell.shapes(nsd)).each()] for cell in (top, res, high)}}))
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE (a Python with the klayout module) is not set")
    return exe


def probe(*args):
    out = subprocess.run([python_exe(), "-c", PROBE, str(FIX.parent), *args],
                         capture_output=True, text=True, check=True)
    return out.stdout


def test_extblock_encloses_resistor_poly_by_0p18():
    result = json.loads(probe("fix"))
    assert result["count"] == 2
    # poly spans 0..500 by 0..9580 nm; EXTBlock 180 nm beyond on every side
    assert result["res"] == [[-180, -180, 680, 9760]]


def test_nsd_covers_only_the_marked_rhigh():
    result = json.loads(probe("fix"))
    # poly of the rhigh spans 0..500 by 0..20860 nm; nSD as its pSD, 180 nm beyond
    assert result["nsd"] == {"top": [], "res": [], "high": [[-180, -180, 680, 21040]]}


def test_extblock_stays_off_plain_poly():
    result = json.loads(probe("fix"))
    assert result["top"] == 0


def test_file_round_trip(tmp_path):
    gds = tmp_path / "in.gds"
    fixed = tmp_path / "out.gds"
    probe("write", str(gds))
    run = subprocess.run([python_exe(), str(FIX), str(gds), str(fixed)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "around 2 resistors" in run.stdout
    assert fixed.stat().st_size > gds.stat().st_size


def test_missing_input_fails(tmp_path):
    run = subprocess.run([python_exe(), str(FIX), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert run.returncode != 0


def test_wrong_arguments_fail():
    run = subprocess.run([python_exe(), str(FIX)], capture_output=True, text=True)
    assert run.returncode == 2
