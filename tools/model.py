#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model.py   fit of the Verilog-A model and its check
#-------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from bandwidth import at_frequency, gm_response, table_rout
from settings import Settings, print_figures
from thd import MeasureError, read_wrdata
from trim import FAILURE_TEXT, run_ngspice

CODE          = 21
LOW_CODE      = 0
HIGH_CODE     = 31
GM_FREQ       = 100e6
AC_SWEEP      = "ac dec 40 10meg 5g"
ROUT_FREQ     = GM_FREQ

# The fit starts at 50 MHz because the cathode bias tee resonates near 25 MHz
# with the isink bypass of the DAC, which the model's sink leaves out.
FIT_LOW       = 50e6
FIT_HIGH      = 1e9
MAX_FIT_DB    = 0.5
MAX_FIT_DEG   = 5.0
TRIAL_GN      = 50e-3
FAR_POLE      = 1e12

SWEEP_VD      = 0.1
SWEEP_STEP    = 2.5e-3
MAX_CUBIC_RMS = 1e-3

SINK_STOP     = 1.6
SINK_STEP     = 0.01
MAX_KNEE_RMS  = 0.03

TONES         = (195e6, 205e6)
TONE_VPP      = 0.05
SETTLE        = 300e-9
WINDOW        = 400e-9
MAX_STEP      = 20e-12
FFT_SAMPLES   = 8192
MIN_STEPS     = 100

# The model has no iref pin, so the bench's reference current needs a load.
REFERENCE_LOAD = 6e3

PROBE         = "i(v.xload.xlaser.vjunction)"
GM_HEADER     = ["frequency", "vdiff", "vdiff", "ijunc", "ijunc"]
ROUT_HEADER   = ["frequency", "vout", "vout", "itest", "itest", "iprobe", "iprobe"]
SWEEP_HEADER  = ["v-sweep", "vd", "vout"]
SINK_HEADER   = ["v-sweep", "isink_a"]
TONE_HEADER   = ["time", "vdiff", "ijunc"]
TONE_TOLERANCE = 0.01

FAILURES = re.compile(FAILURE_TEXT, re.IGNORECASE)

# The transistor decks run on ngspice's own sparse solver, because with KLU
# the operating point of the input sweep failed on the extracted DAC at
# typical. They are operating points and short sweeps, so speed is no matter.
# noopiter starts each from gmin stepping, because the plain Newton step from
# zero met a singular matrix at a soft-start chain of the drawn DAC.
SOLVER = ".option sparse noopiter"

# Every transistor deck walks the drawn DAC's soft-start rppd chains, whose
# heads carry no current and read as singular when the resistor model
# pinches a segment, as in the dac bench. 1 pS from every node to ground
# holds them and moves the currents by picoamps.
SHUNT = ".option rshunt=1e12"

PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


#-------------------------------------------------------------------------------
# Fits
#-------------------------------------------------------------------------------

def two_poles(freqs, gain, fp1, fp2):
    s = 1j * np.asarray(freqs, dtype=float)
    return gain / ((1 + s / fp1) * (1 + s / fp2))


