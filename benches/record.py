#!/usr/bin/env python3
"""Run records under runs/"""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen import provenance  # noqa: E402
WHOLE_FIGURES = ("start_error_ps", "wander_ps", "vco_ppm", "count_error", "cycles", "wall_minutes", "cpu_minutes")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "blocks", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to blocks or benches" if dirty else "")


def cells_hash(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise SystemExit(f"record: {path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def netlist_source(folders):
    """'schematic', or the cells that the runs in FOLDERS simulated from an extracted layout."""
    extracted, read = set(), 0
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            continue
        read += 1
        cell = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1:
                cell = words[1]
            elif words[:1] == [".ends"]:
                cell = None
            elif cell and "pre_layout=0" in words:
                extracted.add(cell)
    if not read:
        raise SystemExit("record: no cells.spice in the run folders, so the netlist is not known")
    if not extracted:
        return "schematic"
    return f"extracted layout of {', '.join(sorted(extracted))}, the other blocks from their schematics"


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        if not value:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def printed_points(log_text, bench, corner):
    """{point: figures} of the 'BENCH CORNER POINT: name=value, ...' lines that signoff sim prints."""
    pattern = rf"^{re.escape(bench)} {re.escape(corner)}( [^:]*)?: (.*)$"
    points = {(match.group(1) or "").strip(): parse_figures(match.group(2))
              for match in re.finditer(pattern, log_text, re.MULTILINE)}
    if not points:
        raise SystemExit(f"record: no figures of {bench} at {corner} in the log")
    return points


def failed_points(log_text, bench, corner):
    """{point: message} of the runs that signoff sim reports as failed at CORNER."""
    pattern = rf"^{re.escape(bench)} {re.escape(corner)}( [^:]*)?: (the (?:command|post|deck) of bench .*)$"
    return {(match.group(1) or "").strip(): match.group(2) for match in re.finditer(pattern, log_text, re.MULTILINE)}


def printed_figures(log_text, bench, corner):
    """Figures of the first point that signoff sim printed."""
    return next(iter(printed_points(log_text, bench, corner).values()))


def record_whole(corner, folder=None):
    folder = Path(folder) if folder else ROOT / f"build/signoff/laoclockgen.sim.loop/spec/loop/{corner}"
    result = folder / "whole" / "whole.json"
    if not result.is_file():
        raise SystemExit(f"record: {result} is missing; the run did not finish")
    data = json.loads(result.read_text())
    figures = data["figures"]
    missing = [name for name in WHOLE_FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"record: {result} lacks {', '.join(missing)}")
    return f"loop_{corner}", {
        "command": f"make loop CORNER={corner}",
        "source": netlist_source([folder]) + ", every block on transistors",
        "ratio": data["ratio"],
        "reference_cycles": data["cycles"],
        "max_cycles": data.get("max_cycles"),
        "preset": {"band": data["fit"]["band"], "vctrl_v": data["start"]["vctrl"], "pump_code": data["code"]},
        "figures": figures,
        "cpu_seconds": round(figures["cpu_minutes"] * 60, 1),
        "cells_sha256": cells_hash(folder),
        "phase_errors_ps": [round(value * 1e12, 3) for value in data["phase_errors"]],
    }


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
BRINGUP_FIGURES = ("lock_us", "model_assertions", "cpu_s")
BRINGUP_PARAMETERS = re.compile(r"^model: parameters from (\S+)$", re.MULTILINE)
BRINGUP_VERDICT = re.compile(r"^bringup: (PASS|FAIL)$", re.MULTILINE)
BRINGUP_EXIT = re.compile(r"^bringup: +[-0-9.]+ us  enable cleared, exit code (\d+) \(([^)]*)\)$", re.MULTILINE)


def record_bringup(log, rate, command=None):
    """The figures and verdict that make bringup RATE=... printed into LOG; a run that stopped early fails."""
    text = Path(log).read_text(errors="replace")
    verdict = BRINGUP_VERDICT.findall(text)
    parameters = BRINGUP_PARAMETERS.findall(text)
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(text)}
    if len(verdict) != 1 or len(parameters) != 1:
        raise SystemExit(f"record: {log} does not hold one whole bring-up run")
    missing = [name for name in BRINGUP_FIGURES if name not in figures]
    if verdict[0] == "PASS" and missing:
        raise SystemExit(f"record: {log} lacks {', '.join(missing)}")
    exits = BRINGUP_EXIT.findall(text)
    if len(exits) > 1 or (verdict[0] == "PASS" and exits):
        raise SystemExit(f"record: {log} holds {len(exits)} failed ends of the bring-up with verdict {verdict[0]}")
    record = {
        "command": command or f"make bringup RATE={rate}",
        "source": f"model, parameters from {parameters[0]}",
        "verdict": verdict[0],
        "figures": figures,
        "steps": re.findall(r"^bringup: +[-0-9.]+ us  .*$", text, re.MULTILINE),
    }
    if exits:
        record["exit_code"], record["failure"] = int(exits[0][0]), exits[0][1]
    if "cpu_s" in figures:
        record["cpu_seconds"] = figures["cpu_s"]
    return f"bringup_{rate}", record


def printed_lines(path):
    """{name: value} of the 'name = value' lines that a bench printed into PATH."""
    return {name: float(value) for name, value in FIGURE_LINE.findall(Path(path).read_text(errors="replace"))}


CPU_LINE = re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def cpu_lines(path):
    """Every cpu_s figure that a log printed, in order."""
    return [float(value) for value in CPU_LINE.findall(Path(path).read_text(errors="replace"))]


def printed_cpu_seconds(out, bench, corner):
    """Sum of the cpu_s lines that the runs of BENCH at CORNER printed, or None where none did."""
    values = [value for path in sorted((Path(out) / "spec" / bench).glob(f"{corner}*/*.log"))
              for value in cpu_lines(path)]
    return round(sum(values), 2) if values else None


def sample_figures(out, bench, corner):
    """{sample: figures} of every mismatch sample of BENCH at CORNER, from the lines each run printed."""
    folders = (Path(out) / "spec" / bench).glob(f"{corner}_sample_*")
    numbered = sorted((int(folder.name.rsplit("_", 1)[1]), folder) for folder in folders
                      if folder.name.rsplit("_", 1)[1].isdigit())
    return {str(number): printed_lines(folder / "command.log") for number, folder in numbered
            if (folder / "command.log").is_file()}


def corner_rows(rows, corner):
    """Each row's value at CORNER, or its value at each point where the row has several there."""
    found = {}
    for row in rows:
        where = row.get("where") or ""
        if row.get("value") and where.split(" ")[0] == corner:
            found.setdefault(row["row"], {})[where] = float(row["value"])
    return {name: next(iter(points.values())) if len(points) == 1 else points for name, points in found.items()}


def record_sim(out, bench, corner, log, config="signoff/laoclockgen.toml"):
    folder = Path(out) / "spec" / bench / corner
    rows = []
    values = Path(out) / "spec" / "values.csv"
    if values.is_file():
        with open(values) as handle:
            rows = list(csv.DictReader(handle))
    text = Path(log).read_text()
    points = printed_points(text, bench, corner)
    figures = dict(next(iter(points.values())))

    # the summary line stops after some thirty figures, so a one-point run takes every line the bench printed
    if len(points) == 1 and (folder / "command.log").is_file():
        figures.update(printed_lines(folder / "command.log"))
    record = {
        "command": f"signoff sim {config} {bench} --corner {corner}",
        "source": netlist_source(sorted((Path(out) / "spec" / bench).glob(f"{corner}*"))),
        "figures": figures,
        "rows": corner_rows(rows, corner),
        "cells_sha256": cells_hash(folder) if folder.is_dir() else None,
    }
    if len(points) > 1:
        record["points"] = points
    failed = failed_points(text, bench, corner)
    if failed:
        record["failed"] = failed
    samples = sample_figures(out, bench, corner)
    if samples:
        record["samples"] = samples
    cycles = folder / "cycles" / "cycles.json"
    if bench == "cycles" and cycles.is_file():
        data = json.loads(cycles.read_text())
        record["preset"] = {"band": data["fit"]["band"], "vctrl_v": data["fit"]["vctrl"],
                            "hold_v": data["hold_v"], "pump_code": data["code"]}
        record["phase_errors_ps"] = {side: [round(value, 2) for value in errors]
                                     for side, errors in data["errors_ps"].items()}
    return f"{bench}_{corner}", record


def logic_parameters(out, corner, name, cases=ROOT / "tests" / "cases", user="the logic bench"):
    """The model bench's parameter file at CORNER, as USER's set for that corner, in folder CASES.

    The copy keeps the file's '# sources' line as it is, so that the set can be checked against the tree."""
    source = Path(out) / "spec" / "model" / corner / "model" / "model_params.txt"
    if not source.is_file():
        raise SystemExit(f"record: {source} is missing; the model bench did not write its parameters")
    lines = source.read_text().splitlines()
    heading = [index for index, line in enumerate(lines) if line.startswith("# loop model parameters")]
    if not heading or any(not line.startswith("#") for line in lines[:heading[0]]):
        raise SystemExit(f"record: {source} does not start as the model bench's parameter file")
    try:
        recorded = provenance.recorded_hash("\n".join(lines))
    except provenance.StaleParameters as error:
        raise SystemExit(f"record: {source}: {error}; the model bench did not stamp its sources")

    # a copy made from other sources is still written, but the bring-up and the logic bench refuse it
    if recorded != provenance.source_hash(ROOT):
        print(f"record: {source} was made from other blocks or benches than the tree's; "
              f"its copy fails the provenance check until they match")
    target = Path(cases) / f"model_params_{corner}.txt"
    target.write_text(
        f"# Model parameters, {corner} corner, for {user}. Generated: benches/record.py copied them\n"
        f"# from the parameter file that the model bench (benches/model.py) wrote in the run recorded as {name}.\n"
        + "\n".join(lines[:heading[0]] + lines[heading[0] + 1:]) + "\n")
    return target


def bench_cpu_seconds(spec_folder):
    """{bench: {run: cpu_s}} from the last cpu_s line that each run of a signoff run printed."""
    table = {}
    for log in sorted(Path(spec_folder).glob("*/*/command.log")) + sorted(Path(spec_folder).glob("*/*/run.log")):
        values = cpu_lines(log)
        if values:
            table.setdefault(log.parent.parent.name, {})[log.parent.name] = values[-1]
    if not table:
        raise SystemExit(f"record: no cpu_s line under {spec_folder}")
    return table


def read_configuration(path):
    """Corners and [[spec]] rows of the configuration at PATH and of the files it includes."""
    path = Path(path)
    root = path.resolve().parents[1]
    corners, rows = [], []

    def gather(file):
        if not file.is_file():
            raise SystemExit(f"record: the configuration {file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SystemExit(f"record: {file} is not TOML: {error}")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            gather(root / include)
        corners.extend(data.get("corner", []))
        name = file.resolve().relative_to(root).as_posix()
        rows.extend(dict(row, file=name) for row in data.get("spec", []))

    gather(path)
    return corners, rows


def row_values(path):
    """{row: [{where, value, netlist}, ...]} of the spec/values.csv that a signoff run leaves."""
    if not Path(path).is_file():
        raise SystemExit(f"record: {path} is missing")
    values = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise SystemExit(f"record: {path} lacks the columns row, where and value")
        for line in reader:
            if not line["value"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"record: {path} holds {line['value']!r} for {line['row']}")
            values.setdefault(line["row"], []).append(
                {"where": line["where"], "value": value, "netlist": line.get("netlist") or ""})
    return values


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (.*)$")


def judged_rows(report, report_path, configuration_rows, values):
    """Each row of the configuration with its limits, its values by corner and the report's verdict."""
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise SystemExit(f"record: {report_path} has no spec check with items")
    items = {item.get("name"): item for item in spec["items"]}
    stretch_notes = {match.group(1): match.group(2)
                     for match in map(STRETCH_NOTE.match, spec.get("notes", [])) if match}
    keys = ("name", "file", "figure", "about", "unit", "min", "max", "stretch", "corners", "at", "samples", "reason")
    rows = []
    for row in configuration_rows:
        entry = {key: row[key] for key in keys if key in row}
        entry["values"] = values.get(row["name"], [])
        if row.get("stretch"):
            if row["name"] not in stretch_notes:
                raise SystemExit(f"record: stretch row {row['name']} has no note in {report_path}")
            entry["status"], entry["text"] = "stretch", stretch_notes[row["name"]]
        elif row["name"] in items:
            item = items[row["name"]]
            entry["status"], entry["text"] = item.get("status"), item.get("text", "")
            if item.get("pending"):
                entry["pending"] = item["pending"]
        else:
            raise SystemExit(f"record: row {row['name']} is not in {report_path}")
        rows.append(entry)
    return rows


def check_summary(report):
    """Status, items and notes of each check other than the rows, which the record keeps apart."""
    summary = {}
    for name, check in report.get("checks", {}).items():
        if name == "spec":
            summary[name] = {"status": check.get("status")}
        else:
            summary[name] = {key: check.get(key) for key in ("status", "items", "notes")}
    return summary


def printed_by_run(spec_folder):
    """{bench: {run: figures}} of every 'name = value' line that each run printed, the last of a name kept."""
    printed = {}
    for folder in sorted(path for path in Path(spec_folder).glob("*/*") if path.is_dir()):
        lines = {}
        for log in ("command.log", "run.log", "post.log"):
            if (folder / log).is_file():
                lines.update(printed_lines(folder / log))
        if lines:
            printed.setdefault(folder.parent.name, {})[folder.name] = lines
    return printed


def record_report(out, configuration=None):
    """The verdict, rows by corner, printed figures and each bench's CPU time of a whole signoff run in OUT."""
    report_path = Path(out) / "report.json"
    if not report_path.is_file():
        raise SystemExit(f"record: {report_path} is missing")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"record: {report_path} is not JSON: {error}")
    if not isinstance(report, dict) or "verdict" not in report or "figures" not in report:
        raise SystemExit(f"record: {report_path} has no verdict or figures")
    name = report.get("name") or Path(out).name

    # the configuration as it stood in the run's own tree, three levels above build/signoff/NAME
    corners, rows = None, None
    if "checks" in report:
        if not configuration:
            configuration = Path(out).resolve().parents[2] / "signoff" / f"{name}.toml"
        corners, configuration_rows = read_configuration(configuration)
        rows = judged_rows(report, report_path, configuration_rows, row_values(Path(out) / "spec" / "values.csv"))
    else:
        print(f"record: {report_path} holds no checks, so the record keeps no rows")

    cpu = bench_cpu_seconds(Path(out) / "spec")
    totals = {bench: round(sum(runs.values()), 1) for bench, runs in cpu.items()}
    printed = printed_by_run(Path(out) / "spec")
    faults = {}
    fault_logs = sorted(Path(out).glob("faults/*/**/command.log")) + sorted(Path(out).glob("faults/*/run/spec/*/*/run.log"))
    for log in fault_logs:
        values = cpu_lines(log)
        if values:
            fault = log.relative_to(Path(out) / "faults").parts[0]
            faults[fault] = round(faults.get(fault, 0.0) + values[-1], 1)
    return {
        "command": f"signoff run signoff/{name}.toml",
        "verdict": report["verdict"],
        "figures": report["figures"],
        **({"corners": corners, "rows": rows, "checks": check_summary(report)} if rows is not None else {}),
        "printed_by_run": printed,
        "cpu_seconds_by_bench": totals,
        "cpu_seconds_by_run": cpu,
        "cpu_seconds_by_fault": faults,
        "cpu_seconds": round(sum(totals.values()) + sum(faults.values()), 1),
    }


def main():
    parser = argparse.ArgumentParser(description="write a run record under runs/")
    sub = parser.add_subparsers(dest="kind", required=True)
    whole = sub.add_parser("loop")
    whole.add_argument("corner")
    whole.add_argument("--folder", help="the run folder, where it is not the one that make loop uses")
    whole.add_argument("--name", help="record name, for a run other than make loop's")
    whole.add_argument("--note", help="what was run and why")
    whole.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    whole_run = sub.add_parser("report")
    whole_run.add_argument("out", help="the folder of a whole signoff run, build/signoff/laoclockgen")
    whole_run.add_argument("name", help="record name, for example signoff_ci")
    whole_run.add_argument("--note", help="where and how it ran")
    whole_run.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    whole_run.add_argument("--finished", help="when the run finished, as YYYY-MM-DD HH:MM UTC, where it is not now")
    whole_run.add_argument("--config", help="the configuration of the run, where it is not signoff/NAME.toml in the "
                                            "tree that holds OUT")
    bringup = sub.add_parser("bringup")
    bringup.add_argument("log", help="what make bringup printed")
    bringup.add_argument("rate", choices=("10", "9p6875"))
    bringup.add_argument("--name", help="record name, for a run other than the plain make bringup")
    bringup.add_argument("--command", help="the command that was run, where it was not make bringup")
    bringup.add_argument("--note", help="what was run and why")
    bringup.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    sim = sub.add_parser("sim")
    sim.add_argument("out", help="the --out folder of signoff sim")
    sim.add_argument("bench")
    sim.add_argument("corner")
    sim.add_argument("log", help="what signoff sim printed")
    sim.add_argument("--config", default="signoff/laoclockgen.toml",
                     help="the configuration signoff sim ran, benches/crossings.toml for a crossing")
    sim.add_argument("--cpu-seconds", type=float, help="default: the sum of the cpu_s lines that the runs printed")
    sim.add_argument("--name", help="record name, when a bench and corner are recorded more than once")
    sim.add_argument("--note", help="what changed for this run")
    sim.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    sim.add_argument("--bringup", action="store_true",
                     help="write a model run's parameters to sw/ for the bring-up, not to tests/cases/")
    arguments = parser.parse_args()

    if arguments.kind == "report":
        name, record = arguments.name, record_report(arguments.out, arguments.config)
        if arguments.note:
            record["note"] = arguments.note
    elif arguments.kind == "bringup":
        name, record = record_bringup(arguments.log, arguments.rate, arguments.command)
        name = arguments.name or name
        if arguments.note:
            record["note"] = arguments.note
    elif arguments.kind == "loop":
        name, record = record_whole(arguments.corner, arguments.folder)
        name = arguments.name or name
        if arguments.note:
            record["note"] = arguments.note
    else:
        name, record = record_sim(arguments.out, arguments.bench, arguments.corner, arguments.log, arguments.config)
        printed = printed_cpu_seconds(arguments.out, arguments.bench, arguments.corner)
        if arguments.cpu_seconds is not None:
            record["cpu_seconds"] = arguments.cpu_seconds
        elif printed is not None:
            record["cpu_seconds"] = printed
        if arguments.note:
            record["note"] = arguments.note
        name = arguments.name or name
        # the logic bench takes the parameter sets of the three corners, never a crossing's
        if arguments.bench == "model" and arguments.config == "signoff/laoclockgen.toml":
            if arguments.bringup:
                target = logic_parameters(arguments.out, arguments.corner, name, ROOT / "sw", "the bring-up")
            else:
                target = logic_parameters(arguments.out, arguments.corner, name)
            print(f"record: wrote {target.relative_to(ROOT)}")
        elif arguments.bringup:
            raise SystemExit("record: --bringup takes a model run of signoff/laoclockgen.toml")
    record["commit"] = getattr(arguments, "commit", None) or commit()
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record["finished"] = getattr(arguments, "finished", None) or now
    record["written_by"] = "benches/record.py"
    target = ROOT / "runs" / f"{name}.json"
    target.parent.mkdir(exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"record: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
