#-------------------------------------------------------------------------------
# conftest.py   shared helpers for the measurement tests
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))


def wrdata_text(names, columns):
    """Text laid out as ngspice 45 wrdata writes it, complex columns split in two."""
    header, values = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            values += [column.real, column.imag]
        else:
            header.append(name)
            values.append(column)
    lines = ["".join(f" {name:<15}" for name in header) + " "]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*values)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata():
    def write(path, names, columns):
        path.write_text(wrdata_text(names, columns))
        return path
    return write


def figures(text):
    """{name: value} of the lines 'name = value' that a script printed."""
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found
