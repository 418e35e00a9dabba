#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.M)
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (not measured|measured|met|missed)\b")


class ResultsError(Exception):
    pass


def load_config(path, root, seen=()):
    if not path.is_file():
        raise ResultsError(f"{path}: no such configuration")
    if path.resolve() in seen:
        raise ResultsError(f"{path}: included twice")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    merged = {"corner": [], "spec": [], "bench": []}
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(root / name, root, (*seen, path.resolve()))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += table.get(key, [])
    merged["name"] = table.get("name", path.stem)
    merged["drawn"] = merged.get("drawn", []) + [cell["name"] for cell in table.get("cell", [])
                                                 if cell.get("layout")]
    for name in [included] if isinstance(included, str) else included:
        merged["drawn"] += load_config(root / name, root, (*seen, path.resolve()))["drawn"]
    return merged


def deck_cells(deck, root, drawn):
    # drawn cells that a deck instantiates, directly or through a file it includes
    found = set()
    texts = [deck.read_text(errors="replace")]
    for line in texts[0].splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (root / words[1]).is_file():
            texts.append((root / words[1]).read_text(errors="replace"))
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1] in drawn:
                found.add(words[-1])
    return sorted(found)


def load_report(path):
    if not path.is_file():
        raise ResultsError(f"{path}: no report, run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ResultsError(f"{path}: no '{key}' in the report")
    if "spec" in report.get("not_run", []):
        raise ResultsError(f"{path}: the spec check was left out of this run")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "items" not in spec or "notes" not in spec:
        raise ResultsError(f"{path}: no spec check in the report")
    return report


def load_values(path):
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if rows and not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ResultsError(f"{path}: unexpected columns {list(rows[0])}")
    values = {}
    sources = {}
    for row in rows:
        corner = re.match(r"[^\s,]+", row["where"])
        if not corner:
            raise ResultsError(f"{path}: row {row['row']} has no corner in '{row['where']}'")
        try:
            value = float(row["value"])
        except ValueError:
            raise ResultsError(f"{path}: row {row['row']} has value '{row['value']}'") from None
        values.setdefault(row["row"], {}).setdefault(corner[0], []).append(value)
        sources.setdefault(row["row"], set()).add(row["netlist"])
    return values, sources, sorted({row["netlist"] for row in rows})


def margin(spec, value):
    bars = [value - spec["min"]] if "min" in spec else []
    bars += [spec["max"] - value] if "max" in spec else []
    return min(bars, default=0)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"min {spec['min']:g}"
    elif "max" in spec:
        text = f"max {spec['max']:g}"
    else:
        text = "none"
    statistic = spec.get("statistic")
    if statistic and statistic != "worst":
        text += f" ({statistic})"
    return text


def row_status(spec, items, stretch_notes, measured):
    name = spec["name"]
    if spec.get("stretch"):
        if name not in stretch_notes:
            raise ResultsError(f"stretch row {name} is not in the report")
        return {"met": "stretch met", "missed": "stretch miss",
                "measured": "stretch, measured", "not measured": "stretch, not measured"}[stretch_notes[name]]
    if name not in items:
        raise ResultsError(f"row {name} is not in the report")
    item = items[name]
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "pending"
    return "missed" if measured else "not measured"


def row_source(row, config, sources, root):
    netlists = sorted(sources.get(row["name"], []))
    if not netlists:
        return "none"
    bench = row["figure"].split(".")[0]
    entries = [entry for entry in config["bench"] if entry["name"] == bench]
    deck = entries[0].get("deck") if entries else None
    if deck:
        drawn = deck_cells(root / deck, root, config["drawn"])
    else:
        # a command bench simulates the cells it lists
        cells = entries[0].get("cell", []) if entries else []
        drawn = [cell for cell in ([cells] if isinstance(cells, str) else cells)
                 if cell in config["drawn"]]
    text = ", ".join(netlists)
    if drawn and netlists == ["schematic"]:
        text = "schematic, " + " and ".join(drawn) + " extracted"
    if bench == "model":
        text = "model against " + text
    return text


def spec_states(report):
    # the spec check's items by name, and each stretch row's state from its note
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    stretch_notes = {}
    for note in spec["notes"]:
        found = STRETCH_NOTE.match(note)
        if found:
            stretch_notes[found[1]] = found[2]
    return items, stretch_notes


def corner_cells(row, corners, measured):
    # the worst value at each corner, n/a where the row does not run there
    cells = []
    for corner in corners:
        if corner not in row.get("corners", corners):
            cells.append("n/a")
        elif corner not in measured:
            cells.append("no value")
        else:
            cells.append(f"{min(measured[corner], key=lambda value: margin(row, value)):.4g}")
    return cells


def results_table(config, report, values, sources, netlists, report_path, command, root):
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise ResultsError("the configuration has no corner")
    items, stretch_notes = spec_states(report)

    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Status | Source |",
             "|---" * (len(corners) + 5) + "|"]
    for row in config["spec"]:
        measured = values.get(row["name"], {})
        cells = corner_cells(row, corners, measured)
        status = row_status(row, items, stretch_notes, bool(measured))
        source = row_source(row, config, sources, root)
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} | {source} |")

    made = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, tz=datetime.timezone.utc)
    source = " and ".join(netlists) if netlists else "no netlist, as nothing was measured"
    if config["drawn"] and netlists == ["schematic"]:
        source = "schematic, with " + " and ".join(config["drawn"]) + " from its extracted layout wherever a bench holds it"
    lines += [
        "",
        f"Made by `{command}` (configuration {report['name']}, verdict {report['verdict']}), "
        f"whose report was written {made:%Y-%m-%d %H:%M} UTC. Source: {source}. "
        "Each corner shows the worst value over the row's conditions and samples, "
        "n/a marks a corner at which the row does not run, and the source column "
        "gives the netlist that signoff simulated for the row.",
    ]
    return "\n".join(lines)


