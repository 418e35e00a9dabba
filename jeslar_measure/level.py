"""The level bench: the regulated level over fixed-seed mismatch samples, and
the whole circuit at 15 mA on the lowest and the highest of them.

signoff runs it as a command bench once for each corner and range. Any failed
simulation or missing figure exits 1.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model.bench import environment
from model.spice import SimulationError, figures, mismatch_header, prepare, print_figures, run

from .waves import MeasureError, cycle_window, extremes, read, require, window_mean

# the kit's mismatch sections with seeds 1 to 30; the extremes of 30 samples
# lie near 2 sigma, and a further part falls outside them one time in 15
SAMPLES = {f"sample_{seed:02d}": seed for seed in range(1, 31)}
LEVEL_DECK = "benches/level.sp"
STEADY_DECK = "benches/steady.sp"
ILOAD = "15m"
# a steady run drew the level bench's mismatch for its sample when its
# reference tap and amplifier offset, averaged over the last cycles, are the
# operating point's; over the samples they spread by 0.42 and 0.7 mV sigma,
# and at slow_cold in the 1 mA band 15 mA of load moved them by 0.3 and 6 uV
SAME_VREFA = 20e-6
SAME_OFFSET = 0.1e-3
CYCLES = 5


class Runner:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.netlist, self.root = Path(folder), netlist, root
        self.base = Path(header).read_text()

    def deck(self, deck, name, seed, params):
        header = self.folder / f"header_{name}.sp"
        header.write_text(mismatch_header(self.base, seed))
        path = prepare(Path(self.root, deck), self.folder, name, params, header, self.netlist,
                       self.root)
        return run(path, None)


def levels(runner, vdd):
    """Each sample's regulated level, its reference tap and its amplifier's
    offset at the pins."""
    out = {}
    for name, seed in SAMPLES.items():
        text = runner.deck(LEVEL_DECK, f"level_{name}", seed, {"vdd": vdd})
        out[name] = figures(text, ["vout_level_v", "vrefa_v", "offset_v"], name)
    return out


def spread(found):
    """The level's extremes and sigma, and three sigma of the amplifier's
    offset and of the strings' share, both referred to vout."""
    vout = np.array([value["vout_level_v"] for value in found.values()])
    offset = np.array([value["offset_v"] for value in found.values()])
    vfb = np.array([value["vrefa_v"] for value in found.values()]) + offset
    gain = float(np.mean(vout / vfb))
    return {
        "level_min_v": float(vout.min()),
        "level_max_v": float(vout.max()),
        "level_sigma_mv": 1e3 * float(vout.std(ddof=1)),
        "offset_3sigma_mv": 3e3 * gain * float(offset.std(ddof=1)),
        "string_3sigma_mv": 3e3 * float((vout - gain * offset).std(ddof=1)),
    }


def loaded(path, sample):
    """The lowest and highest vout over the last cycles of a steady run, and
    a check that the run drew the level bench's mismatch for the sample."""
    data = read(str(path))
    t, vout, lx, pvin, vrefa, vfb = require(data, ["time", "vout", "lx", "pvin", "vrefa", "vfb"],
                                            str(path))
    threshold = 0.75 * np.mean(pvin)
    window = cycle_window(t, lx, threshold, cycles=CYCLES, hysteresis=0.5 * np.mean(pvin))
    tap = window_mean(t, vrefa, window)
    offset = window_mean(t, vfb - vrefa, window)
    if abs(tap - sample["vrefa_v"]) > SAME_VREFA or abs(offset - sample["offset_v"]) > SAME_OFFSET:
        raise SimulationError(
            f"{path}: vrefa {tap:.6f} V and offset {1e3 * offset:.3f} mV at 15 mA, where the level "
            f"bench gave {sample['vrefa_v']:.6f} V and {1e3 * sample['offset_v']:.3f} mV for the "
            f"same seed")
    return extremes(t, vout, window)


def evaluate(runner, vdd, band):
    found = levels(runner, vdd)
    out = spread(found)
    lowest = min(found, key=lambda name: found[name]["vout_level_v"])
    highest = max(found, key=lambda name: found[name]["vout_level_v"])

    ends = {}
    for role, name in (("lowest", lowest), ("highest", highest)):
        runner.deck(STEADY_DECK, f"steady_{role}", SAMPLES[name],
                    {"vdd": vdd, "range": band, "iload": ILOAD})
        path = runner.folder / f"steady_{role}.dat"
        os.replace(runner.folder / "steady.dat", path)
        ends[role] = loaded(path, found[name])

    out["load_min_v"] = ends["lowest"][0]
    out["load_max_v"] = ends["highest"][1]
    out["vout_min_v"] = min(out["level_min_v"], out["load_min_v"])
    out["vout_max_v"] = max(out["level_max_v"], out["load_max_v"])
    out["lowest_seed"] = SAMPLES[lowest]
    out["highest_seed"] = SAMPLES[highest]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jeslar_measure.level",
                                     description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        values, vdd, band = environment()
        runner = Runner(values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"],
                        values["SIGNOFF_NETLIST"], os.getcwd())
        printed = evaluate(runner, vdd, band)
    except (SimulationError, MeasureError, OSError) as error:
        print(f"level bench: {error}", file=sys.stderr)
        return 1
    return print_figures(printed, "level bench")


if __name__ == "__main__":
    raise SystemExit(main())