def fit_poles(freqs, ratio, low=FIT_LOW, high=FIT_HIGH):
    """Gain K and poles fp1 <= fp2 of K / ((1 + jf/fp1)(1 + jf/fp2)) fitted to ratio over low to high.

    The residual is the complex log of fit over ratio, so magnitude (in
    nepers) and phase (in radians) weigh alike at every frequency. Returns
    the gain, both poles and the worst magnitude and phase errors in the band.
    """
    freqs = np.asarray(freqs, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if len(freqs) != len(ratio) or not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(ratio))):
        raise MeasureError("the response to fit is not finite or its lengths differ")
    band = (freqs >= low * (1 - 1e-9)) & (freqs <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"{np.count_nonzero(band)} points between {low:.6g} and {high:.6g} Hz, at least 10 needed")
    freqs, ratio = freqs[band], ratio[band]
    if np.any(ratio == 0):
        raise MeasureError("the response to fit holds a zero")

    # start from the -3 dB point of the band, or its top
    sign = 1.0 if ratio[0].real > 0 else -1.0
    magnitude = np.abs(ratio)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    corner = freqs[below[0]] if len(below) else high
    start = np.log([magnitude[0], corner, 3 * corner])

    def residual(x):
        error = np.log(two_poles(freqs, sign * math.exp(x[0]), math.exp(x[1]), math.exp(x[2])) / ratio)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the pole fit did not converge: {result.message}")
    gain = sign * math.exp(result.x[0])
    fp1, fp2 = sorted(math.exp(value) for value in result.x[1:])

    error = np.log(two_poles(freqs, gain, fp1, fp2) / ratio)
    worst_db = float(np.max(np.abs(error.real))) * 20 / math.log(10)
    worst_deg = float(np.max(np.abs(np.degrees(np.angle(np.exp(1j * error.imag))))))
    if worst_db > MAX_FIT_DB or worst_deg > MAX_FIT_DEG:
        raise MeasureError(f"the two-pole fit misses by up to {worst_db:.3g} dB and {worst_deg:.3g} deg "
                           f"between {low:.6g} and {high:.6g} Hz")
    return gain, fp1, fp2, worst_db, worst_deg


def fit_cubic(vd, vout):
    """a3 of vd - a3 vd^3 from a DC transfer, fitted with every term up to the fifth.

    The even terms take the offset and any asymmetry, and the fifth keeps the
    cubic term from taking up the compression of the sweep's ends.
    """
    vd = np.asarray(vd, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vd) != len(vout) or len(vd) < 12:
        raise MeasureError(f"{len(vd)} points of DC transfer, at least 12 needed")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vout))):
        raise MeasureError("the DC transfer is not finite")
    if np.ptp(vd) <= 0:
        raise MeasureError("the DC transfer holds one input voltage")

    scale = np.max(np.abs(vd))
    basis = np.vander(vd / scale, 6, increasing=True)
    coefficients, _, rank, _ = linalg.lstsq(basis, vout)
    if rank < 6:
        raise MeasureError("the DC transfer does not fix a fifth-order fit")
    c1 = coefficients[1] / scale
    c3 = coefficients[3] / scale ** 3
    if c1 == 0:
        raise MeasureError("the DC transfer has no linear term")

    rms = math.sqrt(np.mean((basis @ coefficients - vout) ** 2))
    if rms > MAX_CUBIC_RMS * np.ptp(vout):
        raise MeasureError(f"the fifth-order fit leaves {rms:.3g} V rms on a {np.ptp(vout):.3g} V swing")
    return -c3 / c1


def fit_knee(voltage, current):
    """Full scale and knee vk of full_scale (1 - exp(-V/vk)) fitted to a sink sweep."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) != len(current) or len(voltage) < 10:
        raise MeasureError(f"{len(voltage)} points of sink sweep, at least 10 needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("the sink sweep is not finite")
    if current[-1] <= 0:
        raise MeasureError("the sink takes no current at the top of its sweep")

    knee = lambda v, full_scale, vk: full_scale * (1 - np.exp(-v / vk))
    try:
        (full_scale, vk), _ = optimize.curve_fit(knee, voltage, current, p0=(current[-1], 0.1 * np.max(voltage)),
                                                 bounds=([0, 1e-6], [np.inf, np.inf]), maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the knee fit did not converge: {error}") from None

    rms = math.sqrt(np.mean((knee(voltage, full_scale, vk) - current) ** 2))
    if not (math.isfinite(vk) and math.isfinite(full_scale)) or rms > MAX_KNEE_RMS * full_scale:
        raise MeasureError(f"the knee fit leaves {rms:.3g} A rms on {full_scale:.3g} A")
    return full_scale, vk


#-------------------------------------------------------------------------------
# Two-tone
#-------------------------------------------------------------------------------

def tone_lines(time, signal, freqs, start, window, samples=FFT_SAMPLES):
    """Peak amplitudes of signal at freqs over the window from start, each on a whole bin."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + window
    slack = 1e-6 * window
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"not the window {start:.6g} to {stop:.6g} s")

    bins = [freq * window for freq in freqs]
    for freq, place in zip(freqs, bins):
        if abs(place - round(place)) > 1e-6:
            raise MeasureError(f"{freq:.6g} Hz is no whole number of cycles in {window:.6g} s")
        if not 0 < round(place) < samples // 2:
            raise MeasureError(f"{freq:.6g} Hz lies outside the spectrum of {samples} samples")

    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    shortest = 1.0 / max(freqs)
    if np.max(np.diff(edges)) > shortest / MIN_STEPS:
        raise MeasureError(f"time steps up to {np.max(np.diff(edges)):.3g} s are too coarse for {max(freqs):.6g} Hz")

    grid = start + np.arange(samples) * window / samples
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / samples
    return [2.0 * abs(spectrum[round(place)]) for place in bins]


