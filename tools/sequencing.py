#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# sequencing.py   power-up peaks and the sequencing report
#-------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from settings import print_figures
from simlog import LogError, netlists_text, read_runs, source_line
from thd import MeasureError, read_wrdata

#-------------------------------------------------------------------------------
# devices and ratings
#-------------------------------------------------------------------------------
# name, block, class, drain, gate, source (nets inside the block)
DEVICES = [
    ("M2P",         "lld_core", "lv", "outp",        "o1p", "s2p"),
    ("M2N",         "lld_core", "lv", "outn",        "o1n", "s2n"),
    ("MT2",         "lld_core", "lv", "t2",          "vbn", "vss"),
    ("Mreplica_hv", "lld_dac",  "hv", "replica_top", "vdd", "replica_hv"),
    ("Mlevel_hv",   "lld_dac",  "hv", "vdd",         "vdd", "level_hv"),
    ("Mhv",         "lld_dac",  "hv", "isink",       "vdd", "hv_source"),
]

MODELS = {"lv": "sg13_lv_nmos", "hv": "sg13_hv_nmos"}

# SG13G2 Process Specification Rev. 1.2: the gate bound is the V_GS of the
# section heading, the drain bound the least BVDSS (sections 2.1 and 2.4).
RATINGS = {
    "lv": {"vgd": 1.65, "vds": 2.0, "section": "2.1"},
    "hv": {"vgd": 3.3,  "vds": 5.3, "section": "2.4"},
}

# nets of the deck's data file, inside the block, and the file's columns
NETS = {
    "lld_core": {"outp": "outp", "outn": "outn", "o1p": "o1p", "o1n": "o1n", "s2p": "s2p",
                 "s2n": "s2n", "t2": "t2", "vbn": "vbn", "vss": None},
    "lld_dac":  {"vdd": "vdd", "isink": "isink", "replica_top": "replica_top",
                 "replica_hv": "replica_hv", "hv_source": "hv_source", "level_hv": "level_hv"},
}
HEADER = ["time", "ijunc", "vdd", "outp", "outn", "isink", "vbn", "o1p", "o1n", "s2p", "s2n",
          "t2", "replica_top", "replica_hv", "hv_source", "level_hv"]

SETTLED_WINDOW_S = 2e-6
SETTLED_SPREAD   = 0.01
THRESHOLD_A      = 1e-3
OVERSHOOT_PCT    = 10.0


#-------------------------------------------------------------------------------
# netlist check
#-------------------------------------------------------------------------------

