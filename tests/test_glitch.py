#-------------------------------------------------------------------------------
# test_glitch.py   tests of tools/glitch.py on known waveforms
#-------------------------------------------------------------------------------

import numpy as np
import pytest

import glitch
from conftest import figures, wrdata_text
from glitch import MeasureError

TIME = np.linspace(0, 20e-6, 4001)
LOW, HIGH = 5.0e-3, 5.2e-3
LSB = HIGH - LOW
STEPS = [(5e-6, 12e-6), (12e-6, 20e-6)]


def ramp(start, width=1e-6):
    """0 before start, 1 after start + width, linear between."""
    return np.clip((TIME - start) / width, 0.0, 1.0)


def bump(centre, width=0.1e-6):
    return np.exp(-((TIME - centre) / width) ** 2)


def clean():
    """LOW, up to HIGH 1 us after the step at 5 us, back to LOW 1 us after the step at 12 us."""
    return LOW + LSB * (ramp(6e-6) - ramp(13e-6))


def text(time, current):
    return wrdata_text(["time", "ijunc"], [time, current])


def run(tmp_path, current, steps=STEPS, time=TIME):
    path = tmp_path / "glitch.data"
    path.write_text(text(time, current))
    return glitch.glitch_figures(path, steps)


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_clean_steps_read_zero(tmp_path):
    result = run(tmp_path, clean())
    assert result["glitch_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["step1_ua"] == pytest.approx(200.0, rel=1e-6)
    assert result["step2_ua"] == pytest.approx(200.0, rel=1e-6)


def test_dip_of_three_lsb_reads_three(tmp_path):
    result = run(tmp_path, clean() - 3.0 * LSB * bump(5.5e-6))
    assert result["step1_lsb"] == pytest.approx(3.0, rel=0.01)
    assert result["step2_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["glitch_lsb"] == pytest.approx(3.0, rel=0.01)


def test_dip_below_a_falling_step(tmp_path):
    result = run(tmp_path, clean() - 1.5 * LSB * bump(15e-6))
    assert result["step1_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["step2_lsb"] == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("first, second", [(2.5, 0.7), (0.7, 2.5)])
def test_overshoot_worst_of_either_order(tmp_path, first, second):
    # above HIGH after the rise and before the fall
    current = clean() + first * LSB * bump(8e-6) + second * LSB * bump(12.5e-6)
    result = run(tmp_path, current)
    assert result["step1_lsb"] == pytest.approx(first, rel=0.02)
    assert result["step2_lsb"] == pytest.approx(second, rel=0.02)
    assert result["glitch_lsb"] == pytest.approx(max(first, second), rel=0.02)


def test_lsb_is_the_step_of_the_settled_currents(tmp_path):
    # twice the step with the same dip halves the figure
    current = LOW + 2 * LSB * (ramp(6e-6) - ramp(13e-6)) - 3.0 * LSB * bump(5.5e-6)
    result = run(tmp_path, current)
    assert result["step1_ua"] == pytest.approx(400.0, rel=1e-6)
    assert result["step1_lsb"] == pytest.approx(1.5, rel=0.01)


#-------------------------------------------------------------------------------
# Refused input
#-------------------------------------------------------------------------------

def test_truncated_run_fails(tmp_path):
    keep = TIME < 18e-6
    with pytest.raises(MeasureError, match="ends"):
        run(tmp_path, clean()[keep], time=TIME[keep])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        glitch.glitch_figures(tmp_path / "glitch.data", STEPS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "glitch.data"
    path.write_text(text(TIME, clean()).replace("e-03", "e-0x", 1))
    with pytest.raises(MeasureError):
        glitch.glitch_figures(path, STEPS)


def test_step_that_moves_nothing_fails(tmp_path):
    with pytest.raises(MeasureError, match="moves"):
        run(tmp_path, np.full_like(TIME, LOW))


def test_main_prints_figures_or_fails(tmp_path, capsys):
    path = tmp_path / "glitch.data"
    path.write_text(text(TIME, clean() - 3.0 * LSB * bump(5.5e-6)))
    assert glitch.main([str(path), "--step", "5e-6", "12e-6", "--step", "12e-6", "20e-6"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["glitch_lsb"] == pytest.approx(3.0, rel=0.01)
    assert glitch.main([str(tmp_path / "none.data"), "--step", "5e-6", "12e-6"]) != 0
