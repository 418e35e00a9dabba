#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jeslar_measure import MeasureError, crossings, read, require, trip_points  # noqa: E402
from jeslar_measure.cli import steady as steady_figures  # noqa: E402
from jeslar_measure.waves import loop_margins  # noqa: E402
from model.bench import INDUCTANCE, R_INDUCTOR, R_PVIN, VOUT  # noqa: E402
from model.equations import Buck, ModelError, switching  # noqa: E402

# the typical corner of signoff/jeslar.limits.toml
CORNER = "tt"
TYPICAL_VDD = 1.7

EXTRACTED = "schematic, with the comparator core extracted"
SCHEMATIC = "schematic"
BANDS = {0: "3 mA band", 1: "1 mA band"}
VOUT_LIMITS = (1.067, 1.133)
LOADS = (0.004, 0.006, 0.009, 0.012, 0.015)
COMPARATOR_SPLIT = 10.4e-6
STEADY_NAMES = ["time", "vout", "lx", "il", "vin", "ivin", "pvin", "ipvin"]

SIZE = (6, 3.5)
DPI = 80

# ngspice lines that void a run, as signoff counts them. A failed measure is
# not among them.
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small")
FAILED_MEASURE = re.compile(r"\s*(error: measure|\.?meas(ure)?\s.*failed!)", re.I)

MODEL_NAMES = ["ron_p_ohm", "ron_n_ohm", "hysteresis_mv", "r_m_ohm", "replica_ratio_x1000",
               "igamma_model_ma", "cmp_delay_rise_ns", "cmp_delay_fall_ns", "drv_delay_on_ns",
               "drv_delay_off_ns"]


class PlotError(Exception):
    pass


# run folders

def conditions(name):
    # tt_iload_0.004_range_0.0_vdd_1.6 holds iload 0.004, range 0 and vdd 1.6
    if name == CORNER:
        return {}
    if not name.startswith(CORNER + "_"):
        return None
    found, words = {}, []
    for token in name[len(CORNER) + 1:].split("_"):
        try:
            value = float(token)
        except ValueError:
            words.append(token)
            continue
        if not words:
            return None
        found["_".join(words)] = value
        words = []
    return None if words else found


def find_run(out, bench, **wanted):
    folder = Path(out, "spec", bench)
    matches = []
    for path in sorted(folder.glob(f"{CORNER}*")):
        found = conditions(path.name)
        if found is None or not path.is_dir():
            continue
        if all(name in found and np.isclose(found[name], value, rtol=1e-9, atol=1e-12)
               for name, value in wanted.items()):
            matches.append(path)
    where = " ".join(f"{name}={value:g}" for name, value in wanted.items()) or "no condition"
    if not matches:
        present = sorted(path.name for path in folder.glob("*")) if folder.is_dir() else []
        raise PlotError(f"no {bench} run at {CORNER} with {where} under {folder}; "
                        f"present: {', '.join(present) or 'nothing'}")
    if len(matches) > 1:
        raise PlotError(f"{len(matches)} {bench} runs at {CORNER} with {where}: "
                        f"{', '.join(path.name for path in matches)}")
    return matches[0]


def load(folder, name, names):
    log = Path(folder, "run.log")
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if ERROR.search(line) and not FAILED_MEASURE.match(line):
                raise PlotError(f"{log}: the run failed: {line.strip()}")
    path = str(Path(folder, name))
    data = read(path)
    require(data, names, path)
    return data


def model_parameters(folder):
    log = Path(folder, "command.log")
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    missing = [name for name in MODEL_NAMES if name not in values]
    if missing:
        raise PlotError(f"{log}: missing {', '.join(missing)} (did the model bench fail?)")
    return values


