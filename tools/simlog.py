#-------------------------------------------------------------------------------
# simlog.py   bench lines of a signoff sim log
#-------------------------------------------------------------------------------

import math
import re
import tomllib

LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^\s:]+(?: \w+=[^\s:]+)*): (?P<body>.*)$")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SOURCE = "Not a sign-off. "


class LogError(Exception):
    pass


class Run:
    """One run of a bench: its corner, the --at values, and figures or an error."""

    def __init__(self, bench, corner, at, figures, error):
        self.bench = bench
        self.corner = corner
        self.at = at
        self.figures = figures
        self.error = error

    def __repr__(self):
        return f"Run({self.bench}, {self.corner}, {self.at}, {self.figures or self.error})"


def parse_body(body):
    """{name: value} of 'a=1, b=2', or None when the text is no such list."""
    figures = {}
    for part in body.split(", "):
        match = PAIR.match(part.strip())
        if not match:
            return None
        try:
            value = float(match["value"])
        except ValueError:
            return None
        figures[match["name"]] = value
    return figures


def parse_where(where):
    words = where.split()
    at = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            at[name] = float(value)
        except ValueError:
            raise LogError(f"unparsed parameter {word!r}") from None
    return words[0], at


def read_runs(path, benches):
    """Runs of the named benches, in the order the log lists them.

    A line of such a bench whose figures cannot be read, or that holds a
    value that is not finite, is kept as a run with an error, never dropped.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None

    runs = []
    for line in lines:
        match = LINE.match(line)
        if not match or match["bench"] not in benches:
            continue
        corner, at = parse_where(match["where"])
        figures = parse_body(match["body"])
        error = None
        if figures is None:
            error = match["body"].strip()
            figures = {}
        elif not all(map(math.isfinite, figures.values())):
            error = "a figure is not finite: " + match["body"].strip()
            figures = {}
        runs.append(Run(match["bench"], corner, at, figures, error))

    if not runs:
        raise LogError(f"{path}: no line of bench {', '.join(sorted(benches))}")
    return runs


def source_line(path):
    """The netlists that a log says were simulated, such as 'Schematic of lld_core'."""
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith(SOURCE):
                    return line[len(SOURCE):].split(";")[0].strip()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None
    raise LogError(f"{path}: no line saying which netlists were simulated")


def load_config(path):
    """A configuration of signoff, read as TOML."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LogError(f"{path}: {error}") from None


def netlists_text(source, config_path):
    """The netlists simulated, with the drawn cells that the log line leaves out."""
    config = load_config(config_path)
    parts = [source[0].lower() + source[1:]] if source else []
    for cell in config.get("cell", []):
        if "layout" in cell:
            netlist = cell.get("extracted", "Magic's extraction")
            parts.append(f"extracted layout of {cell['name']} ({netlist}, capacitance only)")
    if not parts:
        raise LogError("no netlist is named")
    return "; ".join(parts)
