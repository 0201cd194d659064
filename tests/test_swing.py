#-------------------------------------------------------------------------------
# test_swing.py   tests of tools/swing.py
#-------------------------------------------------------------------------------

import math

import pytest

import swing
from conftest import ROOT


def power_law(scale, slope):
    """THD in % that grows as the input to slope, scale % at 100 mVpp."""
    calls = []

    def thd(vpp):
        calls.append(vpp)
        return scale * (vpp / 0.1) ** slope
    return thd, calls


#-------------------------------------------------------------------------------
# search
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, slope", [(1.0, 2.0), (1.5, 1.0), (5.0, 3.0), (0.3, 6.0), (1.0, 2.1)])
def test_power_law_known_answer(scale, slope):
    thd, calls = power_law(scale, slope)
    found, points = swing.largest_swing(thd)
    assert found == pytest.approx(0.1 * (3.0 / scale) ** (1 / slope), rel=1e-6)
    assert calls[0] == 0.1 and len(calls) == len(points) <= swing.MAX_RUNS


def test_twice_the_distortion_halves_a_quadratic_swing_by_root_two():
    low, _ = swing.largest_swing(power_law(1.0, 2.0)[0])
    high, _ = swing.largest_swing(power_law(2.0, 2.0)[0])
    assert low / high == pytest.approx(math.sqrt(2), rel=1e-6)


def test_bend_is_bracketed_within_the_run_count():
    # quadratic, then a steep rise near 150 mVpp as the current clips
    def thd(vpp):
        return (vpp / 0.1) ** 2 * (1 + math.exp((vpp - 0.15) / 0.01))
    found, points = swing.largest_swing(thd)
    assert len(points) <= swing.MAX_RUNS
    assert thd(found * 0.98) < 3.0 < thd(found * 1.05)
    under, over = swing.bracket(points, 3.0)
    assert under[0] <= found <= over[0]


def test_no_input_reaches_the_target():
    with pytest.raises(swing.MeasureError, match="stays under"):
        swing.largest_swing(lambda vpp: 0.01)
    with pytest.raises(swing.MeasureError, match="stays over"):
        swing.largest_swing(lambda vpp: 50.0)


def test_count_bound_without_a_decision():
    thd, calls = power_law(1.0, 2.0)
    with pytest.raises(swing.MeasureError, match="after 1 runs"):
        swing.largest_swing(thd, runs=1)
    assert calls == [0.1]


def test_falling_thd_fails():
    with pytest.raises(swing.MeasureError, match="does not rise"):
        swing.bracket([(0.1, 4.0), (0.2, 2.0)], 3.0)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1.0])
def test_garbled_thd_fails(value):
    with pytest.raises(swing.MeasureError):
        swing.largest_swing(lambda vpp: value)


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [(0.1, 1.0), (0.17, 2.8), (0.18, 3.1), (0.2, 3.9)],
    [(0.2, 3.9), (0.18, 3.1), (0.1, 1.0), (0.17, 2.8)],
])
def test_figures_take_the_nearest_bracket_in_either_order(points):
    found = swing.figures(0.175, points, {0.1: 6.08})
    assert found == {"thd_pct": 1.0, "ib_ma": 6.08, "swing_mvpp": 175.0, "runs": 4,
                     "under_mvpp": 170.0, "over_mvpp": 180.0}


def test_figures_need_the_first_input():
    with pytest.raises(swing.MeasureError, match="no run at 100 mVpp"):
        swing.figures(0.175, [(0.17, 2.8), (0.18, 3.1)], {0.17: 6.1})


#-------------------------------------------------------------------------------
# bench
#-------------------------------------------------------------------------------

@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_CODE": "21.0", "SIGNOFF_CORNER": "typical"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_bench_reads_its_code(tmp_path):
    bench = swing.Bench(environment(tmp_path, SIGNOFF_CODE="5"))
    assert bench.code == 5


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CODE": None}, "SIGNOFF_CODE is not set"),
    ({"SIGNOFF_CODE": "32"}, "not 0 to 31"),
    ({"SIGNOFF_CODE": "2.5"}, "not 0 to 31"),
    ({"SIGNOFF_CODE": "five"}, "not a number"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "no such file"),
])
def test_bench_refuses_a_bad_setting(tmp_path, changes, message):
    with pytest.raises(swing.MeasureError, match=message):
        swing.Bench(environment(tmp_path, **changes))


def test_main_fails_without_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE"):
        monkeypatch.delenv(name, raising=False)
    assert swing.main() == 1
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR is not set" in output.err