def im3_dbc(time, signal, tones, start, window):
    """The larger third-order product over the smaller tone, in dBc."""
    low, high = sorted(tones)
    if not 0 < low < high:
        raise MeasureError("the two tones must be positive and differ")
    first, second, below, above = tone_lines(time, signal, (low, high, 2 * low - high, 2 * high - low), start, window)
    if min(first, second) == 0:
        raise MeasureError("a tone is missing from the waveform")
    product = max(below, above)
    if product == 0:
        raise MeasureError("the third-order products are exactly zero, so the waveform is not a simulation")
    return 20 * math.log10(product / min(first, second))


def tone_figure(path):
    """im3_dbc of the VCSEL current in a two-tone file, whose input must hold both tones at TONE_VPP."""
    return table_tone_figure(read_wrdata(path, TONE_HEADER))


def table_tone_figure(table):
    """tone_figure of a two-tone table already read."""
    for freq, level in zip(TONES, tone_lines(table[:, 0], table[:, 1], TONES, SETTLE, WINDOW)):
        if abs(level - TONE_VPP / 2) > TONE_TOLERANCE * TONE_VPP / 2:
            raise MeasureError(f"the input tone at {freq:.6g} Hz is {2 * level * 1e3:.4g} mVpp, not {TONE_VPP * 1e3:.4g}")
    return im3_dbc(table[:, 0], table[:, 2], TONES, SETTLE, WINDOW)


def gm_error_db(model, transistor):
    return abs(20 * math.log10(abs(model) / abs(transistor)))


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

def with_source(harness, lines):
    """The harness text with its IF source instance replaced by lines."""
    rows = harness.splitlines()
    places = [index for index, row in enumerate(rows) if row.split()[:1] and row.split()[0].lower() == "xsrc"]
    if len(places) != 1:
        raise MeasureError(f"the harness holds {len(places)} instances xsrc, not one")
    index = places[0]
    if index + 1 < len(rows) and rows[index + 1].lstrip().startswith("+"):
        raise MeasureError("xsrc runs on over more than one line")
    return "\n".join(rows[:index] + lines + rows[index + 1:]) + "\n"


# Both sides follow one swept source, so the common mode stays at vcm.
SWEPT_SOURCE = [
    "vcommon  common 0      dc {vcm}",
    "vdrive   drive  common dc 0",
    "esourcep sp     common drive common 0.5",
    "esourcen sn     common drive common -0.5",
    "rsourcep sp     inp    50",
    "rsourcen sn     inn    50",
]

# Like if_source, with a second tone in series on each side.
TWO_TONE_SOURCE = [
    f"vtonep1  sp     tonep  dc {{vcm}} ac {{acmag/2}}     sin({{vcm}} {{vpp/4}} {TONES[0]:g})",
    f"vtonep2  tonep  0      dc 0                          sin(0 {{vpp/4}} {TONES[1]:g})",
    f"vtonen1  sn     tonen  dc {{vcm}} ac {{acmag/2}} 180 sin({{vcm}} {{-vpp/4}} {TONES[0]:g})",
    f"vtonen2  tonen  0      dc 0                          sin(0 {{-vpp/4}} {TONES[1]:g})",
    "rsourcep sp     inp    50",
    "rsourcen sn     inn    50",
]

