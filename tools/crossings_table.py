#!/usr/bin/env python3
import argparse
import csv
import datetime
import itertools
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

COMMAND = "make crossings"
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (not measured|measured|met|missed)\b")
CONDITION = re.compile(r"([A-Za-z_]\w*)=(\S+)")
ITEM_STATUS = {"pass": "met", "fail": "missed", "error": "run failed"}
STRETCH_STATUS = {"measured": "measured", "not measured": "run failed",
                  "met": "stretch met", "missed": "stretch missed"}


class TableError(Exception):
    pass


def load_config(path, root, seen=()):
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    merged = {"corner": [], "spec": [], "cell": [], "library": {}}
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(root / name, root, (*seen, path.resolve()))
        for key in ("corner", "spec", "cell"):
            merged[key] += inner[key]
        merged["library"].update(inner["library"])
    for key in ("corner", "spec", "cell"):
        merged[key] += table.get(key, [])
    merged["library"].update(table.get("library", {}))
    merged["name"] = table.get("name", path.stem)
    return merged


def drawn_cells(config):
    library = config["library"]
    drawn = {cell for cell in library.get("cells", []) if library.get("layout")}
    for cell in config["cell"]:
        if cell.get("layout"):
            drawn.add(cell["name"])
        elif cell.get("layout") == "":
            drawn.discard(cell["name"])
    return sorted(drawn)


def load_report(path):
    if not path.is_file():
        raise TableError(f"{path}: no report, the run did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report")
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise TableError(f"{path}: no '{key}' in the report")
    if "spec" in report.get("not_run", []):
        raise TableError(f"{path}: the spec check was left out of this run")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) \
            or not isinstance(spec.get("notes"), list):
        raise TableError(f"{path}: no spec check in the report")
    for item in spec["items"]:
        if not isinstance(item, dict) or item.get("status") not in ITEM_STATUS or "name" not in item:
            raise TableError(f"{path}: spec item {item!r} has no name or an unknown status")
    return report


def expected_conditions(spec):
    at = spec.get("at", {})
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return [dict(zip(at, (str(value) for value in combination)))
            for combination in itertools.product(*choices)]


def condition_text(condition):
    return " ".join(f"{key}={value}" for key, value in condition.items())


def load_values(path, config):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        rows = list(reader)

    specs = {spec["name"]: spec for spec in config["spec"]}
    corners = {corner["name"] for corner in config["corner"]}
    values = {}
    for line, row in enumerate(rows, start=2):
        name = row["row"]
        if name not in specs:
            raise TableError(f"{path}:{line}: row '{name}' is not in the configuration")
        corner, _, rest = (row["where"] or "").strip().partition(" ")
        if corner not in corners:
            raise TableError(f"{path}:{line}: '{row['where']}' names no corner of the configuration")
        tokens = [CONDITION.fullmatch(token) for token in rest.split()]
        condition = {found[1]: found[2] for found in tokens if found}
        if None in tokens or condition not in expected_conditions(specs[name]):
            raise TableError(f"{path}:{line}: '{rest}' is not a condition of row {name}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{line}: row {name} has value '{row['value']}'") from None
        key = (name, condition_text(condition), corner)
        if key in values:
            raise TableError(f"{path}:{line}: row {name} has two values at {row['where']}, "
                             "and a crossing run has no mismatch samples")
        values[key] = value
    return values, sorted({row["netlist"] for row in rows})


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"min {spec['min']:g}"
    if "max" in spec:
        return f"max {spec['max']:g}"
    return "none"


def outside(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def cell_text(spec, value):
    if value is None:
        return "no value"
    # adding 0.0 turns a printed -0 (startup at fast corners) into 0
    text = f"{value + 0.0:.4g}"
    return f"{text} (miss)" if outside(spec, value) else text


def row_statuses(config, report):
    spec_check = report["checks"]["spec"]
    items = {item["name"]: item for item in spec_check["items"]}
    stretch = {}
    for note in spec_check["notes"]:
        found = STRETCH_NOTE.match(note)
        if found:
            stretch[found[1]] = found[2]

    statuses = {}
    for spec in config["spec"]:
        name = spec["name"]
        if spec.get("stretch"):
            if name not in stretch:
                raise TableError(f"stretch row {name} is not in the report")
            statuses[name] = STRETCH_STATUS[stretch[name]]
        elif name not in items:
            raise TableError(f"row {name} is not in the report")
        elif items[name]["status"] != "pass" and items[name].get("pending"):
            statuses[name] = "pending"
        else:
            statuses[name] = ITEM_STATUS[items[name]["status"]]
    return statuses


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return out


def corner_table(config):
    lines = []
    for corner in config["corner"]:
        benches = sorted({spec["figure"].split(".")[0] for spec in config["spec"]
                          if corner["name"] in spec.get("corners", [corner["name"]])})
        passives = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
        if len(set(passives.values())) == 1:
            passives = passives["res"]
        else:
            passives = ", ".join(f"{key} {value}" for key, value in passives.items())
        lines.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
                      f"{corner['temp']:g}", passives, ", ".join(benches)])
    return list_table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Passives", "Benches"],
                      lines, [14, 8, 8, 10, 10, 40])


def results_table(config, values, statuses):
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    for spec in config["spec"]:
        where = spec.get("corners", corners)
        for condition in expected_conditions(spec):
            text = condition_text(condition)
            cells = [cell_text(spec, values.get((spec["name"], text, corner))) if corner in where else "n/a"
                     for corner in corners]
            lines.append([f"``{spec['name']}``", text or "", limit_text(spec), spec.get("unit", ""),
                          *cells, statuses[spec["name"]]])
    header = ["Row", "Conditions", "Limit", "Unit", *corners, "Status"]
    return list_table(header, lines, [14, 10, 8, 5, *[7] * len(corners), 8])


