#-------------------------------------------------------------------------------
# test_plots.py   tests of tools/plots.py and tools/png.py
#-------------------------------------------------------------------------------

import struct
import zlib

import numpy as np
import pytest

import plots
import png

RED = (200, 40, 40)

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


def read_png(path):
    """Width, height and RGB pixels of a PNG written by png.Canvas."""
    data = path.read_bytes()
    assert data[:8] == png.SIGNATURE
    position, chunks = 8, {}
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        chunks.setdefault(kind, b"")
        chunks[kind] += data[position + 8:position + 8 + length]
        position += 12 + length
    width, height = struct.unpack(">II", chunks[b"IHDR"][:8])
    rows = np.frombuffer(zlib.decompress(chunks[b"IDAT"]), np.uint8).reshape(height, width * 3 + 1)
    assert not rows[:, 0].any()
    return width, height, rows[:, 1:].reshape(height, width, 3), chunks[b"tEXt"]


#-------------------------------------------------------------------------------
# axes and pixels
#-------------------------------------------------------------------------------

def test_nice_ticks():
    assert plots.nice_ticks(0, 31) == [0, 10, 20, 30, 40]
    assert plots.nice_ticks(0, 3.9) == [0, 1, 2, 3, 4]
    assert plots.nice_ticks(0.0, 0.26) == [0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
    with pytest.raises(plots.PlotError):
        plots.nice_ticks(2, 2)


def test_known_line_lands_on_its_pixels():
    chart = plots.Chart([0, 5, 10], [0, 10, 20])
    chart.curve([0, 10], [0, 20], RED)
    pixels = chart.canvas.pixels
    assert chart.to_pixel(0, 0) == (plots.LEFT, plots.HEIGHT - plots.BOTTOM - 1)
    assert chart.to_pixel(10, 20) == (plots.WIDTH - plots.RIGHT - 1, plots.TOP)
    for x in (0, 2.5, 5, 7.5, 10):
        column, row = chart.to_pixel(x, 2 * x)
        assert tuple(pixels[round(row), round(column)]) == RED
    column, row = chart.to_pixel(5, 4)
    assert tuple(pixels[round(row), round(column)]) == (255, 255, 255)
    assert chart.to_pixel(5, 10)[1] < chart.to_pixel(5, 5)[1]


def test_log_axis_puts_a_decade_midway():
    chart = plots.Chart([10, 100, 1000], [0, 1], log_x=True)
    low, _ = chart.to_pixel(10, 0)
    middle, _ = chart.to_pixel(100, 0)
    high, _ = chart.to_pixel(1000, 0)
    assert middle - low == pytest.approx(high - middle)


def test_png_round_trip(tmp_path):
    canvas = png.Canvas(40, 30)
    canvas.line(0, 10, 39, 10, RED)
    canvas.text(2, 15, "Gm", (0, 0, 0), scale=1)
    canvas.write(tmp_path / "t.png", "test")
    width, height, pixels, text = read_png(tmp_path / "t.png")
    assert (width, height) == (40, 30)
    assert (pixels[10] == RED).all() and (pixels[9] == 255).all()
    assert pixels[15:24, 2:13].min() == 0
    assert text == b"Comment\0test"


def test_glyph_rows():
    one = png.glyph("1")
    assert one.shape == (png.GLYPH_HEIGHT, png.GLYPH_WIDTH)
    assert one[:, 2].sum() == 7 and one[6].sum() == 3
    with pytest.raises(png.CanvasError):
        png.glyph("~")


#-------------------------------------------------------------------------------
# results files
#-------------------------------------------------------------------------------

COLUMNS = ["Input (mVpp)", "Model THD (%)", "Transistor THD (%)"]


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


def test_missing_results_fail(tmp_path, capsys):
    (tmp_path / "thd.md").write_text(THD)
    code = plots.main(["--gm-runs", str(tmp_path / "runs"), "--thd", str(tmp_path / "thd.md"),
                       "--gm-code", str(tmp_path / "none.md"), "--out", str(tmp_path)])
    output = capsys.readouterr()
    assert code == 1
    assert "gm_frequency.png" in output.err and "bias_code.png" in output.err
    assert (tmp_path / "thd_amplitude.png").stat().st_size < 60_000
    width, height, _, text = read_png(tmp_path / "thd_amplitude.png")
    assert (width, height) == (plots.WIDTH, plots.HEIGHT)
    assert b"tools/plots.py" in text


def test_empty_curve_fails(tmp_path):
    path = tmp_path / "thd.md"
    path.write_text(THD.replace("| 0.99 |", "| |").replace("| 3.7 |", "| |"))
    with pytest.raises(plots.PlotError, match="no point"):
        plots.thd_plot(path, tmp_path / "thd.png")
