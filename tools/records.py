#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# records.py   results tables of the long recorded runs
#-------------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from collections import Counter
from pathlib import Path

from simlog import LogError, load_config, netlists_text, read_runs, source_line
from swing import MAX_RUNS, TARGET_PCT
from trim import CODES

# model parameter, figure of the model bench, scale to SI
PARAMETERS = [
    ("gn",   "gn_ms",     1e-3),
    ("a3",   "a3_per_v2", 1.0),
    ("fp1",  "fp1_mhz",   1e6),
    ("fp2",  "fp2_mhz",   1e6),
    ("rd2",  "rd2_ohm",   1.0),
    ("iq",   "iq_ma",     1e-3),
    ("i0",   "i0_ma",     1e-3),
    ("ilsb", "ilsb_ua",   1e-6),
    ("vk",   "vk_v",      1.0),
]
POSITIVE     = {"gn", "fp1", "fp2", "rd2", "vk"}
FIT_CORNER   = "typical"
MODEL_SOURCE = "the Verilog-A model (model/dalvcsel.va) with the parameters of the model bench"
FIGURE       = re.compile(r"^(\w+) = (\S+)$")

THD_FREQ_HZ  = 100e6
THD_VPP_V    = 0.1
TRIM_FIGURES = ("code", "error_pct", "untrimmed_error_pct")

IM3_FIGURES = [
    ("input1_mvpp",  "input tone at 195 MHz (mVpp)"),
    ("input2_mvpp",  "input tone at 205 MHz (mVpp)"),
    ("tone1_ua",     "output tone at 195 MHz (uA)"),
    ("tone2_ua",     "output tone at 205 MHz (uA)"),
    ("im3_lower_ua", "product at 185 MHz (uA)"),
    ("im3_upper_ua", "product at 215 MHz (uA)"),
    ("im3_dbc",      "IM3 (dBc)"),
]


class ReportError(Exception):
    pass


#-------------------------------------------------------------------------------
# inputs
#-------------------------------------------------------------------------------

class Log:
    """Runs of one bench in a signoff sim log, or the reason why there are none."""

    def __init__(self, path, bench):
        self.path, self.bench = path, bench
        try:
            self.runs, self.error = read_runs(path, {bench}), None
        except LogError as error:
            self.runs, self.error = [], str(error)

    def find(self, corner=None, **wanted):
        for run in self.runs:
            if corner is not None and run.corner != corner:
                continue
            if all(name in run.at and math.isclose(run.at[name], value) for name, value in wanted.items()):
                return run
        return None


def bounds(config_path, figure):
    """(min, max, stretch) of the row on figure, binding rows first, following the include."""
    config = load_config(config_path)
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += load_config(config["include"]).get("spec", [])
    rows = [row for row in rows if row.get("figure") == figure]
    if not rows:
        raise ReportError(f"{config_path}: no row on {figure}")
    row = min(rows, key=lambda row: bool(row.get("stretch")))
    return row.get("min"), row.get("max"), bool(row.get("stretch"))


def read_fit(path):
    """Figures of the model bench at the fit corner, and the model parameters in SI units."""
    runs = [run for run in read_runs(path, {"model"}) if run.corner == FIT_CORNER and not run.at]
    if len(runs) != 1:
        raise ReportError(f"{path}: {len(runs)} runs of the model bench at {FIT_CORNER}, not 1")
    if runs[0].error:
        raise ReportError(f"{path}: the model bench failed: {runs[0].error}")
    figures = runs[0].figures
    missing = [figure for _, figure, _ in PARAMETERS if figure not in figures]
    if missing:
        raise ReportError(f"{path}: the model bench printed no {', '.join(missing)}")

    parameters = {name: figures[figure] * scale for name, figure, scale in PARAMETERS}
    for name, value in parameters.items():
        if value < 0 or (name in POSITIVE and value == 0):
            raise ReportError(f"{path}: model parameter {name} = {value:g} is out of range")
    return figures, parameters


