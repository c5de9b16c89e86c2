"""ngspice runs"""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from laoclockgen.measure import MeasurementError

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    """Path that signoff hands a command bench in SIGNOFF_<name>; missing is an error."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"SIGNOFF_{name} names {path}, which does not exist")
    return path


def header():
    return environment_file("HEADER")


def netlist():
    return environment_file("NETLIST")


def work_folder(name=""):
    """Folder for this bench's runs: SIGNOFF_DIR, else build/work."""
    base = Path(os.environ.get("SIGNOFF_DIR", "build/work"))
    folder = base / name if name else base
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def write_spiceinit(folder):
    """One thread a run, and the kit's compiled device models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

    # keep the default truncation tolerance where XSPICE devices are present
    # ngspice otherwise drops trtol to 1 for the whole circuit, which doubled the settling run's points.
    lines.append("set xtrtol=7")
    for model in OSDI_MODELS:
        path = osdi / model
        if not path.is_file():
            raise SimulationError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    text = "\n".join(lines) + "\n"

    # Runs started together share a folder, and ngspice reads .spiceinit as it starts.
    # Rewriting the file in place let a starting run read it empty, without the kit's models,
    # so the file is left alone when it already holds these lines and is otherwise swapped whole.
    target = Path(folder) / ".spiceinit"
    try:
        if target.read_text() == text:
            return
    except FileNotFoundError:
        pass
    staged = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staged.write_text(text)
    os.replace(staged, target)


ERROR_PATTERNS = re.compile(
    r"(^error|\berror:|fatal|timestep too small|could not find|unknown subckt|"
    r"no such vector|simulation interrupted|aborted)",
    re.IGNORECASE | re.MULTILINE,
)


def run(deck_text, folder, name="run"):
    """Write NAME.sp in FOLDER, run ngspice in batch and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = ERROR_PATTERNS.search(text)
    if result.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {deck} ({reason}); see {log}")
    return text


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def includes():
    """The corner's header and the cells, as .include lines."""
    return f".include {header()}\n.include {netlist()}\n"


def read_wrdata(path, columns):
    """Read a wrdata file of COLUMNS vectors into {name: (time, values)}; time is shared."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def measures(log_text):
    """Values of .meas lines in a log, as {name: float}; failed ones are absent."""
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def post_main(name, figures):
    """Run FIGURES on the run folder of a deck bench and print them; non-zero on any failure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(folder)
    except (MeasurementError, SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
