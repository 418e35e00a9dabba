#!/usr/bin/env python3
import functools
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PCELLS = OUT / "pcells"
CELL = "jeslar_cmp_core"
GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# pitches and widths, from the kit's rules with some margin
BUS = 0.3          # metal2 bus width
BUS_PITCH = 0.8
STUB = 0.2         # metal1 stub from a finger or a gate bar
VIA = 0.19
PAD = 0.29         # via with 0.05 of metal around it
TAP = 0.5          # tap diffusion width
TRUNK = 0.3        # metal3 trunk width
TRUNK_PITCH = 1.5
GAP = 0.6          # between PCells in a row
ROW_GATE = 1.1     # row bottom to its first gate bus
ROW_TOP = 0.9      # tallest finger to its first top bus

top = gdstk.Cell(CELL)
library = gdstk.Library(CELL)
buses = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, VIA)
    square(M1, x, y, PAD)
    square(M2, x, y, PAD)


def via2(x, y):
    square(VIA2, x, y, VIA)
    square(M2, x, y, PAD)
    square(M3, x, y, PAD)


def label(net, layer, x, y):
    square(PIN[layer], x, y, 0.2)
    for lt in (PIN[layer], TEXT[layer]):
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=lt[0], texttype=lt[1]))


# kit devices

pcell_cache = {}


@functools.cache
def klayout_command():
    script = str(ROOT / "tools" / "pcell.py")
    for python in (os.environ.get("PYTHON_EXE"), sys.executable):
        if python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return lambda spec: [python, script, spec]
    if shutil.which("klayout"):
        return lambda spec: ["klayout", "-zz", "-r", script, "-rd", f"spec={spec}"]
    sys.exit("layout: no python with the klayout module and no klayout binary")


def run_pcell(kind, params, path):
    spec = json.dumps({"cell": kind, "params": params, "out": str(path)})
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    subprocess.run(klayout_command()(spec), check=True, env=env)


