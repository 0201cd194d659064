#-------------------------------------------------------------------------------
# test_model.py   tests of tools/model.py and of the Verilog-A model
#-------------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

import model
from conftest import ROOT
from model import MeasureError

FREQS = np.logspace(7, math.log10(5e9), 177)


#-------------------------------------------------------------------------------
# Pole fit
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, low, high", [(2.6, 700e6, 4.3e9), (2.6, 4.3e9, 700e6), (5.2, 350e6, 900e6)])
def test_pole_fit_recovers_known_poles(gain, low, high):
    found_gain, fp1, fp2, worst_db, worst_deg = model.fit_poles(FREQS, model.two_poles(FREQS, gain, low, high))
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert (fp1, fp2) == pytest.approx(sorted((low, high)), rel=1e-5)
    assert worst_db < 1e-6 and worst_deg < 1e-6


def test_pole_fit_keeps_the_sign():
    found_gain, _, _, _, _ = model.fit_poles(FREQS, model.two_poles(FREQS, -2.6, 700e6, 4.3e9))
    assert found_gain == pytest.approx(-2.6, rel=1e-6)


def test_pole_fit_refuses_garbage():
    random = np.random.default_rng(1)
    garbage = random.normal(size=len(FREQS)) + 1j * random.normal(size=len(FREQS))
    with pytest.raises(MeasureError, match="misses"):
        model.fit_poles(FREQS, garbage)


def test_pole_fit_refuses_a_resonance_in_band():
    response = model.two_poles(FREQS, 2.6, 700e6, 4.3e9) * (1 + 0.3j * FREQS / 200e6 / (1 - (FREQS / 200e6) ** 2 + 0.1j))
    with pytest.raises(MeasureError, match="misses"):
        model.fit_poles(FREQS, response)


@pytest.mark.parametrize("freqs, ratio", [(FREQS[:5], np.ones(5)), (FREQS, np.full(len(FREQS), np.nan))])
def test_pole_fit_refuses_short_or_broken_input(freqs, ratio):
    with pytest.raises(MeasureError):
        model.fit_poles(freqs, ratio)


#-------------------------------------------------------------------------------
# Cubic and knee fits
#-------------------------------------------------------------------------------

VD = np.linspace(-0.1, 0.1, 81)


@pytest.mark.parametrize("a3", [13.9, -13.9])
@pytest.mark.parametrize("gain", [3.26, -3.26])
def test_cubic_fit_recovers_a3_with_its_sign(a3, gain):
    vout = 1e-3 + gain * (VD - a3 * VD ** 3 + 40 * VD ** 5) + 0.2 * VD ** 2
    assert model.fit_cubic(VD, vout) == pytest.approx(a3, rel=1e-6)


def test_cubic_fit_refuses_noise():
    with pytest.raises(MeasureError, match="rms"):
        model.fit_cubic(VD, np.random.default_rng(2).normal(size=len(VD)))


def test_cubic_fit_refuses_a_short_sweep():
    with pytest.raises(MeasureError):
        model.fit_cubic(VD[:8], VD[:8])


VSINK = np.linspace(0, 1.6, 161)


@pytest.mark.parametrize("vk", [0.09, 0.18])
def test_knee_fit_recovers_vk(vk):
    full_scale, found = model.fit_knee(VSINK, 6.08e-3 * (1 - np.exp(-VSINK / vk)))
    assert found == pytest.approx(vk, rel=1e-6)
    assert full_scale == pytest.approx(6.08e-3, rel=1e-6)


def test_knee_fit_refuses_a_dead_sink():
    with pytest.raises(MeasureError, match="no current"):
        model.fit_knee(VSINK, np.zeros(len(VSINK)))


def test_knee_fit_refuses_a_sink_that_is_no_knee():
    with pytest.raises(MeasureError):
        model.fit_knee(VSINK, 6e-3 * np.sin(8 * VSINK))


#-------------------------------------------------------------------------------
# Two-tone
#-------------------------------------------------------------------------------

F1, F2 = model.TONES


