#!/usr/bin/env python3
"""Make targets run once from a clean clone"""

import argparse
import json
import shutil
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def run_target(clone, words, log_folder):
    """Exit code, wall minutes and last output line of `make WORDS` in CLONE, with no build/ left over."""
    shutil.rmtree(Path(clone) / "build", ignore_errors=True)
    name = "_".join(word.replace("=", "-") for word in words)
    log = Path(log_folder) / f"{name}.log"
    print(f"targets: make {' '.join(words)}", flush=True)
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["make", "--no-print-directory"] + words, cwd=clone, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    minutes = (time.time() - started) / 60
    line = last_line(log.read_text(errors="replace"))
    print(f"targets: make {' '.join(words)} exited {result.returncode} after {minutes:.1f} min: {line}", flush=True)
    return {"target": " ".join(words), "exit": result.returncode, "wall_minutes": round(minutes, 2),
            "last_line": line}


def main():
    parser = argparse.ArgumentParser(description="run make targets one after another in a clean clone")
    parser.add_argument("clone", help="a fresh clone of the commit, with its own build/ removed before each target")
    parser.add_argument("targets", nargs="+", help="each a target with its variables, for example 'model CORNER=slow'")
    parser.add_argument("--name", default="readme_targets")
    parser.add_argument("--note")
    arguments = parser.parse_args()

    clone = Path(arguments.clone).resolve()
    if not (clone / "Makefile").is_file():
        raise SystemExit(f"targets: {clone} holds no Makefile")
    logs = clone.parent / "target_logs"
    logs.mkdir(exist_ok=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, capture_output=True,
                          text=True).stdout.strip()
    results = [run_target(clone, target.split(), logs) for target in arguments.targets]
    record = {"command": "benches/targets.py " + " ".join(f"'{target}'" for target in arguments.targets),
              "targets": results, "commit": head or "unknown",
              "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "written_by": "benches/targets.py"}
    if arguments.note:
        record["note"] = arguments.note
    target = ROOT / "runs" / f"{arguments.name}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"targets: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
