#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

LABELS = {"vco": "VCO", "pump": "pump", "filter": "loop filter"}


def load(path):
    """Offsets and levels of a noise bench's noise.json; every curve must match the offsets."""
    data = json.loads(Path(path).read_text())
    offsets = np.asarray(data["offset_hz"], dtype=float)
    curves = {name: np.asarray(values, dtype=float) for name, values in data["closed_loop_dbc"].items()}
    curves["total"] = np.asarray(data["total_dbc"], dtype=float)
    curves["free"] = np.asarray(data["free_running_vco_dbc"], dtype=float)
    for name, values in curves.items():
        if values.shape != offsets.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: the {name} curve does not match the offsets")
    return offsets, curves, data["figures"], data["corner"]


def main():
    parser = argparse.ArgumentParser(description="draw the phase noise by source from a noise bench run")
    parser.add_argument("data", type=Path, help="noise.json in the noise bench's run folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", required=True, help="the record that holds the run, named on the plot")
    arguments = parser.parse_args()
    try:
        offsets, curves, figures, corner = load(arguments.data)
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw each source through the loop, the total and the free-running VCO
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for name, label in LABELS.items():
        axes.semilogx(offsets, curves[name], linewidth=1.2, label=f"{label}, {figures[f'{name}_ps']:.2f} ps")
    axes.semilogx(offsets, curves["total"], color="black", linewidth=1.8,
                  label=f"total, {figures['jitter_ps']:.2f} ps rms")
    axes.semilogx(offsets, curves["free"], color="grey", linestyle="--", linewidth=1, label="VCO free-running")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(max(-170, np.floor(min(values.min() for values in curves.values()) / 10) * 10), None)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate, {corner}, N = 32 (record {arguments.run})", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, "Estimate from .noise and the impulse sensitivity function; drawn by "
                "benches/plot_noise.py", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)
    print(f"plot_noise: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
