#!/usr/bin/env python3
"""Gate-charge budget of the output stage's load step, from the kit's devices.

For each gate that swings on a 0 to 15 mA step (X, AD, fg) or on its release
(ND, BD) the script finds the idle gate voltage from the output bench's rest,
the gate voltage at which the group's main device alone carries its share of
the step, and the charge that the whole group's gate capacitance takes over
that swing. Everything is simulated by plain ngspice decks of its own: a .dc
sweep of the gate with the operating-point capacitances saved at every point,
an .op at both ends of each swing, and a transient that ramps every gate over
its swing as a cross-check of the charge. The idle voltages come from
`signoff sim signoff/jeslar.toml output` at each corner. It writes
doc/gate_charge.rst.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# the library sections that signoff's header loads at each corner
CORNERS = {
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.6, "temp": -40,
                  "label": "ss, 1.6 V, -40 C, res wcs, cap wcs"},
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.7, "temp": 27,
           "label": "tt, 1.7 V, 27 C, res typ, cap typ"},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.8, "temp": 85,
                 "label": "ff, 1.8 V, 85 C, res bcs, cap bcs"},
}
LIBRARIES = [("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"),
             ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")]

VOUT = 1.1
DRAIN_OFFSET = 0.06      # drains at VOUT - 60 mV (source side) and VOUT + 60 mV (sink side)
SWING_TIME = 10e-9       # the budget's swing time
REST_TIME = 0.95e-6      # the output bench's rest, before the step at 1 us
SWEEP_STEP = 0.002
RAMP_HOLD = 2e-9
CHECK_TOLERANCE = 0.02   # transient charge against the integral of C over V


class GateChargeError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    w_um: float
    ng: int
    diode: bool = False   # drain on its own gate


@dataclass(frozen=True)
class Group:
    key: str              # ngspice-safe name
    gate: str             # as the table shows it
    kind: str             # pmos or nmos
    devices: tuple
    rest: str             # vector of the rest value
    target_current: float = None   # main device's current at the step's end
    end_gate: float = None         # or a fixed end voltage instead

    @property
    def model(self):
        return f"sg13_hv_{self.kind}"

    @property
    def main(self):
        return self.devices[0]


L_UM = 0.45
GROUPS = (
    Group("x", "X (XG, XD)", "pmos",
          (Device("xmp", 1200, 60), Device("xmr", 60, 3), Device("xmr2", 20, 2),
           Device("xmpf", 20, 2, diode=True)),
          rest="v(x)", target_current=15e-3),
    Group("ad", "AD (AG)", "pmos",
          (Device("xma", 800, 40), Device("xmar", 40, 2)),
          rest="v(ad)", target_current=15e-3),
    Group("fg", "fg", "pmos",
          (Device("xmf", 160, 8), Device("xmfr", 8, 1), Device("xfgd", 6.4, 1, diode=True)),
          rest="v(xboost.fg)", end_gate=0.0),
    Group("nd", "ND (NG)", "nmos",
          (Device("xmn", 1440, 120), Device("xmde", 12, 1, diode=True)),
          rest="v(nd)", target_current=14.5e-3),
    Group("bd", "BD (BG)", "nmos",
          (Device("xmb", 400, 20),),
          rest="v(bd)", target_current=14.5e-3),
)

# PSP 103 gives cgg without the overlaps, so a gate with its drain held adds
# cgsol and cgdol; a diode's node also carries its drain's charge, the
# gate-drain overlap drops out and the drain junction comes in
GATE_PARAMS = ("cgg", "cgsol", "cgdol")
DIODE_PARAMS = ("cgg", "cgd", "cdd", "cdg", "cgsol", "cjd")


# ---------------------------------------------------------------- arithmetic

def integrate(v, c, start, end):
    """Integral of c over v from start to end, c linear between the points of v.

    v must rise strictly and hold both ends. The result is positive for
    end > start and changes sign with the direction.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.ndim != 1 or v.shape != c.shape or len(v) < 2:
        raise GateChargeError("integrate: v and c must be equal 1-d arrays of two or more points")
    if np.any(np.diff(v) <= 0):
        raise GateChargeError("integrate: v must rise strictly")
    low, high = min(start, end), max(start, end)
    if low < v[0] or high > v[-1]:
        raise GateChargeError(f"integrate: {low:g} to {high:g} V lies outside the sweep "
                              f"{v[0]:g} to {v[-1]:g} V")
    inside = (v > low) & (v < high)
    points = np.concatenate(([low], v[inside], [high]))
    values = np.interp(points, v, c)
    total = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    return total if end >= start else -total


