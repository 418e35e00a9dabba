"""The model's bench: block benches at the corner, the model, and the whole
circuit at 15 mA for the switching frequency the model is judged on.

Any failed simulation or missing figure exits 1.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from jeslar_measure.cli import comparator as comparator_figures
from jeslar_measure.cli import steady as steady_figures
from jeslar_measure.waves import MeasureError, read

from . import equations
from .extract import (TabulatedImpedance, fit_error, noise_density, output_admittance,
                      output_capacitance)
from .spice import SimulationError, figures, mismatch_header, prepare, print_figures, run

# the bench's inductor and its series resistance (architecture, section
# "Operation"; benches/board.sp)
INDUCTANCE = 130e-6
R_INDUCTOR = 13.6
# supply resistance from the bench's source to the die (benches/board.sp):
# 0.2 ohm on PVIN and its 0.1 ohm pad
R_PVIN = 0.3
VOUT = 1.1
ILOAD = 15e-3
# the linear regulator's operating point for its block bench: the
# architecture's I_gamma, the band's centre
IGAMMA_PLAN = 2e-3
# the output capacitance from where it alone sets the admittance; G_0 and K
# fitted where the first harmonics of the switching frequency fall; noise
# integrated over the band that a filter supply cares about
CAP_LOW, CAP_HIGH = 300e6, 1e9
FIT_LOW, FIT_HIGH = 1e6, 5e6
NOISE_LOW, NOISE_HIGH = 10.0, 10e6
# the I_gamma spread: the comparator's offset and the replica's ratio over
# fixed-seed mismatch samples of the kit's mismatch sections, in the typical
# corner's 3 mA band run only; mismatch hardly depends on the band, and the
# other corners give I_gamma's process spread
SPREAD_CORNER = "tt"
SPREAD_SEEDS = {"spread_one": 11, "spread_two": 12, "spread_three": 13, "spread_four": 14,
                "spread_five": 15, "spread_six": 16, "spread_seven": 17, "spread_eight": 18}
# block runs take seconds, the whole circuit minutes
BLOCK_TIMEOUT = 900
# the comparator bench's split between its slow triangle and its ramps, s
COMPARATOR_SPLIT = 10.4e-6
WHOLE_TIMEOUT = 3600


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_RANGE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {missing} (run this under signoff)")
    values = {name: os.environ[name] for name in names}
    try:
        vdd = float(values["SIGNOFF_VDD"])
        band = int(float(values["SIGNOFF_RANGE"]))
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_VDD or SIGNOFF_RANGE: {error}") from None
    if band not in (0, 1):
        raise SimulationError(f"SIGNOFF_RANGE = {band}, 0 or 1 expected")
    return values, vdd, band


class Runner:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root

    def deck(self, deck, name, params, timeout):
        path = prepare(Path(self.root, deck), self.folder, name, params, self.header,
                       self.netlist, self.root)
        return run(path, timeout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        values, vdd, band = environment()
        runner = Runner(values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"],
                        values["SIGNOFF_NETLIST"], os.getcwd())
        printed = evaluate(runner, vdd, band, values["SIGNOFF_CORNER"])
    except (SimulationError, equations.ModelError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return print_figures(printed, "model bench")


def evaluate(runner, vdd, band, corner):
    folder = Path(runner.folder)
    out = {}

    # 1. driver: each edge's delay from CMP to LX, and R_on
    text = runner.deck("benches/driver.sp", "driver", {"vdd": vdd}, BLOCK_TIMEOUT)
    driver = figures(text, ["delay_on_ns", "delay_off_ns", "ron_p_ohm", "ron_n_ohm"], "driver")

    # 2. linear regulator at the plan's I_gamma: sense path, Z(jw), noise
    runner.deck("benches/model/linear.sp", "linear", {"vdd": vdd, "iload": IGAMMA_PLAN},
                BLOCK_TIMEOUT)
    op = figures(Path(folder, "linear_op.txt").read_text(), OP_NAMES, "linear_op.txt")
    capacitance = output_capacitance(folder / "linear_ac.dat", CAP_LOW, CAP_HIGH)
    loop = output_admittance(folder / "linear_ac.dat", FIT_LOW, FIT_HIGH, capacitance)
    impedance = TabulatedImpedance(folder / "linear_ac.dat")
    frequency, density = noise_density(folder / "linear_noise.dat")

    # 3. comparator, its ramps at the linear current's slopes times R_m r,
    # from the operating point that the sense path gives before the offset
    # is known
    plain = sense_of(op, 0.0)
    inductor = ILOAD - equations.igamma(plain)
    vin = vdd - R_PVIN * inductor
    up = equations.slope_on(vin, VOUT, inductor, INDUCTANCE, R_INDUCTOR, driver["ron_p_ohm"])
    down = equations.slope_off(VOUT, inductor, INDUCTANCE, R_INDUCTOR, driver["ron_n_ohm"])
    comparator_params = {"vdd": vdd, "range": band,
                         "slope_up": f"{down * plain.r_m * plain.replica:.6g}",
                         "slope_down": f"{up * plain.r_m * plain.replica:.6g}"}
    runner.deck("benches/comparator.sp", "comparator", comparator_params, BLOCK_TIMEOUT)
    cmp = comparator_figures(read(str(folder / "comparator.dat")), COMPARATOR_SPLIT,
                             str(folder / "comparator.dat"))

    # the model
    sense = sense_of(op, cmp["offset_mv"] * 1e-3)
    igamma = equations.igamma(sense)
    buck = equations.Buck(
        vin=vdd - R_PVIN * (ILOAD - igamma), vout=VOUT, iload=ILOAD,
        inductance=INDUCTANCE, r_inductor=R_INDUCTOR,
        ron_p=driver["ron_p_ohm"], ron_n=driver["ron_n_ohm"],
        hysteresis=cmp["hysteresis_mv"] * 1e-3, r_m=sense.r_m, replica=sense.replica,
        igamma=igamma,
        delay_up=(cmp["delay_rise_ns"] + driver["delay_on_ns"]) * 1e-9,
        delay_down=(cmp["delay_fall_ns"] + driver["delay_off_ns"]) * 1e-9)
    point = equations.switching(buck)
    ripple, _, _ = equations.ripple(point, impedance)

    # I_gamma's spread over mismatch samples, at tt in the 3 mA band
    if band == 0 and corner == SPREAD_CORNER:
        out.update(spread(runner, vdd, comparator_params))

    # 4. the transistors at 15 mA
    runner.deck("benches/steady.sp", "steady",
                {"vdd": vdd, "range": band, "iload": "15m"},
                WHOLE_TIMEOUT)
    transistors = steady_figures(read(str(folder / "steady.dat")), ILOAD,
                                 path=str(folder / "steady.dat"))

    fsw_transistors = transistors["fsw_mhz"] * 1e6
    figures_out = {
        "fsw_error_pct": 100 * abs(point.fsw - fsw_transistors) / fsw_transistors,
        "fsw_model_mhz": point.fsw / 1e6,
        "fsw_transistor_mhz": transistors["fsw_mhz"],
        "ripple_model_mv": ripple * 1e3,
        "ripple_first_order_mv": equations.ripple_slow_loop(point, loop) * 1e3,
        "ripple_transistor_mv": transistors["ripple_mv"],
        "band_model_ma": point.band * 1e3,
        "band_transistor_ma": transistors["band_width_ma"],
        "igamma_model_ma": igamma * 1e3,
        "band_centre_transistor_ma": transistors["band_centre_ma"],
        "noise_uv_rms": 1e6 * equations.noise_rms(frequency, density, NOISE_LOW, NOISE_HIGH),
        # parameters
        "t_on_ns": point.t_on * 1e9,
        "t_off_ns": point.t_off * 1e9,
        "slope_on_ma_per_us": point.slope_on * 1e-3,
        "slope_off_ma_per_us": point.slope_off * 1e-3,
        "hysteresis_mv": cmp["hysteresis_mv"],
        "offset_mv": cmp["offset_mv"],
        "cmp_delay_rise_ns": cmp["delay_rise_ns"],
        "cmp_delay_fall_ns": cmp["delay_fall_ns"],
        "drv_delay_on_ns": driver["delay_on_ns"],
        "drv_delay_off_ns": driver["delay_off_ns"],
        "ron_p_ohm": driver["ron_p_ohm"],
        "ron_n_ohm": driver["ron_n_ohm"],
        "r_m_ohm": sense.r_m,
        "replica_ratio_x1000": sense.replica * 1e3,
        "subtraction_ua": sense.subtraction * 1e6,
        "idle_ua": sense.idle * 1e6,
        "g0_ms": loop.g0 * 1e3,
        "k_ms_per_us": loop.k * 1e-3,
        "c_out_pf": loop.capacitance * 1e12,
        "fit_error_pct": 100 * fit_error(folder / "linear_ac.dat", loop, FIT_LOW, FIT_HIGH),
    }
    figures_out.update(out)
    return figures_out


def sense_of(op, offset):
    """The sense path's parameters from the linear bench's operating point."""
    for name in ("i_mp", "i_mr", "i_sense"):
        if not op[name] > 0:
            raise SimulationError(f"linear bench: {name} = {op[name]:g} A is not positive")
    # what the pass devices carry beyond the load: the two sinks and the
    # feedback string (11 units of 10 kohm)
    idle = op["i_mn"] + op["i_mb"] + op["v_out"] / 110e3
    return equations.Sense(r_m=op["v_sense"] / op["i_sense"], replica=op["i_mr"] / op["i_mp"],
                           subtraction=op["i_sub"], idle=idle, vrefc=op["v_refc"], offset=offset)


OP_NAMES = ["i_mp", "i_mr", "i_ma", "i_mar", "i_sub", "i_sense", "i_mn", "i_mb",
            "v_out", "v_sense", "v_refc"]


def spread(runner, vdd, comparator_params):
    """I_gamma of each mismatch sample, from its own comparator offset and
    its own sense path; the spread's sigma and what the offset and the
    replica give of it."""
    values, offsets, replicas = [], [], []
    base = Path(runner.header).read_text()
    for name, seed in SPREAD_SEEDS.items():
        folder = Path(runner.folder, name)
        folder.mkdir(exist_ok=True)
        header = folder / "header.sp"
        header.write_text(mismatch_header(base, seed))
        sample = Runner(folder, header, runner.netlist, runner.root)
        sample.deck("benches/comparator.sp", "comparator", comparator_params, BLOCK_TIMEOUT)
        cmp = comparator_figures(read(str(folder / "comparator.dat")), COMPARATOR_SPLIT,
                                 str(folder / "comparator.dat"))
        sample.deck("benches/model/linear.sp", "linear",
                    {"vdd": vdd, "iload": IGAMMA_PLAN, "full": 0}, BLOCK_TIMEOUT)
        op = figures(Path(folder, "linear_op.txt").read_text(), OP_NAMES, f"{name}/linear_op.txt")
        sense = sense_of(op, cmp["offset_mv"] * 1e-3)
        values.append(equations.igamma(sense))
        offsets.append(sense.offset)
        replicas.append(sense.replica)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    offset_mean = sum(offsets) / len(offsets)
    offset_sigma = math.sqrt(sum((v - offset_mean) ** 2 for v in offsets) / (len(offsets) - 1))
    replica_mean = sum(replicas) / len(replicas)
    replica_sigma = math.sqrt(sum((v - replica_mean) ** 2 for v in replicas)
                              / (len(replicas) - 1)) / replica_mean
    _, from_offset, from_replica = equations.igamma_sigma(sense, offset_sigma, replica_sigma)
    return {
        "igamma_sigma_ua": sigma * 1e6,
        "igamma_3sigma_pct": 300 * sigma / mean,
        "igamma_sample_min_ma": min(values) * 1e3,
        "igamma_sample_max_ma": max(values) * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "replica_sigma_pct": replica_sigma * 100,
        "igamma_sigma_from_offset_ua": from_offset * 1e6,
        "igamma_sigma_from_replica_ua": from_replica * 1e6,
    }


if __name__ == "__main__":
    sys.exit(main())