INTRODUCTION = """\
The three sign-off corners move process, passives, supply and temperature
together. slow_cold has slow transistors and slow passives at the low input
and -40 C, and fast_hot has fast transistors and fast passives at the high
input and 85 C. A block can also fail where these pull apart: slow
transistors at 85 C, fast transistors at the low input, passives at one end
against transistors at the other, and NMOS and PMOS of unequal strength in
the comparator and the zero-current detector, whose trips are set by a
balance of the two. The crossing corners cover those cases. Each block's
shortest bench is run once, without mismatch samples, at the corners listed
for it below, and the whole-circuit step and steady benches run at the two
hot corners at the low input.

The runs are made by ``make crossings``, which calls ``signoff run {config}``
and then ``tools/crossings_table.py``, which writes this file from the
run's report. CI runs only the configurations in ``signoff/``, so it never
runs these corners. The configuration lists the cells and benches of
``signoff/jeslar.toml`` with corners of its own."""

ROWS = """\
A row that judges the same figure as a row of the sign-off configuration
has its name and its bound. The rows that are judged there over mismatch
samples (``igamma``, ``mn_standing`` and ``zcd_reverse_current``) judge a
single run here. ``lower_trip`` is the comparator's falling trip in range
0, measured from vrefc. vrefc is VREF/11, 99.95 mV behind the 50 ohm
source, so the bound of -89.9 mV keeps vsense at least 10 mV above ground
at the trip. The comparator's other trip figures and its delays are stretch
rows, printed with no limit.

Each cell holds the figure of the one run at that corner and condition.
(miss) marks a figure outside the row's limit, no value marks a run that
gave no figure, and n/a marks a corner at which the row is not run. The
status is the report's verdict on the row over every crossing."""


def paragraphs(text):
    return ["\n".join(textwrap.wrap(block, 76, break_on_hyphens=False)) for block in text.split("\n\n")]


def bullets(lines):
    return ["\n".join(textwrap.wrap(line, 76, initial_indent="* ", subsequent_indent="  ",
                                     break_on_hyphens=False)) for line in lines]


def document(config, config_path, report, report_path, values, netlists, statuses):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    reasons = {f"{spec['name']}: {spec['reason']}" for spec in config["spec"] if "reason" in spec}
    notes = [note for note in report["checks"]["spec"]["notes"]
             if not STRETCH_NOTE.match(note) and note not in reasons]
    failed = [spec["name"] for spec in config["spec"]
              if not spec.get("stretch") and items[spec["name"]]["status"] != "pass"]

    title = "Crossing corners"
    out = [f".. generated by {COMMAND} (tools/crossings_table.py) from the report of the last run",
           "", title, "=" * len(title), ""]
    for block in paragraphs(INTRODUCTION.format(config=config_path)):
        out += [block, ""]
    out += ["Corners", "-------", ""] + corner_table(config) + [""]
    out += ["Results", "-------", ""]
    for block in paragraphs(ROWS):
        out += [block, ""]
    out += results_table(config, values, statuses) + [""]

    if failed:
        out += ["The report gives these rows as not met:", ""]
        out += bullets(f"``{name}``: {items[name].get('text', items[name]['status'])}" for name in failed)
        out.append("")
    if notes:
        out += ["The run noted:", ""] + bullets(notes) + [""]

    made = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, tz=datetime.timezone.utc)
    drawn = drawn_cells(config)
    if drawn:
        source = (f"The cells {', '.join(drawn)} are simulated from their extracted layout, "
                  "and every other figure is from the schematic.")
    else:
        source = ("Every figure is from the schematic (transistors with estimated wire loads), "
                  "since no cell is drawn.")
    listed = ", ".join(netlists) if netlists else "none, as nothing was measured"
    out += paragraphs(f"Generated by ``{COMMAND}`` from ``signoff run {config_path}`` (configuration "
                      f"{report['name']}, verdict {report['verdict']}), whose report was written "
                      f"{made:%Y-%m-%d %H:%M} UTC. {source} The run's values name these netlists: "
                      f"{listed}.")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the crossing-corner run, into doc/crossings.rst")
    parser.add_argument("--config", default="crossings/jeslar_crossings.toml", help="configuration that the run used")
    parser.add_argument("--report", help="report.json (default: build/signoff/NAME/report.json)")
    parser.add_argument("--values", help="values.csv (default: spec/values.csv beside the report)")
    parser.add_argument("--out", default="doc/crossings.rst", help="file to write")
    arguments = parser.parse_args(argv)

    try:
        config_path = Path(arguments.config)
        config = load_config(config_path, Path.cwd())
        if not config["corner"] or not config["spec"]:
            raise TableError(f"{config_path}: no corner or no row")
        report_path = Path(arguments.report or f"build/signoff/{config['name']}/report.json")
        report = load_report(report_path)
        if report["name"] != config["name"]:
            raise TableError(f"{report_path} is of {report['name']}, not of {config['name']}")
        values_path = Path(arguments.values or report_path.parent / "spec" / "values.csv")
        values, netlists = load_values(values_path, config)
        statuses = row_statuses(config, report)
        text = document(config, arguments.config, report, report_path, values, netlists, statuses)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"crossings_table: {len(config['spec'])} rows at {len(config['corner'])} corners in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
