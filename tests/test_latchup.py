#-------------------------------------------------------------------------------
# test_latchup.py   known distances of N+ Activ from a substrate tie
#-------------------------------------------------------------------------------

import os
import shutil
import subprocess

import klayout.db as kdb
import pytest

import latchup
from conftest import ROOT

DBU = 0.001


def write_gds(path, shapes, cells=1):
    """A layout whose one top cell holds (layer, x1, y1, x2, y2) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("block")
    for _ in range(cells - 1):
        layout.create_cell("other")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(kdb.LayerInfo(*layer))
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def n_activ(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2)]


def test_near_device_meets_rule_at_its_distance(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie(0, 0, 1, 1) + n_activ(12, 0, 14, 1))
    cell, distance, misses = latchup.check(gds)
    assert cell == "block"
    assert misses == []
    assert 12.5 <= distance <= 13.5      # its far edge lies 13 um from the tie


def test_wide_device_touching_the_grown_tie_still_misses(tmp_path):
    # one shape from 5 um to 45 um: the deck's form passes it, its far part misses
    gds = write_gds(tmp_path / "wide.gds", tie(0, 0, 1, 1) + n_activ(6, 0, 46, 1))
    cell, distance, misses = latchup.check(gds)
    assert len(misses) == 1
    x, y = misses[0]
    assert 30 < x < 46 and 0 < y < 1
    assert 44.5 <= distance <= 46.0


def test_worst_distance_in_either_order(tmp_path):
    near, far = n_activ(8, 0, 9, 1), n_activ(-17, 0, -16, 1)
    for order, name in ((near + far, "a.gds"), (far + near, "b.gds")):
        _, distance, misses = latchup.check(write_gds(tmp_path / name, tie(0, 0, 1, 1) + order))
        assert misses == []
        assert 16.5 <= distance <= 17.5  # the far one, not the near one


def test_n_activ_in_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_activ(3, 0, 4, 1) + n_activ(60, 0, 61, 1)
    shapes.append((latchup.NWELL, 58, -2, 63, 3))
    _, distance, misses = latchup.check(write_gds(tmp_path / "ntap.gds", shapes))
    assert misses == [] and distance <= 4.0


def test_cell_without_tie_misses_everywhere(tmp_path):
    gds = write_gds(tmp_path / "notie.gds", n_activ(0, 0, 1, 1) + n_activ(5, 0, 6, 1))
    _, distance, misses = latchup.check(gds)
    assert distance is None and len(misses) == 2


def test_main_exit_codes(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", tie(0, 0, 1, 1) + n_activ(3, 0, 4, 1))
    bad = write_gds(tmp_path / "bad.gds", tie(0, 0, 1, 1) + n_activ(3, 0, 40, 1))
    assert latchup.main([str(good)]) == 0
    assert latchup.main([str(good), str(bad)]) == 1
    assert latchup.main([str(bad), str(good)]) == 1
    assert "LU.b missed" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "two_tops"])
def test_unreadable_or_empty_input_fails(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    if case == "garbled":
        path.write_bytes(b"not a layout at all")
    elif case == "empty":
        write_gds(path, tie(0, 0, 1, 1))
    elif case == "two_tops":
        write_gds(path, tie(0, 0, 1, 1) + n_activ(3, 0, 4, 1), cells=2)
    with pytest.raises(latchup.LayoutError):
        latchup.check(path)
    assert latchup.main([str(path)]) == 2


def test_planted_hv_row_without_ties_misses(tmp_path):
    # the deliberate test bug of tests/faults/hv_row_without_ties.patch,
    # applied to a copy of the DAC's layout script, drawn by Magic there
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "lld_dac.tcl", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path),
                    "-i", str(ROOT / "tests" / "faults" / "hv_row_without_ties.patch")], check=True)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                      "ihp-sg13g2.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/lld_dac.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    cell, distance, misses = latchup.check(tmp_path / "build" / "layout" / "lld_dac.gds")
    assert cell == "lld_dac"
    assert len(misses) == 2
    assert all(9 < abs(x) < 92 and y > 380 for x, y in misses)   # in the halves
    assert sorted(round(x) for x, _ in misses) == sorted(-round(x) for x, _ in misses)
    assert distance is not None and distance > 25
