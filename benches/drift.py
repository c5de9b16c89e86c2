"""VCO drift after calibration"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402
from laoclockgen import measure, spice  # noqa: E402

TARGETS = {"n32": 5.0e9, "n31": 4.84375e9}
TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (1.14, 1.26)
LOCK_OFFSET = 0.6
HEADROOM = 0.25
CURVE_MARGIN = 0.1
FIRST_BAND, LAST_BAND = 0, vco.BANDS - 1


def condition_header(text, temperature, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, temperatures = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if temperatures != 1 or supplies != 1:
        raise spice.SimulationError("the corner's header does not hold exactly one .temp and one vdd")
    return text


def curve_points(vdd):
    """Control voltages of a drift curve: past both headroom limits, and the taps."""
    return [CURVE_MARGIN, HEADROOM, round(vdd / 3, 6), round(vdd / 2, 6), round(2 * vdd / 3, 6),
            round(vdd - HEADROOM, 6), round(vdd - CURVE_MARGIN, 6)]


def control_for(vctrl, frequency, target):
    """Control voltage at which a rising curve reaches TARGET, extended linearly past its ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError("need equal arrays of two or more control voltages and frequencies")
    if not np.all(np.isfinite(frequency)) or not np.isfinite(target):
        raise ValueError("a frequency is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the curve does not rise with the control voltage")
    if target < frequency[0]:
        low, high = 0, 1
    elif target > frequency[-1]:
        low, high = -2, -1
    else:
        return float(np.interp(target, frequency, vctrl))
    slope = (frequency[high] - frequency[low]) / (vctrl[high] - vctrl[low])
    end = low if target < frequency[0] else high
    return float(vctrl[end] + (target - frequency[end]) / slope)


def lock_points(vctrl, frequency, step, vdd):
    """The lock frequencies that a search can leave: LOCK_OFFSET steps either side of mid."""
    mid = float(np.interp(vdd / 2, vctrl, frequency))
    return {"below": mid - LOCK_OFFSET * step, "above": mid + LOCK_OFFSET * step}


def drift_figures(cases, supplies):
    """Lowest and highest control voltage and their headroom from the drift CASES.

    Each case is (label, vdd, vctrl). The headroom is the distance inside 0.25 V to vdd - 0.25 V,
    negative where the loop would leave it.
    """
    if not cases:
        raise ValueError("no drift cases")
    low = min(cases, key=lambda case: case[2])
    high = max(cases, key=lambda case: case[2] - case[1])
    if set(vdd for _, vdd, _ in cases) - set(supplies):
        raise ValueError("a case has a supply that was not asked for")
    return {
        "vctrl_min_v": low[2], "vctrl_min_case": low[0],
        "vctrl_max_v": high[2], "vctrl_max_case": high[0],
        "headroom_low_v": low[2] - HEADROOM,
        "headroom_high_v": high[1] - HEADROOM - high[2],
    }


def run_condition(folder, base_header, temperature, vdd, bands, points):
    """Tuning curves of BANDS at one temperature and supply, with their own bias and loads."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    header = Path(folder) / f"header_{temperature:+.0f}c_{vdd * 1000:.0f}mv.spice"
    header.write_text(condition_header(base_header, temperature, vdd))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_VDD"] = f"{vdd:g}"
    work = Path(folder) / header.stem
    loads = vco.bias_loads(work)

    def one(band):
        return band, vco.tuning(work, band, points, name="drift", loads=loads)

    with ThreadPoolExecutor(vco.PARALLEL_RUNS) as pool:
        return dict(pool.map(one, bands))


def nearest_band(mids, target):
    """The band whose mid frequency is nearest TARGET."""
    return min(mids, key=lambda band: abs(mids[band] - target))


def main():
    base_header = spice.header().read_text()
    spice.netlist()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    nominal = spice.corner_parameter("vdd")
    folder = spice.work_folder("drift")
    conditions = [(temperature, vdd) for temperature in TEMPERATURES for vdd in SUPPLIES]
    print(f"drift at {corner}: {len(TARGETS)} targets, {len(conditions)} conditions", file=sys.stderr)

    try:
        # bands of the targets at the corner's own temperature and supply
        mids = run_condition(folder / "nominal", base_header,
                             float(re.search(r"^\.temp\s+(\S+)", base_header, re.MULTILINE).group(1)),
                             nominal, range(vco.BANDS), [round(nominal / 2, 6)])
        mids = {band: frequency[0] for band, frequency in mids.items()}
        chosen = {name: nearest_band(mids, target) for name, target in TARGETS.items()}
        for name, band in chosen.items():
            print(f"{name}: band {band} at {mids[band] / 1e9:.4f} GHz at mid", file=sys.stderr)

        # curves of those bands and the mids of their neighbours at each condition
        curves = {}
        for temperature, vdd in conditions:
            bands = sorted({min(max(band + shift, FIRST_BAND), LAST_BAND)
                            for band in chosen.values() for shift in (-1, 0, 1)})
            curves[temperature, vdd] = run_condition(folder, base_header, temperature, vdd, bands,
                                                     curve_points(vdd))
            print(f"{temperature:+.0f} C, {vdd:.2f} V done", file=sys.stderr)

        # lock at one condition, then move the temperature or the supply
        figures = {}
        for name, band in chosen.items():
            moves = {"temp": [], "supply": []}
            for calibration in conditions:
                points = curve_points(calibration[1])
                curve = curves[calibration][band]
                neighbours = [curves[calibration][other] for other in (band - 1, band + 1)
                              if FIRST_BAND <= other <= LAST_BAND]
                mid = calibration[1] / 2
                step = np.mean([abs(np.interp(mid, points, other) - np.interp(mid, points, curve))
                                for other in neighbours])
                for side, locked in lock_points(points, curve, step, calibration[1]).items():
                    for drifted in conditions:
                        if drifted == calibration:
                            continue
                        kind = "temp" if drifted[1] == calibration[1] else "supply"
                        if kind == "supply" and drifted[0] != calibration[0]:
                            continue
                        needed = control_for(curve_points(drifted[1]), curves[drifted][band], locked)
                        # the loop can pull vctrl no further than the rails
                        needed = min(max(needed, 0.0), drifted[1])
                        label = (f"band {band}, {side} mid at {calibration[0]:+.0f} C {calibration[1]:.2f} V, "
                                 f"then {drifted[0]:+.0f} C {drifted[1]:.2f} V")
                        moves[kind].append((label, drifted[1], needed))
            figures[f"{name}_band"] = band
            for kind, cases in moves.items():
                result = drift_figures(cases, SUPPLIES)
                print(f"{name}, {kind}: lowest {result['vctrl_min_v']:.3f} V ({result['vctrl_min_case']}), "
                      f"highest {result['vctrl_max_v']:.3f} V ({result['vctrl_max_case']})", file=sys.stderr)
                prefix = f"{name}_" if kind == "temp" else f"{name}_supply_"
                for key in ("vctrl_min_v", "vctrl_max_v", "headroom_low_v", "headroom_high_v"):
                    figures[f"{prefix}{key}"] = result[key]
        figures["headroom_v"] = min(value for key, value in figures.items()
                                    if "headroom" in key and "supply" not in key)
    except (spice.SimulationError, vco.OscillationError, measure.MeasurementError, ValueError) as error:
        print(f"drift failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = spice.cpu_seconds()
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if key.endswith("_v") else f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
