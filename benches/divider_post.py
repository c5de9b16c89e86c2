"""Divider ratio figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laoclockgen import measure  # noqa: E402
from laoclockgen.measure import MeasurementError  # noqa: E402
from laoclockgen.spice import post_main, read_wrdata  # noqa: E402
from prescaler_post import ratio_errors  # noqa: E402

WAVES = "divider_waves.txt"
COLUMNS = ["ratio", "vdd", "tankp", "tankn", "div", "tout"]
FREQUENCY = 5.3e9
SETTLE = 1e-9
CALIBRATION_RATIO = 8


def whole_ratio(values):
    """The programmed ratio, which the deck writes as a level; it must be a whole number."""
    ratio = float(np.median(values))
    if ratio < 4 or abs(ratio - round(ratio)) > 1e-6:
        raise MeasurementError(f"ratio level {ratio} is not a whole number of 4 or more")
    return int(round(ratio))


def figures(folder):
    time, waves = read_wrdata(Path(folder) / WAVES, COLUMNS)
    vdd = float(np.median(waves["vdd"]))
    ratio = whole_ratio(waves["ratio"])
    level = vdd / 2
    print(f"divider_post: {time.size} points to {time[-1] * 1e9:.2f} ns, ratio {ratio}")

    # input periods
    edges = measure.crossings(time, waves["tankp"] - waves["tankn"], 0.0, "rise")
    if edges.size < 10 or abs(measure.frequency(edges) / FREQUENCY - 1) > 0.01:
        raise MeasurementError("input is not the 5.3 GHz drive")

    # divider periods after the start
    divider = measure.crossings(time, waves["div"], level, "rise")
    divider = divider[divider > SETTLE]
    if divider.size < 4:
        raise MeasurementError(f"only {divider.size} divider edges after the start")
    divider_counts, _ = measure.counts_between(edges, divider)
    errors = ratio_errors(divider_counts, ratio)
    print(f"divider_post: {divider_counts.size} divider periods, {errors} off {ratio}")

    # toggle periods at the calibration ratio
    if ratio == CALIBRATION_RATIO:
        toggle = measure.crossings(time, waves["tout"], level, "rise")
        toggle = toggle[toggle > SETTLE]
        if toggle.size < 3:
            raise MeasurementError(f"only {toggle.size} toggle edges after the start")
        toggle_counts, _ = measure.counts_between(edges, toggle)
        toggle_errors = ratio_errors(toggle_counts, 2 * ratio)
        print(f"divider_post: {toggle_counts.size} toggle periods, {toggle_errors} off {2 * ratio}")
        errors += toggle_errors

    return {
        "count_error": errors,
        "div_period_ns": float(np.mean(np.diff(divider))) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(post_main("divider_post", figures))
