#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# im3.py   two-tone lines and IM3 of a transient, by the model bench's measure
#-------------------------------------------------------------------------------

import argparse
import sys

from model import SETTLE, TONE_HEADER, TONES, WINDOW, table_tone_figure, tone_lines
from settings import print_figures
from thd import MeasureError, read_wrdata

TONE_RATIO = 2.0


def im3_figures(path):
    """Input and output lines of a two-tone file, and im3_dbc as the model bench takes it.

    table_tone_figure also holds each input tone to its level, so a lost tone fails.
    """
    table = read_wrdata(path, TONE_HEADER)
    time, vdiff, ijunc = table[:, 0], table[:, 1], table[:, 2]
    low, high = TONES
    inputs = tone_lines(time, vdiff, TONES, SETTLE, WINDOW)
    outputs = tone_lines(time, ijunc, (low, high, 2 * low - high, 2 * high - low), SETTLE, WINDOW)

    # The inputs are equal, so output tones far apart mean that one was lost.
    if min(outputs[:2]) * TONE_RATIO < max(outputs[:2]):
        raise MeasureError(f"the output tones {outputs[0]:.3g} and {outputs[1]:.3g} A differ by more "
                           f"than a factor {TONE_RATIO:g}")

    return {
        "input1_mvpp":  2e3 * inputs[0],
        "input2_mvpp":  2e3 * inputs[1],
        "tone1_ua":     1e6 * outputs[0],
        "tone2_ua":     1e6 * outputs[1],
        "im3_lower_ua": 1e6 * outputs[2],
        "im3_upper_ua": 1e6 * outputs[3],
        "im3_dbc":      table_tone_figure(table),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone IM3 of the VCSEL current")
    parser.add_argument("file")
    args = parser.parse_args(argv)

    return print_figures("im3.py", lambda: im3_figures(args.file), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
