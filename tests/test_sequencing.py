#-------------------------------------------------------------------------------
# test_sequencing.py   tests of tools/sequencing.py
#-------------------------------------------------------------------------------

import numpy as np
import pytest

import sequencing
from conftest import figures
from simlog import Run

BIAS = 6e-3
PEAK = 9e-3

CELLS = """\
.subckt lld_core vdd vss inp inn outp outn vbn
XM2P outp o1p s2p vss sg13_lv_nmos w=600u l=0.3u ng=120 m=1
XM2N outn o1n s2n vss sg13_lv_nmos w=600u l=0.3u ng=120 m=1
XMT2 t2 vbn vss vss sg13_lv_nmos w=2400u l=1u ng=480 m=1
.ends
.subckt lld_dac vdd vss isink vbd en code4 code3 code2 code1 code0
XMreplica_hv replica_top vdd replica_hv vss sg13_hv_nmos w=72.6u l=0.45u ng=8 m=1
XMlevel_hv vdd vdd level_hv vss sg13_hv_nmos w=6.45u l=0.6u ng=1 m=1
XMhv isink
+ vdd hv_source vss sg13_hv_nmos w=8200u l=0.6u ng=820 m=1
.ends
"""


def power_up(settled=True):
    """A run whose VCSEL current peaks at 9 mA at 30 us and settles to 6 mA."""
    time = np.linspace(0, 60e-6, 6001)
    columns = {name: np.zeros_like(time) for name in sequencing.HEADER}
    columns["time"] = time
    columns["ijunc"] = BIAS + (PEAK - BIAS) * np.exp(-((time - 30e-6) / 2e-6) ** 2)
    if not settled:
        columns["ijunc"] = columns["ijunc"] + 0.5e-3 * (time > 59e-6)
    columns["vdd"] = np.full_like(time, 1.2)
    columns["outp"] = 1.0 + 0.5 * np.exp(-((time - 25e-6) / 1e-6) ** 2)
    columns["o1p"] = np.full_like(time, 0.9)
    columns["s2p"] = np.full_like(time, 0.2)
    columns["isink"] = np.full_like(time, 2.0)
    columns["hv_source"] = 0.3 - 3.0 * np.exp(-((time - 40e-6) / 1e-6) ** 2)
    return columns


