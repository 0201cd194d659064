#-------------------------------------------------------------------------------
# test_im3.py   tests of tools/im3.py
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import im3
from conftest import figures
from model import SETTLE, TONE_HEADER, TONE_VPP, TONES, WINDOW

LOW, HIGH = TONES
TONE  = 700e-6
LOWER = 7e-6
UPPER = 3.5e-6


def transient(lower=LOWER, upper=UPPER, second=TONE, input_level=TONE_VPP / 2, stop=SETTLE + WINDOW + 2e-9):
    """Two tones and both third-order products on an uneven grid."""
    steps = np.random.default_rng(3).uniform(2e-12, 18e-12, 80_000)
    time = SETTLE - 5e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    tone = lambda freq, phase: np.sin(2 * math.pi * freq * time + phase)
    vdiff = input_level * (tone(LOW, 0) + tone(HIGH, 0))
    ijunc = (6e-3 + TONE * tone(LOW, 0.2) + second * tone(HIGH, -0.7)
             + lower * tone(2 * LOW - HIGH, 1.1) + upper * tone(2 * HIGH - LOW, -2.3))
    return time, vdiff, ijunc


def run(path, capsys):
    code = im3.main([str(path)])
    return code, capsys.readouterr()


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_two_tones(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, transient())
    code, output = run(path, capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["input1_mvpp"] == pytest.approx(TONE_VPP * 1e3, rel=0.01)
    assert found["input2_mvpp"] == pytest.approx(TONE_VPP * 1e3, rel=0.01)
    assert found["tone1_ua"] == pytest.approx(TONE * 1e6, rel=0.01)
    assert found["im3_lower_ua"] == pytest.approx(LOWER * 1e6, rel=0.02)
    assert found["im3_upper_ua"] == pytest.approx(UPPER * 1e6, rel=0.02)
    assert found["im3_dbc"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(LOWER, UPPER), (UPPER, LOWER)])
def test_larger_product_counts_in_either_order(tmp_path, write_wrdata, lower, upper):
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, transient(lower, upper))
    assert im3.im3_figures(path)["im3_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_sign_of_the_current_does_not_matter(tmp_path, write_wrdata):
    time, vdiff, ijunc = transient()
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, (time, vdiff, 12e-3 - ijunc))
    assert im3.im3_figures(path)["im3_dbc"] == pytest.approx(-40.0, abs=0.1)


#-------------------------------------------------------------------------------
# Refusals
#-------------------------------------------------------------------------------

def test_truncated_waveform_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, transient(stop=SETTLE + WINDOW - 5e-9))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""
    assert "window" in output.err


def test_input_at_half_level_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, transient(input_level=TONE_VPP / 4))
    code, output = run(path, capsys)
    assert code != 0 and "input tone" in output.err


def test_missing_output_tone_fails(tmp_path, capsys, write_wrdata):
    path = write_wrdata(tmp_path / "im3.data", TONE_HEADER, transient(second=0.0))
    code, output = run(path, capsys)
    assert code != 0 and output.out == ""


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "im3.data"
    path.write_text(" time vdiff ijunc\n 1e-9 0.1 abc\n")
    code, output = run(path, capsys)
    assert code != 0 and "unparsed" in output.err


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path / "none.data", capsys)
    assert code != 0 and output.out == ""
