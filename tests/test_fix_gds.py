#-------------------------------------------------------------------------------
# test_fix_gds.py   EXTBlock fix-up of the core's GDS
#-------------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "fix_gds.py"


def write_gds(path, cells):
    """cells: {name: [(layer, datatype, (x1, y1, x2, y2) in um)]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, datatype, box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def extblock(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.shapes(layout.layer(111, 0))).merged()


RPPD = [(52, 0, (-2.0, -0.25, 2.0, 0.25)),
        (28, 0, (-2.2, -0.25, 2.2, 0.25)),
        (5, 0, (-2.0, 0.25, 2.0, 0.68)),
        (5, 0, (-2.0, -0.68, 2.0, -0.25))]


def test_body_and_heads_enclosed_by_0p18(tmp_path):
    path = tmp_path / "core.gds"
    write_gds(path, {"rppd_A": RPPD})
    assert run(path).returncode == 0
    region = extblock(path, "rppd_A")
    assert region.count() == 1
    assert region.bbox() == db.Box(-2180, -860, 2180, 860)


def test_rsil_cell_left_alone(tmp_path):
    path = tmp_path / "core.gds"
    write_gds(path, {"rppd_A": RPPD, "rsil_B": [(5, 0, (-1.0, -3.0, 1.0, 3.0))]})
    assert run(path).returncode == 0
    assert extblock(path, "rsil_B").is_empty()


@pytest.mark.parametrize("cells", [
    {"rsil_B": [(5, 0, (-1.0, -3.0, 1.0, 3.0))]},
    {"rppd_A": [(5, 0, (-2.0, 0.25, 2.0, 0.68))]},
])
def test_missing_rppd_body_fails(tmp_path, cells):
    path = tmp_path / "core.gds"
    write_gds(path, cells)
    assert run(path).returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("not a gds\n")
    assert run(path).returncode != 0
