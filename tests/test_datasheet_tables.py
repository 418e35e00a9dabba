import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "tools" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CORNERS = ["tt", "slow_cold"]


def write_runs(folder, skip=()):
    # each corner gets figures of its own, printed by the deck and by the post
    for number, corner in enumerate(CORNERS, start=1):
        output = folder / "output" / corner
        output.mkdir(parents=True)
        (output / "run.log").write_text(
            f"amp_idle_ua = {400 + number}\nboost_idle_ua = {200 + number}\n"
            "Total analysis time (seconds) = 8\n")
        post = {"answer_rise_ns": 10 + number, "k_rise_ms_per_ns": 2 + number,
                "answer_fall_ns": 5 + number, "k_fall_ms_per_ns": 3 + number}
        (output / "post.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in post.items() if name not in skip))
        step = folder / "step" / corner
        step.mkdir(parents=True)
        (step / "run.log").write_text("il_min_ma = -0.1\n")
        (step / "post.log").write_text(
            f"undershoot_rise_mv = {70 + number}\novershoot_rise_mv = {40 + number}\n"
            f"undershoot_fall_mv = {30 + number}\novershoot_fall_mv = {60 + number}\n")


def cells(lines, parameter):
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 2 + len(CORNERS)]]


def test_step_table_reads_each_corner_and_log(tmp_path):
    write_runs(tmp_path)
    lines = tables.step_table(tmp_path, CORNERS)
    assert cells(lines, tables.STEP_ROWS[0][2]) == ["ns", "11", "12"]
    assert cells(lines, tables.STEP_ROWS[4][2]) == ["uA", "401", "402"]
    assert cells(lines, tables.STEP_ROWS[9][2]) == ["mV", "31", "32"]


def test_gate_table_reads_each_corner(tmp_path):
    write_runs(tmp_path)
    gates = {"ad_slew_rise_mv_per_ns": 20, "nd_window_fall_mv": 7}
    for number, corner in enumerate(CORNERS, start=1):
        with (tmp_path / "output" / corner / "post.log").open("a") as post:
            post.write("".join(f"{name} = {value + number}\n" for name, value in gates.items()))
        with (tmp_path / "step" / corner / "post.log").open("a") as post:
            post.write(f"v2_rise_mv = {100 * number}\n")
    rows = [row for row in tables.GATE_ROWS if row[1] in gates or row[1] == "v2_rise_mv"]
    lines = tables.step_table(tmp_path, CORNERS, rows)
    assert cells(lines, rows[0][2]) == ["mV/ns", "21", "22"]
    assert cells(lines, rows[1][2]) == ["mV", "8", "9"]
    assert cells(lines, rows[2][2]) == ["mV", "100", "200"]


def test_gate_table_missing_figure(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(tables.ResultsError, match="ad_slew_rise_mv_per_ns"):
        tables.step_table(tmp_path, CORNERS, tables.GATE_ROWS)


def test_step_table_missing_figure(tmp_path):
    write_runs(tmp_path, skip=("k_fall_ms_per_ns",))
    with pytest.raises(tables.ResultsError, match="k_fall_ms_per_ns"):
        tables.step_table(tmp_path, CORNERS)


def test_step_table_missing_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "step" / "tt" / "run.log").unlink()
    with pytest.raises(tables.ResultsError, match="no such file"):
        tables.step_table(tmp_path, CORNERS)
