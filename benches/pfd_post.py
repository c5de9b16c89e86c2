"""PFD gating check"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laoclockgen import measure, spice

RUNS = ("zero", "lag", "lead")
SHORTEST = 20e-12


def gated_pulses(time, signals, level):
    """Up and down pulses wider than SHORTEST that start or last while loopen is low."""
    falls = measure.crossings(time, signals["loopen"], level, "fall")
    if falls.size != 1:
        raise measure.MeasurementError(f"loopen fell {falls.size} times, expected once")
    count = 0
    for name in ("up", "dn"):
        _, widths = measure.pulses(time, signals[name], level, start=falls[0])
        count += int((widths > SHORTEST).sum())
    return count


def main():
    folder = spice.work_folder()
    level = spice.corner_parameter("vdd") / 2
    total = 0
    for run in RUNS:
        path = Path(folder) / f"pfd_gate_{run}.txt"
        print(f"reading {path.name}", file=sys.stderr)
        time, signals = spice.read_wrdata(path, ["up", "dn", "loopen"])
        total += gated_pulses(time, signals, level)
    print(f"gated_pulses = {total}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        sys.exit(1)
