#-------------------------------------------------------------------------------
# test_thd.py   tests of tools/thd.py
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import thd
from conftest import CASES, figures

FREQ   = 100e6
START  = 300e-9
STOP   = 400e-9
VPEAK  = 0.05
BIAS   = 6e-3
FIRST  = 1e-3
SECOND = 20e-6
THIRD  = 12e-6


def transient(polarity=1.0, stop=STOP + 5e-9):
    """A sine on an uneven grid, with known second and third harmonics."""
    steps = np.random.default_rng(7).uniform(1e-12, 9e-12, 24_000)
    time = 290e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = 2 * math.pi * FREQ * time
    vdiff = VPEAK * np.sin(phase)
    ijunc = (BIAS + polarity * FIRST * np.sin(phase)
             + SECOND * np.sin(2 * phase + 0.4) + THIRD * np.cos(3 * phase - 1.1))
    return time, vdiff, ijunc


def run(path, capsys, start=START, periods=10, freq=FREQ):
    code = thd.main([str(path), "--freq", str(freq), "--start", str(start), "--periods", str(periods)])
    output = capsys.readouterr()
    return code, output


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_synthetic_sine(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient())
    code, output = run(path, capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["thd_pct"] == pytest.approx(100 * math.hypot(SECOND, THIRD) / FIRST, rel=0.01)
    assert found["mod_index"] == pytest.approx(FIRST / (BIAS - 1e-3), rel=0.01)
    assert found["ib_ma"] == pytest.approx(BIAS * 1e3, rel=0.01)
    assert found["gm_ms"] == pytest.approx(FIRST / VPEAK * 1e3, rel=0.01)


def test_swapped_polarity_gives_negative_gm(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient(polarity=-1.0))
    code, output = run(path, capsys)
    assert code == 0, output.err
    assert figures(output.out)["gm_ms"] == pytest.approx(-FIRST / VPEAK * 1e3, rel=0.01)


def test_ngspice_case():
    table = thd.read_wrdata(CASES / "tran.data", thd.TRAN_HEADER)
    found = thd.measure(table, FREQ, 10e-9, 2)
    assert found["thd_pct"] == pytest.approx(100 * math.hypot(20e-6, 10e-6) / 1.03e-3, rel=0.01)
    assert found["mod_index"] == pytest.approx(1.03e-3 / 5.02e-3, rel=0.01)
    assert found["ib_ma"] == pytest.approx(6.02, rel=0.01)
    assert found["gm_ms"] == pytest.approx(20.6, rel=0.01)


#-------------------------------------------------------------------------------
# Refusals
#-------------------------------------------------------------------------------

def test_truncated_waveform_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient(stop=STOP - 1e-9))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
    assert "window" in output.err


def test_window_before_data_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient())
    code, output = run(path, capsys, start=280e-9)
    assert code != 0 and output.out == ""


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path / "none.data", capsys)
    assert code != 0 and output.out == ""


def test_garbled_line_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient())
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
    assert ":5001:" in output.err


def test_short_line_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, transient())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""


def test_wrong_header_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "tran.data", ["time", "ijunc", "vdiff"], transient())
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""


def test_nan_fails(tmp_path, capsys, write_wrdata):
    time, vdiff, ijunc = transient()
    ijunc[12_000] = math.nan
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, (time, vdiff, ijunc))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""


def test_bias_below_threshold_fails(tmp_path, capsys, write_wrdata):
    time, vdiff, ijunc = transient()
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER, (time, vdiff, ijunc - 5.5e-3))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
    assert "threshold" in output.err


def test_coarse_steps_fail(tmp_path, capsys, write_wrdata):
    time = np.arange(290e-9, STOP + 1e-9, 0.2e-9)
    phase = 2 * math.pi * FREQ * time
    path = write_wrdata(tmp_path / "tran.data", thd.TRAN_HEADER,
                        (time, VPEAK * np.sin(phase), BIAS + FIRST * np.sin(phase)))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
