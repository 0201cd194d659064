#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extracted netlist merged
#-------------------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as a device of its own. With
# capacitance-only extraction the fingers that share all four nets lie exactly
# in parallel, so each such set is written as one device with ng fingers and
# summed width, junction areas and perimeters. Every other line is kept as it
# is, capacitors included.

import argparse
import re
import sys
from pathlib import Path

SCALE   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")
SUMMED  = ("w", "ad", "as", "pd", "ps")
MODEL   = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


class NetlistError(Exception):
    pass


class Group:
    def __init__(self, name, nets, model, others):
        self.name = name
        self.nets = nets
        self.model = model
        self.others = others
        self.fingers = 0
        self.sums = dict.fromkeys(SUMMED, 0.0)

    def line(self):
        sums = " ".join(f"{key}={self.sums[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
        others = "".join(f" {key}={text}" for key, text in self.others)
        return (f"{self.name} {' '.join(self.nets)} {self.model} {sums} "
                f"w={self.sums['w']:.6g} ng={self.fingers}{others}")


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """Nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not MODEL.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not text:
            raise NetlistError(f"parameter without a value: {line}")
        parameters[key.lower()] = text
    missing = [key for key in SUMMED if key not in parameters]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} on a drawn device: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The lines with each set of parallel MOS devices of a subcircuit as one."""
    output = []
    groups = {}
    for line in lines:
        if line.split()[:1] in ([".subckt"], [".ends"]):
            groups = {}
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue

        name, (drain, gate, source, bulk), model, parameters = device
        numbers = {key: value(parameters[key]) for key in SUMMED}
        fingers = int(round(value(parameters.get("ng", "1"))))

        # drain and source are alike, so each pair is ordered by name
        if drain > source:
            drain, source = source, drain
            numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
            numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]

        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in SUMMED and key != "ng"))
        key = (drain, gate, source, bulk, model, others)
        if key not in groups:
            groups[key] = Group(name, (drain, gate, source, bulk), model, others)
            output.append(groups[key])
        group = groups[key]
        group.fingers += fingers
        for item in SUMMED:
            group.sums[item] += numbers[item]
    return [entry.line() if isinstance(entry, Group) else entry for entry in output]


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.source.read_text().splitlines()
        if not any(line.split()[:1] == [".subckt"] for line in lines):
            raise NetlistError("no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.write_text("\n".join(merged) + "\n")
    print(f"{arguments.target}: {len(lines)} lines read, "
          f"{len(lines) - len(merged)} finger lines folded into their devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
