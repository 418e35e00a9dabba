"""Running the model's block benches through signoff's header and netlist.

A deck under benches/ is written into the run folder with its own models and
leaf cells dropped, signoff's header and cells file included in their place,
and the parameters of the corner set on its .param lines. ngspice runs it
with one thread, in the run folder; a failed run raises SimulationError.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# the leaf cells come from signoff's netlist (the comparator core from its
# extracted layout); the top level and the bench's board are the deck's own
LEAF = re.compile(r"circuits/jeslar_\w+\.sp$")
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
NAME_VALUE = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# signs in an ngspice log that a run did not do what its deck asks; gmin or
# source stepping that fails on the way to an operating point is only a
# note, the transient fallback after them is a failure
FAILURES = (
    "Transient op started",
    "Timestep too small",
    "simulation(s) aborted",
    "doAnalyses:",
    "no such vector",
    "Error:",
    "error:",
)


class SimulationError(Exception):
    pass


MISMATCH = re.compile(
    r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
    re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)


def mismatch_header(text, seed):
    """signoff's header for one corner, with each of the kit's corner
    sections of MOS devices, resistors, capacitors and HBTs swapped for its
    mismatch section, and the given seed."""
    lines, swapped, seeded = [], set(), False
    for line in text.splitlines():
        match = MISMATCH.match(line.strip())
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped.add(match.group(2).split("_")[0].lower())
        elif SEED.match(line.strip()):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not {"mos", "res"} <= swapped:
        raise SimulationError("header: no corner section of the kit's MOS devices or resistors "
                              "to swap for its mismatch section")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def prepare(deck, folder, name, params, header, netlist, root):
    """Write deck into folder as NAME.sp, ready for ngspice; returns its path."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck}: empty deck")
    unset = dict(params)
    body = []
    for line in lines[1:]:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".lib "):
            continue
        if lowered.startswith(".include "):
            target = stripped.split(None, 1)[1].strip().strip('"')
            if LEAF.search(target):
                continue
            line = f'.include "{Path(root, target)}"'
        elif PARAM.match(line):
            line = NAME_VALUE.sub(lambda match: _set(match, unset), line)
        body.append(line)
    if unset:
        raise SimulationError(f"{deck}: no .param line sets {sorted(unset)}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body
    path = Path(folder, f"{name}.sp")
    path.write_text("\n".join(text) + "\n")
    return path


def _set(match, unset):
    key = match.group(1)
    for name in list(unset):
        if name.lower() == key.lower():
            value = unset.pop(name)
            return f"{key}={value}"
    return match.group(0)


def run(path, timeout):
    """ngspice in batch mode in the deck's folder; returns the log's text."""
    path = Path(path)
    log = path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=path.parent,
                                   env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name}: no result within {timeout} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    text += completed.stdout
    if completed.returncode != 0:
        raise SimulationError(f"{path.name}: ngspice exited with {completed.returncode}")
    for sign in FAILURES:
        if sign in text:
            raise SimulationError(f"{path.name}: the log says '{sign}' (see {log})")
    return text


def figures(text, names, where):
    """The values printed as 'name = number' for each of names; a name printed
    twice with different values, or not at all, is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.group(1), float(match.group(2))
        if key in found and found[key] != value:
            raise SimulationError(f"{where}: {key} printed twice, {found[key]:g} and {value:g}")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: {missing} not printed")
    return {name: found[name] for name in names}


def print_figures(printed, bench):
    """Prints each figure as 'name = value' for signoff; returns 1 without
    printing any when one is not finite, else 0."""
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0
