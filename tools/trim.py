#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py   bias trim search and sweeps of dalvcsel
#-------------------------------------------------------------------------------

import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from settings import Settings

TARGET_A      = 6e-3
NOMINAL_CODE  = 21
CODES         = range(32)
TRIM_TEMP     = 27.0
TRIM_VDD      = 1.2
TRIM_VANODE   = 3.3
SWEEP_TEMPS   = (-40.0, 27.0, 85.0)
SWEEP_VDDS    = (1.08, 1.2, 1.32)
SWEEP_VANODES = (3.0, 3.3, 3.6)
PROBE         = "i(v.xload.xlaser.vjunction)"
REPLICA_DRAIN = "v(xdut.xdac.replica_top)"
REPLICA_SOURCE = "v(xdut.xdac.replica_hv)"

# One session sweeps every temperature with 'option temp', because ngspice 45
# applies it to the PSP and r3_cmc devices and keeps the mismatch draw. Ops
# after 'option temp' matched fresh runs at -40 and 85 C with the same seed to
# ten digits. The sweep session repeats the search session's draw from the same
# header, and the trim point is compared across the two to prove it.
# The two sessions converge from different starting points, so they agree only
# to the solver's tolerance (reltol 1e-4); another draw differs by about 1 %.
REPEAT_TOLERANCE = 1e-4

FAILURE_TEXT = (
    r"^\s*(error|fatal)\b|error:|aborted|singular matrix|source stepping failed|transient op started|"
    r"timestep too small|iteration limit|no such vector|not available or has zero length|"
    r"undefined parameter|unable to open|could not find|not a valid|no such command|unknown subckt|"
    r"too (few|many) parameters")
FAILURES = re.compile(FAILURE_TEXT, re.IGNORECASE)
VALUE = re.compile(r"^\s*([a-z][a-z0-9]*)_(\d{3})\s*=\s*(\S+)\s*$")
LOOKS_LIKE_VALUE = re.compile(r"^\s*[a-z][a-z0-9]*_\d+\s*=")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (-?\d+\.\d+) and TNOM")


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float
    vanode: float
    code: int


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def nearest_code(currents, target=TARGET_A):
    """The code whose current is nearest target, the lower code on a tie."""
    return min(sorted(currents), key=lambda code: abs(currents[code] - target))


def worst_error_pct(currents, target=TARGET_A):
    return max(abs(current - target) for current in currents) / target * 100.0


def code_sweep_figures(currents):
    """Figures in mA of currents indexed by code 0 to 31."""
    if sorted(currents) != list(CODES):
        raise MeasureError("the code sweep does not hold every code 0 to 31")
    steps = [currents[code + 1] - currents[code] for code in CODES[:-1]]
    return {
        "i_code0_ma":  currents[0] * 1e3,
        "i_code31_ma": currents[31] * 1e3,
        "step_min_ma": min(steps) * 1e3,
        "step_max_ma": max(steps) * 1e3,
        "lsb_ma":      (currents[31] - currents[0]) / 31 * 1e3,
    }


def worst_replica_vds_mv(voltages):
    """Lowest drain-source voltage of the replica hv device, in mV."""
    if not voltages:
        raise MeasureError("no replica drain-source voltage")
    return min(voltages) * 1e3


def sweep_points(code):
    return [Point(temp, vdd, vanode, code)
            for temp, vdd, vanode in itertools.product(SWEEP_TEMPS, SWEEP_VDDS, SWEEP_VANODES)]


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

def circuit(header, netlist, top, models, vcm):
    """The circuit part, the same text in every session so that one seed gives one draw."""
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {models}",
        "",
        "xdut    vdd 0 inp inn outp outn isink iref vdd code4 code3 code2 code1 code0 dalvcsel",
        f"xsource inp inn 0 if_source vcm={vcm}",
        f"xload   outp outn isink 0 vcsel_load vanode={TRIM_VANODE} ramp=0",
        "xref    vdd iref reference",
        f"xsupply vdd 0 supply value={TRIM_VDD}",
        *[f"xcode{bit}  code{bit} 0 code_pin level=0" for bit in range(4, -1, -1)],
        "",
        "* The VCSEL in series with the sink is hard for Newton from zero, and",
        "* some operating points failed without these starting values.",
        ".nodeset v(xload.anode)=3.3 v(xload.cathode)=1.4 v(isink)=1.4 v(outp)=1.0 v(outn)=1.0",
    ])