HARNESS_PARAMS = ".param code={code} tvdd=0 tanode=0 vpp={vpp} tsine=0 fin=100meg acmag={acmag} probe=0"


def transistor_deck(header, netlist, top, models, harness):
    """Operating points at the low, high and nominal code, then gm and Rout at the nominal code."""
    lines = [f".include {header}", SOLVER, SHUNT, f".include {netlist}", f".include {top}", f".include {models}",
             f".include {harness}", HARNESS_PARAMS.format(code=CODE, vpp=0, acmag=1), "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save vdd outp outn isink inp inn v.xload.xlaser.vjunction#branch vtest#branch v.xload.vcouplep#branch"]

    # operating points
    for code in (LOW_CODE, HIGH_CODE, CODE):
        lines += [f"alterparam code={code}", "reset", "op",
                  f"let ijunc_code{code:02d} = {PROBE}",
                  f"let isink_code{code:02d} = v(isink)",
                  f"print ijunc_code{code:02d} isink_code{code:02d}"]
    lines += ["let supply = v(vdd)", "let outp_dc = v(outp)", "let outn_dc = v(outn)",
              "print supply outp_dc outn_dc"]

    # transconductance
    lines += [AC_SWEEP, "let vdiff = v(inp) - v(inn)", f"let ijunc = {PROBE}",
              "wrdata gm_transistor.data vdiff ijunc"]

    # output resistance
    lines += ["alterparam acmag=0", "alterparam probe=1", "reset", AC_SWEEP,
              "let vout = v(outp) - v(outn)", "let itest = i(vtest)", "let iprobe = i(v.xload.vcouplep)",
              "wrdata rout.data vout itest iprobe", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, top, models, harness):
    """DC transfer of the whole IP over the differential input at the nominal code."""
    return "\n".join([
        f".include {header}", SOLVER, SHUNT, f".include {netlist}", f".include {top}", f".include {models}",
        with_source(harness, SWEPT_SOURCE), HARNESS_PARAMS.format(code=CODE, vpp=0, acmag=0), "",
        ".control", "set wr_singlescale", "set wr_vecnames", "save inp inn outp outn",
        f"dc vdrive {-SWEEP_VD:g} {SWEEP_VD:g} {SWEEP_STEP:g}",
        "let vd = v(inp) - v(inn)", "let vout = v(outp) - v(outn)",
        "wrdata sweep.data vd vout", ".endc", ".end"]) + "\n"


def sink_deck(header, netlist, models):
    """Bias tree and DAC alone, with a voltage source on isink, at the nominal code."""
    return "\n".join([
        f".include {header}", SOLVER, SHUNT, f".include {netlist}", f".include {models}", "",
        "xbias   vdd 0 iref vbn vbd vdd lld_bias",
        "xdac    vdd 0 isink vbd vdd code4 code3 code2 code1 code0 lld_dac",
        "xref    vdd iref reference",
        "xsupply vdd 0 supply value={vdd}",
        *[f"xcode{bit}  code{bit} 0 code_pin level={{vdd*{CODE >> bit & 1}}}" for bit in range(4, -1, -1)],
        "vsink   isink 0 dc 1.4", "",
        ".control", "set wr_singlescale", "set wr_vecnames", "save isink vsink#branch",
        f"dc vsink 0 {SINK_STOP:g} {SINK_STEP:g}",
        "let isink_a = -i(vsink)",
        "wrdata sink.data isink_a", ".endc", ".end"]) + "\n"


MODEL_PARAMETERS = ("gn", "a3", "fp1", "fp2", "rd2", "iq", "i0", "ilsb", "vk")


def model_card(parameters):
    if sorted(parameters) != sorted(MODEL_PARAMETERS):
        raise MeasureError(f"the model card needs {', '.join(MODEL_PARAMETERS)}, not {', '.join(sorted(parameters))}")
    return ".model lld dalvcsel_model " + " ".join(f"{name}={parameters[name]:.10g}" for name in MODEL_PARAMETERS)


