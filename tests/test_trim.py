#-------------------------------------------------------------------------------
# test_trim.py   tests of tools/trim.py without ngspice
#-------------------------------------------------------------------------------

import pytest

import trim
from trim import MeasureError, Point

POINTS = [Point(27.0, 1.2, 3.3, 21), Point(-40.0, 1.08, 3.0, 5), Point(85.0, 1.32, 3.6, 31)]
CURRENTS = [6.06e-3, 2.97e-3, 8.0e-3]
DRAINS = [0.45, 0.55, 0.34]


def log_text(points, currents, drains=DRAINS):
    """stdout of ngspice as the sweep deck prints it."""
    lines = ["Circuit: * trim sweep", ""]
    for index, (point, current, drain) in enumerate(zip(points, currents, drains)):
        tag = f"{index:03d}"
        lines += [f"Doing analysis at TEMP = {point.temp:.6f} and TNOM = 27.000000", "",
                  "No. of Data Rows : 1",
                  f"ijunc_{tag} = {current:.10e}",
                  f"replica_{tag} = {drain:.10e}",
                  f"supply_{tag} = {point.vdd:.10e}",
                  f"rail_{tag} = {point.vanode:.10e}"]
        lines += [f"bit{bit}_{tag} = {point.vdd if point.code >> bit & 1 else 0:.10e}" for bit in range(4, -1, -1)]
    return "\n".join(lines) + "\n"


#-------------------------------------------------------------------------------
# Nearest code
#-------------------------------------------------------------------------------

def test_nearest_code_rising():
    currents = {code: 2.0e-3 + code * 0.1935e-3 for code in range(32)}
    assert trim.nearest_code(currents) == 21


@pytest.mark.parametrize("currents, nearest", [({10: 5.95e-3, 11: 6.15e-3}, 10), ({10: 6.15e-3, 11: 5.95e-3}, 11),
                                               ({10: 5.80e-3, 11: 6.02e-3}, 11), ({10: 6.02e-3, 11: 5.80e-3}, 10)])
def test_nearest_code_either_side(currents, nearest):
    assert trim.nearest_code(currents) == nearest


def test_nearest_code_tie_takes_lower():
    assert trim.nearest_code({12: 6.1e-3, 11: 5.9e-3, 13: 6.3e-3}) == 11


#-------------------------------------------------------------------------------
# Errors and steps
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("currents", [[6.3e-3, 5.6e-3, 6.0e-3], [5.6e-3, 6.0e-3, 6.3e-3]])
def test_worst_error_low(currents):
    assert trim.worst_error_pct(currents) == pytest.approx(0.4 / 6 * 100, rel=1e-9)


@pytest.mark.parametrize("currents", [[6.5e-3, 5.7e-3], [5.7e-3, 6.5e-3]])
def test_worst_error_high(currents):
    assert trim.worst_error_pct(currents) == pytest.approx(0.5 / 6 * 100, rel=1e-9)


def test_code_sweep_with_negative_step():
    currents = {code: 2.0e-3 + code * 0.19e-3 for code in range(32)}
    currents[16] = currents[15] - 0.05e-3
    found = trim.code_sweep_figures(currents)
    assert found["step_min_ma"] == pytest.approx(-0.05, rel=1e-6)
    assert found["step_max_ma"] == pytest.approx(currents[17] * 1e3 - currents[16] * 1e3, rel=1e-6)
    assert found["i_code0_ma"] == pytest.approx(2.0, rel=1e-9)
    assert found["i_code31_ma"] == pytest.approx(2.0 + 31 * 0.19, rel=1e-9)
    assert found["lsb_ma"] == pytest.approx(0.19, rel=1e-6)


@pytest.mark.parametrize("voltages", [[0.45, 0.066, 0.34], [0.066, 0.34, 0.45]])
def test_replica_vds_lowest(voltages):
    assert trim.worst_replica_vds_mv(voltages) == pytest.approx(66.0, rel=1e-9)


def test_replica_vds_needs_a_value():
    with pytest.raises(MeasureError):
        trim.worst_replica_vds_mv([])


def test_code_sweep_needs_every_code():
    with pytest.raises(MeasureError):
        trim.code_sweep_figures({code: 1e-3 for code in range(31)})