def find_gate(v, current, start, target, rising):
    """Gate voltage where current first reaches target, moving from start.

    rising: the current grows with the gate voltage (nmos) or falls (pmos).
    The current is interpolated on its logarithm between the sweep points.
    Raises GateChargeError when the sweep from start onwards does not bracket
    the target.
    """
    v = np.asarray(v, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if v.shape != current.shape or len(v) < 2 or np.any(np.diff(v) <= 0):
        raise GateChargeError("find_gate: v must rise strictly, with one current a point")
    if not v[0] <= start <= v[-1]:
        raise GateChargeError(f"find_gate: start {start:g} V lies outside the sweep")
    if target <= 0:
        raise GateChargeError("find_gate: target current must be positive")
    floor = np.maximum(current, 1e-30)
    at_start = math.exp(np.interp(start, v, np.log(floor)))
    if rising:
        path_v = np.concatenate(([start], v[v > start]))
        path_i = np.concatenate(([at_start], floor[v > start]))
    else:
        path_v = np.concatenate(([start], v[v < start][::-1]))
        path_i = np.concatenate(([at_start], floor[v < start][::-1]))
    if at_start >= target:
        raise GateChargeError(f"find_gate: the current at the start, {at_start:.4g} A, "
                              f"is already at or above the target {target:.4g} A")
    above = np.nonzero(path_i >= target)[0]
    if len(above) == 0:
        raise GateChargeError(f"find_gate: the sweep does not bracket {target:.4g} A; it reaches "
                              f"{path_i.max():.4g} A at most, from {start:g} to {path_v[-1]:g} V")
    index = above[0]
    v0, v1 = path_v[index - 1], path_v[index]
    l0, l1 = math.log(path_i[index - 1]), math.log(path_i[index])
    return float(v0 + (math.log(target) - l0) / (l1 - l0) * (v1 - v0))


def node_capacitance(values, diode):
    """Capacitance of one device at its gate node from its operating-point values."""
    if diode:
        return (values["cgg"] - values["cgd"] + values["cdd"] - values["cdg"]
                + values["cgsol"] + values["cjd"])
    return values["cgg"] + values["cgsol"] + values["cgdol"]


def charge_from_ramps(area_short, area_long, time_short, time_long):
    """Charge of a swing from the gate current integrated over two ramps of it.

    Each area is Q plus the time times the mean DC current along the swing,
    which is the same for both, so the DC part cancels.
    """
    if time_long == time_short:
        raise GateChargeError("charge_from_ramps: the two ramps need different times")
    return (time_long * area_short - time_short * area_long) / (time_long - time_short)


# ---------------------------------------------------------------- decks

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateChargeError("PDK_ROOT is not set")
    return Path(root)


def library_lines(corner):
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    settings = CORNERS[corner]
    return [f".lib {models / name} {settings[section]}" for name, section in LIBRARIES]


def header(title, corner):
    settings = CORNERS[corner]
    return [f"{title}, {corner}: {settings['label']}",
            *library_lines(corner),
            f".temp {settings['temp']}",
            f"vin vin 0 {settings['vdd']}",
            f"vdp dp 0 {VOUT - DRAIN_OFFSET:.3f}",
            f"vdn dn 0 {VOUT + DRAIN_OFFSET:.3f}"]


def instance(device, group, copy):
    return f"x{device.name}_{group.key}_{copy}"


def device_line(device, group, copy, gate):
    drain = gate if device.diode else ("dp" if group.kind == "pmos" else "dn")
    rail = "vin vin" if group.kind == "pmos" else "0 0"
    return (f"{instance(device, group, copy)} {drain} {gate} {rail} {group.model} "
            f"w={device.w_um:g}u l={L_UM:g}u ng={device.ng}")


def vector(device, group, copy, param):
    return f"@n.{instance(device, group, copy)}.n{group.model}[{param}]"


def device_params(device):
    return DIODE_PARAMS if device.diode else GATE_PARAMS


def sweep_deck(corner, groups):
    """Every group on one swept gate, drains held, capacitances saved at every point."""
    lines = header("gate sweep of the output stage's gate groups", corner)
    lines.append("vg g 0 0")
    names, lets = [], []
    for group in groups:
        for device in group.devices:
            lines.append(device_line(device, group, "s", "g"))
            params = device_params(device) + (("ids",) if device is group.main else ())
            for param in params:
                name = f"{param}_{group.key}_{device.name}"
                lets.append(f"let {name} = {vector(device, group, 's', param)}")
                names.append(name)
    saves = [line.split("= ", 1)[1] for line in lets]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10",
              "save " + " ".join(saves),
              f"dc vg 0 {CORNERS[corner]['vdd']} {SWEEP_STEP}",
              *lets,
              "wrdata sweep.dat " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def op_deck(corner, groups, ends):
    """One operating point: a copy of each group at its idle gate, one at its end gate."""
    lines = header("operating points at both ends of each gate swing", corner)
    names = []
    for group in groups:
        for copy in ("idle", "end"):
            gate = f"g_{group.key}_{copy}"
            lines.append(f"vg_{group.key}_{copy} {gate} 0 {ends[group.key][copy]:.6f}")
            for device in group.devices:
                lines.append(device_line(device, group, copy, gate))
                params = device_params(device) + (("ids",) if device is group.main else ())
                names += [(f"{param}_{group.key}_{device.name}_{copy}",
                           vector(device, group, copy, param)) for param in params]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = {expression}" for name, expression in names]
    lines += ["print " + " ".join(name for name, _ in names[i:i + 8])
              for i in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in names]


def ramp_deck(corner, groups, ends):
    """Every group's gate ramped over its swing, once in SWING_TIME and once in twice that."""
    lines = header("gate ramps over each swing", corner)
    measures = []
    times = {"short": SWING_TIME, "long": 2 * SWING_TIME}
    stop = RAMP_HOLD + 2 * SWING_TIME + RAMP_HOLD
    for group in groups:
        start, end = ends[group.key]["idle"], ends[group.key]["end"]
        for copy, ramp in times.items():
            gate = f"g_{group.key}_{copy}"
            source = f"vg_{group.key}_{copy}"
            lines.append(f"{source} {gate} 0 pwl(0 {start:.6f} {RAMP_HOLD:.3e} {start:.6f} "
                         f"{RAMP_HOLD + ramp:.3e} {end:.6f} {stop:.3e} {end:.6f})")
            for device in group.devices:
                lines.append(device_line(device, group, copy, gate))
            name = f"q_{group.key}_{copy}"
            measures.append(f"meas tran {name} integ i({source}) from={RAMP_HOLD:.3e} "
                            f"to={RAMP_HOLD + ramp:.3e}")
    lines += [".control", "set num_threads=1", "option method=gear reltol=1e-5",
              f"tran 0.01n {stop:.3e} 0 0.02n", *measures, ".endc", ".end"]
    names = [line.split()[2] for line in measures]
    return "\n".join(lines) + "\n", names


# ---------------------------------------------------------------- running

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no convergence|could not find|unknown (subckt|model)|cannot open",
                        re.IGNORECASE)


