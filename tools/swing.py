#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# swing.py   largest input swing within a THD bound
#-------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import model
from settings import Settings, print_figures
from thd import TRAN_HEADER, MeasureError, measure, read_wrdata
from trim import FAILURES, run_ngspice

TARGET_PCT  = 3.0
FREQ_HZ     = 100e6
START_S     = 300e-9
PERIODS     = 10
FIRST_VPP   = 0.1
LOWEST_VPP  = 0.02
HIGHEST_VPP = 0.6
MAX_RUNS    = 6
TOLERANCE   = 0.02

# THD grows as the input to a power near 2 while the third harmonic leads,
# and faster once the VCSEL current nears zero. Slopes are kept in this range
# so that one odd point cannot throw the next guess far out.
FIRST_SLOPE = 2.0
SLOPES      = (1.0, 4.0)

DECK = """\
* swing bench, code {code} at {vpp_mv:g} mVpp, {title}
.include {header}
.include {netlist}
.include {top}
.include {models}
.include {harness}
.param code={code} tvdd=0 tanode=0 vpp={vpp:.6g} tsine=0 fin={freq:g} acmag=0 probe=0
.include {analysis}
.end
"""


#-------------------------------------------------------------------------------
# search
#-------------------------------------------------------------------------------

def through(first, second, target):
    """Input at which the straight line through two (vpp, thd) points in log-log reaches target."""
    (v1, t1), (v2, t2) = first, second
    if v1 <= 0 or v2 <= 0 or t1 <= 0 or t2 <= 0:
        raise MeasureError("an input or a THD is not positive")
    if math.isclose(t1, t2) or math.isclose(v1, v2):
        raise MeasureError(f"no slope between {v1:.4g} V and {v2:.4g} V")
    slope = math.log(t2 / t1) / math.log(v2 / v1)
    return v1 * (target / t1) ** (1.0 / slope)


def guess(points, target):
    """Next input from the points nearest target, with the slope held in SLOPES."""
    nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))
    vpp, thd = nearest[0]
    slope = FIRST_SLOPE
    if len(nearest) > 1 and not math.isclose(vpp, nearest[1][0]):
        other_vpp, other_thd = nearest[1]
        slope = math.log(thd / other_thd) / math.log(vpp / other_vpp)
        slope = min(max(slope, SLOPES[0]), SLOPES[1])
    return min(max(vpp * (target / thd) ** (1.0 / slope), LOWEST_VPP), HIGHEST_VPP)


def bracket(points, target):
    """The largest input at or under target and the smallest over it, either None."""
    under = max((point for point in points if point[1] <= target), default=None)
    over = min((point for point in points if point[1] > target), default=None)
    if under and over and under[0] >= over[0]:
        raise MeasureError(f"THD does not rise with the input: {under[1]:.4g} % at {under[0] * 1e3:.4g} mVpp, "
                           f"{over[1]:.4g} % at {over[0] * 1e3:.4g} mVpp")
    return under, over


def largest_swing(thd_at, target=TARGET_PCT, first=FIRST_VPP, runs=MAX_RUNS):
    """Largest input (Vpp) whose THD stays within target, and the (vpp, thd) points that were run.

    Each run after the first is a secant step in log-log, inside the bracket
    once there is one. The search stops when a point lies within TOLERANCE of
    target, or after runs points.
    """
    points = []
    vpp = first
    for _ in range(runs):
        thd = thd_at(vpp)
        if not (math.isfinite(thd) and thd > 0):
            raise MeasureError(f"THD {thd} at {vpp * 1e3:.4g} mVpp is not positive")
        points.append((vpp, thd))
        under, over = bracket(points, target)
        if abs(thd / target - 1) <= TOLERANCE:
            break

        # A secant can creep up on a bend from one side, so the bracket is
        # halved in log after two points in a row on the same side.
        if under and over:
            sides = {point[1] > target for point in points[-2:]}
            vpp = math.sqrt(under[0] * over[0]) if len(sides) == 1 else through(under, over, target)
            continue
        vpp = guess(points, target)
        if any(math.isclose(vpp, point[0]) for point in points):
            raise MeasureError(f"THD stays {'over' if under is None else 'under'} {target:g} % "
                               f"from {LOWEST_VPP * 1e3:g} to {HIGHEST_VPP * 1e3:g} mVpp")

    under, over = bracket(points, target)
    if under and over:
        return through(under, over, target), points
    last = points[-1]
    if abs(last[1] / target - 1) > TOLERANCE:
        raise MeasureError(f"no input within {TOLERANCE:.0%} of {target:g} % THD after {runs} runs")
    nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))[:2]
    return (through(*nearest, target) if len(nearest) == 2 else last[0]), points


def figures(swing, points, bias_ma, first=FIRST_VPP, target=TARGET_PCT):
    """Figures of a search, THD and bias current at the first input included."""
    at_first = [thd for vpp, thd in points if math.isclose(vpp, first)]
    if not at_first or first not in bias_ma:
        raise MeasureError(f"no run at {first * 1e3:g} mVpp")
    result = {"thd_pct": at_first[0], "ib_ma": bias_ma[first], "swing_mvpp": swing * 1e3, "runs": len(points)}
    under, over = bracket(points, target)
    if under:
        result["under_mvpp"] = under[0] * 1e3
    if over:
        result["over_mvpp"] = over[0] * 1e3
    return result


#-------------------------------------------------------------------------------
# bench
#-------------------------------------------------------------------------------

class Bench(model.Bench):
    def __init__(self, environment):
        super().__init__(environment)
        code = Settings(environment, MeasureError).number("SIGNOFF_CODE")
        if code != round(code) or not 0 <= code <= 31:
            raise MeasureError(f"code {code:g} is not 0 to 31")
        self.code = round(code)
        analysis = Path("benches/thd_analysis.spice")
        if not analysis.is_file():
            raise MeasureError(f"{analysis}: no such file")
        self.analysis = analysis.resolve()
        self.count = 0
        self.bias_ma = {}

    def thd(self, vpp):
        self.count += 1
        name = f"swing_{self.count}"
        data = self.folder / "thd.data"
        data.unlink(missing_ok=True)
        text = DECK.format(code=self.code, vpp=vpp, vpp_mv=vpp * 1e3, freq=FREQ_HZ, title=self.title,
                           header=self.header, netlist=self.netlist, top=self.top, models=self.models,
                           harness=self.harness, analysis=self.analysis)
        log, messages = run_ngspice(self.folder, name, text, MeasureError)
        for line in log.read_text().splitlines() + messages.read_text().splitlines():
            if FAILURES.search(line):
                raise MeasureError(f"ngspice: {line.strip()} (see {log})")
        if not data.is_file():
            raise MeasureError(f"ngspice wrote no thd.data, see {log}")
        result = measure(read_wrdata(data, TRAN_HEADER), FREQ_HZ, START_S, PERIODS)
        data.rename(self.folder / f"{name}.data")
        self.bias_ma[vpp] = result["ib_ma"]
        return result["thd_pct"]


def main():
    def search():
        bench = Bench(os.environ)
        swing, points = largest_swing(bench.thd)
        return figures(swing, points, bench.bias_ma)

    return print_figures("swing.py", search, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