def read_figures(path):
    """({name: value}, None) of a bench's own output, or ({}, error) when it printed anything else."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        return {}, f"{path}: {error.strerror}"
    if not lines:
        return {}, f"{path}: empty"

    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or match[1] in figures:
            return {}, lines[-1]
        figures[match[1]] = value
    return figures, None


def number_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if not values or not all(map(math.isfinite, values)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers")
    return values


#-------------------------------------------------------------------------------
# text helpers
#-------------------------------------------------------------------------------

def cell(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def signed(value, digits=2):
    return "" if value is None else f"{value:+.{digits}f}"


def limit_text(low, high, stretch, unit):
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return " and ".join(f"{part} {unit}" for part in parts) + (" (a stretch figure, printed only)" if stretch else "")


def spoken(items):
    words = [str(item) for item in items]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


#-------------------------------------------------------------------------------
# results file
#-------------------------------------------------------------------------------

class Report:
    def __init__(self, title, command, commit, logs=()):
        self.lines = [f"# {title}", "",
                      f"This file is generated by `{command}` (tools/records.py) at commit {commit}."]
        self.failed = [(f"{log.bench} (all runs)", log.error) for log in logs if log.error]
        self.missed = []

    def out(self, *lines):
        self.lines.extend(lines)

    def table(self, headings, rows):
        self.out("| " + " | ".join(headings) + " |", "|" + "---|" * len(headings))
        self.out(*("| " + " | ".join(row) + " |" for row in rows), "")

    def figure(self, log, name, corner=None, **wanted):
        """A figure of the log's run at corner and wanted, or None with the failure listed."""
        if log.error:
            return None
        run = log.find(corner, **wanted)
        where = " ".join([log.bench] + ([corner] if corner else [])
                         + [f"{key}={value:.10g}" for key, value in wanted.items()])
        problem = ("no line in the log" if run is None else run.error
                   or (None if name in run.figures else f"no figure {name}"))
        if problem:
            if (where, problem) not in self.failed:
                self.failed.append((where, problem))
            return None
        return run.figures[name]

    def parameters(self, number, fit):
        self.out(f"## {number} Model parameters", "")
        if fit.error:
            self.out(f"The model bench gave no parameters, so every model point is open: {fit.error}", "")
            self.failed.append(("model bench", fit.error))
            return
        self.out(f"The model bench fitted these parameters at {FIT_CORNER} on the {fit.source}, and every",
                 "model run of this file used them.", "")
        self.table(["Parameter", "Value", "Printed by the model bench"],
                   [[name, f"{fit.parameters[name]:.6g}", f"{figure} = {fit.figures[figure]:.6g}"]
                    for name, figure, _ in PARAMETERS])

    def failures(self, number, verdicts=None):
        if verdicts is not None:
            self.out(f"## {number} Row verdicts of signoff sim", "",
                     "signoff sim judged the rows of its configuration as follows.", "", "```",
                     *(verdicts or ["(none printed)"]), "```", "")
            number += 1
        self.out(f"## {number} Failed runs", "")
        if self.failed:
            self.out("The runs below gave no figure, and their points count as open.", "")
            self.table(["Run", "Error"], [[where, text.replace("|", "/")] for where, text in self.failed])
        else:
            self.out("Every run gave its figures.", "")

    def text(self):
        return "\n".join(self.lines).rstrip() + "\n"


class Fit:
    """The model bench's figures and parameters, or the reason why there are none."""

    def __init__(self, path, limits):
        self.path = path
        try:
            self.figures, self.parameters = read_fit(path)
            self.source, self.error = netlists_text(source_line(path), limits), None
        except (LogError, ReportError) as error:
            self.figures, self.parameters, self.source, self.error = {}, {}, "", str(error)


#-------------------------------------------------------------------------------
# THD against amplitude and frequency
#-------------------------------------------------------------------------------

