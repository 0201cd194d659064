#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# dac.py   DNL, INL and code 21 current of the DAC sweep
#-------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from settings import print_figures
from thd import MeasureError, read_wrdata

CODES       = 32
TRIM_CODE   = 21
SWEEP_HEADER = ["v-sweep", "isink_ma"]


def code_currents(table):
    """Sink current at each code 0 to 31, in mA, from the sweep table."""
    codes = table[:, 0]
    if len(codes) != CODES or np.max(np.abs(codes - np.arange(CODES))) > 1e-6:
        raise MeasureError(f"the sweep holds {len(codes)} points, not the codes 0 to {CODES - 1}")
    return table[:, 1]


def linearity(currents):
    """DNL and INL in LSB against the straight line through codes 0 and 31."""
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"code {CODES - 1} sinks {currents[-1]:.6g} mA, not more than code 0 "
                           f"({currents[0]:.6g} mA)")
    steps = np.diff(currents)
    line = currents[0] + lsb * np.arange(CODES)
    return {
        "dnl_lsb":     float(np.max(np.abs(steps / lsb - 1.0))),
        "inl_lsb":     float(np.max(np.abs(currents - line)) / lsb),
        "lsb_ma":      float(lsb),
        "i_code0_ma":  float(currents[0]),
        "i_code21_ma": float(currents[TRIM_CODE]),
        "i_code31_ma": float(currents[-1]),
    }


def dac_figures(path):
    return linearity(code_currents(read_wrdata(path, SWEEP_HEADER)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="linearity of the DAC over every code")
    parser.add_argument("file")
    args = parser.parse_args(argv)

    return print_figures("dac.py", lambda: dac_figures(args.file), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