def cpu_seconds(log):
    # ngspice prints a running total per circuit, so a drop starts a new one
    total, last = 0.0, None
    for found in ANALYSIS_TIME.finditer(log.read_text(errors="replace")):
        value = float(found[1])
        if last is not None and value < last:
            total += last
        last = value
    return None if last is None else total + last


def bench_table(config, runs_folder):
    lines = ["| Bench | Runs | Runs timed | CPU time (s) |", "|---|---|---|---|"]
    total = 0.0
    for bench in config["bench"]:
        name = bench["name"]
        folder = runs_folder / name
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            lines.append(f"| {name} | 0 | 0 | not run |")
            continue
        timed = [seconds for seconds in (sum_logs(run) for run in runs) if seconds is not None]
        if not timed:
            raise ResultsError(f"bench {name}: none of its {len(runs)} runs in {folder} printed "
                               "'Total analysis time' (the deck needs rusage)")
        total += sum(timed)
        lines.append(f"| {name} | {len(runs)} | {len(timed)} | {sum(timed):.2f} |")
    lines += [f"| total | | | {total:.2f} |", "",
              "CPU time is the analysis time that ngspice prints, summed over every run of a bench. "
              "A run that stopped before printing it is left out of the sum."]
    return "\n".join(lines)


def sum_logs(run):
    found = [seconds for seconds in (cpu_seconds(log) for log in sorted(run.rglob("*.log"))) if seconds is not None]
    return sum(found) if found else None


def markers(name):
    return (f"<!-- {name}:begin -->", f"<!-- {name}:end -->")


def replace_between(text, markers, body, path):
    begin, end = markers
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path}: needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    if end in head:
        raise ResultsError(f"{path}: {end} comes before {begin}")
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results and bench times of the last signoff run, into README.md")
    parser.add_argument("--config", default="signoff/jeslar.toml", help="configuration that the run used")
    parser.add_argument("--report", help="report.json (default: build/signoff/NAME/report.json)")
    parser.add_argument("--readme", default="README.md", help="file with the results and benches markers")
    parser.add_argument("--results", default="results", help="name of the results table's markers")
    parser.add_argument("--benches", default="benches", help="name of the bench table's markers")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        config = load_config(Path(arguments.config), root)
        report_path = Path(arguments.report or f"build/signoff/{config['name']}/report.json")
        report = load_report(report_path)
        if report["name"] != config["name"]:
            raise ResultsError(f"{report_path} is of {report['name']}, not of {config['name']}")
        runs_folder = report_path.parent / "spec"
        values, sources, netlists = load_values(runs_folder / "values.csv")
        command = f"signoff run {arguments.config}"
        results = results_table(config, report, values, sources, netlists, report_path, command, root)
        benches = bench_table(config, runs_folder)

        readme = Path(arguments.readme)
        if not readme.is_file():
            raise ResultsError(f"{readme}: no such file")
        text = replace_between(readme.read_text(), markers(arguments.results), results, readme)
        text = replace_between(text, markers(arguments.benches), benches, readme)
    except (ResultsError, OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1

    readme.write_text(text)
    print(f"readme_results: {len(config['spec'])} rows and {len(config['bench'])} benches in {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
