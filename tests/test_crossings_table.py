import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "tools" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)


def generate(tmp_path, capsys, report=CASES / "report.json", values=CASES / "values.csv"):
    out = tmp_path / "crossings.rst"
    code = crossings_table.main(["--config", str(CASES / "crossings.toml"), "--report", str(report),
                                 "--values", str(values), "--out", str(out)])
    return code, out, capsys.readouterr().err


def flat(text):
    return " ".join(text.split())


def table_rows(text):
    """Lines of the results table, as lists of cells, keyed by row name and conditions."""
    results = text.split("Results\n-------")[1]
    rows, current = {}, None
    for line in results.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[len(rows)] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    header = rows.pop(0)
    return header, {(cells[0].strip("`"), cells[1]): dict(zip(header, cells)) for cells in rows.values()}


@pytest.fixture
def document(tmp_path, capsys):
    code, out, err = generate(tmp_path, capsys)
    assert code == 0, err
    return out.read_text()


def test_known_figure_printed(document):
    header, rows = table_rows(document)
    assert header[4:-1] == ["slow_hot", "sf_cold"]
    row = rows[("lower_trip", "range=0")]
    assert row["slow_hot"] == "-71.89"
    assert row["sf_cold"] == "-54.25"
    assert row["Limit"] == "min -89.9"
    assert row["Status"] == "met"
    assert rows[("upper_trip", "range=0")]["Status"] == "measured"
    assert crossings_table.cell_text({"max": 10}, -0.0) == "0"


def test_miss_marked(document):
    _, rows = table_rows(document)
    assert rows[("phase_margin", "iload=0")]["slow_hot"] == "52.31"
    assert rows[("phase_margin", "iload=0.015")]["slow_hot"] == "31.27 (miss)"
    assert rows[("phase_margin", "iload=0.015")]["sf_cold"] == "n/a"
    assert rows[("phase_margin", "iload=0.015")]["Status"] == "missed"
    assert "* ``phase_margin``: 31.27 deg (at least 45)" in flat(document)


def test_missing_figure_kept(document):
    _, rows = table_rows(document)
    row = rows[("dead_time", "")]
    assert row["slow_hot"] == "3.537"
    assert row["sf_cold"] == "no value"
    assert row["Status"] == "run failed"
    assert "edge gn_fall3 not found" in flat(document)


def test_run_named(document):
    assert "configuration crossings, verdict FAIL" in flat(document)
    assert "Every figure is from the schematic" in flat(document)
    assert "transient fallback" in flat(document)
    assert "the skewed corner runs" not in flat(document)


def test_garbled_report_fails(tmp_path, capsys):
    code, out, err = generate(tmp_path, capsys, report=CASES / "report_garbled.json")
    assert code == 1
    assert "report_garbled.json" in err
    assert not out.exists()


def test_row_missing_from_report_fails(tmp_path, capsys):
    report = json.loads((CASES / "report.json").read_text())
    report["checks"]["spec"]["items"].pop(0)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    code, out, err = generate(tmp_path, capsys, report=path)
    assert code == 1
    assert "row lower_trip is not in the report" in err
    assert not out.exists()


@pytest.mark.parametrize("line, message", [
    ("lower_trip,slow_hot range=0,-71.8937x,mV,schematic", "has value"),
    ("lower_trip,slow_hot range=1,-71.8937,mV,schematic", "not a condition"),
    ("lower_trip,tt range=0,-71.8937,mV,schematic", "names no corner"),
    ("lower_trip,slow_hot range=0 at,-71.8937,mV,schematic", "not a condition"),
])
def test_garbled_values_fail(tmp_path, capsys, line, message):
    lines = (CASES / "values.csv").read_text().splitlines()
    lines[1] = line
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    code, _, err = generate(tmp_path, capsys, values=path)
    assert code == 1
    assert message in err