def thd_report(model, transistors, fit, source, limit, amplitudes, frequencies, command, commit):
    report = Report("THD against input amplitude and frequency", command, commit, (model, transistors))
    low, high, stretch = limit
    report.out(f"The model runs use {MODEL_SOURCE}. The transistor runs simulate the {source}.",
               "Every run is at typical with code 21. The specification's THD row is the point",
               f"100 mVpp at 100 MHz, {limit_text(low, high, stretch, '%')}.", "")

    def row(label, **wanted):
        model_value = report.figure(model, "thd_pct", **wanted)
        transistor_value = report.figure(transistors, "thd_pct", **wanted) if transistors.find(**wanted) else None
        return [label, cell(model_value), cell(transistor_value)]

    report.out("## 1 Against input amplitude", "",
               "The table below gives THD at 100 MHz. A blank transistor cell was not simulated.", "")
    report.table(["Input (mVpp)", "Model THD (%)", "Transistor THD (%)"],
                 [row(f"{vpp * 1e3:g}", vpp=vpp, fin=THD_FREQ_HZ) for vpp in amplitudes])

    report.out("## 2 Against frequency", "", "The table below gives THD at 100 mVpp.", "")
    report.table(["Frequency (MHz)", "Model THD (%)", "Transistor THD (%)"],
                 [row(f"{fin * 1e-6:g}", vpp=THD_VPP_V, fin=fin) for fin in frequencies])

    report.out("## 3 Model over amplitude and frequency", "",
               "The table below gives the model's THD (%) at every input and frequency.", "")
    report.table(["Input (mVpp)"] + [f"{fin * 1e-6:g} MHz" for fin in frequencies],
                 [[f"{vpp * 1e3:g}"] + [cell(report.figure(model, "thd_pct", vpp=vpp, fin=fin)) for fin in frequencies]
                  for vpp in amplitudes])

    report.out("## 4 Model against transistors", "",
               "Each transistor point is set beside the model at the same input. The gm is that of",
               "the fundamental in the same transient.", "")
    rows = []
    for run in transistors.runs:
        wanted = {"vpp": run.at.get("vpp", math.nan), "fin": run.at.get("fin", math.nan)}
        thd = report.figure(transistors, "thd_pct", **wanted)
        gm = report.figure(transistors, "gm_ms", **wanted)
        model_thd = report.figure(model, "thd_pct", **wanted)
        model_gm = report.figure(model, "gm_ms", **wanted)
        ratio = model_thd / thd if thd and model_thd is not None else None
        rows.append([f"{wanted['vpp'] * 1e3:g}", f"{wanted['fin'] * 1e-6:g}", cell(model_thd), cell(thd),
                     cell(ratio, 3), cell(model_gm), cell(gm)])
        specified = math.isclose(wanted["vpp"], THD_VPP_V) and math.isclose(wanted["fin"], THD_FREQ_HZ)
        if thd is not None and specified and not stretch and not within(thd, low, high):
            report.missed.append(f"transistor THD {thd:.3g} % at 100 mVpp and 100 MHz")
    report.table(["Input (mVpp)", "Frequency (MHz)", "Model THD (%)", "Transistor THD (%)",
                  "Model / transistors", "Model gm (mS)", "Transistor gm (mS)"], rows)

    report.parameters(5, fit)
    report.failures(6)
    return report


#-------------------------------------------------------------------------------
# two-tone IM3
#-------------------------------------------------------------------------------

def im3_report(model, transistors, fit, source, limit, command, commit):
    report = Report("Two-tone intermodulation near 200 MHz", command, commit, (model, transistors))
    low, high, stretch = limit
    report.out(f"The model run uses {MODEL_SOURCE}. The transistor run simulates the {source}.",
               "Both are at typical with code 21, driven by two tones at 195 and 205 MHz of 50 mVpp",
               "each (100 mVpp together). IM3 is the larger product over the smaller output tone,",
               "taken for both by the measure of the model bench (tools/model.py, through",
               f"tools/im3.py). The specification holds the model's IM3 {limit_text(low, high, stretch, 'dBc')}.", "")
    for log in (model, transistors):
        if len(log.runs) > 1:
            raise ReportError(f"{log.path}: more than one run of {log.bench}")

    rows = []
    for name, heading in IM3_FIGURES:
        model_value = report.figure(model, name)
        transistor_value = report.figure(transistors, name)
        difference = None
        if name == "im3_dbc" and model_value is not None and transistor_value is not None:
            difference = model_value - transistor_value
        rows.append([heading, cell(model_value), cell(transistor_value), signed(difference)])
    report.out("## 1 Results", "", "The table below sets the model beside the transistors.", "")
    report.table(["Figure", "Model", "Transistors", "Model less transistors (dB)"], rows)
    if "im3_dbc" in fit.figures:
        report.out(f"The model bench itself printed im3_dbc = {fit.figures['im3_dbc']:.4g} at {FIT_CORNER}.", "")

    report.parameters(2, fit)
    report.failures(3)
    return report


#-------------------------------------------------------------------------------
# transconductance and bias current against code
#-------------------------------------------------------------------------------

