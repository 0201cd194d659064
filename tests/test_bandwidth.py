#-------------------------------------------------------------------------------
# test_bandwidth.py   tests of tools/bandwidth.py
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

import bandwidth
from conftest import CASES, figures

FREQ      = 100e6
SWEEP     = np.logspace(6, 10, 81)
SOURCE    = 50.0
LOAD      = 58.6
COUPLING  = 10e-9


def one_pole(gm, pole):
    return lambda frequency: gm / (1 + 1j * frequency / pole)


def two_pole(gm, first, second):
    return lambda frequency: gm / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def upper_3db(response):
    reference = abs(response(FREQ))
    return brentq(lambda frequency: abs(response(frequency)) - reference / math.sqrt(2), FREQ, 1e11)


def write_gm(folder, code, response, write_wrdata, sweep=SWEEP):
    vdiff = np.full(len(sweep), 0.5 + 0.2j)
    write_wrdata(folder / f"gm_code{code}.data", ["frequency", "vdiff", "ijunc"],
                 (sweep, vdiff, response(sweep) * vdiff))


def write_rout(folder, code, write_wrdata, source=SOURCE, load=LOAD):
    """A test current into a source resistance, with a load AC-coupled across it."""
    coupled = load + 2 / (2j * math.pi * SWEEP * COUPLING)
    itest = np.full(len(SWEEP), 1.0 + 0j)
    iprobe = itest * source / (source + coupled)
    vout = itest * source * coupled / (source + coupled)
    write_wrdata(folder / f"rout_code{code}.data", ["frequency", "vout", "itest", "iprobe"],
                 (SWEEP, vout, itest, iprobe))


def run(folder, capsys):
    code = bandwidth.main([str(folder), "--freq", str(FREQ)])
    output = capsys.readouterr()
    return code, output


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("response", [one_pole(20e-3, 600e6), two_pole(25e-3, 700e6, 1.5e9)])
def test_3db_frequency(tmp_path, capsys, write_wrdata, response):
    write_gm(tmp_path, "21", response, write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["f3db_code21_mhz"] == pytest.approx(upper_3db(response) * 1e-6, rel=0.01)
    assert found["gm_code21_ms"] == pytest.approx(abs(response(FREQ)) * 1e3, rel=0.01)
    assert found["f3db_mhz"] == found["f3db_code21_mhz"]


def test_swapped_polarity_gives_negative_gm(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(-20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert figures(output.out)["gm_ms"] == pytest.approx(-abs(one_pole(20e-3, 600e6)(FREQ)) * 1e3, rel=0.01)


@pytest.mark.parametrize("order", [("00", "31"), ("31", "00")])
def test_lowest_gm_and_f3db(tmp_path, capsys, write_wrdata, order):
    low_gm, low_f3db = order
    write_gm(tmp_path, low_gm, one_pole(16e-3, 900e6), write_wrdata)
    write_gm(tmp_path, low_f3db, one_pole(24e-3, 500e6), write_wrdata)
    for code in order:
        write_rout(tmp_path, code, write_wrdata)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["gm_ms"] == found[f"gm_code{low_gm}_ms"]
    assert found["gm_ms"] == pytest.approx(abs(one_pole(16e-3, 900e6)(FREQ)) * 1e3, rel=0.01)
    assert found["f3db_mhz"] == found[f"f3db_code{low_f3db}_mhz"]
    assert found["f3db_mhz"] == pytest.approx(upper_3db(one_pole(24e-3, 500e6)) * 1e-6, rel=0.01)


def test_rout_excludes_the_load(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert figures(output.out)["rout_ohm"] == pytest.approx(SOURCE, rel=0.01)

    # the reading with the load in parallel is far off, so the case tells them apart
    coupled = LOAD + 2 / (2j * math.pi * FREQ * COUPLING)
    parallel = (SOURCE * coupled / (SOURCE + coupled)).real
    assert parallel != pytest.approx(SOURCE, rel=0.01)


@pytest.mark.parametrize("values", [(40.0, 68.0, 68.0), (68.0, 40.0, 68.0), (33.0, 60.0, 33.0),
                                    (60.0, 33.0, 33.0), (36.5, 69.0, 69.0), (72.0, 34.0, 72.0)])
def test_rout_worst_against_window(tmp_path, capsys, write_wrdata, values):
    first, second, worst = values
    for code, source in (("00", first), ("31", second)):
        write_gm(tmp_path, code, one_pole(20e-3, 600e6), write_wrdata)
        write_rout(tmp_path, code, write_wrdata, source=source)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert figures(output.out)["rout_ohm"] == pytest.approx(worst, rel=0.01)


def test_ngspice_case():
    found = bandwidth.measure(CASES / "ac", FREQ)["21"]
    response = two_pole(20e-3, 800e6, 2e9)
    assert found[0] == pytest.approx(abs(response(FREQ)), rel=0.01)
    assert found[1] == pytest.approx(upper_3db(response), rel=0.01)
    assert found[2] == pytest.approx(SOURCE, rel=0.01)


#-------------------------------------------------------------------------------
# Refusals
#-------------------------------------------------------------------------------

def refused(folder, capsys):
    code, output = run(folder, capsys)
    return code != 0 and output.out == "" and output.err != ""


def test_no_3db_point_fails(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 20e9), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    assert refused(tmp_path, capsys)


def test_sweep_below_100mhz_fails(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata, sweep=np.logspace(8.2, 10, 40))
    write_rout(tmp_path, "21", write_wrdata)
    assert refused(tmp_path, capsys)


def test_missing_folder_fails(tmp_path, capsys):
    assert refused(tmp_path / "none", capsys)


def test_missing_rout_fails(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    assert refused(tmp_path, capsys)


def test_missing_gm_fails(tmp_path, capsys, write_wrdata):
    write_rout(tmp_path, "21", write_wrdata)
    assert refused(tmp_path, capsys)


def test_different_codes_fail(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    write_gm(tmp_path, "31", one_pole(20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    write_rout(tmp_path, "00", write_wrdata)
    assert refused(tmp_path, capsys)


def test_bad_file_name_fails(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    (tmp_path / "gm_code5.data").write_text((tmp_path / "gm_code21.data").read_text())
    assert refused(tmp_path, capsys)


@pytest.mark.parametrize("kind", ["gm", "rout"])
def test_garbled_file_fails(tmp_path, capsys, write_wrdata, kind):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    path = tmp_path / f"{kind}_code21.data"
    lines = path.read_text().splitlines()
    lines[30] = lines[30][:40]
    path.write_text("\n".join(lines) + "\n")
    assert refused(tmp_path, capsys)


def test_real_columns_fail(tmp_path, capsys, write_wrdata):
    write_gm(tmp_path, "21", one_pole(20e-3, 600e6), write_wrdata)
    write_rout(tmp_path, "21", write_wrdata)
    write_wrdata(tmp_path / "gm_code21.data", ["frequency", "vdiff", "ijunc"],
                 (SWEEP, np.ones(len(SWEEP)), np.full(len(SWEEP), 0.02)))
    assert refused(tmp_path, capsys)
