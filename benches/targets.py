#!/usr/bin/env python3
"""Make targets run once from a clean clone"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = "build/layout/prescaler.gds"
MARKER = r"^signoff sim "


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def read_list(path):
    """Targets of a list file, one a line with its variables; blank lines and '#' comments are skipped."""
    targets = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0].startswith("-") or "=" in words[0]:
            raise SystemExit(f"targets: {path}:{number} does not start with a target: {line!r}")
        targets.append(line)
    if not targets:
        raise SystemExit(f"targets: {path} lists no target")
    return targets


def readme_targets(text):
    """Every distinct `make ...` of a README, inline or on a line of its own, in the order it first appears."""
    targets = {}
    for match in re.finditer(r"`make ([^`]+)`|^make (.+)$", text, re.MULTILINE):
        targets.setdefault(" ".join((match.group(1) or match.group(2)).split()), None)
    if not targets:
        raise SystemExit("targets: the README names no make target")

    # a bare target is left out where the README also gives it with its variables
    return [target for target in targets
            if " " in target or not any(other.startswith(target + " ") for other in targets)]


def log_name(words):
    return "_".join(word.replace("=", "-") for word in words)


def stop(process):
    """End the make of PROCESS with everything it started, which shares its process group.
    False where make had already ended on its own."""
    if process.poll() is not None:
        return False
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    except ProcessLookupError:
        process.wait()
    return True


def watch(process, log, marker, after):
    """The line that matched MARKER once AFTER more lines have followed it, or None when make ended first."""
    pattern = re.compile(marker)
    seen, following, pending = None, 0, ""
    with open(log, errors="replace") as handle:
        while True:
            ended = process.poll() is not None
            pending += handle.read()
            *lines, pending = pending.split("\n")
            for line in lines:
                if seen is None:
                    seen = line if pattern.search(line) else None
                else:
                    following += 1
                if seen is not None and following >= after:
                    return seen
            if ended:
                return None
            time.sleep(0.5)


def run_target(clone, words, log_folder, bounded=False, marker=MARKER, after=0, built=(GDS,)):
    """Exit code, wall minutes and last output line of `make WORDS` in CLONE, with no build/ left over.

    A bounded target is stopped once a line matching MARKER and AFTER more lines are printed. Its record
    then has no exit code, only what was seen and which of the files BUILT exist."""
    clone = Path(clone)
    shutil.rmtree(clone / "build", ignore_errors=True)
    log = Path(log_folder) / f"{log_name(words)}.log"
    print(f"targets: make {' '.join(words)}{' (bounded)' if bounded else ''}", flush=True)
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["make", "--no-print-directory"] + words, cwd=clone, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        seen = None
        try:
            if bounded:
                seen = watch(process, log, marker, after)
            if seen is None or not stop(process):
                seen = None
                process.wait()
        except BaseException:
            stop(process)
            raise
    minutes = round((time.time() - started) / 60, 2)
    line = last_line(log.read_text(errors="replace"))
    result = {"target": " ".join(words), "wall_minutes": minutes, "last_line": line}

    # make that ended on its own before the stop keeps its exit code
    if seen is None:
        result["exit"] = process.returncode
        print(f"targets: make {' '.join(words)} exited {process.returncode} after {minutes:.1f} min: {line}",
              flush=True)
        return result

    # stopped by this script, so neither a pass nor a failure of the target
    result["exit"] = None
    result["stopped"] = (f"stopped by benches/targets.py after the line {seen!r} and {after} more; "
                         f"the target did not run to its end, so this is not a pass")
    result["built"] = {path: (clone / path).is_file() for path in built}
    print(f"targets: make {' '.join(words)} stopped after {minutes:.1f} min once it printed {seen!r}; "
          f"built: {result['built']}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="run make targets one after another in a clean clone")
    parser.add_argument("clone", help="a fresh clone of the commit, with its own build/ removed before each target")
    parser.add_argument("targets", nargs="*", help="each a target with its variables, for example 'model CORNER=slow'")
    parser.add_argument("--list", help="a file of targets, one a line, run after those given")
    parser.add_argument("--readme", action="store_true", help="run every target that the clone's README.md names")
    parser.add_argument("--leave-out", nargs=2, action="append", default=[], metavar=("TARGET", "REASON"),
                        help="a target not to run, recorded with the reason")
    parser.add_argument("--bounded", action="append", default=[],
                        help="a long target, run only until it has started, for example 'loop CORNER=typical'")
    parser.add_argument("--marker", default=MARKER, help="the line that shows a bounded target has started")
    parser.add_argument("--after", type=int, default=0, help="lines that must follow the marker before the stop")
    parser.add_argument("--built", action="append", help=f"a file whose presence a bounded run records ({GDS})")
    parser.add_argument("--name", default="readme_targets")
    parser.add_argument("--note")
    arguments = parser.parse_args()

    clone = Path(arguments.clone).resolve()
    if not (clone / "Makefile").is_file():
        raise SystemExit(f"targets: {clone} holds no Makefile")
    targets = arguments.targets + (read_list(arguments.list) if arguments.list else [])
    if arguments.readme:
        targets += readme_targets((clone / "README.md").read_text())
    left_out = dict(arguments.leave_out)
    targets = [target for target in dict.fromkeys(targets) if target not in left_out]
    unknown = [target for target in arguments.bounded if target not in targets]
    if unknown:
        raise SystemExit(f"targets: the bounded targets {unknown} are not among the targets to run")
    if not targets:
        raise SystemExit("targets: no target given")
    logs = clone.parent / "target_logs"
    logs.mkdir(exist_ok=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, capture_output=True,
                          text=True).stdout.strip()
    results = [run_target(clone, target.split(), logs, target in arguments.bounded, arguments.marker,
                          arguments.after, tuple(arguments.built or [GDS])) for target in targets]
    results += [{"target": target, "exit": None, "left_out": reason} for target, reason in left_out.items()]
    command = "benches/targets.py " + " ".join(f"'{target}'" for target in targets)
    for target in arguments.bounded:
        command += f" --bounded '{target}'"
    for target, reason in left_out.items():
        command += f" --leave-out '{target}' '{reason}'"
    record = {"command": command, "targets": results, "commit": head or "unknown",
              "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "written_by": "benches/targets.py"}
    if arguments.note:
        record["note"] = arguments.note
    target = ROOT / "runs" / f"{arguments.name}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"targets: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