def gm_report(model, transistors, fit, source, limits, command, commit):
    report = Report("Transconductance and bias current against code", command, commit, (model, transistors))
    (gm_low, _, _), (_, error_high, error_stretch) = limits
    report.out(f"The model runs use {MODEL_SOURCE}. The transistor runs simulate the {source}.",
               "Every run is at typical. gm is the VCSEL current over the differential input at",
               "100 MHz from an AC analysis, and the bias current Ib is the VCSEL current at the",
               "operating point.", "")

    rows, differences, gms, currents = [], [], {}, {}
    for code in CODES:
        ib = report.figure(transistors, "ib_ma", code=code)
        gm = report.figure(transistors, "gm_ms", code=code)
        model_ib = report.figure(model, "ib_ma", code=code)
        model_gm = report.figure(model, "gm_ms", code=code)
        difference = None
        if gm is not None and model_gm is not None:
            if gm <= 0 or model_gm <= 0:
                raise ReportError(f"gm at code {code} is not positive")
            difference = 20 * math.log10(model_gm / gm)
            differences.append((abs(difference), code))
        if gm is not None:
            gms[code] = gm
        if ib is not None:
            currents[code] = ib
        rows.append([str(code), cell(ib), cell(model_ib), cell(gm), cell(model_gm), signed(difference, 3)])

    report.out("## 1 Results", "", "The table below gives both figures at every code.", "")
    report.table(["Code", "Transistor Ib (mA)", "Model Ib (mA)", "Transistor gm (mS)", "Model gm (mS)",
                  "Model against transistors (dB)"], rows)

    summary = []
    if gms:
        least = min(gms, key=gms.get)
        summary.append(["transistor gm", f"{gms[least]:.4g} (code {least}) to {max(gms.values()):.4g} mS",
                        f"{limit_text(gm_low, None, False, 'mS')}, the gm row"])
        if gm_low is not None and gms[least] < gm_low:
            report.missed.append(f"transistor gm {gms[least]:.4g} mS at code {least}")
    if currents:
        steps = [currents[code + 1] - currents[code] for code in CODES[:-1] if {code, code + 1} <= currents.keys()]
        summary.append(["transistor Ib", f"{min(currents.values()):.4g} to {max(currents.values()):.4g} mA", ""])
        if steps:
            summary.append(["transistor Ib step", f"{min(steps) * 1e3:.4g} to {max(steps) * 1e3:.4g} uA", ""])
    if differences:
        worst, code = max(differences)
        summary.append(["model gm against transistors", f"{worst:.3f} dB at worst (code {code})",
                        f"{limit_text(None, error_high, error_stretch, 'dB')}, the model_gm row"])
        if not error_stretch and worst > error_high:
            report.missed.append(f"model gm {worst:.3f} dB from the transistors at code {code}")
    report.out("## 2 Summary", "", "The figures below sum up the table.", "")
    report.table(["Figure", "Range", "Limit"], summary)

    report.parameters(3, fit)
    report.failures(4)
    return report


#-------------------------------------------------------------------------------
# trimmed bias error over mismatch samples
#-------------------------------------------------------------------------------

def read_samples(folder, corner, count):
    """{sample: (figures, error)} of the trim bench's own output in each sample's folder."""
    samples = {}
    for number in range(1, count + 1):
        figures, error = read_figures(Path(folder) / f"{corner}_sample_{number}" / "command.log")
        missing = [name for name in TRIM_FIGURES if name not in figures]
        if error is None and missing:
            error = f"no figure {', '.join(missing)}"
        samples[number] = (figures, error)
    return samples


