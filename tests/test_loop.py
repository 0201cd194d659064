#-------------------------------------------------------------------------------
# test_loop.py   tests of tools/loop.py without ngspice
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import loop
from conftest import wrdata_text
from loop import MeasureError

FREQS = np.logspace(1, 10, 181)

GAIN_DC = 100.0
POLE_LOW = 10e3
POLE_HIGH = 1e6


def two_pole(freqs, gain=GAIN_DC, low=POLE_LOW, high=POLE_HIGH):
    s = 1j * np.asarray(freqs) / 1.0
    return gain / ((1 + s / low) * (1 + s / high))


def two_pole_answer(gain=GAIN_DC, low=POLE_LOW, high=POLE_HIGH):
    """Unity frequency and phase margin of two_pole, from the quadratic in f squared."""
    a, b, c = 1 / (low * high) ** 2, 1 / low ** 2 + 1 / high ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / low) + math.atan(crossing / high))
    return crossing, margin


#-------------------------------------------------------------------------------
# Synthetic loop broken at one node
#-------------------------------------------------------------------------------

# A controlled source -a v(R) with its own pole drives node L through R1, and
# node R carries R2 and C2 to ground. The loop gain is a R2 / (R1 + R2) over
# the pole of C2, so its poles are the source pole and C2 (R1 || R2).
R1, R2, C2 = 2e3, 8e3, 10e-12
SOURCE_GAIN, SOURCE_POLE = 50.0, 100e3


def network(freqs):
    s = 2j * np.pi * np.asarray(freqs)
    a = SOURCE_GAIN / (1 + s / (2 * np.pi * SOURCE_POLE))
    z2 = R2 / (1 + s * R2 * C2)
    return a, z2


def network_gain(freqs):
    a, z2 = network(freqs)
    return a * z2 / (R1 + z2)


def network_runs(freqs):
    """wrdata texts of the voltage and the current run, as the bench writes them."""
    a, z2 = network(freqs)
    texts = []
    for series, shunt in ((1.0, 0.0), (0.0, 1.0)):
        right, left, through = [], [], []
        for gain, load in zip(a, z2):
            # unknowns v(L), v(R) and the wire current from L to R
            matrix = np.array([[1, gain, R1], [-1, 1, 0], [0, 1 / load, -1]], dtype=complex)
            v_left, v_right, current = np.linalg.solve(matrix, np.array([0, series, shunt], dtype=complex))
            right.append(v_right)
            left.append(v_left)
            through.append(-current)
        names = []
        columns = []
        for name, column in zip(loop.VECTORS, (right, left, through)):
            names.append("frequency")
            columns.append(np.asarray(freqs))
            names.append(name)
            columns.append(np.asarray(column))
        texts.append(wrdata_text(names, columns))
    return texts


#-------------------------------------------------------------------------------
# Figures of a known loop
#-------------------------------------------------------------------------------

def test_two_pole_margin():
    crossing, margin = two_pole_answer()
    found = loop.loop_figures(FREQS, two_pole(FREQS))
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert found["dc_gain_db"] == pytest.approx(40.0, abs=0.01)


def test_three_pole_margin_lower():
    gain = two_pole(FREQS) / (1 + 1j * FREQS / 3e6)
    crossing, margin = two_pole_answer()
    found = loop.loop_figures(FREQS, gain)
    assert found["phase_margin_deg"] < margin - 10


def test_tian_recovers_loop():
    freqs, gain = loop.loop_gain(*network_runs(FREQS))
    assert np.allclose(gain, network_gain(FREQS), rtol=1e-6)
    expected = loop.loop_figures(FREQS, network_gain(FREQS))
    found = loop.loop_figures(freqs, gain)
    assert found == pytest.approx(expected, rel=1e-6)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(SOURCE_GAIN * R2 / (R1 + R2)), abs=0.01)


def test_tian_arithmetic_swapped_is_wrong():
    a, z2 = network(FREQS)
    voltage, current = network_runs(FREQS)
    _, v1, _, i1 = loop.read_run(voltage, "voltage")
    _, v2, _, i2 = loop.read_run(current, "current")
    assert np.allclose(loop.tian(v1, i1, v2, i2), network_gain(FREQS), rtol=1e-6)
    assert not np.allclose(loop.tian(v2, i2, v1, i1), network_gain(FREQS), rtol=0.1)


def test_swapped_injections_refused():
    voltage, current = network_runs(FREQS)
    with pytest.raises(MeasureError, match="voltage run"):
        loop.loop_gain(current, voltage)


#-------------------------------------------------------------------------------
# Several crossings
#-------------------------------------------------------------------------------

def crossing_gain(margins):
    """A gain that crosses unity at 1, 10 and 100 MHz with the given margins."""
    freqs = np.logspace(4, 10, 241)
    magnitude = np.where(freqs < 1e6, 10.0, np.where(freqs < 10e6, 0.5, np.where(freqs < 100e6, 2.0, 0.1)))
    phase = np.full(freqs.shape, -10.0)
    for centre, margin in zip((1e6, 10e6, 100e6), margins):
        near = np.abs(np.log10(freqs / centre)) < 0.2
        phase[near] = margin - 180.0
    return freqs, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst, at", [((70.0, 80.0, 50.0), 50.0, 100e6),
                                                ((50.0, 80.0, 70.0), 50.0, 1e6)])
