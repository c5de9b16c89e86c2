#!/usr/bin/env python3
"""Run records under runs/"""

import argparse
import csv
import hashlib
import json
import re
import subprocess
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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


def logic_parameters(out, corner, name, cases=ROOT / "tests" / "cases"):
    """The model bench's parameter file at CORNER, as the logic bench's set for that corner."""
    source = Path(out) / "spec" / "model" / corner / "model" / "model_params.txt"
    if not source.is_file():
        raise SystemExit(f"record: {source} is missing; the model bench did not write its parameters")
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("# loop model parameters"):
        raise SystemExit(f"record: {source} does not start as the model bench's parameter file")
    target = Path(cases) / f"model_params_{corner}.txt"
    target.write_text(
        f"# Model parameters, {corner} corner, for the logic bench. Generated: benches/record.py copied them\n"
        f"# from the parameter file that the model bench (benches/model.py) wrote in the run recorded as {name}.\n"
        + "\n".join(lines[1:]) + "\n")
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


def record_report(out):
    """The verdict, row figures and each bench's CPU time of a whole signoff run in OUT."""
    report_path = Path(out) / "report.json"
    if not report_path.is_file():
        raise SystemExit(f"record: {report_path} is missing")
    report = json.loads(report_path.read_text())
    if "verdict" not in report or "figures" not in report:
        raise SystemExit(f"record: {report_path} has no verdict or figures")
    cpu = bench_cpu_seconds(Path(out) / "spec")
    totals = {bench: round(sum(runs.values()), 1) for bench, runs in cpu.items()}
    printed = {}
    for log in sorted(Path(out).glob("spec/*/*/command.log")):
        lines = printed_lines(log)
        if lines:
            printed.setdefault(log.parent.parent.name, {})[log.parent.name] = lines
    faults = {}
    for log in sorted(Path(out).glob("faults/*/**/command.log")):
        values = cpu_lines(log)
        if values:
            fault = log.relative_to(Path(out) / "faults").parts[0]
            faults[fault] = round(faults.get(fault, 0.0) + values[-1], 1)
    return {
        "command": f"signoff run signoff/{report.get('name') or Path(out).name}.toml",
        "verdict": report["verdict"],
        "figures": report["figures"],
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
    arguments = parser.parse_args()

    if arguments.kind == "report":
        name, record = arguments.name, record_report(arguments.out)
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
            target = logic_parameters(arguments.out, arguments.corner, name)
            print(f"record: wrote {target.relative_to(ROOT)}")
    record["commit"] = getattr(arguments, "commit", None) or commit()
    record["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record["written_by"] = "benches/record.py"
    target = ROOT / "runs" / f"{name}.json"
    target.parent.mkdir(exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"record: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
