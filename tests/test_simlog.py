#-------------------------------------------------------------------------------
# test_simlog.py   tests of tools/simlog.py
#-------------------------------------------------------------------------------

import pytest

import simlog

LOG = """\
ac typical: gm_ms=20.938, f3db_mhz=705.39, rout_ohm=49.988
ac typical temp=-40: gm_ms=25.269, f3db_mhz=671.2, rout_ohm=43.087
sequencing fast_hot anode_first=1.0 tanode=5.5e-05: ipeak_ma=6.5, ibias_ma=6.2
thd slow_cold: ngspice: Error: timestep too small; see build/x/run.log
thd fast_hot: thd_pct=nan, gm_ms=19.7
power typical: core_mw=abc
row gm, met on the schematic: 15.6 mS (at least 15) at slow_hot_low
Not a sign-off. Schematic of lld_core, lld_bias, lld_dac; runs in build/x/spec
"""


@pytest.fixture
def log(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text(LOG)
    return path


def test_figures_and_parameters(log):
    runs = simlog.read_runs(log, {"ac", "sequencing"})
    assert [(run.corner, run.at) for run in runs] == [
        ("typical", {}), ("typical", {"temp": -40.0}), ("fast_hot", {"anode_first": 1.0, "tanode": 5.5e-5})]
    assert runs[0].figures == {"gm_ms": 20.938, "f3db_mhz": 705.39, "rout_ohm": 49.988}
    assert runs[2].figures["ipeak_ma"] == 6.5


def test_errors_are_kept(log):
    runs = simlog.read_runs(log, {"thd", "power"})
    assert len(runs) == 3
    assert all(run.error and not run.figures for run in runs)
    assert "timestep too small" in runs[0].error
    assert "not finite" in runs[1].error


def test_source(log):
    assert simlog.source_line(log) == "Schematic of lld_core, lld_bias, lld_dac"


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(simlog.LogError):
        simlog.read_runs(tmp_path / "none.log", {"ac"})
    empty = tmp_path / "empty.log"
    empty.write_text("nothing here\n")
    with pytest.raises(simlog.LogError):
        simlog.read_runs(empty, {"ac"})
    with pytest.raises(simlog.LogError):
        simlog.source_line(empty)


def test_netlists_text_names_the_drawn_cells(tmp_path):
    config = tmp_path / "runs.toml"
    config.write_text('[[cell]]\nname = "lld_core"\nlayout = "core.gds"\nextracted = "pex/core.spice"\n'
                      '[[cell]]\nname = "lld_dac"\n')
    text = simlog.netlists_text("Schematic of lld_bias, lld_dac", config)
    assert text == ("schematic of lld_bias, lld_dac; extracted layout of lld_core "
                    "(pex/core.spice, capacitance only)")


def test_netlists_text_refuses_missing_and_garbled_configs(tmp_path):
    with pytest.raises(simlog.LogError):
        simlog.netlists_text("Schematic of lld_core", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\n")
    with pytest.raises(simlog.LogError):
        simlog.netlists_text("Schematic of lld_core", garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(simlog.LogError):
        simlog.netlists_text("", empty)