# plotting

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing (pip install -e .[plot])") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def finish(plt, figure, title, caption, png):
    figure.suptitle(title, fontsize=9)
    lines = caption.count("\n") + 1
    figure.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035 + 0.035 * lines, 1, 1), pad=0.4)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def style(axis, xlabel=None, ylabel=None):
    if xlabel:
        axis.set_xlabel(xlabel, fontsize=7)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=7)
    axis.tick_params(labelsize=6.5)
    axis.grid(True, linewidth=0.3)


def ramp(iload):
    peak = iload.max()
    if not peak > 0:
        raise PlotError("the load current never rises")
    start = int(np.flatnonzero(iload > 0.001 * peak)[0])
    end = int(np.flatnonzero(iload >= 0.999 * peak)[0])
    return slice(max(start - 1, 0), end + 1)


def regulation(out, png, supplies=(1.6, 1.8)):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for vdd in supplies:
        folder = find_run(out, "regulation", vdd=vdd)
        data = load(folder, "regulation.dat", ["time", "vout", "iload"])
        shown = ramp(data["iload"])
        axis.plot(1e3 * data["iload"][shown], data["vout"][shown], linewidth=0.5,
                  label=f"VIN {vdd:g} V")
    for number, limit in enumerate(VOUT_LIMITS):
        axis.axhline(limit, linestyle="--", color="0.4", linewidth=0.8,
                     label="limits" if number == 0 else None)
    style(axis, "load current (mA)", "VOUT (V)")
    axis.legend(fontsize=6.5, loc="lower left")
    finish(plt, figure, "VOUT over the 0 to 15 mA load ramp",
           f"{EXTRACTED}, {CORNER} corner, {BANDS[0]}, load ramp of 20 us", png)


def step(out, png, before=0.5e-6, width=2e-6):
    plt = pyplot()
    folder = find_run(out, "step")
    data = load(folder, "step.dat", ["time", "vout", "il", "iload"])
    t, vout, il, iload = (data[name] for name in ("time", "vout", "il", "iload"))
    low, high = float(iload.min()), float(iload.max())
    if not high > low:
        raise PlotError(f"{folder}/step.dat: the load never steps")
    middle = (low + high) / 2
    rises, _ = crossings(t, iload, middle, 1)
    falls, _ = crossings(t, iload, middle, -1)
    if len(rises) == 0 or not np.any(falls > rises[0]):
        raise PlotError(f"{folder}/step.dat: no load step followed by a release")
    edges = [float(rises[0]), float(falls[falls > rises[0]][0])]

    # VOUT is read 100 ns before the middle of the step, at rest, as the bench does
    settled = float(np.interp(edges[0] - 100e-9, t, vout))

    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=SIZE)
    names = [f"step {1e3 * low:.0f} to {1e3 * high:.0f} mA", f"release {1e3 * high:.0f} to {1e3 * low:.0f} mA"]
    for column, (edge, name) in enumerate(zip(edges, names)):
        shown = (t >= edge - before) & (t <= edge - before + width)
        time_us = 1e6 * (t[shown] - edge)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time_us, 1e3 * (vout[shown] - settled), linewidth=0.7)
        top.set_title(name, fontsize=7.5)
        bottom.plot(time_us, 1e3 * iload[shown], linewidth=0.7, label="load")
        bottom.plot(time_us, 1e3 * il[shown], linewidth=0.7, label="inductor")
        style(top, ylabel=f"VOUT - {settled:.3f} V (mV)" if column == 0 else None)
        style(bottom, "time from the edge (us)", "current (mA)" if column == 0 else None)
    axes[1][0].legend(fontsize=6.5, loc="center left")
    finish(plt, figure, "Load step and release",
           f"{EXTRACTED}, {CORNER} corner, {TYPICAL_VDD:g} V, {BANDS[0]}", png)


