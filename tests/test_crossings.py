#-------------------------------------------------------------------------------
# test_crossings.py   tests of tools/crossings.py
#-------------------------------------------------------------------------------

import math

import pytest

import crossings

CONFIG = """\
kind = "models"

[[corner]]
name    = "ss_cold_low_wcs"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_hot_low_bcs"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "gm"
figure = "ac.gm_ms"
min    = 15

[[spec]]
name   = "f3db"
figure = "ac.f3db_mhz"
min    = 450

[[spec]]
name   = "rout"
figure = "ac.rout_ohm"
min    = 35
max    = 70

[[spec]]
name   = "thd"
figure = "thd.thd_pct"
max    = 3

[[spec]]
name   = "bias_trimmed"
figure = "trim.error_pct"
max    = 5

[[spec]]
name    = "power"
figure  = "power.core_mw"
stretch = true

[[spec]]
name   = "dac_loop"
figure = "loop.phase_margin_deg"
min    = 45

[[spec]]
name   = "pd_off_time"
figure = "enable.pd_off_time_us"
max    = 10
"""

GOOD = """\
ac ss_cold_low_wcs: gm_ms=22.3, f3db_mhz=640, rout_ohm=40.1
thd ss_cold_low_wcs: thd_pct=1.1, gm_ms=20
trim ss_cold_low_wcs: error_pct=2.5
power ss_cold_low_wcs: core_mw=15.2
loop ss_cold_low_wcs: phase_margin_deg=94, ugf_mhz=4.8, dc_gain_db=23.2
enable ss_cold_low_wcs: pd_off_time_us=8.6, pd_on_peak_pct=101.1
ac ff_hot_low_bcs: gm_ms=16.2, f3db_mhz=700, rout_ohm=63.0
thd ff_hot_low_bcs: thd_pct=0.8
trim ff_hot_low_bcs: error_pct=2.6
power ff_hot_low_bcs: core_mw=16.0
loop ff_hot_low_bcs: phase_margin_deg=48, ugf_mhz=3.6, dc_gain_db=23.3
enable ff_hot_low_bcs: pd_off_time_us=6.0, pd_on_peak_pct=101.7
row gm, met on the schematic: 16.2 mS (at least 15) at ff_hot_low_bcs
Not a sign-off. Schematic of lld_core, lld_bias, lld_dac; runs in build/runs/crossings/spec
"""


LOCKED = """\
[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"
"""

FINGERS = """\
ac ss_cold_low_wcs: gm_ms=22.1, f3db_mhz=493.46, rout_ohm=40.3
Not a sign-off. Schematic of lld_bias, lld_dac; runs in build/runs/crossings_fingers/spec
"""


def run(tmp_path, capsys, log_text, config_text=CONFIG, fingers_text=FINGERS, *extra):
    config = tmp_path / "crossings.toml"
    config.write_text(config_text)
    locked = tmp_path / "locked.toml"
    locked.write_text(LOCKED)
    limits = tmp_path / "dalvcsel.toml"
    limits.write_text(f'include = "{locked}"\n')
    log = tmp_path / "crossings.log"
    log.write_text(log_text)
    fingers = tmp_path / "fingers.log"
    fingers.write_text(fingers_text)
    code = crossings.main([str(log), "--config", str(config), "--command", "make crossings",
                           "--commit", "abc1234", "--limits", str(limits), "--fingers", str(fingers),
                           "--fingers-netlist", "build/extracted/lld_core.spice",
                           "--fingers-corner", "ss_cold_low_wcs", *extra])
    return code, capsys.readouterr()


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_verdict_known_answers():
    assert crossings.verdict(16.0, (15, None)) == ("PASS", True)
    assert crossings.verdict(16.9, (15, None)) == ("PASS", False)
    assert crossings.verdict(14.9, (15, None)) == ("MISS", True)
    assert crossings.verdict(63.0, (35, 70)) == ("PASS", True)
    assert crossings.verdict(62.0, (35, 70)) == ("PASS", False)
    assert crossings.verdict(39.0, (35, 70)) == ("PASS", True)
    assert crossings.verdict(34.0, (35, 70)) == ("MISS", True)
    assert crossings.verdict(2.7, (None, 3)) == ("PASS", True)
    assert crossings.verdict(2.6, (None, 3)) == ("PASS", False)
    assert crossings.verdict(3.1, (None, 3)) == ("MISS", True)
    assert crossings.verdict(18.0, None) == (None, False)


def test_gm_margin():
    assert crossings.gm_margin_db(15 * 10 ** (0.5 / 20), 15) == pytest.approx(0.5)
    assert crossings.gm_margin_db(30, 15) == pytest.approx(20 * math.log10(2))
    assert crossings.gm_margin_db(7.5, 15) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(crossings.ReportError):
        crossings.gm_margin_db(0, 15)


def test_table(tmp_path, capsys):
    code, output = run(tmp_path, capsys, GOOD)
    assert code == 0
    text = output.out
    assert "make crossings" in text and "abc1234" in text and "schematic of lld_core" in text
    cold = row(text, "ss_cold_low_wcs")
    assert "| ss | 1.08 | -40 | wcs | wcs | 22.3 | 3.44 | 640 | 40.1 | 1.1 | 2.5 | 15.2 | 94 | 8.6 | PASS |" in cold
    hot = row(text, "ff_hot_low_bcs")
    assert "| 16.2 | 0.67 |" in hot and hot.endswith("| 48 | 6 | PASS | gm, rout, dac_loop |")
    assert "| ff_hot_low_bcs | gm, rout, dac_loop |" in text
    assert "row gm, met on the schematic" in text


