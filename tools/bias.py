#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bias.py   copy drift of lld_bias over temperature and supply
#-------------------------------------------------------------------------------

import itertools
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from settings import Settings, print_figures
from trim import FAILURES, TEMPERATURE, run_ngspice

REFERENCE_A   = 100e-6
NOMINAL_TEMP  = 27.0
NOMINAL_VDD   = 1.2
SWEEP_TEMPS   = (-40.0, 27.0, 85.0)
SWEEP_VDDS    = (1.08, 1.2, 1.32)

# The DAC holds vbd 0.579 V under vdd through its PMOS diode and cascode
# (whole IP at typical, code 21, at 1.08, 1.2 and 1.32 V), and a tail unit
# of the core sits at t1, 0.35 V.
VBD_DROP      = 0.579
TAIL_DRAIN    = 0.35

DATA          = "bias.data"
COPY_RANGE    = (0.5, 1.5)


class Point(NamedTuple):
    temp: float
    vdd: float


class MeasureError(Exception):
    pass


def sweep_points():
    """The nominal point first, then every crossing of temperature and supply."""
    nominal = Point(NOMINAL_TEMP, NOMINAL_VDD)
    return [nominal] + [Point(temp, vdd) for temp, vdd in itertools.product(SWEEP_TEMPS, SWEEP_VDDS)
                        if Point(temp, vdd) != nominal]


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def copy_figures(currents, reference=REFERENCE_A):
    """Copy error at the first point and the largest drift from it, both in % of the reference."""
    if len(currents) < 2:
        raise MeasureError(f"{len(currents)} copy currents, at least 2 needed")
    if not all(math.isfinite(current) for current in currents):
        raise MeasureError("a copy current is not finite")
    outside = [current for current in currents if not COPY_RANGE[0] < current / reference < COPY_RANGE[1]]
    if outside:
        raise MeasureError(f"the copy sinks {outside[0]:g} A, so an op did not settle on the biased tree")
    ratios = [current / reference for current in currents]
    return {"copy_drift_pct": max(abs(ratio - ratios[0]) for ratio in ratios[1:]) * 100.0,
            "copy_error_pct": (ratios[0] - 1.0) * 100.0,
            "copy_ua":        currents[0] * 1e6}


#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------

def deck(header, netlist, title, points):
    lines = [
        f"* copy drift of lld_bias {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "xbias   vdd 0 iref vbn vbd vdd lld_bias",
        f"vsupply vdd 0 dc {NOMINAL_VDD}",
        f"ireference vdd iref dc {REFERENCE_A}",
        f"vcopy   vbd 0 dc {NOMINAL_VDD - VBD_DROP}",
        f"vtail   tail 0 dc {TAIL_DRAIN}",
        "xtail   tail vbn 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1",
        "",
        "* The first op from zero ran off to 1e14 V at ss and -40 C with no error.",
        ".nodeset v(iref)=0.57 v(xbias.reference_gate)=0.41 v(vbn)=0.41",
        "",
        ".control",
        "set numdgt=10",
        "set appendwrite",
    ]
    for point in points:
        lines += [f"option temp={point.temp}",
                  f"alter vsupply dc={point.vdd}",
                  f"alter vcopy dc={point.vdd - VBD_DROP}",
                  "op",
                  "let copy = -i(vcopy)",
                  f"wrdata {DATA} copy v(vdd)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


#-------------------------------------------------------------------------------
# ngspice output
#-------------------------------------------------------------------------------

def check_log(text, messages, points):
    """Refuses a log with an error, or whose ops ran at other temperatures than points."""
    for line in text.splitlines() + messages.splitlines():
        if FAILURES.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")
    found = [float(match[1]) for match in map(TEMPERATURE.match, text.splitlines()) if match]
    if text.count("Doing analysis") != len(found) or len(found) != len(points):
        raise MeasureError(f"ngspice ran {text.count('Doing analysis')} analyses, not {len(points)}")
    wrong = [(temp, point.temp) for temp, point in zip(found, points) if abs(temp - point.temp) > 1e-6]
    if wrong:
        raise MeasureError(f"an op ran at {wrong[0][0]} C, not {wrong[0][1]} C")


def read_currents(text, points):
    """Copy currents of points from the appended wrdata rows, each row checked for its supply."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasureError(f"{DATA}: unparsed line {number}") from None
    if len(rows) != len(points):
        raise MeasureError(f"{DATA} holds {len(rows)} rows, not {len(points)}")
    currents = []
    for row, point in zip(rows, points):
        if len(row) != 4 or not all(map(math.isfinite, row)):
            raise MeasureError(f"{DATA}: a row of {len(row)} numbers, not 4 finite ones")
        if abs(row[3] - point.vdd) > 1e-6:
            raise MeasureError(f"{DATA}: a row at {row[3]} V, not {point.vdd} V")
        currents.append(row[1])
    return currents


#-------------------------------------------------------------------------------
# Session
#-------------------------------------------------------------------------------

def measure(environment):
    settings = Settings(environment, MeasureError)
    needed = settings.text

    folder = Path(needed("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    sources = [Path(needed("SIGNOFF_HEADER")), Path(needed("SIGNOFF_NETLIST"))]
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if not re.search(r"^\s*\.subckt\s+lld_bias\s", sources[1].read_text(), re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{sources[1]}: no subcircuit lld_bias")

    title = " ".join(f"{name}={environment.get('SIGNOFF_' + name.upper(), '')}"
                     for name in ("corner", "process", "seed"))
    points = sweep_points()
    text = deck(*(path.resolve() for path in sources), title, points)
    data = folder / DATA
    data.unlink(missing_ok=True)
    log, messages = run_ngspice(folder, "bias", text, MeasureError)
    try:
        check_log(log.read_text(), messages.read_text(), points)
        if not data.is_file():
            raise MeasureError(f"{data}: no such file")
        currents = read_currents(data.read_text(), points)
    except MeasureError as error:
        raise MeasureError(f"{error} (see {log})") from None
    return copy_figures(currents)


def main():
    return print_figures("bias.py", lambda: measure(os.environ), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
