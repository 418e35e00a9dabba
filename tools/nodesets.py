"""Shared part of the node-set generators (tools/loop_nodesets.py and
tools/igamma_nodesets.py): reading a bench's operating point as ngspice's
``print all`` writes it, refusing a run that did not reach it by Newton or
its homotopies, and writing each block of node sets as quadratics in vdd
through the three corners.
"""

import re


def read_nodes(path, skip):
    """Node voltages of op_nodes.txt, less the nodes that ``skip`` matches.

    Every non-blank line must read ``name = value``; after a failed
    operating point ``print all`` lists the constants' plot instead, which
    is refused.
    """
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        try:
            name, value = match.groups()
            value = float(value)
        except (AttributeError, ValueError):
            raise SystemExit(f"{path}:{number}: not read: {line.strip()}")
        if not skip.search(name):
            nodes[name] = value
    if "vout" not in nodes or "boltz" in nodes:
        raise SystemExit(f"{path}: not the bench's operating point")
    return nodes


def check_run(folder):
    """The run's op_nodes.txt, once its log shows a whole run whose
    operating points came without ngspice's transient fallback."""
    log = folder / "run.log"
    nodes = folder / "op_nodes.txt"
    if not log.is_file() or not nodes.is_file():
        raise SystemExit(f"{folder}: no run log or op_nodes.txt")
    text = log.read_text()
    if "simulation(s) aborted" in text:
        raise SystemExit(f"{folder}: an analysis was aborted")
    if "Transient op started" in text:
        raise SystemExit(
            f"{folder}: operating point from the transient fallback, not used")
    return nodes


def quadratic(values, vdds):
    """Newton form through three points, in (vdd - x0) and (vdd - x1)."""
    x0, x1, x2 = vdds
    y0, y1, y2 = values
    d1 = (y1 - y0) / (x1 - x0)
    d2 = ((y2 - y1) / (x2 - x1) - d1) / (x2 - x0)
    return (f"{y0:.4f}{d1:+.4f}*(vdd-{x0:g})"
            f"{d2:+.4f}*(vdd-{x0:g})*(vdd-{x1:g})")


def blocks(parameter, keys, solutions, vdds, label):
    """One ``.if`` block of node sets for each key of ``parameter``, chosen
    at the midpoints between keys; ``solutions[(vdd, key)]`` holds the node
    voltages. Returns the lines and the number of nodes in each block."""
    lines, counts = [], []
    for index, key in enumerate(keys):
        per_corner = [set(solutions[(vdd, key)]) for vdd in vdds]
        names = sorted(set.intersection(*per_corner))
        missing = sorted(set.union(*per_corner) - set(names))
        if missing:
            raise SystemExit(
                f"{parameter} {key}: nodes not at every corner: "
                + " ".join(missing))
        if index == len(keys) - 1:
            lines.append(".else")
        else:
            bound = (key + keys[index + 1]) / 2
            keyword = ".if" if index == 0 else ".elseif"
            lines.append(f"{keyword} ({parameter} < {bound:g})")
        lines.append(f"* {label(key)}")
        for name in names:
            values = [solutions[(vdd, key)][name] for vdd in vdds]
            lines.append(f".nodeset v({name})={{{quadratic(values, vdds)}}}")
        counts.append(len(names))
    lines.append(".endif")
    return lines, counts
