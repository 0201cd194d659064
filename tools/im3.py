#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# im3.py   two-tone third-order intermodulation of a transient
#-------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from thd import TRAN_HEADER, MeasureError, read_wrdata, window_spectrum

SAMPLES_A_SPAN = 8192
TONE_RATIO     = 2.0


def tone_spacing(f1, f2):
    """Greatest common divisor of two tone frequencies, on a 1 Hz grid."""
    low, high = round(f1), round(f2)
    if low <= 0 or high <= low or abs(f1 - low) > 1e-6 or abs(f2 - high) > 1e-6:
        raise MeasureError(f"tones {f1:.9g} and {f2:.9g} Hz must be whole Hz with 0 < f1 < f2")
    if 2 * low - high <= 0:
        raise MeasureError("the lower product 2 f1 - f2 is not above 0 Hz")
    return float(math.gcd(low, high))


def im3_figures(time, signal, f1, f2, start):
    """Tone amplitudes and IM3 products of signal over one period of the tone spacing.

    Each product is taken against the tone next to it (2 f1 - f2 against f1,
    2 f2 - f1 against f2), and im3_dbc is the larger of the two.
    """
    spacing = tone_spacing(f1, f2)
    if (2 * f2 - f1) / spacing >= SAMPLES_A_SPAN / 2:
        raise MeasureError(f"a tone spacing of {spacing:g} Hz needs more than {SAMPLES_A_SPAN} samples")
    stop = start + 1.0 / spacing
    spectrum = 2.0 * np.abs(window_spectrum(time, signal, start, stop, SAMPLES_A_SPAN, 2 * f2 - f1))

    def level(freq):
        return spectrum[round(freq / spacing)]

    tone1, tone2 = level(f1), level(f2)
    lower, upper = level(2 * f1 - f2), level(2 * f2 - f1)
    # The two tones are driven equal, so a large imbalance means one is missing.
    if min(tone1, tone2) == 0 or min(tone1, tone2) * TONE_RATIO < max(tone1, tone2):
        raise MeasureError(f"the tones {tone1:.3g} and {tone2:.3g} differ by more than a factor {TONE_RATIO:g}")
    floor = 1e-300
    figures = {
        "tone1_ua":      tone1 * 1e6,
        "tone2_ua":      tone2 * 1e6,
        "im3_lower_dbc": 20 * math.log10(max(lower, floor) / tone1),
        "im3_upper_dbc": 20 * math.log10(max(upper, floor) / tone2),
    }
    figures["im3_dbc"] = max(figures["im3_lower_dbc"], figures["im3_upper_dbc"])
    return figures


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone IM3 of the VCSEL current")
    parser.add_argument("file")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        table = read_wrdata(args.file, TRAN_HEADER)
        figures = im3_figures(table[:, 0], table[:, 2], args.f1, args.f2, args.start)
    except MeasureError as error:
        print(f"im3.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