def trim_report(samples, nominal, verdicts, source, limit, command, commit):
    report = Report("Trimmed bias error over mismatch samples", command, commit, (nominal,))
    low, high, stretch = limit
    good = {number: figures for number, (figures, error) in samples.items() if error is None}
    report.failed += [(f"sample {number}", error) for number, (_, error) in samples.items() if error]
    report.out(f"The trim bench simulated the {source}, at typical with {len(samples)} fixed-seed",
               "mismatch samples. Each sample picks its code at 27 C with nominal supplies, then",
               "reads the bias current from -40 to 85 C, vdd 1.08 to 1.32 V and vanode 3.0 to 3.6 V.",
               f"The specification holds the trimmed error {limit_text(low, high, stretch, '%')}.", "")

    rows = []
    for name, heading in (("error_pct", "trimmed error (%)"),
                          ("untrimmed_error_pct", "untrimmed error, code 21 (%)")):
        plain = cell(report.figure(nominal, name))
        if not good:
            rows.append([heading, "", "", "", "", plain])
            continue
        values = {number: figures[name] for number, figures in good.items()}
        worst = max(values, key=values.get)
        sigma = statistics.stdev(values.values()) if len(values) > 1 else math.nan
        rows.append([heading, f"{values[worst]:.3f} (sample {worst})", f"{statistics.fmean(values.values()):.3f}",
                     f"{sigma:.3f}", f"{min(values.values()):.3f}", plain])
    report.out("## 1 Distribution", "",
               f"The table below sums up the {len(good)} samples that gave figures, beside the run",
               "without mismatch. Sigma is the sample standard deviation.", "")
    report.table(["Figure", "Worst", "Mean", "Sigma", "Least", "No mismatch"], rows)

    over = sorted(number for number, figures in good.items() if not within(figures["error_pct"], low, high))
    if over and not stretch:
        report.missed.append(f"samples {', '.join(map(str, over))} over the limit")
    report.out(f"Samples over the limit: {', '.join(map(str, over)) if over else 'none'}.", "")

    codes = Counter(round(figures["code"]) for figures in good.values())
    report.out("## 2 Trim codes", "", "The codes chosen by the samples are counted below.", "")
    report.table(["Code", "Samples"], [[str(code), str(codes[code])] for code in sorted(codes)])

    report.failures(3, verdicts)
    return report


#-------------------------------------------------------------------------------
# operating area of bias code and input swing
#-------------------------------------------------------------------------------

def area_report(sweep, swing, corners, codes, swing_codes, source, command, commit):
    report = Report("Operating area of bias code and input swing", command, commit, (sweep, swing))
    report.out(f"Every run simulates the {source}, at {spoken(corners)}.",
               "THD is that of the VCSEL current at 100 MHz, over 10 periods after 300 ns, as in the",
               f"thd bench. Codes {spoken(swing_codes)} ran the swing bench (tools/swing.py), which",
               "starts at 100 mVpp and steps the input by secants of THD against input in log-log,",
               f"at most {MAX_RUNS} transient runs a search. The other codes ran the thd bench once at 100 mVpp.", "")

    def at_first(name, code, corner):
        if code in swing_codes:
            return report.figure(swing, name, corner, code=code)
        return report.figure(sweep, name, corner, code=code, vpp=THD_VPP_V, fin=THD_FREQ_HZ)

    typical = corners[0]
    bias = {code: at_first("ib_ma", code, typical) for code in codes}
    report.out("## 1 THD against code", "",
               f"The table below gives THD at 100 mVpp. Ib is the mean VCSEL current of the {typical} run.", "")
    report.table(["Code", f"{typical} Ib (mA)"] + [f"{corner} THD (%)" for corner in corners],
                 [[str(code), cell(bias[code])] + [cell(at_first("thd_pct", code, corner)) for corner in corners]
                  for code in codes])

    rows, searches = [], []
    for code in swing_codes:
        swings = [report.figure(swing, "swing_mvpp", corner, code=code) for corner in corners]
        known = [value for value in swings if value is not None]
        lowest = min(known) if len(known) == len(corners) else None
        rows.append([str(code), cell(bias.get(code))] + [cell(value, 3) for value in swings] + [cell(lowest, 3)])
        for corner in corners:
            run = swing.find(corner, code=code)
            if run is None or run.error:
                continue
            searches.append([str(code), corner, cell(run.figures.get("runs")),
                             cell(run.figures.get("under_mvpp")), cell(run.figures.get("over_mvpp"))])
    report.out(f"## 2 Largest input for {TARGET_PCT:g} % THD", "",
               f"The table below gives the largest differential input whose THD stays within {TARGET_PCT:g} %,",
               "interpolated in log-log between the nearest runs under and over it, and the lowest",
               "of the corners.", "")
    report.table(["Code", f"{typical} Ib (mA)"] + [f"{corner} (mVpp)" for corner in corners] + ["Lowest (mVpp)"],
                 rows)

    report.out("## 3 Searches", "",
               "The table below gives the transient runs of each search and the nearest inputs run under",
               f"and over {TARGET_PCT:g} % THD. A blank cell had no run on that side.", "")
    report.table(["Code", "Corner", "Runs", "Under (mVpp)", "Over (mVpp)"], searches)

    report.failures(4)
    return report


#-------------------------------------------------------------------------------
# command line
#-------------------------------------------------------------------------------

