"""ngspice runs of the model bench"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_FILES = ("build/", "sg13g2_stdcell.spice")
FAILURES = ("source stepping failed", "simulation(s) aborted", "timestep too small",
            "no such vector", "error:")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(Exception):
    """A block simulation failed or left out a value."""


def inline(path, seen=None):
    """Text of a bench file with its own includes expanded.

    Includes of leaf cells and kit cells are dropped, because the bench's netlist
    ($SIGNOFF_NETLIST) supplies them, extracted where a cell is drawn.
    """
    path = ROOT / path
    seen = seen or set()
    if path in seen:
        raise SimulationError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such bench file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            if any(part in name for part in CELL_FILES):
                continue
            lines.append(inline(name, seen))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck(template, header, netlist):
    """A deck of the model bench: the template's title, the corner's header and
    netlist, then the rest of the template with its bench files inlined."""
    text = inline(template)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def run(template, directory, header, netlist, name):
    """Run one block deck in batch and return its log."""
    directory = Path(directory)
    path = directory / f"{name}.sp"
    path.write_text(deck(template, header, netlist))
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")

    # ngspice carries on after a failed operating point and exits 0
    lowered = text.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise SimulationError(f"{name}: ngspice reported '{failure}', see {log}")
    return text


def values(log, tag, names):
    """Name and value pairs of every echo line that starts with tag.

    Each of names must appear, with a number, in those lines.
    """
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) % 2 != 1:
            raise SimulationError(f"{tag}: unpaired fields in '{line}'")
        for key, value in zip(fields[1::2], fields[2::2]):
            if not NUMBER.match(value):
                raise SimulationError(f"{tag}: {key} is '{value}', not a number")
            found[key] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{tag}: no value for {', '.join(missing)}")
    return found


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run the bench through signoff") from None