def two_tone(time, first=0.7e-3, second=0.7e-3, below=4.9e-6, above=4.9e-6):
    """A 6 mA bias with two tones and their third-order products."""
    tone = lambda amplitude, freq, phase: amplitude * np.sin(2 * np.pi * freq * time + phase)
    return (6e-3 + tone(first, F1, 0.0) + tone(second, F2, 0.4)
            + tone(below, 2 * F1 - F2, 1.1) + tone(above, 2 * F2 - F1, 2.3))


def input_tones(time, vpp=model.TONE_VPP):
    return sum(vpp / 2 * np.sin(2 * np.pi * freq * time) for freq in model.TONES)


def tone_time(stop=model.SETTLE + model.WINDOW, step=model.MAX_STEP):
    # uneven steps, as ngspice writes them
    steps = step * (0.6 + 0.4 * np.random.default_rng(3).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop + step]


@pytest.mark.parametrize("first, second, below, above, expected", [
    (0.7e-3, 0.6e-3, 4.9e-6, 2.0e-6, 20 * math.log10(4.9 / 600)),
    (0.6e-3, 0.7e-3, 2.0e-6, 4.9e-6, 20 * math.log10(4.9 / 600)),
    (0.7e-3, 0.7e-3, 9.8e-6, 4.9e-6, 20 * math.log10(9.8 / 700)),
])
def test_im3_of_a_known_two_tone(first, second, below, above, expected, tmp_path, write_wrdata):
    time = tone_time()
    path = write_wrdata(tmp_path / "tones.data", model.TONE_HEADER,
                        [time, input_tones(time), two_tone(time, first, second, below, above)])
    assert model.tone_figure(path) == pytest.approx(expected, abs=0.02)


def test_im3_catches_a_factor_of_two():
    time = tone_time()
    single = model.im3_dbc(time, two_tone(time), model.TONES, model.SETTLE, model.WINDOW)
    double = model.im3_dbc(time, two_tone(time, below=9.8e-6, above=9.8e-6), model.TONES, model.SETTLE, model.WINDOW)
    assert single == pytest.approx(20 * math.log10(4.9e-6 / 0.7e-3), abs=0.02)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.02)


def test_im3_refuses_a_truncated_waveform():
    time = tone_time(stop=model.SETTLE + 0.9 * model.WINDOW)
    with pytest.raises(MeasureError, match="covers"):
        model.im3_dbc(time, two_tone(time), model.TONES, model.SETTLE, model.WINDOW)


def test_im3_refuses_coarse_steps():
    time = tone_time(step=200e-12)
    with pytest.raises(MeasureError, match="coarse"):
        model.im3_dbc(time, two_tone(time), model.TONES, model.SETTLE, model.WINDOW)


def test_im3_refuses_a_window_of_broken_cycles():
    time = tone_time()
    with pytest.raises(MeasureError, match="whole number"):
        model.im3_dbc(time, two_tone(time), model.TONES, model.SETTLE, 0.9 * model.WINDOW)


def test_im3_refuses_an_input_of_twice_the_swing(tmp_path, write_wrdata):
    time = tone_time()
    path = write_wrdata(tmp_path / "tones.data", model.TONE_HEADER,
                        [time, input_tones(time, 2 * model.TONE_VPP), two_tone(time)])
    with pytest.raises(MeasureError, match="input tone"):
        model.tone_figure(path)


def test_im3_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.tone_figure(tmp_path / "tones.data")


def test_im3_refuses_a_garbled_file(tmp_path, write_wrdata):
    time = tone_time()
    path = write_wrdata(tmp_path / "tones.data", model.TONE_HEADER, [time, input_tones(time), two_tone(time)])
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="unparsed"):
        model.tone_figure(path)


@pytest.mark.parametrize("model_gm, transistor_gm", [(0.03, 0.015), (0.015, 0.03)])
def test_gm_error_in_both_orders(model_gm, transistor_gm):
    assert model.gm_error_db(model_gm, transistor_gm) == pytest.approx(20 * math.log10(2), rel=1e-9)


#-------------------------------------------------------------------------------
# Decks and ngspice output
#-------------------------------------------------------------------------------

