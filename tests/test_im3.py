#-------------------------------------------------------------------------------
# test_im3.py   tests of tools/im3.py
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import im3
from conftest import figures
from thd import TRAN_HEADER

F1    = 195e6
F2    = 205e6
START = 300e-9
STOP  = 500e-9
TONE  = 700e-6
LOWER = 7e-6
UPPER = 3.5e-6


def transient(lower=LOWER, upper=UPPER, second=TONE, stop=STOP + 2e-9):
    """Two tones and both third-order products on an uneven grid."""
    steps = np.random.default_rng(3).uniform(1e-12, 9e-12, 60_000)
    time = 295e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    tone = lambda freq, phase: np.sin(2 * math.pi * freq * time + phase)
    vdiff = 0.025 * (tone(F1, 0) + tone(F2, 0))
    ijunc = (6e-3 + TONE * tone(F1, 0.2) + second * tone(F2, -0.7)
             + lower * tone(2 * F1 - F2, 1.1) + upper * tone(2 * F2 - F1, -2.3))
    return time, vdiff, ijunc


def run(path, capsys, f1=F1, f2=F2):
    code = im3.main([str(path), "--f1", str(f1), "--f2", str(f2), "--start", str(START)])
    return code, capsys.readouterr()


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_two_tones(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TRAN_HEADER, transient())
    code, output = run(path, capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["tone1_ua"] == pytest.approx(TONE * 1e6, rel=0.01)
    assert found["tone2_ua"] == pytest.approx(TONE * 1e6, rel=0.01)
    assert found["im3_lower_dbc"] == pytest.approx(20 * math.log10(LOWER / TONE), abs=0.1)
    assert found["im3_upper_dbc"] == pytest.approx(20 * math.log10(UPPER / TONE), abs=0.1)
    assert found["im3_dbc"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(LOWER, UPPER), (UPPER, LOWER)])
def test_larger_product_counts_in_either_order(lower, upper):
    time, _, ijunc = transient(lower, upper)
    found = im3.im3_figures(time, ijunc, F1, F2, START)
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(max(lower, upper) / TONE), abs=0.1)


def test_sign_of_the_current_does_not_matter():
    time, _, ijunc = transient()
    found = im3.im3_figures(time, -ijunc, F1, F2, START)
    assert found["im3_dbc"] == pytest.approx(-40.0, abs=0.1)


#-------------------------------------------------------------------------------
# Refusals
#-------------------------------------------------------------------------------

def test_truncated_waveform_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TRAN_HEADER, transient(stop=STOP - 5e-9))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
    assert "window" in output.err


def test_missing_tone_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TRAN_HEADER, transient(second=0.0))
    code, output = run(path, capsys)
    assert code != 0 and "tones" in output.err


@pytest.mark.parametrize("f1, f2", [(F2, F1), (F1, F1), (100e6, 300e6), (195.5e6, 205e6)])
def test_bad_tones_fail(tmp_path, capsys, write_wrdata, f1, f2):
    path = write_wrdata(tmp_path / "im3.data", TRAN_HEADER, transient())
    code, output = run(path, capsys, f1, f2)
    assert code != 0 and output.out == ""


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "im3.data"
    path.write_text(" time vdiff ijunc\n 1e-9 0.1 abc\n")
    code, output = run(path, capsys)
    assert code != 0 and "unparsed" in output.err


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path / "none.data", capsys)
    assert code != 0 and output.out == ""