def pcell(kind, **params):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = name.replace(".", "p")
    if name in pcell_cache:
        return pcell_cache[name]
    path = PCELLS / f"{name}.gds"
    # one KLayout run for each PCell, since the kit's PCells are to be run one at a time
    run_pcell(kind, params, path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = name
    for text in list(cell.labels):
        cell.remove(text)
    library.add(cell)
    pcell_cache[name] = cell
    return cell


def um(value):
    return f"{value:g}u"


class Mos:
    """One PCell of ng fingers; strips are the nets of its ng + 1 source/drain columns."""

    def __init__(self, kind, w, l, ng, gate, strips, dummy=False):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.gate, self.strips, self.dummy = gate, strips, dummy
        assert len(strips) == ng + 1
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        self.height = w / ng

    def strip_x(self, k):
        return k * self.pitch + 0.15

    def gate_x(self, k):
        return k * self.pitch + 0.34 + self.l / 2

    def cell(self):
        return pcell(self.kind, w=um(self.w), l=um(self.l), ng=str(self.ng))


class Res:
    """rppd stripe of w 1 um; its top head is the only terminal taken to a bus."""

    def __init__(self, l, top_net):
        self.l, self.top_net = l, top_net
        self.width = 1.0
        self.height = l

    def cell(self):
        return pcell("rppd", w="1u", l=um(self.l), b="0")


def place(items, y, gap=GAP, pitch=None):
    """Places items left to right, centred on x = 0, bottoms at y."""
    if pitch:
        total = pitch * (len(items) - 1) + items[-1].width
    else:
        total = sum(item.width for item in items) + gap * (len(items) - 1)
    x = -total / 2
    for item in items:
        item.x, item.y = snap(x), snap(y)
        top.add(gdstk.Reference(item.cell(), (item.x, item.y)))
        x += pitch if pitch else item.width + gap
    return -total / 2, total / 2


def add_bus(net, y, x0, x1):
    rect(M2, x0, y - BUS / 2, x1, y + BUS / 2)
    buses.setdefault(net, []).append((y, x0, x1))


def mos_row(items, y, gate_nets, top_nets, tap_net):
    """A row of transistors with its gate buses below and source/drain buses above.

    A bus spans only its own connections, so that buses of a differential pair
    run side by side no further than they must; None in top_nets leaves a track
    empty. Returns the y of the tap strip above the row."""
    left, right = place(items, y)
    top_y = y + max(item.height for item in items)
    gate_bus = {net: y - ROW_GATE - i * BUS_PITCH for i, net in enumerate(gate_nets)}
    top_bus = {net: top_y + ROW_TOP + i * BUS_PITCH for i, net in enumerate(top_nets) if net}
    tap_y = top_y + ROW_TOP + len(top_nets) * BUS_PITCH + 0.2
    reach = {}
    # one implant over the row, since the gaps between PCells are narrower than pSD.b
    if items[0].kind == "pmosHV":
        rect(PSD, left - 0.18, y - 0.4, right + 0.18, top_y + 0.4)

    for item in items:
        x0, y0 = item.x, item.y
        # gate bar under the fingers
        first, last = x0 + item.gate_x(0), x0 + item.gate_x(item.ng - 1)
        rect(POLY, x0 + 0.34, y0 - 0.48, x0 + item.width - 0.34, y0 - 0.10)
        for k in range(item.ng):
            square(CONT, x0 + item.gate_x(k), y0 - 0.33, 0.16)
        if item.dummy:
            rect(M1, x0 + 0.07, y0 - 0.46, x0 + item.width - 0.07, y0 - 0.20)
            for k in range(item.ng + 1):
                sx = x0 + item.strip_x(k)
                rect(M1, sx - 0.08, y0 - 0.25, sx + 0.08, y0 + 0.1)
        else:
            rect(M1, first - 0.13, y0 - 0.46, last + 0.13, y0 - 0.20)
            gx = snap((first + last) / 2)
            bus_y = gate_bus[item.gate]
            rect(M1, gx - STUB / 2, bus_y, gx + STUB / 2, y0 - 0.3)
            via1(gx, bus_y)
            reach.setdefault((item.gate, bus_y), []).append(gx)

        # source and drain columns up to their buses or the tap strip
        for k, net in enumerate(item.strips):
            sx = x0 + item.strip_x(k)
            if net == tap_net:
                rect(M1, sx - STUB / 2, y0 + item.height - 0.1, sx + STUB / 2, tap_y)
            else:
                bus_y = top_bus[net]
                rect(M1, sx - STUB / 2, y0 + item.height - 0.1, sx + STUB / 2, bus_y)
                via1(sx, bus_y)
                reach.setdefault((net, bus_y), []).append(sx)
    for (net, bus_y), xs in reach.items():
        add_bus(net, bus_y, min(xs) - 1.0, max(xs) + 1.0)
    return left, right, tap_y


def tap_strip(kind, y, x0, x1):
    """Horizontal substrate (p) or well (n) tie, contacts every 0.36 um."""
    rect(ACTIV, x0, y - TAP / 2, x1, y + TAP / 2)
    rect(M1, x0 + 0.05, y - 0.14, x1 - 0.05, y + 0.14)
    if kind == "p":
        rect(PSD, x0 - 0.1, y - TAP / 2 - 0.1, x1 + 0.1, y + TAP / 2 + 0.1)
    n = int((x1 - x0 - 0.30) / 0.36) + 1
    start = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        square(CONT, start + i * 0.36, y, 0.16)


def tap_column(kind, x, y0, y1, crossings):
    rect(ACTIV, x - TAP / 2, y0, x + TAP / 2, y1)
    rect(M1, x - 0.14, y0 + 0.05, x + 0.14, y1 - 0.05)
    if kind == "p":
        rect(PSD, x - TAP / 2 - 0.1, y0 - 0.1, x + TAP / 2 + 0.1, y1 + 0.1)
    n = int((y1 - y0 - 0.30) / 0.36) + 1
    start = (y0 + y1) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        y = start + i * 0.36
        # the strips that cross the column bring their own contacts
        if all(abs(y - yc) > 0.6 for yc in crossings):
            square(CONT, x, y, 0.16)


def ring(kind, strips, x0, x1):
    """Tap strips at the given heights, closed by two columns into a ring."""
    for y in strips:
        tap_strip(kind, y, x0, x1)
    y0, y1 = min(strips) - TAP / 2, max(strips) + TAP / 2
    tap_column(kind, x0 + TAP / 2, y0, y1, strips)
    tap_column(kind, x1 - TAP / 2, y0, y1, strips)


def trunk(net, x):
    """Metal3 column at x joining every bus of the net that reaches x."""
    ys = [y for y, x0, x1 in buses[net] if x0 <= x <= x1]
    assert len(ys) >= 2, net
    rect(M3, x - TRUNK / 2, min(ys) - PAD / 2, x + TRUNK / 2, max(ys) + PAD / 2)
    for y in ys:
        via2(x, y)


def stretch(net, x):
    """Extends every bus of the net sideways to x, where its trunk runs."""
    for i, (y, x0, x1) in enumerate(buses[net]):
        nx0, nx1 = min(x0, x - PAD / 2), max(x1, x + PAD / 2)
        rect(M2, nx0, y - BUS / 2, nx1, y + BUS / 2)
        buses[net][i] = (y, nx0, nx1)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    PCELLS.mkdir(parents=True, exist_ok=True)

    def pmos(w, l, ng, gate, strips):
        return Mos("pmosHV", w, l, ng, gate, strips)

    def nmos(w, l, ng, gate, strips):
        return Mos("nmosHV", w, l, ng, gate, strips)

    def alternate(ng, source, drain):
        return [source if k % 2 == 0 else drain for k in range(ng + 1)]

    # resistors: xr1 and xr2 as abba about the axis between two dummies, xrc folded to the right
    y = 0.0
    r_len, rc_len = 57.75, 57.6
    loads = [Res(r_len, "VIN") for _ in range(3)] + [Res(r_len, "OUTP"), Res(r_len, "OUTN"), Res(r_len, "VIN")]
    place(loads, y, pitch=2.0)
    dummies, loads = [loads[0], loads[-1]], loads[1:-1]
    fold = [Res(rc_len, None) for _ in range(8)]
    for i, stripe in enumerate(fold):
        stripe.x, stripe.y = snap(6.5 + 2.0 * i), y
        top.add(gdstk.Reference(stripe.cell(), (stripe.x, stripe.y)))
    fold[0].top_net, fold[-1].top_net = "vcas", "nbias"

    def head(stripe, upper):
        hy = stripe.y + (stripe.height + 0.28 if upper else -0.28)
        return stripe.x + 0.5, hy

    # dummies shorted over their own body, so the match drops them
    for stripe in dummies:
        (ax, ay), (bx, by) = head(stripe, False), head(stripe, True)
        rect(M1, ax - 0.2, ay, bx + 0.2, by)

    # bottom links: xr2 in metal1 next door, xr1 in metal2 across it
    (ax, ay), (bx, by) = head(loads[1], False), head(loads[2], False)
    rect(M1, ax, ay - 0.15, bx, by + 0.15)
    (ax, ay), (bx, by) = head(loads[0], False), head(loads[3], False)
    via1(ax, ay)
    via1(bx, by)
    rect(M2, ax, ay - BUS / 2, bx, by + BUS / 2)
    for i in range(7):
        upper = i % 2 == 1
        (ax, ay), (bx, by) = head(fold[i], upper), head(fold[i + 1], upper)
        rect(M1, ax, ay - 0.15, bx, by + 0.15)

    res_nets = ["OUTN", "OUTP", "VIN", "vcas", "nbias"]
    res_top = y + r_len + 1.2
    res_bus = {net: res_top + i * BUS_PITCH for i, net in enumerate(res_nets)}
    for net, bus_y in res_bus.items():
        add_bus(net, bus_y, -6.0, fold[-1].x + 1.0)
    for stripe in dummies + loads + [fold[0], fold[-1]]:
        hx, hy = head(stripe, True)
        bus_y = res_bus[stripe.top_net]
        rect(M1, hx - STUB / 2, hy, hx + STUB / 2, bus_y)
        via1(hx, bus_y)

    # nmos region, from the latch pair next to its loads up to the sinks
    half = 29.0
    n_taps = [res_top + len(res_nets) * BUS_PITCH + 2.5]

    def next_row(tap_y, gate_nets):
        return tap_y + 0.75 + (len(gate_nets) - 1) * BUS_PITCH + ROW_GATE

    def add_rows(taps, rows):
        for row, gates, nets, tap_net in rows:
            *_, tap = mos_row(row, next_row(taps[-1], gates), gates, nets, tap_net)
            taps.append(tap)

    n_dummy = lambda w, l: Mos("nmosHV", w, l, 1, "GND", ["GND", "GND"], dummy=True)
    latch_pair = [
        n_dummy(10, 0.7),
        nmos(6, 2, 1, "vcas", ["fold1", "OUTN"]),
        nmos(10, 0.7, 1, "OUTP", ["latch", "OUTN"]),
        nmos(10, 0.7, 1, "OUTN", ["latch", "OUTP"]),
        nmos(10, 0.7, 1, "OUTN", ["OUTP", "latch"]),
        nmos(10, 0.7, 1, "OUTP", ["OUTN", "latch"]),
        nmos(6, 2, 1, "vcas", ["OUTP", "fold2"]),
        n_dummy(10, 0.7),
    ]
    # xxt in two halves of four fingers, which the match merges
    latch_tail = [
        nmos(2, 0.45, 1, "RANGE", ["latch", "inject"]),
        nmos(23.2, 8, 4, "nbias", alternate(4, "GND", "latch")),
    ]
    sink_bias = [
        nmos(12, 8, 2, "nbias", ["GND", "nbias", "GND"]),
        nmos(23.2, 8, 4, "nbias", alternate(4, "GND", "latch")),
    ]
    s1 = lambda: nmos(12, 8, 2, "nbias", ["GND", "fold1", "GND"])
    s2 = lambda: nmos(12, 8, 2, "nbias", ["GND", "fold2", "GND"])
    sinks = ["nbias"], ["fold1", None, "fold2"], "GND"
    add_rows(n_taps, [
        # the latch and vcas buses keep the two outputs apart
        (latch_pair, ["OUTP", "vcas", "OUTN"], ["fold1", "OUTN", "latch", "OUTP", "fold2"], "GND"),
        (latch_tail, ["nbias", "RANGE"], ["latch", "inject"], "GND"),
        (sink_bias, ["nbias"], ["latch", "nbias"], "GND"),
        # sinks as a 2 x 4 common centroid, a dummy at each end of a row
        ([n_dummy(6, 8), s1(), s2(), n_dummy(6, 8)], *sinks),
        ([n_dummy(6, 8), s2(), s1(), n_dummy(6, 8)], *sinks),
        ([n_dummy(6, 8), s1(), s2(), n_dummy(6, 8)], *sinks),
        ([n_dummy(6, 8), s2(), s1(), n_dummy(6, 8)], *sinks),
    ])
    ring("p", n_taps, -half, half)
    rect(TGO, -half - 0.6, n_taps[0] - 0.9, half + 0.6, n_taps[-1] + 0.9)

    # pmos region: input pair abba with dummies, then the bias mirrors
    p_taps = [n_taps[-1] + 5.0]
    a = lambda: pmos(40, 1, 2, "INP", ["tail", "fold1", "tail"])
    b = lambda: pmos(40, 1, 2, "INN", ["tail", "fold2", "tail"])
    p_dummy = lambda: Mos("pmosHV", 20, 1, 1, "VIN", ["VIN", "VIN"], dummy=True)
    add_rows(p_taps, [
        ([p_dummy(), a(), b(), b(), a(), a(), b(), b(), a(), p_dummy()],
         ["INP", "INN"], ["fold1", "tail", "fold2"], "VIN"),
        ([pmos(32, 4, 8, "IB", alternate(8, "VIN", "tail")), pmos(20, 4, 4, "IB", alternate(4, "VIN", "IB"))],
         ["IB"], ["tail", "IB"], "VIN"),
        ([pmos(16.4, 4, 8, "IB", alternate(8, "VIN", "inject")), pmos(8, 4, 2, "IB", alternate(2, "VIN", "vcas"))],
         ["IB"], ["vcas", "inject"], "VIN"),
    ])
    ring("n", p_taps, -half, half)
    rect(NWELL, -half - 1.0, p_taps[0] - TAP / 2 - 1.0, half + 1.0, p_taps[-1] + TAP / 2 + 1.0)
    rect(TGO, -half - 1.3, p_taps[0] - 1.6, half + 1.3, p_taps[-1] + 1.6)

    # latch outputs: short trunks inside the ring, from the loads to the pair
    for net, side in (("OUTN", -1), ("OUTP", 1)):
        x = side * 11.0
        stretch(net, x)
        trunk(net, x)

    # the rest outside the rings, fold1 and fold2 mirrored
    left = {"fold1": 1, "tail": 2, "nbias": 3, "inject": 4, "IB": 5}
    right = {"fold2": 1, "vcas": 2, "latch": 3}
    for side, nets in ((-1, left), (1, right)):
        for net, i in nets.items():
            x = side * (half + 0.5 + i * TRUNK_PITCH)
            stretch(net, x)
            trunk(net, x)

    # supply: the well ring's right column down to the resistor heads
    vin_x = half - TAP / 2
    stretch("VIN", vin_x)
    (vin_y, *_), = buses["VIN"]
    rect(M3, vin_x - TRUNK / 2, vin_y - PAD / 2, vin_x + TRUNK / 2, p_taps[0] + PAD / 2)
    via2(vin_x, vin_y)
    via1(vin_x, p_taps[0])
    via2(vin_x, p_taps[0])
    rect(M2, vin_x - PAD / 2, p_taps[0] - 0.3, vin_x + PAD / 2, p_taps[0] + 0.3)

    # ports
    label("VIN", M1, 0.0, p_taps[-1])
    label("GND", M1, 0.0, n_taps[0])
    for net in ("INP", "INN", "RANGE", "IB"):
        y_bus, x0, x1 = buses[net][0]
        label(net, M2, (x0 + x1) / 2, y_bus)
    for net in ("OUTP", "OUTN"):
        y_bus, x0, x1 = buses[net][0]
        label(net, M2, (x0 + x1) / 2 + 3.0, y_bus)

    library.add(top)
    library.write_gds(str(OUT / f"{CELL}.gds"))
    print(f"layout: {OUT / (CELL + '.gds')}")


if __name__ == "__main__":
    main()