def read_instances(path):
    """{block: [(name, nets, model)]} of the MOS instances in a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    blocks, block = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            block = words[1]
            blocks[block] = []
        elif keyword == ".ends":
            block = None
        elif block and keyword.startswith("x"):
            model = next((word for word in words if word.startswith("sg13_")), None)
            if model and "mos" in model:
                index = words.index(model)
                blocks[block].append((words[0][1:], words[1:index], model))
    return blocks


def check_devices(path):
    """Every listed device must exist with its nets, and no hv device may be left out."""
    blocks = read_instances(path)
    for name, block, kind, drain, gate, source in DEVICES:
        if block not in blocks:
            raise MeasureError(f"{path}: no subcircuit {block}")
        found = [nets for _, nets, model in blocks[block]
                 if model == MODELS[kind] and len(nets) >= 3 and nets[1] == gate
                 and {nets[0], nets[2]} == {drain, source}]
        if not found:
            raise MeasureError(f"{path}: {block} has no {MODELS[kind]} {name} with drain {drain}, "
                               f"gate {gate} and source {source}")

    listed = {(block, gate, frozenset((drain, source)))
              for _, block, kind, drain, gate, source in DEVICES if kind == "hv"}
    for block, instances in blocks.items():
        for name, nets, model in instances:
            if not model.startswith("sg13_hv") or len(nets) < 3:
                continue
            if (block, nets[1], frozenset((nets[0], nets[2]))) not in listed:
                raise MeasureError(f"{path}: hv device {name} in {block} is not covered by the run")


#-------------------------------------------------------------------------------
# peaks of one run
#-------------------------------------------------------------------------------

def column(table, block, net):
    name = NETS[block][net]
    if name is None:
        return np.zeros(len(table["time"]))
    return table[name]


def settled_mean(time, values, window):
    if time[-1] - time[0] < 2 * window:
        raise MeasureError(f"the run lasts {time[-1] - time[0]:.3g} s, too short for a settled window")
    mask = time >= time[-1] - window
    part_time, part = time[mask], values[mask]
    if len(part) < 3:
        raise MeasureError("fewer than 3 points in the settled window")
    area = np.sum((part[1:] + part[:-1]) / 2 * np.diff(part_time))
    mean = area / (part_time[-1] - part_time[0])
    return mean, part.max() - part.min()


def measure(table, vanode):
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    ijunc = table["ijunc"]
    bias, spread = settled_mean(time, ijunc, SETTLED_WINDOW_S)
    if bias < THRESHOLD_A:
        raise MeasureError(f"settled VCSEL current {bias * 1e3:.3g} mA is below threshold")
    if spread > SETTLED_SPREAD * bias:
        raise MeasureError(f"VCSEL current moves {spread * 1e3:.3g} mA over the last "
                           f"{SETTLED_WINDOW_S * 1e6:g} us, so it has not settled")

    peak = ijunc.max()
    figures = {
        "ipeak_ma":      peak * 1e3,
        "ibias_ma":      bias * 1e3,
        "overshoot_pct": (peak / bias - 1) * 100,
        "vanode_v":      vanode,
    }
    for name, block, _, drain, gate, source in DEVICES:
        vd = column(table, block, drain)
        vg = column(table, block, gate)
        vs = column(table, block, source)
        figures[f"vds_{name.lower()}_v"] = np.abs(vd - vs).max()
        figures[f"vgd_{name.lower()}_v"] = np.abs(vg - vd).max()

    if not all(map(math.isfinite, figures.values())):
        raise MeasureError("a figure is not finite")
    return figures


def peaks(args):
    try:
        vanode = float(os.environ.get("SIGNOFF_VANODE", ""))
    except ValueError:
        raise MeasureError("SIGNOFF_VANODE is not set to a number") from None
    check_devices(args.cells)
    table = {name: np.asarray(values) for name, values
             in zip(HEADER, np.transpose(read_wrdata(args.file, HEADER)))}
    return measure(table, vanode)


def peaks_main(args):
    return print_figures("sequencing.py", lambda: peaks(args), MeasureError)


#-------------------------------------------------------------------------------
# report
#-------------------------------------------------------------------------------

def order_name(run):
    if "anode_first" not in run.at:
        raise MeasureError(f"a run at {run.corner} has no anode_first")
    return "anode first" if run.at["anode_first"] > 0.5 else "vdd first"


def ramp_us(run):
    if "tanode" not in run.at:
        raise MeasureError(f"a run at {run.corner} has no tanode")
    return run.at["tanode"] * 1e6


def fastest_safe_slew(points, bound=OVERSHOOT_PCT):
    """Fastest slew (V/us) with an overshoot within bound, from (slew, overshoot) points.

    Returns (slew, kind): kind is 'crossing' when interpolated, 'above' when
    every swept slew met the bound (the fastest is a lower limit), and 'none'
    when even the slowest missed it. The first crossing from the slow end
    counts, so a bumpy curve gives the safe answer.
    """
    if len(points) < 2:
        raise MeasureError("fewer than two ramps to interpolate between")
    points = sorted(points)
    if points[0][1] > bound:
        return points[0][0], "none"
    for (slew_low, over_low), (slew_high, over_high) in zip(points, points[1:]):
        if over_high > bound:
            slew = slew_low + (bound - over_low) * (slew_high - slew_low) / (over_high - over_low)
            return slew, "crossing"
    return points[-1][0], "above"


def report(runs, command, commit, source):
    good = [run for run in runs if not run.error]
    failed = [run for run in runs if run.error]
    corners = list(dict.fromkeys(run.corner for run in runs))
    lines = []
    out = lines.append

    out("# Supply sequencing run")
    out("")
    out(f"This file is generated by `{command}` (tools/sequencing.py) at commit {commit}.")
    out(f"Netlists simulated: {source}.")
    out("The rails are vdd (1 us ramp) and the anode rail (vanode), and the second rail starts")
    out("20 us after the first has settled. The code is 21 and the IF input is idle.")
    out("")

    out("## 1 VCSEL current at power-up")
    out("")
    out("The table below gives the peak junction current of each run against the settled bias")
    out(f"of the same run (mean of its last {SETTLED_WINDOW_S * 1e6:g} us).")
    out("")
    out("| Corner | Order | Anode ramp (us) | Slew (V/us) | Peak (mA) | Settled (mA) | Overshoot (%) | Within 10 % |")
    out("|---|---|---|---|---|---|---|---|")
    for run in sorted(good, key=lambda run: (corners.index(run.corner), order_name(run), ramp_us(run))):
        figures = run.figures
        slew = figures["vanode_v"] / ramp_us(run)
        within = "yes" if figures["overshoot_pct"] <= OVERSHOOT_PCT else "NO"
        out(f"| {run.corner} | {order_name(run)} | {ramp_us(run):g} | {slew:.3f} | {figures['ipeak_ma']:.3f} "
            f"| {figures['ibias_ma']:.3f} | {figures['overshoot_pct']:.1f} | {within} |")
    out("")

    out("## 2 Anode slew for the datasheet")
    out("")
    out("With vdd first, the fastest anode slew that keeps the peak within 10 % of the bias is")
    out("interpolated linearly in slew between the swept ramps of each corner.")
    out("")
    out("| Corner | Fastest slew (V/us) | Ramp for the corner's vanode (us) | How found |")
    out("|---|---|---|---|")
    limits = []
    for corner in corners:
        sweep = [run for run in good if run.corner == corner and order_name(run) == "vdd first"]
        if len(sweep) < 2:
            out(f"| {corner} | open | open | fewer than two good runs |")
            limits.append(None)
            continue
        vanode = sweep[0].figures["vanode_v"]
        points = [(run.figures["vanode_v"] / ramp_us(run), run.figures["overshoot_pct"]) for run in sweep]
        slew, kind = fastest_safe_slew(points)
        how = {"crossing": "interpolated", "above": "every swept ramp met it, lower limit",
               "none": "the slowest ramp missed it"}[kind]
        ramp = f"{vanode / slew:.0f}" if kind != "none" else "longer than swept"
        out(f"| {corner} | {slew:.4f} | {ramp} | {how} |")
        limits.append(slew if kind != "none" else None)
    out("")

    anode_first = [run for run in good if order_name(run) == "anode first"]
    anode_ok = anode_first and all(run.figures["overshoot_pct"] <= OVERSHOOT_PCT for run in anode_first)
    anode_missing = not anode_first or any(order_name(run) == "anode first" for run in failed)
    if anode_ok and not anode_missing:
        order = "The anode rail should come up first, because no run with it first exceeded the bias by more than 10 %."
    else:
        order = "No supply order kept the peak within 10 % in every run, or a run of the anode-first order failed."
    out(order)
    if not limits or None in limits:
        out("The slew limit stays open, because a corner has no value.")
    else:
        slowest = min(limits)
        out(f"With vdd first, the anode rail must rise no faster than {slowest:.4f} V/us "
            f"({3.6 / slowest:.0f} us for 3.6 V, {3.3 / slowest:.0f} us for 3.3 V).")
    out("")

    out("## 3 Peak device voltages")
    out("")
    out("Each peak below is the largest magnitude over the whole run, taken over every corner")
    out("and ramp of that order. The ratings come from the SG13G2 Process Specification")
    out("Rev. 1.2, the V_GS bound of the section heading for gate to drain and the least BVDSS")
    out("for drain to source (section 2.1 for sg13_lv, section 2.4 for sg13_hv).")
    out("")
    out("| Device | Block | Class | Order | Vds peak (V) | Where | Vds rating (V) | Vgd peak (V) | Where | Vgd rating (V) | Status |")
    out("|---|---|---|---|---|---|---|---|---|---|---|")
    findings = []
    for name, block, kind, *_ in DEVICES:
        for order in ("vdd first", "anode first"):
            chosen = [run for run in good if order_name(run) == order]
            if not chosen:
                out(f"| {name} | {block} | {kind} | {order} | open | | | open | | | no good run |")
                continue
            rating = RATINGS[kind]
            vds_run = max(chosen, key=lambda run: run.figures[f"vds_{name.lower()}_v"])
            vgd_run = max(chosen, key=lambda run: run.figures[f"vgd_{name.lower()}_v"])
            vds = vds_run.figures[f"vds_{name.lower()}_v"]
            vgd = vgd_run.figures[f"vgd_{name.lower()}_v"]
            status = "OVER RATING" if vds > rating["vds"] or vgd > rating["vgd"] else "within"
            if status != "within":
                findings.append(f"{name} ({order})")
            out(f"| {name} | {block} | {kind} | {order} | {vds:.3f} | {vds_run.corner} {ramp_us(vds_run):g} us "
                f"| {rating['vds']} | {vgd:.3f} | {vgd_run.corner} {ramp_us(vgd_run):g} us | {rating['vgd']} | {status} |")
    out("")
    if findings:
        out("Over rating: " + ", ".join(findings) + ".")
    else:
        out("No device exceeded its rating in any good run.")
    out("")

    out("## 4 Failed runs")
    out("")
    if failed:
        out("The runs below gave no figures, and their cases count as open.")
        out("")
        out("| Corner | Order | Anode ramp (us) | Error |")
        out("|---|---|---|---|")
        for run in failed:
            ramp = f"{run.at['tanode'] * 1e6:g}" if "tanode" in run.at else "?"
            out(f"| {run.corner} | {order_name(run)} | {ramp} | {run.error.replace('|', '/')} |")
    else:
        out("Every run gave its figures.")
    return "\n".join(lines) + "\n", bool(failed)


def report_main(args):
    try:
        runs, sources = [], set()
        for path in args.log:
            runs += read_runs(path, {"sequencing"})
            sources.add(source_line(path))
        if len(sources) != 1:
            raise MeasureError(f"the logs simulated different netlists: {sorted(sources)}")
        source = netlists_text(sources.pop(), args.config)
        text, failed = report(runs, args.command, args.commit, source)
    except (LogError, MeasureError, KeyError) as error:
        print(f"sequencing.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 2 if failed else 0


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up peaks and the sequencing report")
    commands = parser.add_subparsers(dest="command_name", required=True)

    peaks = commands.add_parser("peaks", help="figures of one run, as a bench post script")
    peaks.add_argument("file")
    peaks.add_argument("--cells", required=True)
    peaks.set_defaults(handler=peaks_main)

    table = commands.add_parser("report", help="the results file from signoff sim logs")
    table.add_argument("log", nargs="+")
    table.add_argument("--config", required=True)
    table.add_argument("--command", required=True)
    table.add_argument("--commit", required=True)
    table.set_defaults(handler=report_main)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
