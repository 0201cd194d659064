#-------------------------------------------------------------------------------
# test_records.py   tests of tools/records.py
#-------------------------------------------------------------------------------

import math
import statistics

import pytest

import records

LIMITS = """\
kind = "models"

[[spec]]
name   = "gm"
figure = "ac.gm_ms"
min    = 15

[[spec]]
name   = "thd"
figure = "thd.thd_pct"
max    = 3

[[spec]]
name    = "thd_typical"
figure  = "thd.thd_pct"
max     = 1
stretch = true

[[spec]]
name   = "bias_trimmed"
figure = "trim.error_pct"
max    = 5

[[spec]]
name   = "model_gm"
figure = "model.gm_error_db"
max    = 0.5

[[spec]]
name    = "model_im3"
figure  = "model.im3_dbc"
max     = -40
stretch = true
"""

FIT = """\
model typical: gm_error_db=0.12, im3_dbc=-45.5, gn_ms=58.2, a3_per_v2=3.1, fp1_mhz=690, fp2_mhz=4100, \
rd2_ohm=24.8, iq_ma=7.5, i0_ma=2.0, ilsb_ua=193.5, vk_v=0.12, gm_model_ms=29.6, gm_transistor_ms=29.7
Not a sign-off. Schematic of lld_core, lld_bias, lld_dac; runs in build/runs/model_fit/spec
"""

SOURCE = "Not a sign-off. Schematic of lld_bias, lld_dac; runs in build/x/spec\n"


@pytest.fixture
def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "records.toml"
    config.write_text(f'include = "{limits}"\n\n[[cell]]\nname = "lld_core"\nlayout = "x.gds"\n')
    fit = tmp_path / "fit.log"
    fit.write_text(FIT)
    return tmp_path, config, limits, fit


def write(path, text):
    path.write_text(text + SOURCE)
    return path


def paired(kind, files, model, transistors, *extra):
    folder, config, limits, fit = files
    return records.main([kind, str(model), str(transistors), "--fit", str(fit), "--config", str(config),
                         "--limits", str(limits), "--command", f"make {kind}-record", "--commit", "abc1234",
                         *extra])


