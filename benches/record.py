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


def printed_figures(log_text, bench, corner):
    """The 'BENCH CORNER: name=value, ...' line that signoff sim prints."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}[^:]*: (.*)$", log_text, re.MULTILINE)
    if not match:
        raise SystemExit(f"record: no figures of {bench} at {corner} in the log")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        if not value:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def record_whole(corner):
    folder = ROOT / f"build/signoff/laoclockgen.sim.loop/spec/loop/{corner}"
    result = folder / "whole" / "whole.json"
    if not result.is_file():
        raise SystemExit(f"record: {result} is missing; the run did not finish")
    data = json.loads(result.read_text())
    return f"loop_{corner}", {
        "command": f"make loop CORNER={corner}",
        "source": "schematic, every block on transistors",
        "ratio": data["ratio"],
        "reference_cycles": data["cycles"],
        "preset": {"band": data["fit"]["band"], "vctrl_v": data["start"]["vctrl"]},
        "figures": data["figures"],
        "cells_sha256": cells_hash(folder),
        "phase_errors_ps": [round(value * 1e12, 3) for value in data["phase_errors"]],
    }


def record_sim(out, bench, corner, log):
    folder = Path(out) / "spec" / bench / corner
    rows = []
    values = Path(out) / "spec" / "values.csv"
    if values.is_file():
        with open(values) as handle:
            rows = list(csv.DictReader(handle))
    return f"{bench}_{corner}", {
        "command": f"signoff sim signoff/laoclockgen.toml {bench} --corner {corner}",
        "source": "schematic",
        "figures": printed_figures(Path(log).read_text(), bench, corner),
        "rows": {row["row"]: float(row["value"]) for row in rows if row.get("value")},
        "cells_sha256": cells_hash(folder) if folder.is_dir() else None,
    }


def main():
    parser = argparse.ArgumentParser(description="write a run record under runs/")
    sub = parser.add_subparsers(dest="kind", required=True)
    whole = sub.add_parser("loop")
    whole.add_argument("corner")
    whole.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    sim = sub.add_parser("sim")
    sim.add_argument("out", help="the --out folder of signoff sim")
    sim.add_argument("bench")
    sim.add_argument("corner")
    sim.add_argument("log", help="what signoff sim printed")
    sim.add_argument("--cpu-seconds", type=float)
    sim.add_argument("--name", help="record name, when a bench and corner are recorded more than once")
    sim.add_argument("--note", help="what changed for this run")
    sim.add_argument("--commit", help="the commit the run was made on, where it is not the current one")
    arguments = parser.parse_args()

    if arguments.kind == "loop":
        name, record = record_whole(arguments.corner)
    else:
        name, record = record_sim(arguments.out, arguments.bench, arguments.corner, arguments.log)
        if arguments.cpu_seconds is not None:
            record["cpu_seconds"] = arguments.cpu_seconds
        if arguments.note:
            record["note"] = arguments.note
        name = arguments.name or name
    record["commit"] = getattr(arguments, "commit", None) or commit()
    record["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record["written_by"] = "benches/record.py"
    target = ROOT / "runs" / f"{name}.json"
    target.parent.mkdir(exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"record: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