def test_peaks_known_answer():
    found = sequencing.measure(power_up(), 3.3)
    assert found["ipeak_ma"] == pytest.approx(9.0, rel=1e-3)
    assert found["ibias_ma"] == pytest.approx(6.0, rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(50.0, abs=0.1)
    assert found["vds_m2p_v"] == pytest.approx(1.3, abs=1e-3)
    assert found["vgd_m2p_v"] == pytest.approx(0.6, abs=1e-3)
    # a source swung below ground still counts by magnitude
    assert found["vds_mhv_v"] == pytest.approx(4.7, abs=1e-3)
    assert found["vgd_mhv_v"] == pytest.approx(0.8, abs=1e-3)
    assert found["vds_mt2_v"] == 0


def test_unsettled_or_dark_run_fails():
    with pytest.raises(sequencing.MeasureError, match="not settled"):
        sequencing.measure(power_up(settled=False), 3.3)
    dark = power_up()
    dark["ijunc"] = dark["ijunc"] * 0.1
    with pytest.raises(sequencing.MeasureError, match="threshold"):
        sequencing.measure(dark, 3.3)


def test_post_script(tmp_path, write_wrdata, capsys, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    columns = power_up()
    data = write_wrdata(tmp_path / "sequencing.data", sequencing.HEADER,
                        [columns[name] for name in sequencing.HEADER])
    monkeypatch.setenv("SIGNOFF_VANODE", "3.6")
    assert sequencing.main(["peaks", str(data), "--cells", str(cells)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vanode_v"] == 3.6
    assert found["overshoot_pct"] == pytest.approx(50.0, abs=0.1)

    # missing data, a garbled header, and no corner parameter
    assert sequencing.main(["peaks", str(tmp_path / "none.data"), "--cells", str(cells)]) == 1
    data.write_text(data.read_text().replace("ijunc", "ilaser"))
    assert sequencing.main(["peaks", str(data), "--cells", str(cells)]) == 1
    monkeypatch.delenv("SIGNOFF_VANODE")
    assert sequencing.main(["peaks", str(data), "--cells", str(cells)]) == 1


def test_netlist_check(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    sequencing.check_devices(cells)

    cells.write_text(CELLS.replace("+ vdd hv_source vss", "+ vdd hv_top vss"))
    with pytest.raises(sequencing.MeasureError, match="Mhv "):
        sequencing.check_devices(cells)

    extra = CELLS.replace(".ends\n.subckt lld_dac",
                          "XMguard outp vdd guard vss sg13_hv_nmos w=1u l=0.45u\n.ends\n.subckt lld_dac")
    cells.write_text(extra)
    with pytest.raises(sequencing.MeasureError, match="not covered"):
        sequencing.check_devices(cells)


def test_slew_interpolation_both_orders():
    points = [(0.33, 55.0), (0.06, 9.0), (0.1, 15.0)]
    slew, kind = sequencing.fastest_safe_slew(points)
    assert kind == "crossing"
    assert slew == pytest.approx(0.06 + 0.04 / 6)
    assert sequencing.fastest_safe_slew(list(reversed(points))) == (slew, kind)
    assert sequencing.fastest_safe_slew([(0.1, 2.0), (0.2, 4.0)]) == (0.2, "above")
    assert sequencing.fastest_safe_slew([(0.1, 12.0), (0.2, 24.0)]) == (0.1, "none")
    with pytest.raises(sequencing.MeasureError):
        sequencing.fastest_safe_slew([(0.1, 2.0)])


def run(corner, anode_first, tanode, overshoot, vds=1.0, vanode=3.3):
    found = {"ipeak_ma": 6 * (1 + overshoot / 100), "ibias_ma": 6.0, "overshoot_pct": overshoot,
             "vanode_v": vanode}
    for name, *_ in sequencing.DEVICES:
        found[f"vds_{name.lower()}_v"] = vds
        found[f"vgd_{name.lower()}_v"] = 0.5
    return Run("sequencing", corner, {"anode_first": anode_first, "tanode": tanode}, found, None)


def test_report_worst_and_findings():
    runs = [run("typical", 0, 10e-6, 50.0, vds=2.5), run("typical", 0, 60e-6, 8.0),
            run("typical", 1, 10e-6, 0.0), run("fast_hot", 0, 10e-6, 60.0),
            run("fast_hot", 0, 60e-6, 9.0, vanode=3.6), run("fast_hot", 1, 10e-6, 0.5, vds=1.5)]
    for ordered in (runs, list(reversed(runs))):
        text, failed = sequencing.report(ordered, "make sequencing", "abc1234", "Schematic of lld_core")
        assert not failed
        assert "| M2P | lld_core | lv | vdd first | 2.500 | typical 10 us | 2.0 |" in text
        assert "| MT2 | lld_core | lv | anode first | 1.500 | fast_hot 10 us |" in text
        assert "Over rating: M2P (vdd first), M2N (vdd first), MT2 (vdd first)." in text
        assert "anode rail should come up first" in text


def test_report_keeps_failed_runs():
    runs = [run("typical", 0, 10e-6, 50.0), run("typical", 0, 60e-6, 8.0),
            Run("sequencing", "typical", {"anode_first": 1.0, "tanode": 10e-6}, {}, "ngspice: Error: x")]
    text, failed = sequencing.report(runs, "make sequencing", "abc1234", "Schematic of lld_core")
    assert failed
    assert "ngspice: Error: x" in text
    assert "No supply order kept the peak" in text


def test_report_needs_the_order():
    runs = [Run("sequencing", "typical", {"tanode": 10e-6}, run("typical", 0, 10e-6, 5.0).figures, None)]
    with pytest.raises(sequencing.MeasureError, match="anode_first"):
        sequencing.report(runs, "make sequencing", "abc1234", "Schematic of lld_core")
