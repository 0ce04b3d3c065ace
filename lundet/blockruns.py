"""Block runs behind the channel model: the decks in benches/model at one corner, and their figures."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """Raised when a block run fails or its output can't be read."""


# DECKS

def defined_cells(netlist):
    """Names of the subcircuits that the sign-off netlist already holds."""
    text = Path(netlist).read_text()
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def write_deck(template, folder, header, netlist, params=None, root=ROOT):
    """Run deck in `folder`: the template's title, the corner's header and cells, then its body.

    A cell that the netlist holds (the drawn core, for one) is not included again, other cell
    files are included from the project, and each `.param NAME = ...` named in `params` takes
    the given value.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines:
        raise RunError(f"{template}: empty deck")
    cells = defined_cells(netlist)
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(cells/(\S+)\.spice)\s*$", line)
        if include:
            if include.group(2).lower() not in cells:
                body.append(f'.include "{root / include.group(1)}"')
            continue
        param = re.match(r"\.param\s+(\w+)\s*=", line)
        if param and param.group(1) in params:
            body.append(f".param {param.group(1)} = {params.pop(param.group(1))}")
            continue
        body.append(line)
    if params:
        raise RunError(f"{template.name}: no .param line for {', '.join(sorted(params))}")
    text = [lines[0], f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
            *body]
    deck = Path(folder) / f"{template.stem}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def run_deck(deck):
    """Run one deck in batch mode in its own folder; its log is returned."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RunError(f"{deck.name}: ngspice exited with {status}, see {log}")
    for pattern in (r"^Error", r"doAnalyses:", r"simulation\(s\) aborted", r"Timestep too small"):
        found = re.search(pattern, text, flags=re.M | re.I)
        if found:
            raise RunError(f"{deck.name}: '{found.group(0)}' in {log}")
    return text


# FIGURES IN A LOG

def figure(text, name, source="log"):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, flags=re.M)
    if not found:
        raise RunError(f"{source}: no line '{name} = number'")
    value = float(found[-1])
    if not np.isfinite(value):
        raise RunError(f"{source}: {name} is not finite")
    return value


def rows(text, tag, columns, source="log"):
    """Rows printed as 'tag v1 v2 ...', as an array with `columns` columns."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise RunError(f"{source}: '{line}' should hold {columns} numbers")
            try:
                found.append([float(value) for value in fields[1:]])
            except ValueError:
                raise RunError(f"{source}: unreadable number in '{line}'") from None
    if not found:
        raise RunError(f"{source}: no '{tag}' rows")
    table = np.array(found)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{source}: '{tag}' rows hold a value that is not finite")
    return table


def read_density(path):
    """Frequency and output noise density (V/sqrt(Hz)) written by `wrdata` of one vector."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: noise record not found")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: unreadable ({error})") from None
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise RunError(f"{path}: fewer than ten rows of frequency and density")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise RunError(f"{path}: frequencies not rising or densities not finite")
    return frequency, density


def environment():
    """The corner's header, netlist and run folder that signoff gives a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; signoff runs this bench") from None
    for path in (header, netlist, folder):
        if not path.exists():
            raise RunError(f"{path} does not exist")
    return header, netlist, folder