def control(points):
    # Each op starts from zero, where every device is off and a plain Newton
    # step meets a singular matrix, so noopiter goes straight to gmin stepping.
    # The configuration selects KLU for the transients of the whole IP, and
    # its pivoting reported singular steps inside the gmin stepping of these
    # ops at internal nodes of the models, so the ops run on ngspice's own
    # sparse solver, which took them faster on the schematic.
    lines = [".control", "set numdgt=10", "option noopiter", "option sparse"]
    for index, point in enumerate(points):
        tag = f"{index:03d}"
        lines += [f"option temp={point.temp}",
                  f"alter v.xsupply.vsupply dc={point.vdd}",
                  f"alter v.xload.vrail dc={point.vanode}"]
        lines += [f"alter v.xcode{bit}.vcode dc={point.vdd if point.code >> bit & 1 else 0}"
                  for bit in range(4, -1, -1)]
        lines += ["op",
                  f"let ijunc_{tag} = {PROBE}",
                  f"let replica_{tag} = {REPLICA_DRAIN} - {REPLICA_SOURCE}",
                  f"let supply_{tag} = v(vdd)",
                  f"let rail_{tag} = v(xload.rail)",
                  *[f"let bit{bit}_{tag} = v(xcode{bit}.s)" for bit in range(4, -1, -1)],
                  f"print ijunc_{tag} replica_{tag} supply_{tag} rail_{tag} " + " ".join(f"bit{bit}_{tag}" for bit in range(4, -1, -1)),
                  "destroy all"]
    return "\n".join(lines + [".endc"])


#-------------------------------------------------------------------------------
# ngspice log
#-------------------------------------------------------------------------------

def parse_log(text, messages, points):
    """Junction currents and replica hv drain-source voltages of points, in order.

    Every op must converge at its own temperature, supply, rail and code, and
    print each value exactly once, or the whole run is refused.
    """
    for line in text.splitlines() + messages.splitlines():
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

    currents, drains = [], []
    for index, point in enumerate(points):
        expected = {"ijunc": None, "replica": None, "supply": point.vdd, "rail": point.vanode}
        expected |= {f"bit{bit}": point.vdd if point.code >> bit & 1 else 0.0 for bit in range(5)}
        for name, level in expected.items():
            if (name, index) not in values:
                raise MeasureError(f"ngspice printed no {name}_{index:03d}")
            if level is not None and abs(values.pop((name, index)) - level) > 1e-6:
                raise MeasureError(f"{name}_{index:03d} is not {level} V")
        currents.append(values.pop(("ijunc", index)))
        drains.append(values.pop(("replica", index)))
    if values:
        raise MeasureError(f"ngspice printed values that no op asked for: {sorted(values)[:3]}")
    return currents, drains


#-------------------------------------------------------------------------------
# Sessions
#-------------------------------------------------------------------------------

def run_ngspice(folder, name, text, error):
    """Log and stderr files of one batch ngspice run of the deck text, written as name.sp in folder."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    deck.write_text(text)

    # stderr goes to its own file because ngspice's notes land in the middle of printed lines
    with open(log, "w") as output, open(messages, "w") as errors:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
        except OSError as failure:
            raise error(f"ngspice: {failure}") from None
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}, see {log}")
    return log, messages

class Bench:
    def __init__(self, environment):
        settings = Settings(environment, MeasureError)
        needed, number = settings.text, settings.number

        self.folder = Path(needed("SIGNOFF_DIR")).resolve()
        files = [Path(needed("SIGNOFF_HEADER")), Path(needed("SIGNOFF_NETLIST")),
                 Path("spice/dalvcsel.spice"), Path("benches/models.spice")]
        for path in files:
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.files = [path.resolve() for path in files]
        self.corner = (number("SIGNOFF_TEMP"), number("SIGNOFF_VDD"), number("SIGNOFF_VANODE"))
        self.vcm = number("SIGNOFF_VCM")
        self.title = " ".join(f"{name}={environment.get('SIGNOFF_' + name.upper(), '')}"
                              for name in ("corner", "process", "seed"))
        if not self.folder.is_dir():
            raise MeasureError(f"{self.folder}: no such folder")

    def run(self, name, points):
        text = f"* trim {name} {self.title}\n" + circuit(*self.files, self.vcm) + "\n\n" + control(points) + "\n.end\n"
        log, messages = run_ngspice(self.folder, name, text, MeasureError)
        try:
            return parse_log(log.read_text(), messages.read_text(), points)
        except MeasureError as error:
            raise MeasureError(f"{error} (see {log})") from None


def trim(bench):
    search = [Point(TRIM_TEMP, TRIM_VDD, TRIM_VANODE, code) for code in CODES]
    found = dict(zip(CODES, bench.run("search", search)[0]))
    code = nearest_code(found)

    trimmed = sweep_points(code)
    untrimmed = sweep_points(NOMINAL_CODE)
    temp, vdd, vanode = bench.corner
    codes = [Point(temp, vdd, vanode, each) for each in CODES]
    currents, drains = bench.run("sweep", trimmed + untrimmed + codes)

    # same draw in both sessions
    repeat = currents[trimmed.index(Point(TRIM_TEMP, TRIM_VDD, TRIM_VANODE, code))]
    if not math.isclose(repeat, found[code], rel_tol=REPEAT_TOLERANCE):
        raise MeasureError(f"the sweep gives {repeat} A at the trim point, the search {found[code]} A")

    figures = {"code": code,
               "error_pct": worst_error_pct(currents[:len(trimmed)]),
               "untrimmed_error_pct": worst_error_pct(currents[len(trimmed):len(trimmed) + len(untrimmed)])}
    figures |= code_sweep_figures(dict(zip(CODES, currents[-len(codes):])))
    figures["replica_vds_mv"] = worst_replica_vds_mv(drains)
    return figures


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main():
    try:
        figures = trim(Bench(os.environ))
    except MeasureError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