def loop(out, png, loads=(0.0, 0.015)):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for iload in loads:
        folder = find_run(out, "loop", iload=iload)
        data = load(folder, "loop.dat", ["frequency", "outer_db", "outer_ph"])
        frequency, db, degrees = data["frequency"], data["outer_db"], data["outer_ph"]
        margins = loop_margins(frequency, db, degrees)
        label = f"{1e3 * iload:g} mA"
        if margins is not None:
            label += f", margin {margins.phase_margin:.0f} deg at {margins.ugf / 1e6:.2g} MHz"
        gain.semilogx(frequency, db, linewidth=0.8, label=label)
        phase.semilogx(frequency, degrees, linewidth=0.8)
    gain.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    style(gain, ylabel="gain (dB)")
    style(phase, "frequency (Hz)", "phase (deg)")
    gain.legend(fontsize=6.5, loc="upper right")
    finish(plt, figure, "Outer loop of the linear regulator",
           f"{SCHEMATIC}, {CORNER} corner, {TYPICAL_VDD:g} V, return ratio at the amplifier input", png)


def comparator(out, png, bands=(0, 1), split=COMPARATOR_SPLIT):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for band in bands:
        folder = find_run(out, "comparator", range=band)
        data = load(folder, "comparator.dat", ["time", "inp", "inn", "cmp", "vin"])
        triangle = data["time"] < split
        if triangle.sum() < 10:
            raise PlotError(f"{folder}/comparator.dat: no slow triangle before {1e6 * split:g} us")
        t, difference = data["time"][triangle], (data["inp"] - data["inn"])[triangle]
        cmp = data["cmp"][triangle]
        up, down = trip_points(t, difference, cmp, np.mean(data["vin"]) / 2)
        axis.plot(1e3 * difference, cmp, linewidth=0.8,
                  label=f"{BANDS[band]}, trips at {1e3 * up:+.1f} and {1e3 * down:+.1f} mV")
    style(axis, "INP - INN (mV)", "CMP (V)")
    axis.legend(fontsize=6.5, loc="center right")
    finish(plt, figure, "Comparator transfer",
           f"{EXTRACTED}, {CORNER} corner, {TYPICAL_VDD:g} V, slow triangle of 0.05 mV/ns", png)


def efficiency(out, png, loads=LOADS, supplies=(1.6, 1.8), band=0):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for vdd in supplies:
        values = []
        for iload in loads:
            folder = find_run(out, "steady", iload=iload, vdd=vdd, range=band)
            path = str(folder / "steady.dat")
            figures = steady_figures(load(folder, "steady.dat", STEADY_NAMES), iload, path=path)
            values.append(figures["efficiency_pct"])
        axis.plot(1e3 * np.asarray(loads), values, marker="o", markersize=3, linewidth=0.8,
                  label=f"VIN {vdd:g} V")
    style(axis, "load current (mA)", "efficiency (%)")
    axis.legend(fontsize=6.5, loc="lower right")
    finish(plt, figure, "Efficiency over load",
           f"{EXTRACTED}, {CORNER} corner, {BANDS[band]}", png)


def model_frequency(parameters, vdd, loads):
    igamma = parameters["igamma_model_ma"] * 1e-3
    kept, frequency = [], []
    for iload in loads:
        buck = Buck(vin=vdd - R_PVIN * (iload - igamma), vout=VOUT, iload=iload,
                    inductance=INDUCTANCE, r_inductor=R_INDUCTOR,
                    ron_p=parameters["ron_p_ohm"], ron_n=parameters["ron_n_ohm"],
                    hysteresis=parameters["hysteresis_mv"] * 1e-3, r_m=parameters["r_m_ohm"],
                    replica=parameters["replica_ratio_x1000"] * 1e-3, igamma=igamma,
                    delay_up=(parameters["cmp_delay_rise_ns"] + parameters["drv_delay_on_ns"]) * 1e-9,
                    delay_down=(parameters["cmp_delay_fall_ns"] + parameters["drv_delay_off_ns"]) * 1e-9)
        try:
            point = switching(buck)
        except ModelError:
            continue
        # under the band's top the inductor current reaches zero each cycle,
        # which the model does not describe
        if iload < igamma + point.band / 2:
            continue
        kept.append(iload)
        frequency.append(point.fsw)
    return np.asarray(kept), np.asarray(frequency)


