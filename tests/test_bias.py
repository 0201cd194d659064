#-------------------------------------------------------------------------------
# test_bias.py   tests of tools/bias.py without ngspice
#-------------------------------------------------------------------------------

import pytest

import bias
from bias import MeasureError, Point

POINTS = [Point(27.0, 1.2), Point(-40.0, 1.08), Point(85.0, 1.32)]


def log_text(points):
    lines = ["Circuit: * copy drift of lld_bias", ""]
    for point in points:
        lines += [f"Doing analysis at TEMP = {point.temp:.6f} and TNOM = 27.000000", "", "No. of Data Rows : 1"]
    return "\n".join(lines) + "\n"


def data_text(points, currents):
    """Rows as wrdata appends them: scale, copy, scale, supply."""
    return "".join(f" {0.57:.10e}  {current:.10e}  {0.57:.10e}  {point.vdd:.10e} \n"
                   for point, current in zip(points, currents))


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def test_known_drift_and_error():
    found = bias.copy_figures([101e-6, 100.5e-6, 102.2e-6])
    assert found["copy_error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert found["copy_drift_pct"] == pytest.approx(1.2, abs=1e-9)
    assert found["copy_ua"] == pytest.approx(101.0, rel=1e-12)


@pytest.mark.parametrize("currents", [[100e-6, 99.3e-6, 100.4e-6], [100e-6, 100.4e-6, 99.3e-6]])
def test_drift_takes_the_worst_either_order(currents):
    assert bias.copy_figures(currents)["copy_drift_pct"] == pytest.approx(0.7, abs=1e-9)


def test_error_keeps_its_sign():
    assert bias.copy_figures([98.6e-6, 98.6e-6])["copy_error_pct"] == pytest.approx(-1.4, abs=1e-9)


def test_drift_is_from_the_first_point_not_the_mean():
    found = bias.copy_figures([100e-6, 101e-6, 101e-6])
    assert found["copy_drift_pct"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("currents", [[100e-6], [-100e-6, 100e-6], [100e-6, 1.78e14], [100e-6, float("nan")]])
def test_refused_currents(currents):
    with pytest.raises(MeasureError):
        bias.copy_figures(currents)


#-------------------------------------------------------------------------------
# Sweep and ngspice output
#-------------------------------------------------------------------------------

def test_sweep_starts_at_the_nominal_point():
    points = bias.sweep_points()
    assert points[0] == Point(27.0, 1.2)
    assert len(points) == len(set(points)) == 9
    assert {point.temp for point in points} == {-40.0, 27.0, 85.0}
    assert {point.vdd for point in points} == {1.08, 1.2, 1.32}


def test_deck_holds_vbd_under_vdd():
    text = bias.deck("header.spice", "cells.spice", "typical", POINTS)
    assert "alter vcopy dc=0.501" in text
    assert "alter vcopy dc=0.741" in text
    assert "xbias   vdd 0 iref vbn vbd vdd lld_bias" in text
    assert text.count("op\n") == len(POINTS)


def test_currents_read_in_order():
    currents = [100.3e-6, 100.1e-6, 100.6e-6]
    bias.check_log(log_text(POINTS), "", POINTS)
    assert bias.read_currents(data_text(POINTS, currents), POINTS) == pytest.approx(currents, rel=1e-9)


def test_missing_row_refused():
    with pytest.raises(MeasureError, match="rows"):
        bias.read_currents(data_text(POINTS[:2], [100e-6, 100e-6]), POINTS)


def test_garbled_row_refused():
    text = data_text(POINTS, [100e-6] * 3).replace("1.0000000000e-04", "1.00000x0000e-04", 1)
    with pytest.raises(MeasureError, match="unparsed"):
        bias.read_currents(text, POINTS)


def test_row_at_other_supply_refused():
    with pytest.raises(MeasureError, match="V"):
        bias.read_currents(data_text(list(reversed(POINTS)), [100e-6] * 3), POINTS)


def test_op_at_other_temperature_refused():
    with pytest.raises(MeasureError, match="C"):
        bias.check_log(log_text(list(reversed(POINTS))), "", POINTS)


def test_missing_op_refused():
    with pytest.raises(MeasureError, match="analyses"):
        bias.check_log(log_text(POINTS[:2]), "", POINTS)


def test_ngspice_error_refused():
    with pytest.raises(MeasureError, match="ngspice"):
        bias.check_log(log_text(POINTS), "Error: no such vector copy\n", POINTS)


def test_missing_environment_refused(tmp_path):
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bias.measure({"SIGNOFF_DIR": str(tmp_path)})
