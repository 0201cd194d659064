#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# thd.py   THD, modulation index and gm of a transient
#-------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from settings import print_figures

THRESHOLD_A      = 1e-3
HARMONICS        = 10
SAMPLES_A_PERIOD = 1024
TRAN_HEADER      = ["time", "vdiff", "ijunc"]

# Linear interpolation of a sine adds about 0.001 % THD at 100 steps a period
# on a non-uniform grid, so a coarser transient is refused.
MIN_STEPS_PERIOD = 100


class MeasureError(Exception):
    pass


#-------------------------------------------------------------------------------
# ngspice wrdata files
#-------------------------------------------------------------------------------

def read_wrdata(path, header):
    """Rows of a file written by wrdata with wr_vecnames and wr_singlescale.

    A complex vector takes two columns (real, imaginary) under the same name,
    so header lists such a name twice. Lines starting with '#' are accepted
    only above the header, where a generator states what made the file.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: no header line")
    if lines[number].split() != header:
        raise MeasureError(f"{path}:{number + 1}: header {lines[number].split()} is not {header}")

    rows = []
    for number, line in enumerate(lines[number + 1:], number + 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: garbled line {line.strip()!r}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not increase strictly")
    return table


#-------------------------------------------------------------------------------
# Measurement
#-------------------------------------------------------------------------------

def harmonics(time, signal, freq, start, periods):
    """Mean and complex peak phasors H[1..HARMONICS] over whole periods from start."""
    period = 1.0 / freq
    stop = start + periods * period
    slack = 1e-6 * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"not the window {start:.6g} to {stop:.6g} s")

    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    if np.max(np.diff(edges)) > period / MIN_STEPS_PERIOD:
        raise MeasureError(f"time steps up to {np.max(np.diff(edges)):.3g} s are too coarse "
                           f"for harmonic {HARMONICS} at {freq:.6g} Hz")

    count = periods * SAMPLES_A_PERIOD
    grid = start + np.arange(count) * (stop - start) / count
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / count
    mean = spectrum[0].real
    phasors = 2.0 * spectrum[[k * periods for k in range(1, HARMONICS + 1)]]
    return mean, phasors


def measure(table, freq, start, periods):
    if freq <= 0 or periods < 1:
        raise MeasureError("the frequency must be positive and periods at least 1")
    time, vdiff, ijunc = table[:, 0], table[:, 1], table[:, 2]
    _, voltage = harmonics(time, vdiff, freq, start, periods)
    bias, current = harmonics(time, ijunc, freq, start, periods)

    fundamental = abs(current[0])
    if fundamental == 0 or abs(voltage[0]) == 0:
        raise MeasureError("no fundamental in vdiff or ijunc")
    if bias <= THRESHOLD_A:
        raise MeasureError(f"mean ijunc {bias * 1e3:.6g} mA is not above the 1 mA threshold")

    ratio = current[0] / voltage[0]
    sign = 1.0 if math.cos(np.angle(ratio)) >= 0 else -1.0
    figures = {
        "thd_pct":   100.0 * math.sqrt(np.sum(np.abs(current[1:]) ** 2)) / fundamental,
        "mod_index": fundamental / (bias - THRESHOLD_A),
        "ib_ma":     bias * 1e3,
        "gm_ms":     sign * abs(ratio) * 1e3,
    }
    if not all(map(math.isfinite, figures.values())):
        raise MeasureError("a figure is not finite")
    return figures


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the VCSEL current")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    args = parser.parse_args(argv)

    def figures():
        return measure(read_wrdata(args.file, TRAN_HEADER), args.freq, args.start, args.periods)

    return print_figures("thd.py", figures, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