def test_source_swap_replaces_the_one_source():
    harness = (ROOT / "benches" / "harness.spice").read_text()
    swapped = model.with_source(harness, ["vnew a b 0"])
    assert "vnew a b 0" in swapped and "if_source" not in swapped
    with pytest.raises(MeasureError, match="0 instances"):
        model.with_source(swapped, ["vnew a b 0"])


def test_printed_values_need_each_name_once():
    assert model.printed_values("supply = 1.2000000000e+00\n", ["supply"]) == {"supply": 1.2}
    with pytest.raises(MeasureError, match="no outp_dc"):
        model.printed_values("supply = 1.2\n", ["supply", "outp_dc"])
    with pytest.raises(MeasureError, match="repeated"):
        model.printed_values("supply = 1.2\nsupply = 1.1\n", ["supply"])


def test_model_card_needs_every_parameter():
    parameters = dict.fromkeys(model.MODEL_PARAMETERS, 1.0)
    assert model.model_card(parameters).startswith(".model lld dalvcsel_model gn=1 a3=1")
    del parameters["vk"]
    with pytest.raises(MeasureError, match="needs"):
        model.model_card(parameters)


#-------------------------------------------------------------------------------
# Verilog-A model
#-------------------------------------------------------------------------------

PARAMETERS = {"gn": 0.13, "a3": 13.9, "fp1": 700e6, "fp2": 4.3e9, "rd2": 24.8,
              "iq": 6.9e-3, "i0": 2.0e-3, "ilsb": 194e-6, "vk": 0.09}
VDD, VD_OP, VSINK_OP = 1.2, 0.02, 1.3


def run_model_deck(folder):
    """Operating point and AC at fp1 of the compiled model, on code 21."""
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are both needed to build and run the model")
    osdi = folder / "dalvcsel.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "dalvcsel.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert osdi.stat().st_size > 0

    code = 21
    deck = folder / "model.sp"
    deck.write_text("\n".join([
        "* compiled model on its own",
        f"vsupply vdd 0 {VDD}",
        f"vinp    inp 0 dc {0.8 + VD_OP / 2} ac 0.5",
        f"vinn    inn 0 dc {0.8 - VD_OP / 2} ac -0.5",
        f"vsink   isink 0 {VSINK_OP}",
        *[f"vcode{bit}  code{bit} 0 {VDD * (code >> bit & 1)}" for bit in range(5)],
        model.model_card(PARAMETERS),
        "ndut inp inn outp outn isink vdd 0 code4 code3 code2 code1 code0 lld",
        ".control", f"pre_osdi {osdi}", "set numdgt=10", "op",
        "let outp_dc = v(outp)", "let outn_dc = v(outn)", "let sink_dc = -i(vsink)", "let input_dc = i(vinp)",
        "print outp_dc outn_dc sink_dc input_dc",
        f"ac lin 1 {PARAMETERS['fp1']} {PARAMETERS['fp1']}",
        "let gain_ac = mag(v(outp) - v(outn))", "print gain_ac", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return model.printed_values(done.stdout, ["outp_dc", "outn_dc", "sink_dc", "input_dc", "gain_ac"])


def test_compiled_model_follows_its_equations(tmp_path):
    values = run_model_deck(tmp_path)
    p = PARAMETERS
    y = VD_OP - p["a3"] * VD_OP ** 3
    assert values["outp_dc"] == pytest.approx(VDD - p["rd2"] * (p["iq"] - p["gn"] * y / 2), rel=1e-6)
    assert values["outn_dc"] == pytest.approx(VDD - p["rd2"] * (p["iq"] + p["gn"] * y / 2), rel=1e-6)
    assert values["sink_dc"] == pytest.approx((p["i0"] + 21 * p["ilsb"]) * (1 - math.exp(-VSINK_OP / p["vk"])),
                                              rel=1e-6)
    assert values["input_dc"] == 0
    # the small-signal slope of y at VD is 1 - 3 a3 VD^2
    slope = 1 - 3 * p["a3"] * VD_OP ** 2
    expected = p["gn"] * p["rd2"] * slope / abs((1 + 1j) * (1 + 1j * p["fp1"] / p["fp2"]))
    assert values["gain_ac"] == pytest.approx(expected, rel=1e-6)
