import argparse
import math
import os
import re
import sys
from collections import namedtuple

import numpy as np

from .waves import (
    MeasureError,
    answer_time,
    loop_margins,
    band,
    crossings,
    cycle_window,
    edge_delays,
    excursion,
    extremes,
    peak_slew,
    read,
    require,
    rise_through,
    ringing_pp,
    ripple_pp,
    switching_frequency,
    tracking_rate,
    trip_points,
    window_mean,
)


def steady(data, iload, cycles=5, path=""):
    if not iload > 0:
        raise MeasureError("--iload must be positive")
    if cycles < 1:
        raise MeasureError("--cycles must be at least 1")
    t, vout, lx, il, vin, ivin, pvin, ipvin = require(
        data, ["time", "vout", "lx", "il", "vin", "ivin", "pvin", "ipvin"], path)

    # cycles start where lx rises through 3/4 of pvin, re-armed only below 1/4, so
    # lx ringing about vout after the zero-current detector opens Mn starts none
    threshold = 0.75 * np.mean(pvin)
    hysteresis = 0.5 * np.mean(pvin)
    window = cycle_window(t, lx, threshold, cycles=cycles, hysteresis=hysteresis)
    frequency = switching_frequency(t, lx, threshold, cycles=cycles, hysteresis=hysteresis)

    # iload - il also holds the output capacitor's current, so only its mean
    # over whole cycles equals the mean linear current
    linear = band(t, iload - il, window)

    power_in = window_mean(t, vin * ivin + pvin * ipvin, window)
    if not power_in > 0:
        raise MeasureError(f"input power {power_in:g} W is not positive")
    return {
        "ripple_mv": 1e3 * ripple_pp(t, vout, window),
        "fsw_mhz": frequency / 1e6,
        "buck_share_pct": 100 * window_mean(t, il, window) / iload,
        "band_centre_ma": 1e3 * linear.centre,
        "band_width_ma": 1e3 * linear.width,
        "efficiency_pct": 100 * window_mean(t, vout, window) * iload / power_in,
        "vout_excursion_mv": 1e3 * excursion(t, vout, window),
    }


def _first_after(times, moment, what):
    later = times[times > moment]
    if len(later) == 0:
        raise MeasureError(f"{what} not found after {moment:g} s")
    return float(later[0])


def step(data, cutoff=30e6, after=500e-9, release=2e-6, empty=10e-6, settle=200e-9, path=""):
    if not (cutoff > 0 and after > 0 and release > 0 and empty > 0 and settle > 0):
        raise MeasureError("--cutoff, --after, --release, --empty and --settle must be positive")
    t, vout, il, iload = require(data, ["time", "vout", "il", "iload"], path)

    # each load edge spans its 10 to 90 % crossings
    low, high = float(iload.min()), float(iload.max())
    if not high > low:
        raise MeasureError("the load never steps")
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    rise_start = _first_after(crossings(t, iload, ten, 1)[0], -math.inf, "rising load edge")
    rise_end = _first_after(crossings(t, iload, ninety, 1)[0], rise_start, "end of the rising load edge")
    fall_start = _first_after(crossings(t, iload, ninety, -1)[0], rise_end, "falling load edge")
    fall_end = _first_after(crossings(t, iload, ten, -1)[0], fall_start, "end of the falling load edge")

    # the 10 to 90 % span is 80 % of the edge, so each edge begins an eighth
    # of that span before its 10 % crossing
    rise_begin = rise_start - (rise_end - rise_start) / 8
    fall_begin = fall_start - (fall_end - fall_start) / 8
    settled = window_mean(t, vout, (rise_begin - settle, rise_begin))

    # each edge's part runs until the next edge begins, so the rise after the
    # step and the dip once the inductor empties after the release both count
    parts = {"rise": (rise_begin, fall_begin), "fall": (fall_begin, float(t[-1]))}
    figures = {}
    for name, window in parts.items():
        low, high = extremes(t, vout, window)
        figures[f"undershoot_{name}_mv"] = 1e3 * (settled - low)
        figures[f"overshoot_{name}_mv"] = 1e3 * (high - settled)
    figures["undershoot_mv"] = max(figures["undershoot_rise_mv"], figures["undershoot_fall_mv"])
    figures["overshoot_mv"] = max(figures["overshoot_rise_mv"], figures["overshoot_fall_mv"])

    rise = ringing_pp(t, vout, (rise_start, rise_end + after), cutoff)
    fall = ringing_pp(t, vout, (fall_start, fall_end + after), cutoff)

    # after the release the inductor empties through mn. A damped inductor
    # current creeps toward zero without crossing it, so the window opens as
    # it first falls through a small threshold
    emptied = _first_after(crossings(t, il, empty, -1)[0], fall_end,
                           f"inductor current falling through {empty:g} A")
    figures.update({
        "ringing_rise_mv": 1e3 * rise,
        "ringing_fall_mv": 1e3 * fall,
        "ringing_mv": 1e3 * max(rise, fall),
        "release_ringing_mv": 1e3 * ripple_pp(t, vout, (emptied, emptied + release)),
        "empty_us": 1e6 * (emptied - fall_end),
    })

    # stage 2's wind-up, only from decks that write v2
    if "v2" in data:
        v2 = data["v2"]
        rest = window_mean(t, v2, (rise_begin - settle, rise_begin))
        figures["v2_rise_mv"] = 1e3 * (extremes(t, v2, parts["rise"])[1] - rest)
    return figures


