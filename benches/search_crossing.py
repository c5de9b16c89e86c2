#!/usr/bin/env python3
"""Band search on the VCO table of the cold crossing"""

import argparse
import json
import os
import sys
from datetime import datetime, timezone
from pathlib import Path

import logic
import record

ROOT = Path(__file__).resolve().parents[1]
SCALARS_FROM = ROOT / "tests" / "cases" / "model_params_slow.txt"

# ss, -40 C, 1.14 V, from the run recorded as model_ss_cold_low_extracted: each band's frequency at
# mid (GHz, from its log) and the seven-point curves of bands 8 to 11 (V, GHz, from its VCO waveforms
# read by benches/vco.py). That run stopped before it wrote a parameter file.
MID_V = 0.57
MID_GHZ = (5.6276, 5.5430, 5.4602, 5.3823, 5.3059, 5.2341, 5.1639, 5.0975, 5.0319, 4.9703, 4.9100, 4.8526, 4.7960,
           4.7424, 4.6898, 4.6396)
CONTROLS_V = (0.25, 0.356667, 0.463333, 0.57, 0.676667, 0.783333, 0.89)
CURVES_GHZ = {
    8: (4.9713, 4.9919, 5.0129, 5.0319, 5.0476, 5.0579, 5.0616),
    9: (4.9110, 4.9313, 4.9518, 4.9703, 4.9855, 4.9954, 4.9989),
    10: (4.8519, 4.8718, 4.8919, 4.9100, 4.9247, 4.9341, 4.9375),
    11: (4.7958, 4.8153, 4.8350, 4.8526, 4.8668, 4.8759, 4.8791),
}
TAPS_V = {"lo": 0.3819, "mid": 0.5721, "hi": 0.7637}
SHIFTS_PPM = logic.CROSSING_SHIFTS_PPM
FIGURES = logic.CROSSING + ("assertions",)
SHOWN = ("lock_us", "lock_held", "lock_after_fail")


def crossing_table(scalars_from=SCALARS_FROM):
    """The crossing's VCO table and taps, with the slow set's pump, filter and detector."""
    parameters = logic.read_parameters(Path(scalars_from).read_text())
    parameters["vco"] = {band: [(MID_V, MID_GHZ[band] * 1e9)] for band in range(logic.BANDS)}
    for band, frequencies in CURVES_GHZ.items():
        parameters["vco"][band] = [(vctrl, ghz * 1e9) for vctrl, ghz in zip(CONTROLS_V, frequencies)]
    parameters["tap_v"] = dict(TAPS_V)

    # drop the slow set's temperature curves, which belong to another table
    parameters["vco_far"] = {}
    parameters.pop("temp_c", None)
    return parameters


def mid_errors(parameters, ratio=32, window=512):
    """Bands either side of the target at mid, and each one's distance from it in counts of WINDOW cycles."""
    hertz = ratio * parameters["fref_hz"]
    above = max(band for band in range(logic.BANDS) if logic.mid_frequency(parameters, band) >= hertz)
    below = above + 1
    return {
        "above_band": above,
        "above_counts": logic.count(parameters, logic.mid_frequency(parameters, above) - hertz, window),
        "below_band": below,
        "below_counts": logic.count(parameters, hertz - logic.mid_frequency(parameters, below), window),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="NAME", help="write runs/NAME.json")
    parser.add_argument("--sets-dir", type=Path, default=logic.SETS_DIR,
                        help="folder of the parameter sets, tests/cases by default; the slow set gives the scalars")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "search_crossing").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the sets, then compile the model with the logic and its bench
    try:
        logic.check_sets(options.sets_dir)
        binary = logic.compile_cases(folder)
    except (logic.ToolError, logic.provenance.StaleParameters) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    # Run a cold start at N = 32 on the table moved by each shift, with lock watched after it
    base = crossing_table(Path(options.sets_dir) / logic.PARAMETERS.format("slow"))
    errors = mid_errors(base)
    print("search: at mid, band {above_band} is {above_counts:.2f} counts above the target and band {below_band} "
          "{below_counts:.2f} counts below it, in 512-cycle windows".format(**errors))
    points = {}
    for shift in SHIFTS_PPM:
        name = logic.crossing_name(shift)
        path = folder / f"{name}.txt"
        path.write_text(logic.format_parameters(logic.scaled(base, 1 + shift * 1e-6),
                                                f"crossing ss, -40 C, 1.14 V, table moved by {shift} ppm"))
        print(f"search: cold start at N = 32, table moved by {shift} ppm", flush=True)
        try:
            text = logic.simulate(binary, name, {"params": path, "scenario": "cold",
                                                 "hold_us": logic.CROSSING_HOLD_US})
            values = logic.figures(text, FIGURES)
        except (logic.ToolError, ValueError) as error:
            print(f"search: {error}", file=sys.stderr)
            return 1
        problems = logic.crossing_problems(values, base["vdd"])
        if values["assertions"] != 0:
            problems.append(f"{values['assertions']:g} model assertions")
        values = {"lock_us": None, **{name: values[name] for name in SHOWN + FIGURES if name in values}}
        margins = logic.reach_margins(logic.scaled(base, 1 + shift * 1e-6))
        points[f"{shift}ppm"] = {**values, "problems": problems,
                                 "table_margins_mhz": {str(band): round(margin / 1e6, 2)
                                                       for band, margin in margins.items()}}
        print(f"search: {shift:+d} ppm: " + ", ".join(f"{name} {value:g}" for name, value in values.items()
                                                      if value is not None)
              + (f"; {'; '.join(problems)}" if problems else "; passes"))

    if options.record:
        result = {
            "command": f"python3 benches/search_crossing.py --record {options.record}",
            "source": "model with the logic bench's cold start, on the VCO table and taps of record "
                      "model_ss_cold_low_extracted with the slow set's pump, filter and detector",
            "rule": f"each shift locks within {logic.LOCK_LIMIT_US:.0f} us with vctrl inside "
                    f"{logic.VCTRL_ROOM_V} V to vdd - {logic.VCTRL_ROOM_V} V and holds lock for "
                    f"{logic.CROSSING_HOLD_US:.0f} us, or ends with cal_fail and the loop open",
            "mid_errors": {name: round(value, 3) for name, value in errors.items()},
            "table_margins": f"each neighbour's reach from the table at {logic.VCTRL_ROOM_V} V or vdd - "
                             f"{logic.VCTRL_ROOM_V} V beyond the target, less the drift's room of "
                             f"{logic.DRIFT_ROOM_BELOW_HZ / 1e6:.0f} MHz below or "
                             f"{logic.DRIFT_ROOM_ABOVE_HZ / 1e6:.0f} MHz above",
            "points": points,
            "cpu_seconds": round(logic.cpu_seconds(), 1),
            "commit": record.commit(),
            "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "written_by": "benches/search_crossing.py",
        }
        path = ROOT / "runs" / f"{options.record}.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        print(f"search: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
