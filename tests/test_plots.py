#-------------------------------------------------------------------------------
# test_plots.py   tests of tools/plots.py and tools/layout_png.py
#-------------------------------------------------------------------------------

import klayout.db as db
import matplotlib.image as image
import numpy as np
import pytest

import layout_png
import plots

THD = """\
# THD

## 1 Against input amplitude

The table below gives THD at 100 MHz.

| Input (mVpp) | Model THD (%) | Transistor THD (%) |
|---|---|---|
| 50 | 0.25 | |
| 100 | 1.0 | 0.99 |
| 200 | 3.9 | 3.7 |

## 2 Against frequency
"""

AREA = """\
# Operating area

## 1 THD against code

The table below gives THD at 100 mVpp.

| Code | typical Ib (mA) | typical THD (%) | slow_cold THD (%) | fast_hot THD (%) |
|---|---|---|---|---|
| 0 | 2.0 | 2.5 | 3.6 | 2.2 |
| 10 | 3.9 | 1.2 | 1.9 | 1.1 |
| 31 | 8.0 | 0.9 | 1.5 | 0.8 |

## 2 Largest input for 3 % THD

The table below gives the largest input.

| Code | typical Ib (mA) | typical (mVpp) | slow_cold (mVpp) | fast_hot (mVpp) | Lowest (mVpp) |
|---|---|---|---|---|---|
| 0 | 2.0 | 110 | 91 | 118 | 91 |
| 10 | 3.9 | 160 | 130 | 170 | 130 |
| 31 | 8.0 | 185 | 141 | 190 | 141 |

## 3 Searches
"""

COLUMNS = ["Input (mVpp)", "Model THD (%)", "Transistor THD (%)"]


def comment(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return data


#-------------------------------------------------------------------------------
# results files
#-------------------------------------------------------------------------------

def test_table(tmp_path):
    path = tmp_path / "thd.md"
    path.write_text(THD)
    table = plots.read_table(path, "1 Against input amplitude", COLUMNS)
    assert table["Input (mVpp)"] == [50, 100, 200]
    assert table["Transistor THD (%)"] == [None, 0.99, 3.7]


@pytest.mark.parametrize("text, message", [
    (THD.replace("| 1.0 |", "| one |"), "not a number"),
    (THD.replace("| 1.0 |", "| nan |"), "not finite"),
    (THD.replace("| 200 | 3.9 | 3.7 |", "| 200 | 3.9 |"), "cells"),
    (THD.replace("Model THD", "Model"), "no column"),
    (THD.replace("## 1 Against", "## 1 Over"), "no section"),
    (THD.split("| Input")[0], "no table"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "thd.md"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_table(path, "1 Against input amplitude", COLUMNS)


def test_empty_curve_fails(tmp_path):
    path = tmp_path / "thd.md"
    path.write_text(THD.replace("| 0.99 |", "| |").replace("| 3.7 |", "| |"))
    with pytest.raises(plots.PlotError, match="no point"):
        plots.thd_plot(path, tmp_path / "thd.png")


def test_gm_curve_reads_magnitude(tmp_path, write_wrdata):
    folder = tmp_path / "typical"
    folder.mkdir()
    frequency = np.array([1e7, 1e8, 1e9])
    vdiff = np.full(3, 0.5 + 0.5j)
    write_wrdata(folder / "gm_code21.data", ["frequency", "vdiff", "ijunc"],
                 [frequency, vdiff, vdiff * np.array([0.03, -0.02j, 0.01])])
    megahertz, gm = plots.gm_curve(tmp_path, "typical")
    assert list(megahertz) == pytest.approx([10, 100, 1000])
    assert list(gm) == pytest.approx([30, 20, 10])
    with pytest.raises(plots.PlotError):
        plots.gm_curve(tmp_path, "slow_cold")


#-------------------------------------------------------------------------------
# pictures
#-------------------------------------------------------------------------------

def test_missing_results_fail_and_the_rest_is_drawn(tmp_path, capsys):
    (tmp_path / "thd.md").write_text(THD)
    (tmp_path / "area.md").write_text(AREA)
    code = plots.main(["--gm-runs", str(tmp_path / "runs"), "--thd", str(tmp_path / "thd.md"),
                       "--gm-code", str(tmp_path / "none.md"), "--area", str(tmp_path / "area.md"),
                       "--out", str(tmp_path)])
    output = capsys.readouterr()
    assert code == 1
    assert "gm_frequency.png" in output.err and "bias_code.png" in output.err
    assert not (tmp_path / "bias_code.png").exists()
    for name, size in (("thd_amplitude.png", plots.SIZE_IN), ("operating_area.png", plots.WIDE_IN)):
        path = tmp_path / name
        assert path.stat().st_size < 60_000
        assert b"tools/plots.py" in comment(path)
        height, width, _ = image.imread(path).shape
        assert (width, height) == (round(size[0] * plots.DPI), round(size[1] * plots.DPI))


def test_area_needs_every_corner(tmp_path):
    path = tmp_path / "area.md"
    path.write_text(AREA.replace("fast_hot (mVpp)", "ff (mVpp)"))
    with pytest.raises(plots.PlotError, match="fast_hot"):
        plots.area_plot(path, tmp_path / "area.png")


def test_layout_picture(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 5000))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))

    assert layout_png.main([str(gds), str(tmp_path / "top.png"), "--width", "60", "--height", "40"]) == 0
    pixels = image.imread(tmp_path / "top.png")
    assert pixels.shape[:2] == (40, 60)
    assert pixels[0, 0, :3].tolist() == [1, 1, 1]
    assert (pixels[:, :, :3] < 0.9).any()
    assert b"tools/layout_png.py" in comment(tmp_path / "top.png")
    assert layout_png.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
