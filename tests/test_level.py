import math
from pathlib import Path

import numpy as np
import pytest

from jeslar_measure import level
from model.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
# the reference tap and offset that the whole-circuit runs print, written as
# two more columns of the steady case
CASE_VREFA = 0.4
CASE_OFFSET = 0.5e-3


def steady_with_pins(path):
    lines = (CASES / "steady.dat").read_text().splitlines()
    vfb = CASE_VREFA + CASE_OFFSET
    rows = [lines[0] + "  vrefa  vfb"]
    rows += [f"{line} {CASE_VREFA:.8e} {vfb:.8e}" for line in lines[1:] if line.strip()]
    path.write_text("\n".join(rows) + "\n")


class FakeRunner:
    """Prints each sample's operating point as the level deck would, and
    writes the steady case with the pins' columns for the whole-circuit runs."""

    def __init__(self, folder, levels, offsets, vrefa=None):
        self.folder = Path(folder)
        self.levels, self.offsets = levels, offsets
        self.vrefa = vrefa or {}
        self.calls = []

    def deck(self, deck, name, seed, params):
        self.calls.append((deck, name, seed, dict(params)))
        if deck == level.LEVEL_DECK:
            vout = self.levels[seed]
            offset = self.offsets[seed]
            vrefa = self.vrefa.get(seed, CASE_VREFA)
            return (f"vout_level_v = {vout:.10e}\nvrefa_v = {vrefa:.10e}\n"
                    f"offset_v = {offset:.10e}\n")
        steady_with_pins(self.folder / "steady.dat")
        return ""


def samples(low, high):
    """Levels with seed 7 lowest at low and seed 19 highest at high, the rest
    at 1.1 V; the two extremes carry the steady case's offset."""
    levels = {seed: 1.10 for seed in level.SAMPLES.values()}
    levels[7], levels[19] = low, high
    offsets = {seed: 1e-4 * ((seed % 3) - 1) for seed in level.SAMPLES.values()}
    offsets[7] = offsets[19] = CASE_OFFSET
    return levels, offsets


def test_thirty_named_samples():
    assert len(level.SAMPLES) == 30
    assert sorted(level.SAMPLES.values()) == list(range(1, 31))
    assert level.SAMPLES["sample_07"] == 7


def test_whole_circuit_runs_on_the_lowest_and_highest_samples(tmp_path):
    levels, offsets = samples(1.095, 1.104)
    runner = FakeRunner(tmp_path, levels, offsets)
    out = level.evaluate(runner, 1.7, 0)
    steady = [call for call in runner.calls if call[0] == level.STEADY_DECK]
    assert [call[2] for call in steady] == [7, 19]
    assert steady[0][3] == {"vdd": 1.7, "range": 0, "iload": level.ILOAD}
    assert out["lowest_seed"] == 7 and out["highest_seed"] == 19
    assert out["level_min_v"] == pytest.approx(1.095)
    assert out["level_max_v"] == pytest.approx(1.104)
    # the case's last cycles swing 20 mV about 1.1 V
    assert out["load_min_v"] == pytest.approx(1.09, abs=1e-3)
    assert out["load_max_v"] == pytest.approx(1.11, abs=1e-3)
    assert out["vout_min_v"] == pytest.approx(1.09, abs=1e-3)
    assert out["vout_max_v"] == pytest.approx(1.11, abs=1e-3)
    assert (tmp_path / "steady_lowest.dat").exists()
    assert (tmp_path / "steady_highest.dat").exists()


def test_a_level_outside_the_loaded_swing_sets_the_figure(tmp_path):
    levels, offsets = samples(1.06, 1.14)
    out = level.evaluate(FakeRunner(tmp_path, levels, offsets), 1.7, 1)
    assert out["vout_min_v"] == pytest.approx(1.06)
    assert out["vout_max_v"] == pytest.approx(1.14)


def test_spread_refers_offset_and_strings_to_vout():
    found = {}
    for index, seed in enumerate(level.SAMPLES.values()):
        offset = 1e-3 * (1 if index % 2 else -1)
        vrefa = 0.4
        found[f"s{seed}"] = {"vout_level_v": 2.75 * (vrefa + offset), "vrefa_v": vrefa,
                             "offset_v": offset}
    out = level.spread(found)
    sigma = np.std([1e-3 * (1 if i % 2 else -1) for i in range(30)], ddof=1)
    assert out["offset_3sigma_mv"] == pytest.approx(3e3 * 2.75 * sigma, rel=1e-6)
    # a perfect string leaves no share of its own
    assert out["string_3sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["level_sigma_mv"] == pytest.approx(1e3 * 2.75 * sigma, rel=1e-6)


def test_a_steady_run_with_another_reference_tap_fails(tmp_path):
    levels, offsets = samples(1.095, 1.104)
    runner = FakeRunner(tmp_path, levels, offsets, vrefa={7: CASE_VREFA + 2 * level.SAME_VREFA})
    with pytest.raises(SimulationError, match="same seed"):
        level.evaluate(runner, 1.7, 0)


def test_a_steady_run_with_another_offset_fails(tmp_path):
    levels, offsets = samples(1.095, 1.104)
    offsets[19] = CASE_OFFSET - 2 * level.SAME_OFFSET
    with pytest.raises(SimulationError, match="same seed"):
        level.evaluate(FakeRunner(tmp_path, levels, offsets), 1.7, 0)


def test_a_missing_figure_fails(tmp_path):
    class Silent(FakeRunner):
        def deck(self, deck, name, seed, params):
            return "vout_level_v = 1.1\n"

    levels, offsets = samples(1.09, 1.11)
    with pytest.raises(SimulationError, match="not printed"):
        level.evaluate(Silent(tmp_path, levels, offsets), 1.7, 0)


def test_main_outside_signoff_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_RANGE"):
        monkeypatch.delenv(name, raising=False)
    assert level.main([]) == 1
    assert "run this under signoff" in capsys.readouterr().err


def test_printed_figures_are_finite(tmp_path):
    levels, offsets = samples(1.095, 1.104)
    out = level.evaluate(FakeRunner(tmp_path, levels, offsets), 1.7, 1)
    assert all(math.isfinite(value) for value in out.values())
