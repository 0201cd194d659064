#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# loop.py   loop gain of the DAC replica loop
#-------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from settings import Settings, print_figures
from trim import FAILURE_TEXT, run_ngspice

CODES               = (0, 21, 31)
BREAK_CELL          = "lld_dac"
BREAK_NODE          = "replica_top"
BREAK_SIDE          = "replica_break"
BREAK_SOURCE        = "replica_hv"
BREAK_MODEL         = "sg13_hv_nmos"
START_HZ            = 10.0
STOP_HZ             = 10e9
PER_DECADE          = 20
MIN_POINTS          = 50
DC_PHASE_LIMIT_DEG  = 45.0
INJECTION_TOLERANCE = 1e-6

RUNS = ("voltage", "current")
VECTORS = (f"v(xdac.{BREAK_NODE})", f"v(xdac.{BREAK_SIDE})", "i(v.xdac.vloop)")

# the trim bench's failures, and the alter lines' own
FAILURES = re.compile(FAILURE_TEXT + r"|no such device|no such parameter", re.IGNORECASE)


class MeasureError(Exception):
    pass


#-------------------------------------------------------------------------------
# Loop arithmetic
#-------------------------------------------------------------------------------

def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T from the two injections at one break, negative feedback positive.

    v is the voltage of the node on the current-injection side of the series
    source, i the current through the source from that node to the other side.
    The first pair comes from the run with the series voltage at 1, the second
    from the run with the shunt current at 1.
    """
    v_voltage, i_voltage, v_current, i_current = (
        np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current))


def unity_crossings(freqs, gain):
    """(frequency, phase in degrees) where |gain| crosses 1, phase unwrapped from the first point."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for index in range(len(freqs) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low >= 0.0) == (high >= 0.0):
            continue
        share = low / (low - high)
        log_freq = math.log10(freqs[index]) + share * (math.log10(freqs[index + 1]) - math.log10(freqs[index]))
        crossings.append((10.0 ** log_freq, phase[index] + share * (phase[index + 1] - phase[index])))
    return crossings


