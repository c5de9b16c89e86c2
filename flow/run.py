#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen.flow_report import ReportError, flow_figures  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/laoclockgen_logic/base"
THREADS = 2
TOOLS = ("make", "yosys", "openroad", "klayout")
STEP = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")


def log(message):
    print(f"flow: {message}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_flow(work, transcript):
    """Every stage from synthesis to the final report; the exit code of make."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", f"OPENROAD_EXE={shutil.which('openroad')}",
               f"YOSYS_EXE={shutil.which('yosys')}", "finish"]
    with open(transcript, "w") as out:
        out.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            step = STEP.match(line)
            if step:
                log(f"stage {step.group(2)}")
        return process.wait()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        missing.append("the flow ($FLOW_HOME/Makefile)")
    if missing:
        log(f"{', '.join(missing)} not found")
        return 1

    # Start from an empty folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    transcript = folder / "flow.log"
    log(f"running the flow in {work}, transcript in {transcript}")
    start = time.monotonic()
    status = run_flow(work, transcript)
    wall = time.monotonic() - start
    if status != 0:
        log(f"the flow stopped with exit code {status}; see {transcript}")
        return 1

    # Read the figures
    try:
        figures = flow_figures(work / "reports" / DESIGN, work / "logs" / DESIGN)
    except ReportError as error:
        log(f"reports not read: {error}")
        return 1
    for corner in ("slow", "fast"):
        log(f"{corner}: setup slack {figures[f'setup_slack_{corner}_ns']:.3f} ns, "
            f"hold slack {figures[f'hold_slack_{corner}_ns']:.3f} ns, "
            f"crossing bounds {figures[f'crossing_slack_{corner}_ns']:.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
