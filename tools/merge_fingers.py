#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# merge_fingers.py   parallel MOS and MIM devices of an extracted netlist merged
#-------------------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as a device of its own, and
# every unit of a DAC group and every MIM plate as well. With capacitance-only
# extraction the MOS devices that share all four nets, one model and the same
# other parameters lie exactly in parallel, whichever instance they came from,
# so each such set is written as one device with ng fingers and summed width,
# junction areas and perimeters. MIM plates on the same top and bottom plate
# nets become one plate of the summed area and perimeter. Every other line is
# kept as it is, capacitors included.

import argparse
import math
import re
import sys
from pathlib import Path

SCALE   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")
SUMMED  = ("w", "ad", "as", "pd", "ps")
MODEL   = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
MIM     = "cap_cmim"


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters_of(fields, line):
    parameters = {}
    for field in fields:
        key, equals, text = field.partition("=")
        if not equals or not text:
            raise NetlistError(f"parameter without a value: {line}")
        parameters[key.lower()] = text
    return parameters


def comparable(parameters, left_out):
    """The parameters outside left_out, numbers by value, so that 2u and 2.0u agree."""
    items = []
    for key, text in sorted(parameters.items()):
        if key in left_out:
            continue
        try:
            items.append((key, value(text), text))
        except NetlistError:
            items.append((key, None, text))
    return tuple(items)


#-------------------------------------------------------------------------------
# MOS devices
#-------------------------------------------------------------------------------

class Transistor:
    def __init__(self, name, nets, model, others):
        self.name = name
        self.nets = nets
        self.model = model
        self.others = others
        self.fingers = 0
        self.devices = 0
        self.sums = dict.fromkeys(SUMMED, 0.0)

    def add(self, numbers, fingers):
        self.devices += 1
        self.fingers += fingers
        for item in SUMMED:
            self.sums[item] += numbers[item]

    def line(self):
        sums = " ".join(f"{key}={self.sums[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
        others = "".join(f" {key}={text}" for key, _, text in self.others)
        return (f"{self.name} {' '.join(self.nets)} {self.model} {sums} "
                f"w={self.sums['w']:.6g} ng={self.fingers}{others}")


def parse_device(line):
    """Nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not MODEL.match(fields[5]):
        if any(MODEL.match(field) for field in fields[1:]):
            raise NetlistError(f"MOS line without four nets: {line}")
        return None
    parameters = parameters_of(fields[6:], line)
    missing = [key for key in SUMMED if key not in parameters]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} on a drawn device: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def transistor_key(device):
    name, (drain, gate, source, bulk), model, parameters = device
    numbers = {key: value(parameters[key]) for key in SUMMED}
    fingers = int(round(value(parameters.get("ng", "1"))))

    # drain and source are alike, so each pair is ordered by name
    if drain > source:
        drain, source = source, drain
        numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
        numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]

    others = comparable(parameters, SUMMED + ("ng",))
    key = ("mos", drain, gate, source, bulk, model, tuple(item[:2] for item in others))
    return key, (drain, gate, source, bulk), others, numbers, fingers


#-------------------------------------------------------------------------------
# MIM plates
#-------------------------------------------------------------------------------

class Plate:
    """Parallel cap_cmim plates, written as one of the same area and perimeter."""

    def __init__(self, name, nets, others, text):
        self.name = name
        self.nets = nets
        self.others = others
        self.text = text
        self.devices = 0
        self.area = 0.0
        self.half_perimeter = 0.0

    def add(self, width, length):
        self.devices += 1
        self.area += width * length
        self.half_perimeter += width + length

    def sides(self):
        # w + l and w l keep both sums. The root is real for any set of
        # rectangles, because (w + l)^2 >= 4 w l summed over the plates.
        half = self.half_perimeter / 2.0
        width = half + math.sqrt(max(half * half - self.area, 0.0))
        return width, self.area / width

    def line(self):
        if self.devices == 1:
            return self.text
        width, length = self.sides()
        others = "".join(f" {key}={text}" for key, _, text in self.others)
        return f"{self.name} {' '.join(self.nets)} {MIM} l={length:.9g} w={width:.9g}{others}"


def parse_plate(line):
    """Name, top and bottom plate nets and parameters of a cap_cmim line, or None."""
    fields = line.split()
    if len(fields) < 4 or fields[0][0] not in "Xx" or fields[3] != MIM:
        if MIM in fields[1:]:
            raise NetlistError(f"MIM line without two nets: {line}")
        return None
    parameters = parameters_of(fields[4:], line)
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} on a MIM plate: {line}")
    return fields[0], fields[1:3], parameters


#-------------------------------------------------------------------------------
# netlist
#-------------------------------------------------------------------------------

def merge(lines):
    """The lines with each set of parallel MOS devices and MIM plates of a subcircuit as one."""
    output = []
    groups = {}
    for line in lines:
        if line.split()[:1] in ([".subckt"], [".ends"]):
            groups = {}

        device = parse_device(line)
        if device is not None:
            key, nets, others, numbers, fingers = transistor_key(device)
            if key not in groups:
                groups[key] = Transistor(device[0], nets, device[2], others)
                output.append(groups[key])
            groups[key].add(numbers, fingers)
            continue

        plate = parse_plate(line)
        if plate is not None:
            name, (top, bottom), parameters = plate
            others = comparable(parameters, ("w", "l"))
            key = ("mim", top, bottom, tuple(item[:2] for item in others))
            if key not in groups:
                groups[key] = Plate(name, (top, bottom), others, line)
                output.append(groups[key])
            groups[key].add(value(parameters["w"]), value(parameters["l"]))
            continue

        output.append(line)
    return [entry if isinstance(entry, str) else entry.line() for entry in output]


def count(lines):
    """Numbers of MOS devices and MIM plates in the lines."""
    transistors = sum(parse_device(line) is not None for line in lines)
    plates = sum(parse_plate(line) is not None for line in lines)
    return transistors, plates


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS devices and MIM plates of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.source.read_text().splitlines()
        if not any(line.split()[:1] == [".subckt"] for line in lines):
            raise NetlistError("no .subckt")
        merged = merge(lines)
        before, after = count(lines), count(merged)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.write_text("\n".join(merged) + "\n")
    print(f"{arguments.target}: MOS {before[0]} to {after[0]}, MIM {before[1]} to {after[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
