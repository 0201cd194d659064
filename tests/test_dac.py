#-------------------------------------------------------------------------------
# test_dac.py   tests of tools/dac.py
#-------------------------------------------------------------------------------

import numpy as np
import pytest

import dac
from conftest import figures
from dac import CODES, SWEEP_HEADER
from thd import MeasureError

LSB  = 0.1935
BASE = 10 * LSB


def sweep(currents):
    return np.arange(CODES, dtype=float), np.asarray(currents, dtype=float)


def ideal():
    return BASE + LSB * np.arange(CODES)


def run(tmp_path, write_wrdata, capsys, currents):
    path = write_wrdata(tmp_path / "dac.data", SWEEP_HEADER, sweep(currents))
    code = dac.main([str(path)])
    return code, capsys.readouterr()


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_ideal_dac(tmp_path, write_wrdata, capsys):
    code, output = run(tmp_path, write_wrdata, capsys, ideal())
    assert code == 0, output.err
    found = figures(output.out)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["lsb_ma"] == pytest.approx(LSB, rel=1e-6)
    assert found["i_code21_ma"] == pytest.approx(BASE + 21 * LSB, rel=1e-6)


def test_major_carry_error():
    # bit 4 a quarter LSB heavy
    currents = ideal()
    currents[16:] += 0.25 * LSB
    lsb = (currents[-1] - currents[0]) / 31
    figures_found = dac.linearity(currents)
    assert figures_found["dnl_lsb"] == pytest.approx((LSB * 1.25) / lsb - 1.0, rel=1e-6)
    assert figures_found["inl_lsb"] == pytest.approx(0.25 * LSB * 15 / 31 / lsb, rel=1e-6)


@pytest.mark.parametrize("step", [3, 27])
def test_largest_step_error_wins_in_either_place(step):
    small, large = 0.1, 0.3
    currents = ideal()
    currents[step:] += small * LSB
    other = 30 - step
    currents[other:] -= large * LSB
    lsb = (currents[-1] - currents[0]) / 31
    steps = np.diff(currents) / lsb - 1.0
    assert dac.linearity(currents)["dnl_lsb"] == pytest.approx(np.max(np.abs(steps)), rel=1e-9)
    assert dac.linearity(currents)["dnl_lsb"] > 0.25


def test_non_monotonic_step_reads_above_one():
    currents = ideal()
    currents[8:] -= 1.5 * LSB
    currents[8:] += 1.5 * LSB * np.arange(CODES - 8) / (CODES - 8)
    assert dac.linearity(currents)["dnl_lsb"] > 1.0


#-------------------------------------------------------------------------------
# Refused inputs
#-------------------------------------------------------------------------------

def test_reversed_dac_fails():
    with pytest.raises(MeasureError, match="not more than code 0"):
        dac.linearity(ideal()[::-1].copy())


def test_short_sweep_fails(tmp_path, write_wrdata, capsys):
    path = write_wrdata(tmp_path / "dac.data", SWEEP_HEADER,
                        (np.arange(CODES - 1, dtype=float), ideal()[:-1]))
    assert dac.main([str(path)]) == 1
    assert "not the codes" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert dac.main([str(tmp_path / "none.data")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "dac.data"
    path.write_text(" v-sweep isink_ma\n 0 1.9\n 1 x\n")
    assert dac.main([str(path)]) == 1
    assert "unparsed" in capsys.readouterr().err