Gate = namedtuple("Gate", "name voltage current edges", defaults=(("rise", "fall"),))


def gate(text):
    text, at, edge = text.partition("@")
    name, equals, columns = text.partition("=")
    columns = columns.split(",")
    if not (equals and re.fullmatch(r"\w+", name) and len(columns) == 2 and all(columns)):
        raise MeasureError(f"--gate {text!r} is not NAME=VOLTAGE_COLUMN,CURRENT_COLUMN")
    if at and edge not in ("rise", "fall"):
        raise MeasureError(f"--gate edge {edge!r} is neither rise nor fall")
    return Gate(name, *columns, (edge,) if at else ("rise", "fall"))


def output(data, rise, fall, edge, settle=200e-9, path="", gates=()):
    if not (edge > 0 and settle > 0):
        raise MeasureError("--edge and --settle must be positive")
    if not rise + edge <= fall:
        raise MeasureError("the falling edge must start after the rising edge ends")

    # each gate is judged over the load edge and the 100 ns after it
    after = 100e-9
    if gates and not rise + edge + after <= fall:
        raise MeasureError("the falling edge must start after the rising edge's gate span")
    names = [entry.name for entry in gates]
    if len(set(names)) != len(names):
        raise MeasureError(f"repeated gate name in {names}")
    t, vout, iload, istage = require(data, ["time", "vout", "iload", "istage"], path)

    # K over each ramp's second half, in mS/ns (1e6 S/s)
    figures = {}
    edges = (("rise", rise, 1), ("fall", fall, -1))
    rests = {}
    for name, start, sign in edges:
        rests[name] = window_mean(t, vout, (start - settle, start))
        figures[f"answer_{name}_ns"] = 1e9 * answer_time(t, iload, istage, start, edge, sign)
        figures[f"k_{name}_ms_per_ns"] = 1e-6 * tracking_rate(
            t, vout, istage, (start + edge / 2, start + edge), rests[name], sign)

    for entry in gates:
        voltage, drive = require(data, [entry.voltage, entry.current], path)
        for name, start, sign in edges:
            if name not in entry.edges:
                continue
            span = (start, start + edge + after)
            rest = window_mean(t, drive, (start - settle, start))
            peak = extremes(t, drive, span)[1]
            if not peak > rest:
                raise MeasureError(
                    f"gate {entry.name}: {entry.current} never rises past its rest of {rest:g} A "
                    f"on the {name} edge")

            # the trigger is where the drive has risen by a tenth of its swing
            # to the peak, and the window is the output's departure there
            try:
                trigger = rise_through(t, drive, rest + 0.1 * (peak - rest), span)
            except MeasureError as error:
                raise MeasureError(f"gate {entry.name}, {name} edge, {entry.current}: {error}") from None
            departure = sign * (rests[name] - np.interp(trigger, t, vout))
            figures[f"{entry.name}_slew_{name}_mv_per_ns"] = 1e-6 * peak_slew(t, voltage, span)
            figures[f"{entry.name}_drive_peak_{name}_ua"] = 1e6 * peak
            figures[f"{entry.name}_drive_100ns_{name}_ua"] = 1e6 * np.interp(start + 100e-9, t, drive)
            figures[f"{entry.name}_window_{name}_mv"] = 1e3 * departure
    return figures


def comparator(data, split, path=""):
    t, inp, inn, cmp, vin = require(data, ["time", "inp", "inn", "cmp", "vin"], path)
    level = np.mean(vin) / 2
    difference = inp - inn

    triangle = t < split
    ramp = t >= split
    if triangle.sum() < 2 or ramp.sum() < 2:
        raise MeasureError(f"--split {split:g} s leaves no triangle or no ramp part")
    up, down = trip_points(t[triangle], difference[triangle], cmp[triangle], level)
    rise, fall = edge_delays(t[ramp], difference[ramp], cmp[ramp], level, up, down)
    return {
        "trip_up_mv": 1e3 * up,
        "trip_down_mv": 1e3 * down,
        "offset_mv": 1e3 * (up + down) / 2,
        "hysteresis_mv": 1e3 * (up - down) / 2,
        "delay_rise_ns": 1e9 * rise,
        "delay_fall_ns": 1e9 * fall,
    }


def igamma(data, path=""):
    t, iload, cmp, vin = require(data, ["time", "iload", "cmp", "vin"], path)
    up, down = trip_points(t, iload, cmp, np.mean(vin) / 2)
    return {
        "trip_up_ma": 1e3 * up,
        "trip_down_ma": 1e3 * down,
        "igamma_ma": 1e3 * (up + down) / 2,
        "band_ma": 1e3 * (up - down),
    }


LOOPS = ("outer", "x", "mn")
# the transient-enhancement path's own loops, read with the detector held
# in conduction (review item T2); judged apart from the linear loops, both or
# neither
ENHANCEMENT = ("ep_source", "ep_sink")


