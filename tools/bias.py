#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bias.py   copy drift of lld_bias over temperature and supply
#-------------------------------------------------------------------------------

import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from settings import Settings, print_figures
from trim import FAILURES, LOOKS_LIKE_VALUE, TEMPERATURE, VALUE, recovered_messages, run_ngspice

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


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float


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
    if currents[0] <= 0:
        raise MeasureError(f"the copy sinks {currents[0]:g} A at the nominal point")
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
        f"xbias   vdd 0 iref vbn vbd vdd lld_bias",
        f"vsupply vdd 0 dc {NOMINAL_VDD}",
        f"ireference vdd iref dc {REFERENCE_A}",
        f"vcopy   vbd 0 dc {NOMINAL_VDD - VBD_DROP}",
        f"vtail   tail 0 dc {TAIL_DRAIN}",
        "xtail   tail vbn 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1",
        "",
        ".control",
        "set numdgt=10",
    ]
    for index, point in enumerate(points):
        tag = f"{index:03d}"
        lines += [f"option temp={point.temp}",
                  f"alter vsupply dc={point.vdd}",
                  f"alter vcopy dc={point.vdd - VBD_DROP}",
                  "op",
                  f"let copy_{tag} = i(vcopy)",
                  f"let supply_{tag} = v(vdd)",
                  f"print copy_{tag} supply_{tag}",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


#-------------------------------------------------------------------------------
# ngspice log
#-------------------------------------------------------------------------------

def parse_log(text, messages, points):
    """Copy currents of points, in order, each from its own op at its own temperature and supply."""
    for line in text.splitlines() + recovered_messages(messages):
        if FAILURES.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")

    temperatures = [match[1] for match in map(TEMPERATURE.match, text.splitlines()) if match]
    if text.count("Doing analysis") != len(temperatures):
        raise MeasureError("ngspice: unparsed analysis line")
    if len(temperatures) != len(points):
        raise MeasureError(f"ngspice ran {len(temperatures)} analyses, not {len(points)}")
    for point, temperature in zip(points, temperatures):
        if not math.isclose(float(temperature), point.temp, abs_tol=1e-6):
            raise MeasureError(f"an op ran at {temperature} C, not {point.temp} C")

    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            if LOOKS_LIKE_VALUE.match(line):
                raise MeasureError(f"ngspice: unparsed line {line.strip()!r}")
            continue
        key = (match[1], int(match[2]))
        try:
            number = float(match[3])
        except ValueError:
            raise MeasureError(f"ngspice: unparsed value {line.strip()!r}") from None
        if not math.isfinite(number) or key in values:
            raise MeasureError(f"ngspice: bad or repeated value {line.strip()!r}")
        values[key] = number

    currents = []
    for index, point in enumerate(points):
        for name in ("copy", "supply"):
            if (name, index) not in values:
                raise MeasureError(f"ngspice printed no {name}_{index:03d}")
        if abs(values.pop(("supply", index)) - point.vdd) > 1e-6:
            raise MeasureError(f"supply_{index:03d} is not {point.vdd} V")
        currents.append(values.pop(("copy", index)))
    if values:
        raise MeasureError(f"ngspice printed values that no op asked for: {sorted(values)[:3]}")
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
    log, messages = run_ngspice(folder, "bias", text, MeasureError)
    try:
        currents = parse_log(log.read_text(), messages.read_text(), points)
    except MeasureError as error:
        raise MeasureError(f"{error} (see {log})") from None
    return copy_figures(currents)


def main():
    return print_figures("bias.py", lambda: measure(os.environ), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