def table_row(text, first):
    """Cells of the first table row whose first cell is first."""
    for line in text.splitlines():
        cells = [part.strip() for part in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no row {first!r}")


#-------------------------------------------------------------------------------
# model parameters
#-------------------------------------------------------------------------------

def test_parameters_in_si_units(files, capsys):
    _, _, limits, fit = files
    assert records.main(["parameters", str(fit), "--limits", str(limits)]) == 0
    words = dict(word.split("=") for word in capsys.readouterr().out.split() if word != "--at")
    assert float(words["gn"]) == pytest.approx(0.0582)
    assert float(words["fp1"]) == pytest.approx(690e6)
    assert float(words["fp2"]) == pytest.approx(4.1e9)
    assert float(words["iq"]) == pytest.approx(7.5e-3)
    assert float(words["ilsb"]) == pytest.approx(193.5e-6)
    assert float(words["a3"]) == pytest.approx(3.1)
    assert len(words) == len(records.PARAMETERS)


@pytest.mark.parametrize("text", [
    "model typical: ngspice: Error: timestep too small\n",
    "model typical: gm_error_db=0.12, gn_ms=58.2\n",
    "model typical: gm_error_db=0.12, gn_ms=-58.2, a3_per_v2=3.1, fp1_mhz=690, fp2_mhz=4100, "
    "rd2_ohm=24.8, iq_ma=7.5, i0_ma=2.0, ilsb_ua=193.5, vk_v=0.12\n",
    "ac typical: gm_ms=25\n",
])
def test_failed_or_garbled_fit_gives_no_parameters(files, capsys, text):
    _, _, limits, fit = files
    fit.write_text(text + SOURCE)
    assert records.main(["parameters", str(fit), "--limits", str(limits)]) == 1
    assert capsys.readouterr().out == ""


#-------------------------------------------------------------------------------
# THD
#-------------------------------------------------------------------------------

def thd_logs(folder, transistor_thd=1.0, broken=False):
    model = "".join(f"model_thd typical fin={fin} gn=0.0582 vpp={vpp}: thd_pct={vpp * fin / 1e7:.4g}, gm_ms=29.5\n"
                    for vpp in (0.05, 0.1, 0.2) for fin in (100e6, 300e6))
    transistors = (f"thd_sweep typical fin=100000000.0 vpp=0.1: thd_pct={transistor_thd}, gm_ms=29.7\n"
                   + ("thd_sweep typical fin=300000000.0 vpp=0.1: ngspice: Error: timestep too small\n" if broken
                      else "thd_sweep typical fin=300000000.0 vpp=0.1: thd_pct=2.9, gm_ms=28.1\n"))
    return write(folder / "model.log", model), write(folder / "transistors.log", transistors)


def thd(files, capsys, **options):
    model, transistors = thd_logs(files[0], **options)
    code = paired("thd", files, model, transistors, "--amplitudes", "0.05,0.1,0.2", "--frequencies", "100e6,300e6")
    return code, capsys.readouterr()


def test_thd_tables(files, capsys):
    code, output = thd(files, capsys)
    assert code == 0, output.err
    assert "commit abc1234" in output.out and "`make thd-record`" in output.out
    assert table_row(output.out, "50") == ["50", "0.5", ""]
    assert table_row(output.out, "100") == ["100", "1", "1"]
    assert table_row(output.out, "300") == ["300", "3", "2.9"]
    assert "| gn | 0.0582 |" in output.out


def test_thd_over_the_limit_misses(files, capsys):
    code, output = thd(files, capsys, transistor_thd=3.2)
    assert code == 1 and "3.2" in output.out
    assert "100 mVpp and 100 MHz" in output.err


def test_thd_failed_run_is_listed(files, capsys):
    code, output = thd(files, capsys, broken=True)
    assert code == 2
    assert "timestep too small" in table_row(output.out, "thd_sweep vpp=0.1 fin=300000000")[1]


def test_thd_without_fit_still_reports_transistors(files, capsys):
    files[3].write_text("model typical: ngspice: Error: no such model\n" + SOURCE)
    code, output = thd(files, capsys)
    assert code == 2
    assert "gave no parameters" in output.out
    assert table_row(output.out, "100")[2] == "1"


#-------------------------------------------------------------------------------
# IM3
#-------------------------------------------------------------------------------

def test_im3_difference(files, capsys):
    model = write(files[0] / "model.log", "model_im3 typical gn=0.0582: input1_mvpp=50, input2_mvpp=50, "
                  "tone1_ua=700, tone2_ua=699, im3_lower_ua=3.7, im3_upper_ua=3.6, im3_dbc=-45.5\n")
    transistors = write(files[0] / "transistors.log", "im3 typical: input1_mvpp=49.7, input2_mvpp=49.7, "
                        "tone1_ua=703, tone2_ua=700, im3_lower_ua=4.5, im3_upper_ua=4.5, im3_dbc=-43.8\n")
    code = paired("im3", files, model, transistors)
    output = capsys.readouterr()
    assert code == 0, output.err
    assert table_row(output.out, "IM3 (dBc)") == ["IM3 (dBc)", "-45.5", "-43.8", "-1.70"]
    assert table_row(output.out, "output tone at 195 MHz (uA)")[1:] == ["700", "703", ""]
    assert "at most -40 dBc (a stretch figure" in output.out


def test_im3_missing_log_is_listed(files, capsys):
    model = write(files[0] / "model.log", "model_im3 typical: im3_dbc=-45.5\n")
    code = paired("im3", files, model, files[0] / "none.log")
    output = capsys.readouterr()
    assert code == 2 and "im3 (all runs)" in output.out


#-------------------------------------------------------------------------------
# gm against code
#-------------------------------------------------------------------------------

def gm_logs(folder, worst_code, low_gm=25.0):
    model, transistors = [], []
    for code in range(32):
        gm = low_gm if code == 0 else 25.0 + code * 0.15
        model_gm = gm * (10 ** (0.3 / 20) if code == worst_code else 1.01)
        transistors.append(f"gm_code typical code={code}.0: ib_ma={2 + 0.1935 * code:.4f}, gm_ms={gm:.5g}")
        model.append(f"model_gm_code typical code={code}.0 gn=0.0582: ib_ma={2 + 0.1935 * code:.4f}, "
                     f"gm_ms={model_gm:.6g}")
    return (write(folder / "model.log", "\n".join(model) + "\n"),
            write(folder / "transistors.log", "\n".join(transistors) + "\n"))


@pytest.mark.parametrize("worst_code", [3, 28])
def test_gm_worst_difference_in_either_order(files, capsys, worst_code):
    code = paired("gm", files, *gm_logs(files[0], worst_code))
    output = capsys.readouterr()
    assert code == 0, output.err
    assert f"0.300 dB at worst (code {worst_code})" in output.out
    assert table_row(output.out, "transistor Ib step")[1] == "193.5 to 193.5 uA"


def test_gm_below_limit_misses(files, capsys):
    code = paired("gm", files, *gm_logs(files[0], 3, low_gm=14.0))
    output = capsys.readouterr()
    assert code == 1 and "code 0" in output.err


#-------------------------------------------------------------------------------
# trim spread
#-------------------------------------------------------------------------------

ERRORS = [1.2, 2.6, 0.8, 4.1]


def trim_folder(folder, errors=ERRORS, broken=None):
    runs = folder / "spec" / "trim"
    for number, error in enumerate(errors, 1):
        sample = runs / f"typical_sample_{number}"
        sample.mkdir(parents=True)
        text = f"code = {20 + number % 2}\nerror_pct = {error}\nuntrimmed_error_pct = {error + 0.5}\ni_code0_ma = 2.0\n"
        if number == broken:
            text = "trim.py: ngspice: singular matrix (see search.log)\n"
        (sample / "command.log").write_text(text)
    log = write(folder / "trim.log", "trim typical: code=21, error_pct=1.8, untrimmed_error_pct=1.8\n"
                "row bias_trimmed, met on the schematic: 4.1 % (at most 5) at typical sample 4\n")
    return log, runs


def trim(files, capsys, log, runs, samples):
    code = records.main(["trim", str(log), "--runs", str(runs), "--samples", str(samples), "--config",
                         str(files[1]), "--command", "make trim-record", "--commit", "abc1234"])
    return code, capsys.readouterr()


def test_trim_distribution(files, capsys):
    code, output = trim(files, capsys, *trim_folder(files[0]), len(ERRORS))
    assert code == 0, output.err
    cells = table_row(output.out, "trimmed error (%)")
    assert cells[1] == "4.100 (sample 4)"
    assert float(cells[2]) == pytest.approx(statistics.fmean(ERRORS), abs=1e-3)
    assert float(cells[3]) == pytest.approx(statistics.stdev(ERRORS), abs=1e-3)
    assert cells[4:] == ["0.800", "1.8"]
    assert table_row(output.out, "20") == ["20", "2"] and table_row(output.out, "21") == ["21", "2"]
    assert "row bias_trimmed, met" in output.out


def test_trim_worst_in_either_order(files, capsys):
    code, output = trim(files, capsys, *trim_folder(files[0], list(reversed(ERRORS))), len(ERRORS))
    assert code == 0
    assert table_row(output.out, "trimmed error (%)")[1] == "4.100 (sample 1)"


def test_trim_over_the_limit_misses(files, capsys):
    code, output = trim(files, capsys, *trim_folder(files[0], [1.0, 5.3, 2.0]), 3)
    assert code == 1 and "Samples over the limit: 2." in output.out


def test_trim_failed_and_missing_samples_are_listed(files, capsys):
    code, output = trim(files, capsys, *trim_folder(files[0], broken=2), len(ERRORS) + 1)
    assert code == 2
    assert "singular matrix" in table_row(output.out, "sample 2")[1]
    assert "No such file" in table_row(output.out, "sample 5")[1]
    assert "sums up the 3 samples" in output.out


@pytest.mark.parametrize("text", ["code = 20\nerror_pct = 1.2\n", "code = 20\nerror_pct = nan\nuntrimmed_error_pct = 1\n",
                                  "code = 20\nerror_pct = 1.2\nerror_pct = 1.3\nuntrimmed_error_pct = 1\n", ""])
def test_trim_garbled_sample_fails(files, capsys, text):
    log, runs = trim_folder(files[0], [1.0])
    (runs / "typical_sample_1" / "command.log").write_text(text)
    code, output = trim(files, capsys, log, runs, 1)
    assert code == 2 and "sample 1" in output.out


#-------------------------------------------------------------------------------
# operating area
#-------------------------------------------------------------------------------

AREA_CORNERS = ["typical", "slow_cold"]


def area_logs(folder, swings=None, broken=None):
    """THD at 100 mVpp of 1 % + 2 % / (code + 1), 3 % more at slow_cold, and the given swings."""
    swings = swings or {"typical": {0: 95.0, 21: 177.4}, "slow_cold": {0: 80.5, 21: 150.2}}
    sweep, searches = [], []
    for corner in AREA_CORNERS:
        extra = 3.0 if corner == "slow_cold" else 0.0
        for code in (0, 3, 21):
            thd = 1 + 2 / (code + 1) + extra
            ib = 2 + 0.1935 * code
            if code == 3:
                sweep.append(f"thd_sweep {corner} code={code}.0 fin=100000000.0 vpp=0.1: thd_pct={thd:.4g}, "
                             f"mod_index=0.3, ib_ma={ib:.4f}, gm_ms=28")
            elif (corner, code) == broken:
                searches.append(f"swing {corner} code={code}.0: swing.py: ngspice: Error: timestep too small")
            else:
                searches.append(f"swing {corner} code={code}.0: thd_pct={thd:.4g}, ib_ma={ib:.4f}, "
                                f"swing_mvpp={swings[corner][code]}, runs=3, under_mvpp=90, over_mvpp=200")
    return (write(folder / "sweep.log", "\n".join(sweep) + "\n"),
            write(folder / "swing.log", "\n".join(searches) + "\n"))


def area(files, capsys, logs, codes="0,3,21", swing_codes="0,21"):
    code = records.main(["area", *map(str, logs), "--config", str(files[1]), "--corners", ",".join(AREA_CORNERS),
                         "--codes", codes, "--swing-codes", swing_codes, "--command", "make area-record",
                         "--commit", "abc1234"])
    return code, capsys.readouterr()


def test_area_tables(files, capsys):
    code, output = area(files, capsys, area_logs(files[0]))
    assert code == 0, output.err
    assert "`make area-record`" in output.out and "commit abc1234" in output.out
    assert table_row(output.out, "0")[:4] == ["0", "2", "3", "6"]
    assert table_row(output.out, "3") == ["3", "2.58", "1.5", "4.5"]
    assert table_row(output.out, "21")[2:4] == ["1.091", "4.091"]
    swing_rows = [line for line in output.out.split("## 2")[1].split("## 3")[0].splitlines() if line.startswith("| 0 ")]
    assert swing_rows == ["| 0 | 2 | 95 | 80.5 | 80.5 |"]
    assert "| 21 | slow_cold | 3 | 90 | 200 |" in output.out


@pytest.mark.parametrize("swings, lowest", [
    ({"typical": {0: 95.0, 21: 140.0}, "slow_cold": {0: 80.5, 21: 150.2}}, "140"),
    ({"typical": {0: 95.0, 21: 150.2}, "slow_cold": {0: 80.5, 21: 140.0}}, "140"),
])
def test_area_lowest_swing_in_either_order(files, capsys, swings, lowest):
    code, output = area(files, capsys, area_logs(files[0], swings))
    assert code == 0
    section = output.out.split("## 2")[1].split("## 3")[0]
    assert table_row(section, "21")[-1] == lowest


def test_area_failed_search_is_listed(files, capsys):
    code, output = area(files, capsys, area_logs(files[0], broken=("slow_cold", 21)))
    assert code == 2
    assert "timestep too small" in table_row(output.out, "swing slow_cold code=21")[1]
    section = output.out.split("## 2")[1].split("## 3")[0]
    assert table_row(section, "21")[-2:] == ["", ""]


def test_area_missing_log_and_codes(files, capsys):
    sweep, searches = area_logs(files[0])
    code, output = area(files, capsys, (files[0] / "none.log", searches))
    assert code == 2 and "thd_sweep (all runs)" in output.out
    code, output = area(files, capsys, (sweep, searches), codes="0,3,5,21")
    assert code == 2 and "thd_sweep typical code=5" in output.out
    code, output = area(files, capsys, (sweep, searches), swing_codes="0,21,31")
    assert code == 2 and "swing code" in output.err