def test_worst_crossing_either_order(margins, worst, at):
    freqs, gain = crossing_gain(margins)
    found = loop.loop_figures(freqs, gain)
    assert found["phase_margin_deg"] == pytest.approx(worst, abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(at / 1e6, rel=0.05)


#-------------------------------------------------------------------------------
# Refused loops and inputs
#-------------------------------------------------------------------------------

def test_no_crossing_refused():
    with pytest.raises(MeasureError, match="never crosses"):
        loop.loop_figures(FREQS, two_pole(FREQS, gain=0.8))


def test_unity_at_the_end_refused():
    with pytest.raises(MeasureError, match="still"):
        loop.loop_figures(FREQS, two_pole(FREQS, gain=1e12))


def test_positive_feedback_refused():
    with pytest.raises(MeasureError, match="negative feedback"):
        loop.loop_figures(FREQS, -two_pole(FREQS))


def test_truncated_run_refused():
    voltage, current = network_runs(FREQS)
    short = "\n".join(voltage.splitlines()[:20]) + "\n"
    with pytest.raises(MeasureError, match="points"):
        loop.loop_gain(short, current)


def test_cut_line_refused():
    voltage, current = network_runs(FREQS)
    lines = voltage.splitlines()
    lines[30] = lines[30][:60]
    with pytest.raises(MeasureError, match="line 31"):
        loop.loop_gain("\n".join(lines), current)


def test_garbled_value_refused():
    voltage, current = network_runs(FREQS)
    lines = current.splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(MeasureError, match="unparsed"):
        loop.loop_gain(voltage, "\n".join(lines))


@pytest.mark.parametrize("text", ["", " frequency v(a) v(a)\n 1.0 2.0 3.0\n"])
def test_missing_or_wrong_columns_refused(text):
    _, current = network_runs(FREQS)
    with pytest.raises(MeasureError, match="columns"):
        loop.loop_gain(text, current)


#-------------------------------------------------------------------------------
# Break in the netlist
#-------------------------------------------------------------------------------

NETLIST = """* cells
.subckt lld_bias vdd vss iref vbn vbd en
XMcopy copy_drain vbn vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1
.ends
.subckt lld_dac vdd vss isink vbd en code4 code3 code2 code1 code0
XMpmos_copy_cascode replica_top vbd copy_drain vdd sg13_lv_pmos w=400u l=1u ng=40 m=1
XMreplica_hv replica_top vdd replica_hv vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1
.ends
"""


def test_break_inserted():
    text = loop.insert_break(NETLIST)
    lines = text.splitlines()
    assert "XMreplica_hv replica_break vdd replica_hv vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1" in lines
    assert "Vloop replica_top replica_break dc 0 ac 1" in lines
    assert "Iloop 0 replica_top dc 0 ac 0" in lines
    assert lines.index("Vloop replica_top replica_break dc 0 ac 1") < lines.index(".ends", 4)
    assert "XMpmos_copy_cascode replica_top vbd copy_drain vdd sg13_lv_pmos w=400u l=1u ng=40 m=1" in lines


def test_break_found_on_extracted_names():
    extracted = NETLIST.replace("XMreplica_hv replica_top vdd replica_hv", "X17 replica_hv vdd replica_top")
    lines = loop.insert_break(extracted).splitlines()
    assert "X17 replica_hv vdd replica_break vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1" in lines


@pytest.mark.parametrize("netlist, reason", [
    (NETLIST.replace("XMreplica_hv replica_top", "XMreplica_hv other"), "0 sg13_hv_nmos devices"),
    (NETLIST.replace("replica_hv vss sg13_hv_nmos", "replica_hv vss sg13_lv_nmos"), "0 sg13_hv_nmos devices"),
    (NETLIST.replace("XMreplica_hv replica_top vdd replica_hv vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1",
                     "XMreplica_hv replica_top vdd replica_hv vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1\n"
                     "X3 replica_hv vdd replica_top vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1"), "2 sg13_hv_nmos devices"),
    (NETLIST.replace(".subckt lld_dac", ".subckt lld_other"), "0 definitions"),
    (NETLIST + NETLIST.split("\n", 4)[4], "2 definitions"),
])
def test_break_not_found_refused(netlist, reason):
    with pytest.raises(MeasureError, match=reason):
        loop.insert_break(netlist)


def test_unset_folder_refused():
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        loop.measure({})


#-------------------------------------------------------------------------------
# Codes
#-------------------------------------------------------------------------------

def figures(margin):
    return {"phase_margin_deg": margin, "ugf_mhz": margin / 10, "dc_gain_db": 23.0}


@pytest.mark.parametrize("margins, worst", [({0: 88.0, 21: 95.0, 31: 97.0}, 0),
                                            ({0: 97.0, 21: 95.0, 31: 88.0}, 31),
                                            ({0: 95.0, 21: 44.0, 31: 96.0}, 21)])
def test_worst_code_either_order(margins, worst):
    result = loop.worst_code({code: figures(margin) for code, margin in margins.items()})
    assert result["worst_code"] == worst
    assert result["phase_margin_deg"] == margins[worst]
    assert result["ugf_mhz"] == margins[worst] / 10
    assert result["phase_margin_code21_deg"] == margins[21]


def test_no_code_refused():
    with pytest.raises(MeasureError):
        loop.worst_code({})


def test_deck_runs_both_injections_at_each_code():
    text = loop.deck("header.spice", "cells.spice", "models.spice", 1.2, 3.3)
    for code in loop.CODES:
        assert f"wrdata voltage_code{code:02d}.data" in text and f"wrdata current_code{code:02d}.data" in text
    # code 21 is 10101
    block = text.split("wrdata current_code00.data")[1].split("wrdata voltage_code21.data")[0]
    assert [f"alter v.xcode{bit}.vcode dc={level}" in block
            for bit, level in zip(range(4, -1, -1), ("1.2", "0", "1.2", "0", "1.2"))] == [True] * 5