def test_miss_and_error_are_written(tmp_path, capsys):
    log = GOOD.replace("gm_ms=16.2", "gm_ms=14.2").replace(
        "thd ss_cold_low_wcs: thd_pct=1.1, gm_ms=20", "thd ss_cold_low_wcs: ngspice: Error: timestep too small")
    code, output = run(tmp_path, capsys, log)
    assert code == 2
    assert row(output.out, "ff_hot_low_bcs").endswith("| MISS | gm, rout, dac_loop |")
    cold = row(output.out, "ss_cold_low_wcs")
    assert "| error |" in cold and "| ERROR |" in cold
    assert "| ss_cold_low_wcs | thd | ngspice: Error: timestep too small |" in output.out

    code, output = run(tmp_path, capsys, GOOD.replace("gm_ms=16.2", "gm_ms=14.2"))
    assert code == 1


def test_missing_bench_line_is_an_error(tmp_path, capsys):
    log = "\n".join(line for line in GOOD.splitlines() if not line.startswith("trim ff_hot"))
    code, output = run(tmp_path, capsys, log)
    assert code == 2
    assert "| ff_hot_low_bcs | trim | no line in the log |" in output.out


def test_garbled_inputs_fail(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, GOOD, CONFIG.replace('min    = 15\n', ''))
    assert code == 2
    code, _ = run(tmp_path, capsys, GOOD, "kind = [")
    assert code == 2
    code, _ = run(tmp_path, capsys, GOOD.replace("Not a sign-off.", "Done."))
    assert code == 2
    code, _ = run(tmp_path, capsys, "")
    assert code == 2


#-------------------------------------------------------------------------------
# per-finger netlist
#-------------------------------------------------------------------------------

VARS = '[vars]\ncore_netlist = "build/pex/lld_core.spice"\n\n'
CELL = '\n[[cell]]\nname = "lld_core"\nlayout = "x.gds"\nextracted = "$core_netlist"\n'


def test_per_finger_section(tmp_path, capsys):
    code, output = run(tmp_path, capsys, GOOD, VARS + CONFIG + CELL)
    assert code == 0, output.err
    text = output.out
    assert "extracted layout of lld_core (build/pex/lld_core.spice, capacitance only)" in text
    assert "the settings of the locked corner slow_cold," in text
    assert "| merged fingers (build/pex/lld_core.spice) | 22.3 | 640 | 40.1 | 3.06 |" in text
    assert "| one device a finger (build/extracted/lld_core.spice) | 22.1 | 493.5 | 40.3 | 0.80 |" in text
    assert text.index("## 5 Row verdicts") < text.index(crossings.FINGER_SECTION)


def test_per_finger_run_missing_or_failed(tmp_path, capsys):
    code, output = run(tmp_path, capsys, GOOD, VARS + CONFIG + CELL, "Not a sign-off.\n")
    assert code == 2
    code, output = run(tmp_path, capsys, GOOD, VARS + CONFIG + CELL,
                       FINGERS.replace("gm_ms=22.1, f3db_mhz=493.46, rout_ohm=40.3", "ngspice: Error: no such model"))
    assert code == 2
    assert "| one device a finger (build/extracted/lld_core.spice) | error | error | error |" in output.out
    assert "| ss_cold_low_wcs | ac on build/extracted/lld_core.spice | ngspice: Error: no such model |" in output.out


def test_per_finger_corner_without_a_locked_twin(tmp_path, capsys):
    code, output = run(tmp_path, capsys, GOOD, VARS + CONFIG.replace('res     = "wcs"', 'res     = "bcs"', 1) + CELL)
    assert code == 0
    assert "ran on both at ss_cold_low_wcs in" in output.out


def test_per_finger_section_replaced_in_place(tmp_path, capsys):
    results = tmp_path / "crossings.md"
    results.write_text("# Crossings run\n\n## 5 Row verdicts of signoff sim\n\n```\nrow gm\n```\n\n"
                       f"{crossings.FINGER_SECTION}\n\nold text\n")
    merged = "ac ss_cold_low_wcs: gm_ms=22.3, f3db_mhz=605.0, rout_ohm=40.1\n"
    code, output = run(tmp_path, capsys, merged, VARS + CONFIG + CELL, FINGERS, "--into", str(results))
    assert code == 0, output.err
    assert output.out.startswith("# Crossings run\n\n## 5 Row verdicts")
    assert "old text" not in output.out and output.out.count(crossings.FINGER_SECTION) == 1
    assert "| merged fingers (build/pex/lld_core.spice) | 22.3 | 605 | 40.1 | 2.57 |" in output.out

    results.write_text("# Crossings run\n\n## 5 Row verdicts of signoff sim\n")
    code, output = run(tmp_path, capsys, merged, VARS + CONFIG + CELL, FINGERS, "--into", str(results))
    assert code == 0 and output.out.count(crossings.FINGER_SECTION) == 1
    assert output.out.index("## 5 Row verdicts") < output.out.index(crossings.FINGER_SECTION)

    code, _ = run(tmp_path, capsys, merged, VARS + CONFIG + CELL, FINGERS, "--into", str(tmp_path / "none.md"))
    assert code == 2


def test_expand_replaces_longer_names_first():
    config = {"vars": {"core": "a", "core_netlist": "b.spice"}}
    assert crossings.expand("$core_netlist and $core", config) == "b.spice and a"
