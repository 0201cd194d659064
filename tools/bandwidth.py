#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bandwidth.py   gm, -3 dB frequency and Rout per bias code
#-------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from thd import MeasureError, read_wrdata

GM_HEADER   = ["frequency", "vdiff", "vdiff", "ijunc", "ijunc"]
ROUT_HEADER = ["frequency", "vout", "vout", "itest", "itest", "iprobe", "iprobe"]
ROUT_LOW    = 35.0
ROUT_HIGH   = 70.0
DROP_DB     = 10.0 * math.log10(2.0)


#-------------------------------------------------------------------------------
# Files
#-------------------------------------------------------------------------------

def code_files(folder, kind):
    """{code: path} of KIND_codeNN.data in folder."""
    found = {}
    for path in sorted(Path(folder).glob(f"{kind}_code*.data")):
        match = re.fullmatch(rf"{kind}_code(\d\d)\.data", path.name)
        if not match:
            raise MeasureError(f"{path}: the name is not {kind}_codeNN.data")
        found[match[1]] = path
    if not found:
        raise MeasureError(f"{folder}: no {kind}_codeNN.data")
    return found


def complex_columns(table, first):
    return table[:, first] + 1j * table[:, first + 1]


#-------------------------------------------------------------------------------
# Interpolation in log-frequency
#-------------------------------------------------------------------------------

def gm_response(table):
    """Frequencies and junction current over V(inp,inn) of a gm file."""
    return table[:, 0], complex_columns(table, 3) / complex_columns(table, 1)


def bracket(frequency, at):
    if not frequency[0] > 0:
        raise MeasureError("the sweep starts at or below 0 Hz")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.6g} Hz lies outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    upper = min(int(np.searchsorted(frequency, at, side="right")), len(frequency) - 1)
    lower = upper - 1
    share = math.log(at / frequency[lower]) / math.log(frequency[upper] / frequency[lower])
    return lower, upper, share


def at_frequency(frequency, values, at):
    lower, upper, share = bracket(frequency, at)
    return values[lower] + share * (values[upper] - values[lower])


#-------------------------------------------------------------------------------
# Measurements
#-------------------------------------------------------------------------------

def gm_figures(frequency, gm, at):
    """gm at the frequency in S, signed by its phase, and the upper -3 dB frequency."""
    if np.any(gm == 0) or not np.all(np.isfinite(gm)):
        raise MeasureError("gm is zero or not finite")
    level = 20.0 * np.log10(np.abs(gm))
    phase = np.unwrap(np.angle(gm))
    reference = at_frequency(frequency, level, at)
    sign = 1.0 if math.cos(at_frequency(frequency, phase, at)) >= 0 else -1.0
    target = reference - DROP_DB

    previous = (math.log(at), reference)
    for point in np.nonzero(frequency > at)[0]:
        here = (math.log(frequency[point]), level[point])
        if here[1] <= target:
            share = (previous[1] - target) / (previous[1] - here[1])
            f3db = math.exp(previous[0] + share * (here[0] - previous[0]))
            return sign * 10.0 ** (reference / 20.0), f3db
        previous = here
    raise MeasureError(f"gm never falls 3 dB below its {at:.6g} Hz value before {frequency[-1]:.6g} Hz")


def rout_figure(frequency, vout, itest, iprobe, at):
    """Re(vout / (itest - iprobe)), so the AC-coupled load is not read in parallel."""
    into_output = itest - iprobe
    if np.any(into_output == 0):
        raise MeasureError("the test current less the probe current is zero")
    resistance = at_frequency(frequency, (vout / into_output).real, at)
    if not math.isfinite(resistance):
        raise MeasureError("Rout is not finite")
    return resistance


def table_rout(table, at):
    """rout_figure of a rout file's columns frequency, vout, itest and iprobe."""
    return rout_figure(table[:, 0], complex_columns(table, 1), complex_columns(table, 3), complex_columns(table, 5), at)


def rout_margin(resistance):
    return min(resistance - ROUT_LOW, ROUT_HIGH - resistance)


def measure(folder, at):
    gm_paths = code_files(folder, "gm")
    rout_paths = code_files(folder, "rout")
    if set(gm_paths) != set(rout_paths):
        raise MeasureError(f"gm codes {sorted(gm_paths)} and rout codes {sorted(rout_paths)} differ")

    results = {}
    for code in sorted(gm_paths):
        table = read_wrdata(gm_paths[code], GM_HEADER)
        gm, f3db = gm_figures(*gm_response(table), at)

        table = read_wrdata(rout_paths[code], ROUT_HEADER)
        rout = table_rout(table, at)
        results[code] = (gm, f3db, rout)
    return results


def report(results):
    """Lines 'name = value': each code, then the worst over codes."""
    lines = []
    for code, (gm, f3db, rout) in results.items():
        lines += [f"gm_code{code}_ms = {gm * 1e3:.6g}",
                  f"f3db_code{code}_mhz = {f3db * 1e-6:.6g}",
                  f"rout_code{code}_ohm = {rout:.6g}"]
    figures = list(results.values())
    lines += [f"gm_ms = {min(gm for gm, _, _ in figures) * 1e3:.6g}",
              f"f3db_mhz = {min(f3db for _, f3db, _ in figures) * 1e-6:.6g}",
              f"rout_ohm = {min((rout for _, _, rout in figures), key=rout_margin):.6g}"]
    return lines


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm, -3 dB frequency and Rout of the AC bench")
    parser.add_argument("folder")
    parser.add_argument("--freq", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if not Path(args.folder).is_dir():
            raise MeasureError(f"{args.folder}: no such folder")
        lines = report(measure(args.folder, args.freq))
    except MeasureError as error:
        print(f"bandwidth.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