def source_text(log, config):
    """The netlists that a log simulated, or the reason why they are unknown."""
    try:
        return netlists_text(source_line(log), config)
    except LogError as error:
        return f"netlists that the log does not name ({error})"


def parameters_main(args):
    fit = Fit(args.fit, args.limits)
    if fit.error:
        print(f"records.py: {fit.error}", file=sys.stderr)
        return 1
    print(" ".join(f"--at {name}={value:.9g}" for name, value in fit.parameters.items()))
    return 0


def paired_main(args):
    fit = Fit(args.fit, args.limits)
    source = source_text(args.transistors, args.config)
    common = {"command": args.command, "commit": args.commit}
    if args.kind == "thd":
        return thd_report(Log(args.model, "model_thd"), Log(args.transistors, "thd_sweep"), fit, source,
                          bounds(args.limits, "thd.thd_pct"), args.amplitudes, args.frequencies, **common)
    if args.kind == "im3":
        return im3_report(Log(args.model, "model_im3"), Log(args.transistors, "im3"), fit, source,
                          bounds(args.limits, "model.im3_dbc"), **common)
    return gm_report(Log(args.model, "model_gm_code"), Log(args.transistors, "gm_code"), fit, source,
                     (bounds(args.limits, "ac.gm_ms"), bounds(args.limits, "model.gm_error_db")), **common)


def trim_main(args):
    nominal = Log(args.log, "trim")
    nominal.runs = [run for run in nominal.runs if run.corner == args.corner and not run.at]
    try:
        with open(args.log) as handle:
            verdicts = [line.rstrip() for line in handle if line.startswith("row ")]
    except OSError:
        verdicts = []
    return trim_report(read_samples(args.runs, args.corner, args.samples), nominal, verdicts,
                       source_text(args.log, args.config), bounds(args.config, "trim.error_pct"),
                       args.command, args.commit)


def area_main(args):
    if not set(args.swing_codes) <= set(args.codes):
        raise ReportError("a swing code is not among the codes")
    return area_report(Log(args.sweep, "thd_sweep"), Log(args.swing, "swing"), args.corners, args.codes,
                       args.swing_codes, source_text(args.swing, args.config), args.command, args.commit)


def code_list(text):
    values = number_list(text)
    if not all(value == round(value) and 0 <= value <= 31 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes 0 to 31")
    return [round(value) for value in values]


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of the recorded runs")
    commands = parser.add_subparsers(dest="kind", required=True)

    parameters = commands.add_parser("parameters", help="--at options of the fitted model parameters")
    parameters.add_argument("fit")
    parameters.add_argument("--limits", required=True)

    reports = []
    for kind in ("thd", "im3", "gm"):
        paired = commands.add_parser(kind, help=f"the {kind} record from signoff sim logs")
        paired.add_argument("model")
        paired.add_argument("transistors")
        paired.add_argument("--fit", required=True)
        paired.add_argument("--config", required=True)
        paired.add_argument("--limits", required=True)
        reports.append(paired)
    reports[0].add_argument("--amplitudes", type=number_list, required=True)
    reports[0].add_argument("--frequencies", type=number_list, required=True)

    trim = commands.add_parser("trim", help="the trim record from a signoff sim log and its run folders")
    trim.add_argument("log")
    trim.add_argument("--runs", required=True)
    trim.add_argument("--samples", type=int, required=True)
    trim.add_argument("--corner", default="typical")
    trim.add_argument("--config", required=True)
    reports.append(trim)

    area = commands.add_parser("area", help="the operating-area record from two signoff sim logs")
    area.add_argument("sweep", help="log of the thd_sweep runs at 100 mVpp")
    area.add_argument("swing", help="log of the swing searches")
    area.add_argument("--config", required=True)
    area.add_argument("--corners", type=lambda text: text.split(","), required=True)
    area.add_argument("--codes", type=code_list, required=True)
    area.add_argument("--swing-codes", type=code_list, required=True)
    reports.append(area)

    for each in reports:
        each.add_argument("--command", required=True)
        each.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    try:
        if args.kind == "parameters":
            return parameters_main(args)
        if args.kind == "area":
            report = area_main(args)
        else:
            report = trim_main(args) if args.kind == "trim" else paired_main(args)
    except (LogError, ReportError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(report.text())
    if report.failed:
        print(f"records.py: {len(report.failed)} runs gave no figure", file=sys.stderr)
        return 2
    if report.missed:
        print(f"records.py: missed: {'; '.join(report.missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