def model_deck(header, models, harness, parameters, name, transient):
    """The model in the harness with a two-tone source: gm, and the two-tone when transient is set."""
    lines = [f".include {header}", f".include {models}", "", model_card(parameters), "",
             ".subckt dalvcsel vdd vss inp inn outp outn isink iref en code4 code3 code2 code1 code0",
             "ndut       inp inn outp outn isink vdd vss code4 code3 code2 code1 code0 lld",
             f"rreference iref vss {REFERENCE_LOAD:g}",
             ".ends dalvcsel", "",
             with_source(harness, TWO_TONE_SOURCE), HARNESS_PARAMS.format(code=CODE, vpp=TONE_VPP, acmag=1), "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save inp inn v.xload.xlaser.vjunction#branch",
             AC_SWEEP, "let vdiff = v(inp) - v(inn)", f"let ijunc = {PROBE}",
             f"wrdata gm_{name}.data vdiff ijunc"]
    if transient:
        lines += [f"tran {MAX_STEP:g} {SETTLE + WINDOW:g} {SETTLE * 0.9:g} {MAX_STEP:g}",
                  "let vdiff = v(inp) - v(inn)", f"let ijunc = {PROBE}",
                  "wrdata tones.data vdiff ijunc"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


#-------------------------------------------------------------------------------
# ngspice
#-------------------------------------------------------------------------------

def printed_values(text, names):
    """{name: value} of lines 'name = value', each name printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"ngspice: unparsed value {line.strip()!r}") from None
        if name in found or not math.isfinite(value):
            raise MeasureError(f"ngspice: bad or repeated value {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return found


class Bench:
    def __init__(self, environment):
        settings = Settings(environment, MeasureError)
        needed = settings.text

        self.folder = Path(needed("SIGNOFF_DIR")).resolve()
        if not self.folder.is_dir():
            raise MeasureError(f"{self.folder}: no such folder")
        paths = [Path(needed("SIGNOFF_HEADER")), Path(needed("SIGNOFF_NETLIST")), Path("spice/dalvcsel.spice"),
                 Path("benches/models.spice"), Path("benches/harness.spice")]
        for path in paths:
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.header, self.netlist, self.top, self.models, self.harness = (path.resolve() for path in paths)
        self.title = " ".join(f"{name}={environment.get('SIGNOFF_' + name.upper(), '')}"
                              for name in ("corner", "process", "seed"))

    def run(self, name, text, outputs):
        """stdout of ngspice on the deck text. Each output file is removed first and must be written again."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log, messages = run_ngspice(self.folder, name, f"* model bench, {name} {self.title}\n" + text, MeasureError)
        text = log.read_text()
        for line in text.splitlines() + messages.read_text().splitlines():
            if FAILURES.search(line):
                raise MeasureError(f"ngspice: {line.strip()} (see {log})")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasureError(f"ngspice wrote no {output}, see {log}")
        return text

    def data(self, name, header):
        return read_wrdata(self.folder / name, header)


#-------------------------------------------------------------------------------
# Parameters and check
#-------------------------------------------------------------------------------

def transistor_parameters(bench):
    text = bench.run("transistor", transistor_deck(bench.header, bench.netlist, bench.top, bench.models, bench.harness),
                     ["gm_transistor.data", "rout.data"])
    names = [f"{kind}_code{code:02d}" for code in (LOW_CODE, HIGH_CODE, CODE) for kind in ("ijunc", "isink")]
    values = printed_values(text, names + ["supply", "outp_dc", "outn_dc"])

    table = bench.data("rout.data", ROUT_HEADER)
    rout = table_rout(table, ROUT_FREQ)
    if rout <= 0:
        raise MeasureError(f"Rout is {rout:.6g} ohm")
    rd2 = rout / 2
    drop = values["supply"] - (values["outp_dc"] + values["outn_dc"]) / 2
    if drop <= 0:
        raise MeasureError(f"the outputs sit {-drop:.6g} V above vdd")

    low, high = values[f"ijunc_code{LOW_CODE:02d}"], values[f"ijunc_code{HIGH_CODE:02d}"]
    if not 0 < low < high:
        raise MeasureError(f"the sink takes {low:.6g} A at code {LOW_CODE} and {high:.6g} A at code {HIGH_CODE}")
    parameters = {"rd2": rd2, "iq": drop / rd2, "i0": low, "ilsb": (high - low) / (HIGH_CODE - LOW_CODE)}

    bench.run("sweep", sweep_deck(bench.header, bench.netlist, bench.top, bench.models, bench.harness.read_text()),
              ["sweep.data"])
    table = bench.data("sweep.data", SWEEP_HEADER)
    if np.min(table[:, 1]) > -0.99 * SWEEP_VD or np.max(table[:, 1]) < 0.99 * SWEEP_VD:
        raise MeasureError(f"the DC sweep spans {np.min(table[:, 1]):.6g} to {np.max(table[:, 1]):.6g} V")
    parameters["a3"] = fit_cubic(table[:, 1], table[:, 2])

    bench.run("sink", sink_deck(bench.header, bench.netlist, bench.models), ["sink.data"])
    table = bench.data("sink.data", SINK_HEADER)
    parameters["vk"] = fit_knee(table[:, 0], table[:, 1])[1]
    return parameters, gm_response(bench.data("gm_transistor.data", GM_HEADER))


def model_response(bench, parameters, name, transient=False):
    outputs = [f"gm_{name}.data"] + ["tones.data"] * transient
    bench.run(name, model_deck(bench.header, bench.models, bench.harness.read_text(), parameters, name, transient),
              outputs)
    return gm_response(bench.data(f"gm_{name}.data", GM_HEADER))


def check(bench):
    parameters, (freqs, transistor) = transistor_parameters(bench)

    # poles
    trial = parameters | {"gn": TRIAL_GN, "fp1": FAR_POLE, "fp2": FAR_POLE}
    trial_freqs, trial_gm = model_response(bench, trial, "trial")
    if len(trial_freqs) != len(freqs) or not np.allclose(trial_freqs, freqs, rtol=1e-9, atol=0):
        raise MeasureError("the model and the transistors were swept over different frequencies")
    gain, fp1, fp2, fit_db, fit_deg = fit_poles(freqs, transistor / trial_gm)
    if gain <= 0:
        raise MeasureError("the model's gm has the opposite sign of the transistors'")
    fitted = parameters | {"gn": TRIAL_GN * gain, "fp1": fp1, "fp2": fp2}

    # fitted model
    model_freqs, model_gm = model_response(bench, fitted, "fitted", transient=True)
    gm_model = at_frequency(model_freqs, model_gm, GM_FREQ)
    gm_transistor = at_frequency(freqs, transistor, GM_FREQ)
    im3 = tone_figure(bench.folder / "tones.data")

    return {
        "gm_error_db":      gm_error_db(gm_model, gm_transistor),
        "im3_dbc":          im3,
        "gm_model_ms":      abs(gm_model) * 1e3,
        "gm_transistor_ms": abs(gm_transistor) * 1e3,
        "gn_ms":            fitted["gn"] * 1e3,
        "a3_per_v2":        fitted["a3"],
        "fp1_mhz":          fp1 / 1e6,
        "fp2_mhz":          fp2 / 1e6,
        "fit_error_db":     fit_db,
        "fit_error_deg":    fit_deg,
        "rd2_ohm":          fitted["rd2"],
        "iq_ma":            fitted["iq"] * 1e3,
        "i0_ma":            fitted["i0"] * 1e3,
        "ilsb_ua":          fitted["ilsb"] * 1e6,
        "vk_v":             fitted["vk"],
    }


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def finite_figures(environment):
    figures = check(Bench(environment))
    if not all(map(math.isfinite, figures.values())):
        raise MeasureError("a figure is not finite: " + ", ".join(f"{k}={v}" for k, v in figures.items()))
    return figures


def main():
    return print_figures("model.py", lambda: finite_figures(os.environ), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