#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------

def test_code_pins_follow_bits():
    deck = trim.control([Point(85.0, 1.08, 3.0, 22)])
    assert "option temp=85.0" in deck
    for bit, level in zip(range(4, -1, -1), ["1.08", "0", "1.08", "1.08", "0"]):
        assert f"alter v.xcode{bit}.vcode dc={level}\n" in deck
    assert "alter v.xsupply.vsupply dc=1.08" in deck
    assert "alter v.xload.vrail dc=3.0" in deck
    assert "let replica_000 = v(xdut.xdac.replica_top) - v(xdut.xdac.replica_hv)" in deck


#-------------------------------------------------------------------------------
# ngspice log
#-------------------------------------------------------------------------------

def test_parse_log():
    assert trim.parse_log(log_text(POINTS, CURRENTS), "", POINTS) == (CURRENTS, DRAINS)


@pytest.mark.parametrize("old, new", [("ijunc_001 = 2.97", "ijunc_001 = 2.9x7"),
                                      ("ijunc_001 = 2.9700000000e-03", "ijunc_001 = nan"),
                                      ("ijunc_001 = 2.9700000000e-03", "ijunc_01 = 2.9700000000e-03"),
                                      ("ijunc_001 = 2.9700000000e-03\n", ""),
                                      ("replica_002 = 3.4000000000e-01\n", ""),
                                      ("replica_002 = 3.4000000000e-01", "replica_002 = 3.4.0"),
                                      ("supply_001 = 1.0800000000e+00", "supply_001 = 1.2000000000e+00"),
                                      ("bit0_001 = 1.0800000000e+00", "bit0_001 = 0.0000000000e+00"),
                                      ("TEMP = -40.000000", "TEMP = 27.000000"),
                                      ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n", "")])
def test_garbled_or_missing_value_fails(old, new):
    text = log_text(POINTS, CURRENTS)
    assert old in text
    with pytest.raises(MeasureError):
        trim.parse_log(text.replace(old, new, 1), "", POINTS)


def test_repeated_value_fails():
    text = log_text(POINTS, CURRENTS) + "ijunc_002 = 8.0000000000e-03\n"
    with pytest.raises(MeasureError):
        trim.parse_log(text, "", POINTS)


@pytest.mark.parametrize("message", ["Warning: source stepping failed\nNote: Transient op started",
                                     "Warning: singular matrix:  check node xdut.xbias.float",
                                     "Error: no such vector i(v.xload.xlaser.vjunction)",
                                     "Warning from checkvalid: vector ijunc_001 is not available or has zero length."])
def test_ngspice_failure_fails(message):
    with pytest.raises(MeasureError):
        trim.parse_log(log_text(POINTS, CURRENTS), message, POINTS)


# Every node of the DAC conducts to a rail, so a singular matrix is a fault
# of the circuit even where gmin stepping goes on to complete.
@pytest.mark.parametrize("messages", [
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.xdac.hv_source\n\n"
    "Note: Dynamic gmin stepping completed\n",
    "Warning: singular matrix:  check nodes xdut.xdac.seg1_middle and xdut.xdac.seg2_middle\n"
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
])
def test_singular_matrix_fails_even_when_stepping_completes(messages):
    with pytest.raises(MeasureError, match="singular"):
        trim.parse_log(log_text(POINTS, CURRENTS), messages, POINTS)


def test_gmin_stepping_that_converges_passes():
    messages = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert trim.parse_log(log_text(POINTS, CURRENTS), messages, POINTS) == (CURRENTS, DRAINS)


#-------------------------------------------------------------------------------
# Set-up
#-------------------------------------------------------------------------------

def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() != 0
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_HEADER" in output.err


def test_missing_netlist_file_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.chdir(tmp_path)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_TEMP": 27, "SIGNOFF_VDD": 1.2,
                        "SIGNOFF_VANODE": 3.3, "SIGNOFF_VCM": 0.8}.items():
        monkeypatch.setenv(name, str(value))
    assert trim.main() != 0
    output = capsys.readouterr()
    assert output.out == "" and "cells.spice" in output.err