def fsw(out, model_out, png, loads=LOADS, bands=(0, 1), vdd=TYPICAL_VDD):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    skipped = []
    grid = np.arange(0.5e-3, max(loads) + 1e-6, 0.1e-3)
    for band, colour in zip(bands, ("C0", "C1")):
        measured = []
        for iload in loads:
            folder = find_run(out, "steady", iload=iload, vdd=vdd, range=band)
            path = str(folder / "steady.dat")
            data = load(folder, "steady.dat", STEADY_NAMES)
            try:
                figures = steady_figures(data, iload, path=path)
            except MeasureError as error:
                print(f"plot_datasheet fsw: {1e3 * iload:g} mA, {BANDS[band]} left out: {error}",
                      file=sys.stderr)
                skipped.append(f"{1e3 * iload:g} mA ({BANDS[band]})")
                continue
            measured.append((1e3 * iload, figures["fsw_mhz"]))

        parameters = model_parameters(find_run(model_out, "model", range=band))
        model_loads, model_fsw = model_frequency(parameters, vdd, grid)
        if len(model_loads) == 0:
            raise PlotError(f"the model switches at no load up to {1e3 * max(loads):g} mA in the {BANDS[band]}")
        axis.plot(1e3 * model_loads, model_fsw / 1e6, color=colour, linewidth=0.8,
                  label=f"model, {BANDS[band]}")
        if measured:
            current, frequency = zip(*measured)
            axis.plot(current, frequency, "o", color=colour, markersize=3.5,
                      label=f"transistors, {BANDS[band]}")
    style(axis, "load current (mA)", "switching frequency (MHz)")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=6.5, loc="best")
    left_out = ("left out, as the buck does not switch: " + ", ".join(skipped)) if skipped \
        else "the buck switches at every load"
    finish(plt, figure, "Switching frequency over load",
           f"points: {EXTRACTED}; lines: model, parameters from the model bench\n"
           f"{CORNER} corner, {vdd:g} V; {left_out}", png)


def numbers(text):
    try:
        return tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers with commas") from None


def parse(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim run folders")
    figures = parser.add_subparsers(dest="figure", required=True)

    def add(name, help, sim):
        figure = figures.add_parser(name, help=help)
        figure.add_argument("out", help=f"--out folder of the {sim}")
        if name == "fsw":
            figure.add_argument("model", help="--out folder of the model sim")
        figure.add_argument("png")
        return figure

    add("regulation", "VOUT over the load ramp", "regulation sim").add_argument(
        "--vdd", type=numbers, default=(1.6, 1.8))
    add("step", "load step and release", "step sim")
    add("loop", "gain and phase of the outer loop", "loop sim").add_argument(
        "--loads", type=numbers, default=(0.0, 0.015))
    add("comparator", "comparator transfer in both bands", "comparator sim")
    figure = add("efficiency", "efficiency over load", "steady sweep")
    figure.add_argument("--loads", type=numbers, default=LOADS)
    figure.add_argument("--vdd", type=numbers, default=(1.6, 1.8))
    add("fsw", "switching frequency over load, transistors and model",
        "steady sweep at 1.7 V").add_argument("--loads", type=numbers, default=LOADS)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        if arguments.figure == "regulation":
            regulation(arguments.out, arguments.png, arguments.vdd)
        elif arguments.figure == "step":
            step(arguments.out, arguments.png)
        elif arguments.figure == "loop":
            loop(arguments.out, arguments.png, arguments.loads)
        elif arguments.figure == "comparator":
            comparator(arguments.out, arguments.png)
        elif arguments.figure == "efficiency":
            efficiency(arguments.out, arguments.png, arguments.loads, arguments.vdd)
        else:
            fsw(arguments.out, arguments.model, arguments.png, arguments.loads)
    except (PlotError, MeasureError, ModelError) as error:
        print(f"plot_datasheet {arguments.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
