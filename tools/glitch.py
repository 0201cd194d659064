#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# glitch.py   VCSEL current outside a code step, in LSB
#-------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from settings import print_figures
from thd import MeasureError, read_wrdata

TRAN_HEADER   = ["time", "ijunc"]
SETTLE        = 1e-6
MIN_POINTS    = 5
MIN_LSB_A     = 1e-6


def mean_over(time, current, start, stop):
    """Mean of current over start to stop, from the samples inside it."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} points between {start:g} and {stop:g} s")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_glitch(time, current, step, end, settle=SETTLE):
    """Excursion outside the two settled currents of one step, in LSB, and the LSB in A.

    The current before the step is settled over the last settle seconds before
    it, the current after it over the last settle seconds before end. The LSB
    is their difference.
    """
    if not time[0] <= step - settle < step < end - settle:
        raise MeasureError(f"the step at {step:g} s leaves no settled window inside the run and before {end:g} s")
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the window of the step at {step:g} s ends "
                           f"({end:g} s)")
    before = mean_over(time, current, step - settle, step)
    after = mean_over(time, current, end - settle, end)
    lsb = abs(after - before)
    if lsb < MIN_LSB_A:
        raise MeasureError(f"the step at {step:g} s moves the current by {lsb:.3g} A only")

    window = (time >= step) & (time <= end)
    low, high = min(before, after), max(before, after)
    outside = max(low - np.min(current[window]), np.max(current[window]) - high, 0.0)
    return outside / lsb, lsb


def glitch_figures(path, steps, settle=SETTLE):
    table = read_wrdata(path, TRAN_HEADER)
    time, current = table[:, 0], table[:, 1]
    figures = {}
    worst = None
    for number, (step, end) in enumerate(steps, 1):
        outside, lsb = step_glitch(time, current, step, end, settle)
        figures[f"step{number}_lsb"] = outside
        figures[f"step{number}_ua"] = lsb * 1e6
        worst = outside if worst is None else max(worst, outside)
    if worst is None:
        raise MeasureError("no step to measure")
    return {"glitch_lsb": worst} | figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCSEL current outside the settled currents of code steps")
    parser.add_argument("file")
    parser.add_argument("--step", nargs=2, type=float, action="append", required=True, metavar=("AT", "END"),
                        help="time of a code step and the end of its window, in s")
    parser.add_argument("--settle", type=float, default=SETTLE, help="settled window before each edge, in s")
    args = parser.parse_args(argv)

    return print_figures("glitch.py", lambda: glitch_figures(args.file, args.step, args.settle), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