def environment():
    # the kit's .spiceinit finds its OSDI models through PDK, which may name another kit here
    return dict(os.environ, PDK=KIT)


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log_path = folder / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment())
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise GateChargeError(f"ngspice failed on {folder / deck_name} (exit {result.returncode}), "
                              f"see {log_path}")
    bad = [line for line in log_text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise GateChargeError(f"ngspice reported an error on {folder / deck_name}: {bad[0].strip()}"
                              f" (see {log_path})")
    return log_text


def printed_values(log_text, names, source):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise GateChargeError(f"{source}: no value of {name} in the log")
        try:
            value = float(match.group(1))
        except ValueError:
            raise GateChargeError(f"{source}: {name} = {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise GateChargeError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def read_table(path, names=None):
    if not path.is_file():
        raise GateChargeError(f"{path}: not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise GateChargeError(f"{path}: holds no data")
    head = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise GateChargeError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(head):
        raise GateChargeError(f"{path}: rows do not match the {len(head)} columns")
    if not np.all(np.isfinite(table)):
        raise GateChargeError(f"{path}: a value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(head)}
    missing = [name for name in (names or []) if name not in columns]
    if missing:
        raise GateChargeError(f"{path}: missing columns {missing}")
    return head[0], columns


def value_at(path, columns, scale, name, time):
    t = columns[scale]
    if not t[0] <= time <= t[-1]:
        raise GateChargeError(f"{path}: {time:g} s lies outside the run")
    return float(np.interp(time, t, columns[name]))


# ---------------------------------------------------------------- the rest

def run_signoff(corner, folder, reuse):
    data = folder / "spec/output" / corner / "output.dat"
    if reuse and data.is_file():
        print(f"gate_charge: reusing {data}", flush=True)
        return data
    if folder.exists():
        # only a folder that signoff made is cleared
        if any(folder.iterdir()) and not (folder / ".signoff").exists():
            raise GateChargeError(f"{folder} is not a signoff run folder; remove it or pick another --rest")
        shutil.rmtree(folder)
    command = ["signoff", "sim", "signoff/jeslar.toml", "output", "--corner", corner,
               "--out", str(folder)]
    print("gate_charge: " + " ".join(command), flush=True)
    log_path = folder.parent / f"{folder.name}.signoff.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    # signoff sim exits 1 when a row misses its limit; only a run that wrote
    # no data or logged an error is refused below
    if result.returncode > 1:
        raise GateChargeError(f"signoff sim at {corner} stopped with exit {result.returncode}, "
                              f"see {log_path}")
    run_log = data.parent / "run.log"
    if not data.is_file() or not run_log.is_file():
        raise GateChargeError(f"signoff sim at {corner} wrote no {data}, see {log_path}")
    bad = [line for line in run_log.read_text(errors="replace").splitlines()
           if ERROR_LINE.search(line)]
    if bad:
        raise GateChargeError(f"{run_log}: {bad[0].strip()}")
    return data


def check_header(corner, run_deck):
    """The run deck's library lines must be the ones this script loads."""
    text = run_deck.read_text()
    found = {(Path(path).name, section) for path, section in
             re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    wanted = {(line.split()[1].rsplit("/", 1)[-1], line.split()[2])
              for line in library_lines(corner)}
    missing = wanted - found
    if missing:
        raise GateChargeError(f"{run_deck}: signoff's header loads other sections than "
                              f"{sorted(missing)} at {corner}")
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not temp or float(temp.group(1)) != CORNERS[corner]["temp"]:
        raise GateChargeError(f"{run_deck}: temperature is not {CORNERS[corner]['temp']} C")


def fg_rest(corner, run_folder, fg_folder):
    """v(xboost.fg) at the rest, from a copy of the output bench's run deck that saves it."""
    if fg_folder.exists():
        shutil.rmtree(fg_folder)
    fg_folder.mkdir(parents=True)
    deck = (run_folder / "run.sp").read_text().splitlines()
    saves = "save v(xboost.fg)"
    writes = "wrdata fg.dat v(xboost.fg)"
    out, control, written = [], False, False
    for line in deck:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append(saves)
            control = True
        elif line.strip().lower().startswith("wrdata output.dat"):
            out.append(writes)
            written = True
    if not (control and written):
        raise GateChargeError(f"{run_folder / 'run.sp'}: no .control block or wrdata output.dat "
                              "to add the fg vector to")
    shutil.copy(run_folder / "cells.spice", fg_folder / "cells.spice")
    shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", fg_folder / ".spiceinit")
    run_ngspice(fg_folder, "run.sp", "\n".join(out) + "\n")
    path = fg_folder / "fg.dat"
    scale, columns = read_table(path, ["v(xboost.fg)"])
    return value_at(path, columns, scale, "v(xboost.fg)", REST_TIME)


def rest_values(corner, rest_root, reuse):
    folder = rest_root / corner
    data = run_signoff(corner, folder, reuse)
    check_header(corner, data.parent / "run.sp")
    scale, columns = read_table(data, ["v(x)", "v(ad)", "v(bd)", "v(nd)"])
    rest = {name: value_at(data, columns, scale, name, REST_TIME)
            for name in ("v(x)", "v(ad)", "v(bd)", "v(nd)", "v(vout)")}
    rest["v(xboost.fg)"] = fg_rest(corner, data.parent, folder / "fg_copy")
    rest["source"] = data
    return rest


# ---------------------------------------------------------------- per corner

def group_capacitance(columns, group, suffix=""):
    total = 0.0
    for device in group.devices:
        values = {param: columns[f"{param}_{group.key}_{device.name}{suffix}"]
                  for param in device_params(device)}
        total = total + node_capacitance(values, device.diode)
    return total


def corner_budget(corner, folder, rest, groups=GROUPS):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    text, names = sweep_deck(corner, groups)
    run_ngspice(folder, "sweep.sp", text)
    _, columns = read_table(folder / "sweep.dat", names)
    v = columns[next(iter(columns))]
    expected = round(CORNERS[corner]["vdd"] / SWEEP_STEP) + 1
    if len(v) != expected:
        raise GateChargeError(f"{folder / 'sweep.dat'}: {len(v)} points, expected {expected}")

    ends, capacitance = {}, {}
    for group in groups:
        idle = rest[group.rest]
        current = columns[f"ids_{group.key}_{group.main.name}"]
        if group.end_gate is not None:
            end = group.end_gate
        else:
            end = find_gate(v, current, idle, group.target_current, rising=group.kind == "nmos")
        ends[group.key] = {"idle": idle, "end": end}
        capacitance[group.key] = group_capacitance(columns, group)
        low, high = min(idle, end), max(idle, end)
        inside = (v >= low - SWEEP_STEP) & (v <= high + SWEEP_STEP)
        if np.any(capacitance[group.key][inside] <= 0):
            raise GateChargeError(f"{corner}: {group.gate} has a non-positive capacitance "
                                  "inside its swing")

    text, names = op_deck(corner, groups, ends)
    op = printed_values(run_ngspice(folder, "op.sp", text), names, folder / "op.log")

    text, names = ramp_deck(corner, groups, ends)
    ramps = printed_values(run_ngspice(folder, "ramp.sp", text), names, folder / "ramp.log")

    rows = []
    for group in groups:
        idle, end = ends[group.key]["idle"], ends[group.key]["end"]
        charge = abs(integrate(v, capacitance[group.key], idle, end))
        c_idle = group_capacitance(op, group, "_idle")
        c_end = group_capacitance(op, group, "_end")
        if c_idle <= 0 or c_end <= 0 or charge <= 0:
            raise GateChargeError(f"{corner}: {group.gate} has a non-positive capacitance or charge")
        i_end = abs(op[f"ids_{group.key}_{group.main.name}_end"])
        i_idle = abs(op[f"ids_{group.key}_{group.main.name}_idle"])
        if group.target_current is not None and abs(i_end / group.target_current - 1) > 0.01:
            raise GateChargeError(f"{corner}: {group.main.name} carries {i_end:.4g} A at "
                                  f"{end:.4f} V, not {group.target_current:.4g} A")
        ramp_charge = abs(charge_from_ramps(ramps[f"q_{group.key}_short"],
                                            ramps[f"q_{group.key}_long"],
                                            SWING_TIME, 2 * SWING_TIME))
        if abs(ramp_charge / charge - 1) > CHECK_TOLERANCE:
            raise GateChargeError(f"{corner}: {group.gate} takes {ramp_charge:.4g} C on the ramps "
                                  f"against {charge:.4g} C from the sweep")
        rows.append({"group": group, "idle": idle, "end": end, "swing": abs(end - idle),
                     "i_idle": i_idle, "i_end": i_end, "c_idle": c_idle, "c_end": c_end,
                     "charge": charge, "ramp_charge": ramp_charge,
                     "drive": charge / SWING_TIME, "slew": abs(end - idle) / SWING_TIME})
    return rows


# ---------------------------------------------------------------- the document

def devices_text(group):
    parts = []
    for index, device in enumerate(group.devices):
        size = f"{device.w_um:g}/{L_UM:g} ng={device.ng}" if index == 0 else f"{device.w_um:g} ng={device.ng}"
        parts.append(f"{device.name} {size}" + (" (diode)" if device.diode else ""))
    return ", ".join(parts)


def list_table(header_cells, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header_cells, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def budget_rows(rows, with_devices):
    out = []
    for row in rows:
        group = row["group"]
        cells = [group.gate]
        if with_devices:
            cells.append(devices_text(group))
        cells += [f"{row['idle']:.3f}", f"{row['end']:.3f}", f"{row['i_idle'] * 1e6:#.3g}",
                  f"{row['i_end'] * 1e3:.2f}",
                  f"{row['swing']:.3f}", f"{row['c_idle'] * 1e12:.2f}", f"{row['c_end'] * 1e12:.2f}",
                  f"{row['charge'] * 1e12:.2f}", f"{row['drive'] * 1e3:.3f}",
                  f"{row['slew'] * 1e-6:.1f}"]
        out.append(cells)
    return out


HEAD = ["Idle V_G (V)", "V_G at the end (V)", "I_D idle (uA)", "I_D at the end (mA)", "Swing (V)",
        "C_gg idle (pF)", "C_gg end (pF)", "Charge (pC)", "Drive for 10 ns (mA)",
        "Slew over 10 ns (mV/ns)"]


def document(results, rests, out):
    first = next(iter(results))
    lines = [
        ".. generated by tools/gate_charge.py (make gate-charge); do not edit. Schematic devices",
        "   of the kit (sg13_hv_pmos, sg13_hv_nmos, PSP 103). Idle gate voltages from the runs",
        *[f"   signoff sim signoff/jeslar.toml output --corner {corner} "
          f"--out {rests[corner]['source'].parents[3]}" for corner in results],
        f"   and the script's own .dc, .op and transient decks in {out}.",
        "",
        "Gate-charge budget of the output stage",
        "======================================",
        "",
        "Each gate group is the set of kit devices whose gates sit on the node, at",
        f"their schematic sizes (L = {L_UM:g} um), every PMOS source and well on VIN,",
        "every NMOS source and bulk on GND. Drains other than a diode's are held at",
        f"VOUT - {DRAIN_OFFSET * 1e3:.0f} mV = {VOUT - DRAIN_OFFSET:.2f} V on the source side and "
        f"VOUT + {DRAIN_OFFSET * 1e3:.0f} mV = {VOUT + DRAIN_OFFSET:.2f} V",
        "on the sink side, replicas included, so the Miller charge of a moving VOUT",
        "and the nodes' other loads (driver drains, damping networks, cmim) are not",
        "in the table.",
        "",
        "The idle gate voltage is v(x), v(ad), v(nd) and v(bd) at "
        f"{REST_TIME * 1e6:.2f} us in the output",
        "bench's output.dat, and for fg v(xboost.fg) at the same time in a copy of that",
        "run's deck that also saves it. The end of the swing is the gate voltage at",
        "which the group's main device (first in the list) alone carries 15 mA (X, AD)",
        "or sinks 14.5 mA (ND, BD). The fast source's end is fg at 0 V, where it",
        "carries the most it can; the I_D column gives that current. The idle",
        "current is the main device's at the idle gate with its drain held as above.",
        "",
        "C_gg is the sum over the group of cgg + cgsol + cgdol from the PSP",
        "operating point (cgg leaves out the overlaps); a diode adds",
        "cgg - cgd + cdd - cdg + cgsol + cjd, the charge of its gate and its drain.",
        "The charge is the integral of C_gg over the swing from a .dc sweep of the",
        f"gate in {SWEEP_STEP * 1e3:g} mV steps, the C_gg columns are from an .op at each end, the",
        "drive is the charge over 10 ns, and the slew is the swing over 10 ns. A",
        "transient that ramps each gate over its swing in 10 and 20 ns gives the",
        f"same charge within {CHECK_TOLERANCE * 100:g} % (largest difference here "
        f"{max(abs(row['ramp_charge'] / row['charge'] - 1) for rows in results.values() for row in rows) * 100:.2f} %).",
        "",
    ]
    for corner, rows in results.items():
        title = f"{corner}: {CORNERS[corner]['label']}"
        lines += [title, "-" * len(title), ""]
        with_devices = corner == first
        head = ["Gate", *(["Devices"] if with_devices else []), *HEAD]
        widths = [8, *([26] if with_devices else []), *([7] * len(HEAD))]
        lines += list_table(head, budget_rows(rows, with_devices), widths)
        lines.append("")
        if with_devices and len(results) > 1:
            lines += corner_summary(results)
    return "\n".join(lines)


def corner_summary(results):
    corners = list(results)
    title = "Across the corners"
    lines = [title, "-" * len(title), "",
             "The swing, the charge and the drive for 10 ns of each gate at every corner run.", ""]
    head = ["Gate", *[f"Swing {corner} (V)" for corner in corners],
            *[f"Charge {corner} (pC)" for corner in corners],
            *[f"Drive {corner} (mA)" for corner in corners]]
    rows = []
    for index, row in enumerate(results[corners[0]]):
        cells = [row["group"].gate]
        cells += [f"{results[corner][index]['swing']:.3f}" for corner in corners]
        cells += [f"{results[corner][index]['charge'] * 1e12:.2f}" for corner in corners]
        cells += [f"{results[corner][index]['drive'] * 1e3:.3f}" for corner in corners]
        rows.append(cells)
    lines += list_table(head, rows, [8] + [7] * (len(head) - 1))
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-charge budget of the output stage's load step")
    parser.add_argument("--out", default="build/gate_charge", help="folder for the script's decks")
    parser.add_argument("--rest", default="build/gate_charge/rest",
                        help="folder for the output bench's signoff runs, one folder a corner")
    parser.add_argument("--reuse", action="store_true",
                        help="read an earlier signoff run under --rest instead of running it again")
    parser.add_argument("--corners", default="slow_cold,tt,fast_hot")
    parser.add_argument("--doc", default="doc/gate_charge.rst")
    arguments = parser.parse_args(argv)

    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if not corners or unknown:
        print(f"gate_charge: unknown corners {unknown}, known: {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    out = (ROOT / arguments.out).resolve()
    rest_root = (ROOT / arguments.rest).resolve()
    try:
        spiceinit = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise GateChargeError(f"{spiceinit} not found")
        results, rests = {}, {}
        for corner in corners:
            rests[corner] = rest_values(corner, rest_root, arguments.reuse)
            results[corner] = corner_budget(corner, out / corner, rests[corner])
            for row in results[corner]:
                print(f"gate_charge: {corner} {row['group'].gate}: {row['idle']:.3f} to "
                      f"{row['end']:.3f} V, {row['charge'] * 1e12:.3f} pC, "
                      f"{row['drive'] * 1e3:.3f} mA for 10 ns")
    except GateChargeError as error:
        print(f"gate_charge: {error}", file=sys.stderr)
        return 1
    doc = ROOT / arguments.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(results, rests, out.relative_to(ROOT) if out.is_relative_to(ROOT) else out))
    print(f"gate_charge: wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
