#!/usr/bin/env python3
"""Whole-loop record"""

import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: record.py BENCH CORNER")
    bench, corner = sys.argv[1:]
    folder = ROOT / f"build/signoff/laoclockgen.sim.{bench}/spec/{bench}/{corner}"
    result = folder / "whole" / "whole.json"
    if not result.is_file():
        raise SystemExit(f"record: {result} is missing; the run did not finish")
    data = json.loads(result.read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "blocks", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()

    # write the record
    record = {
        "bench": bench,
        "corner": corner,
        "source": "schematic, every block on transistors",
        "commit": commit + ("+changes" if dirty else ""),
        "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "ratio": data["ratio"],
        "reference_cycles": data["cycles"],
        "preset": {"band": data["fit"]["band"], "vctrl_v": data["start"]["vctrl"]},
        "figures": data["figures"],
        "phase_errors_ps": [round(value * 1e12, 3) for value in data["phase_errors"]],
    }
    target = ROOT / "runs" / f"loop_{corner}.json"
    target.parent.mkdir(exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"record: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
