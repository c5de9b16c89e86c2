#!/usr/bin/env python3
"""Noise budget table"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen import noise  # noqa: E402
from laoclockgen.measure import MeasurementError  # noqa: E402

LIMIT_PS = 1.5
NAMES = {"vco": "VCO, high-passed by the loop", "pump": "charge pump and its bias, at the overlap duty",
         "filter": "loop filter resistor"}


def table(text, limit_ps=LIMIT_PS):
    """The budget as lines of a text table, from what the noise bench printed."""
    figures = noise.read_figures(text)
    rows, total, margin = noise.budget_rows(figures, limit_ps)
    lines = ["Random-jitter estimate, 10 kHz to 40 MHz (from .noise and the impulse sensitivity function)", "",
             f"{'Source':<48} {'Jitter (ps rms)':>15} {'Share (%)':>10}"]
    lines += [f"{NAMES.get(source, source):<48} {value:>15.3f} {share:>10.1f}" for source, value, share in rows]
    lines += [f"{'Total, root sum of squares':<48} {total:>15.3f} {100:>10.1f}",
              f"{'Limit':<48} {limit_ps:>15.3f}",
              f"{'Margin':<48} {margin:>15.3f}", ""]
    for name, label in (("vco_pn_1mhz_dbc", "free-running VCO at 1 MHz"),
                        ("in_band_100khz_dbc", "pump and filter at 100 kHz, closed loop"),
                        ("bw_mhz", "loop bandwidth (MHz)")):
        if name not in figures:
            raise MeasurementError(f"the noise bench printed no {name}")
        unit = "" if name == "bw_mhz" else " dBc/Hz"
        lines.append(f"{label}: {figures[name]:.2f}{unit}")
    left = [line.split("left out:", 1)[1].strip() for line in text.splitlines() if line.startswith("noise: left out:")]
    if not left:
        raise MeasurementError("the noise bench named no source that it leaves out")
    lines += ["", "Left out:"] + [f"- {item}" for item in left]
    return lines, margin


def main():
    parser = argparse.ArgumentParser(description="print the noise budget of a noise bench run")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("corner")
    arguments = parser.parse_args()
    log = arguments.out / "spec" / "noise" / arguments.corner / "command.log"
    print(f"budget: reading {log}", file=sys.stderr)
    try:
        if not log.is_file():
            raise MeasurementError(f"{log} is missing; the noise bench did not run")
        lines, margin = table(log.read_text(errors="replace"))
    except MeasurementError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if margin < 0:
        print(f"budget: the estimate misses the {LIMIT_PS} ps limit by {-margin:.3f} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
