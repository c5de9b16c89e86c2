#!/usr/bin/env python3
"""Settling run plot"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_settling.py RUN_FOLDER PNG")
    source = Path(sys.argv[1]) / "settling" / "settling.json"
    if not source.is_file():
        raise SystemExit(f"plot: {source} is missing")
    data = json.loads(source.read_text())
    trace = data["trace"]
    reference = np.array(trace["reference_edges"])
    divider = np.array(trace["divider_edges"])
    errors = measure.phase_errors(reference, divider)

    # draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(divider * 1e6, errors * 1e12, ".", markersize=2, label="settling run")

    # overlay the model's step response from the same state
    if "model_errors_ps" in data:
        response = np.array(data["model_errors_ps"])
        count = min(response.size, divider.size)
        top.plot(divider[:count] * 1e6, response[:count], linewidth=0.8, label="model")
        top.legend(fontsize=7)
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(np.array(trace["time"]) * 1e6, np.array(trace["vctrl"]), linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figures = data["figures"]
    title = f"Settling run, typical, schematic: wander {figures['wander_ps']:.2f} ps, {figures['vco_ppm']:.1f} ppm"
    if "model_error_pct" in figures:
        title += f", model {figures['model_error_pct']:.1f} %"
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