def margins_of(data, names, path, figures):
    frequency = require(data, ["frequency"], path)[0]
    closed = []
    for name in names:
        gain, phase = require(data, [f"{name}_db", f"{name}_ph"], path)
        margins = loop_margins(frequency, gain, phase)
        if margins is None:
            figures[f"{name}_closed"] = 0
            continue
        figures[f"{name}_closed"] = 1
        figures[f"{name}_pm_deg"] = margins.phase_margin
        figures[f"{name}_ugf_mhz"] = margins.ugf / 1e6
        if math.isfinite(margins.gain_margin):
            figures[f"{name}_gm_db"] = margins.gain_margin
        closed.append(margins)
    return closed


def loop(data, path=""):
    figures = {}
    closed = margins_of(data, LOOPS, path, figures)
    if not closed:
        raise MeasureError("no loop crosses 0 dB")
    figures["phase_margin_deg"] = min(margins.phase_margin for margins in closed)
    # the bench reads them only at zero and sourcing loads, the loads of
    # their row; a row that asks for the figure where it is missing fails
    if not any(f"{name}_db" in data for name in ENHANCEMENT):
        return figures
    closed = margins_of(data, ENHANCEMENT, path, figures)
    if not closed:
        raise MeasureError("neither enhancement loop crosses 0 dB")
    figures["enhancement_pm_deg"] = min(margins.phase_margin for margins in closed)
    return figures


def plain(value):
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.12f}".rstrip("0").rstrip(".")
    return text


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m jeslar_measure",
        description="Figures from a JESLAR bench's wrdata file, printed as 'name = number'.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    kind = kinds.add_parser("steady", help="ripple, frequency, buck share, band and efficiency")
    kind.add_argument("file", nargs="?")
    kind.add_argument("--iload", type=float, required=True, help="load current in A")
    kind.add_argument("--cycles", type=int, default=5, help="whole switching cycles averaged")

    kind = kinds.add_parser(
        "step", help="ringing after each load edge and after the release, and the rise of v2 "
        "where the record holds it")
    kind.add_argument("file", nargs="?")
    kind.add_argument("--cutoff", type=float, default=30e6, help="high-pass corner in Hz")
    kind.add_argument("--after", type=float, default=500e-9,
                      help="time in s judged after each load edge")
    kind.add_argument("--release", type=float, default=2e-6,
                      help="time in s judged once the inductor has emptied")
    kind.add_argument("--empty", type=float, default=10e-6,
                      help="inductor current in A under which the inductor counts as empty")
    kind.add_argument("--settle", type=float, default=200e-9,
                      help="time in s before the rising edge over which the settled output is averaged")

    kind = kinds.add_parser(
        "output", help="answer time and K of the output stage on both load edges, "
        "and the slew, drive and trigger window of each gate named")
    kind.add_argument("file", nargs="?")
    kind.add_argument("--rise", type=float, required=True, help="start of the rising load edge in s")
    kind.add_argument("--fall", type=float, required=True, help="start of the falling load edge in s")
    kind.add_argument("--edge", type=float, required=True, help="length of each load edge in s")
    kind.add_argument("--settle", type=float, default=200e-9,
                      help="time in s before each edge over which the rest output is averaged")
    kind.add_argument("--gate", action="append", default=[],
                      metavar="NAME=VOLTAGE_COLUMN,CURRENT_COLUMN",
                      help="a gate judged on both edges, named with its voltage column and the "
                      "column of its drive current in A, which is positive in the direction that "
                      "turns its device on (into an n-channel gate, out of a p-channel gate). "
                      "Give one for each gate; a trailing @rise or @fall judges it on that edge "
                      "alone.")

    kind = kinds.add_parser("comparator", help="trip points, offset, hysteresis and delays")
    kind.add_argument("file", nargs="?")
    kind.add_argument("--split", type=float, required=True,
                      help="time in s ending the triangle part and starting the ramp part")

    kind = kinds.add_parser("igamma", help="load current at the comparator's trips")
    kind.add_argument("file", nargs="?")

    kind = kinds.add_parser("loop", help="phase margin of the outer, x and mn loops, and of the enhancement loops")
    kind.add_argument("file", nargs="?")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    path = arguments.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("jeslar_measure: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{arguments.kind}.dat")

    try:
        data = read(path)
        if arguments.kind == "steady":
            figures = steady(data, arguments.iload, arguments.cycles, path)
        elif arguments.kind == "step":
            figures = step(data, arguments.cutoff, arguments.after, arguments.release,
                           arguments.empty, arguments.settle, path)
        elif arguments.kind == "output":
            gates = [gate(text) for text in arguments.gate]
            figures = output(data, arguments.rise, arguments.fall, arguments.edge,
                             arguments.settle, path, gates)
        elif arguments.kind == "comparator":
            figures = comparator(data, arguments.split, path)
        elif arguments.kind == "loop":
            figures = loop(data, path)
        else:
            figures = igamma(data, path)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"jeslar_measure {arguments.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {plain(value)}")
    return 0