def loop_figures(freqs, gain):
    """Phase margin, unity-gain frequency and DC gain of a loop gain sampled over freqs.

    The margin is the lowest over every unity crossing, and the unity-gain
    frequency is that of the crossing that sets it.
    """
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freqs) < MIN_POINTS or len(gain) != len(freqs):
        raise MeasureError(f"{len(gain)} points of loop gain over {len(freqs)} frequencies, "
                           f"at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasureError("the frequencies do not rise")

    dc_phase = math.degrees(np.angle(gain[0]))
    if abs(dc_phase) > DC_PHASE_LIMIT_DEG:
        raise MeasureError(f"the loop gain has {dc_phase:.1f} deg at {freqs[0]:g} Hz, so the loop is not "
                           "negative feedback there")
    if abs(gain[0]) <= 1.0:
        raise MeasureError(f"the loop gain is {abs(gain[0]):.3g} at {freqs[0]:g} Hz and never crosses unity")
    if abs(gain[-1]) >= 1.0:
        raise MeasureError(f"the loop gain is still {abs(gain[-1]):.3g} at {freqs[-1]:g} Hz")

    crossings = unity_crossings(freqs, gain)
    if not crossings:
        raise MeasureError("the loop gain never crosses unity")
    ugf, phase = min(crossings, key=lambda crossing: 180.0 + crossing[1])
    return {"phase_margin_deg": 180.0 + phase,
            "ugf_mhz":          ugf / 1e6,
            "dc_gain_db":       20.0 * math.log10(abs(gain[0]))}


#-------------------------------------------------------------------------------
# Netlist with the break
#-------------------------------------------------------------------------------

def insert_break(text):
    """The netlist with a 0 V source and a current source at the replica drain."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\s*\.subckt\s+{BREAK_CELL}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} definitions of {BREAK_CELL}, not one")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise MeasureError(f"{BREAK_CELL} has no .ends")

    # An extracted netlist renames devices and may swap drain and source, so
    # the replica hv device is found by its model and its two channel nets.
    branches = []
    for index in range(starts[0] + 1, end):
        fields = lines[index].split()
        if len(fields) > 5 and fields[5].lower() == BREAK_MODEL and {fields[1], fields[3]} == {BREAK_NODE, BREAK_SOURCE}:
            branches.append(index)
    if len(branches) != 1:
        raise MeasureError(f"{BREAK_CELL} holds {len(branches)} {BREAK_MODEL} devices between {BREAK_NODE} and "
                           f"{BREAK_SOURCE}, not one")
    index = branches[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise MeasureError("the replica hv device runs on over more than one line")
    fields = lines[index].split()
    fields[fields.index(BREAK_NODE)] = BREAK_SIDE
    lines[index] = " ".join(fields)
    lines[index + 1:index + 1] = [
        f"Vloop {BREAK_NODE} {BREAK_SIDE} dc 0 ac 1",
        f"Iloop 0 {BREAK_NODE} dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n"


#-------------------------------------------------------------------------------
# Deck and ngspice output
#-------------------------------------------------------------------------------

def deck(header, netlist, models, vdd, vanode, codes=CODES):
    sweep = f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    vectors = " ".join(VECTORS)
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {models}",
        "",
        "xbias   vdd 0 iref vbn vbd vdd lld_bias",
        "xdac    vdd 0 isink vbd vdd code4 code3 code2 code1 code0 lld_dac",
        "xref    vdd iref reference",
        f"xsupply vdd 0 supply value={vdd}",
        *[f"xcode{bit}  code{bit} 0 code_pin level=0" for bit in range(4, -1, -1)],
        "",
        "* The core's output loads stand in for the core, so the VCSEL load holds",
        "* isink where the IP holds it.",
        f"xload   outp outn isink 0 vcsel_load vanode={vanode} ramp=0",
        "routp   vdd outp 25.5",
        "routn   vdd outn 25.5",
        "cvbd    vbd 0 40f",
        "cisink  isink 0 80f",
        "",
        ".nodeset v(xload.anode)=3.3 v(xload.cathode)=1.4 v(isink)=1.4",
        "",
        ".control",
        "set numdgt=10",
        "set wr_vecnames",
        "option noopiter",
    ]

    # The groups that are on load the loop, so each code gets both runs.
    for code in codes:
        lines += [f"alter v.xcode{bit}.vcode dc={vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]
        lines += ["alter @v.xdac.vloop[acmag]=1",
                  "alter @i.xdac.iloop[acmag]=0",
                  sweep,
                  f"wrdata {data_name('voltage', code)} {vectors}",
                  "alter @v.xdac.vloop[acmag]=0",
                  "alter @i.xdac.iloop[acmag]=1",
                  sweep,
                  f"wrdata {data_name('current', code)} {vectors}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def data_name(run, code):
    return f"{run}_code{code:02d}.data"


def read_run(text, name, vectors=VECTORS):
    """Frequencies, node voltage, far-side voltage and source current of one run.

    The text is wrdata output with vector names, each complex vector after its
    own frequency column.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    expected = [column for vector in vectors for column in ("frequency", vector, vector)]
    if not lines or lines[0].split() != expected:
        raise MeasureError(f"{name}: the columns are not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{name}: unparsed line {number}") from None
        if len(values) != len(expected):
            raise MeasureError(f"{name}: line {number} holds {len(values)} numbers, not {len(expected)}")
        if not (values[0] == values[3] == values[6]):
            raise MeasureError(f"{name}: line {number} mixes frequencies")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{name}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: a value is not finite")
    to_complex = lambda column: data[:, column] + 1j * data[:, column + 1]
    return data[:, 0], to_complex(1), to_complex(4), to_complex(7)


def loop_gain(voltage_text, current_text):
    """Frequencies and loop gain from the two runs, each checked for its own injection."""
    freqs, v_voltage, far_voltage, i_voltage = read_run(voltage_text, "voltage run")
    current_freqs, v_current, far_current, i_current = read_run(current_text, "current run")
    if len(freqs) != len(current_freqs) or not np.allclose(freqs, current_freqs, rtol=1e-9, atol=0):
        raise MeasureError("the two runs have different frequencies")
    if np.max(np.abs(v_voltage - far_voltage - 1.0)) > INJECTION_TOLERANCE:
        raise MeasureError("the voltage run does not hold 1 V across the break")
    if np.max(np.abs(v_current - far_current)) > INJECTION_TOLERANCE:
        raise MeasureError("the current run holds a voltage across the break")
    return freqs, tian(v_voltage, i_voltage, v_current, i_current)


#-------------------------------------------------------------------------------
# Session
#-------------------------------------------------------------------------------

def measure(environment):
    settings = Settings(environment, MeasureError)
    needed, number = settings.text, settings.number

    folder = Path(needed("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    sources = [Path(needed("SIGNOFF_HEADER")), Path(needed("SIGNOFF_NETLIST")), Path("benches/models.spice")]
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    header, netlist, models = (path.resolve() for path in sources)

    broken = folder / "cells_loop.spice"
    broken.write_text(insert_break(netlist.read_text()))
    for code in CODES:
        for name in RUNS:
            (folder / data_name(name, code)).unlink(missing_ok=True)

    title = " ".join(f"{name}={environment.get('SIGNOFF_' + name.upper(), '')}"
                     for name in ("corner", "process", "seed"))
    text = (f"* loop gain of the DAC replica loop {title}\n"
            + deck(header, broken, models, number("SIGNOFF_VDD"), number("SIGNOFF_VANODE")))
    log, messages = run_ngspice(folder, "loop", text, MeasureError)
    for line in (log.read_text() + "\n" + messages.read_text()).splitlines():
        if FAILURES.search(line):
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")

    per_code = {}
    for code in CODES:
        texts = []
        for name in RUNS:
            data = folder / data_name(name, code)
            if not data.is_file():
                raise MeasureError(f"{data}: no such file")
            texts.append(data.read_text())
        per_code[code] = loop_figures(*loop_gain(*texts))
    return worst_code(per_code)


def worst_code(per_code):
    """Figures of the code with the lowest phase margin, then every code's margin."""
    if not per_code:
        raise MeasureError("no code was run")
    worst = min(per_code, key=lambda code: per_code[code]["phase_margin_deg"])
    figures = dict(per_code[worst]) | {"worst_code": worst}
    for code, each in sorted(per_code.items()):
        figures[f"phase_margin_code{code:02d}_deg"] = each["phase_margin_deg"]
    return figures


def main():
    return print_figures("loop.py", lambda: measure(os.environ), MeasureError)


if __name__ == "__main__":
    sys.exit(main())
