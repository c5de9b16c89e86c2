#!/usr/bin/env python3
"""Model against a recorded whole-loop run"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, spice  # noqa: E402
import model  # noqa: E402


def compare(record, parameters_path, folder):
    """The model's step response from the record's preset, and its largest difference from the record."""
    preset = record["preset"]
    step_ps = record["figures"]["start_error_ps"]
    errors = np.array(record["phase_errors_ps"]) * 1e-12
    if errors.size < model.MIN_COMPARED_CYCLES:
        raise measure.MeasurementError(f"the record holds only {errors.size} cycles")

    # run the model from the same band, code, vctrl and step
    binary = model.build_model(folder)
    _, trace = model.run_model(binary, parameters_path, "step",
                               {"scenario": "step", "rate": record["ratio"], "band": preset["band"],
                                "code": preset["pump_code"], "vctrl": f"{preset['vctrl_v']:.6f}",
                                "step_ps": f"{step_ps:.3f}", "cycles": errors.size}, [])
    if not trace:
        raise measure.MeasurementError("the model's step run printed no phase error")
    model_errors = np.array([value for _, value in trace]) * 1e-12
    return {
        "model_error_pct": model.model_error_pct(errors, model_errors, step_ps * 1e-12),
        "model_final_error_ps": float(np.mean(model_errors[-20:])) * 1e12,
        "loop_final_error_ps": float(np.mean(errors[-20:])) * 1e12,
    }, model_errors


def main():
    parser = argparse.ArgumentParser(description="compare the model's step response with a whole-loop record")
    parser.add_argument("record", help="a record of make loop under runs/")
    parser.add_argument("parameters", help="model_params.txt that the model bench wrote at the same corner")
    parser.add_argument("--folder", default="build/work/loop-compare")
    parser.add_argument("--write", help="also write the comparison as a record, for example runs/loop_typical_model.json")
    arguments = parser.parse_args()

    record = json.loads(Path(arguments.record).read_text())
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures, model_errors = compare(record, Path(arguments.parameters).resolve(), folder)
    print("loop_compare: figures below come from the model against the transistor loop", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    result = {"command": " ".join(["python3", "benches/loop_compare.py"] + sys.argv[1:]),
              "source": "model against the whole transistor loop", "record": arguments.record,
              "parameters": arguments.parameters, "figures": figures,
              "model_errors_ps": [round(value * 1e12, 3) for value in model_errors],
              "written_by": "benches/loop_compare.py"}
    (folder / "compare.json").write_text(json.dumps(result, indent=1) + "\n")
    if arguments.write:
        Path(arguments.write).write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop_compare: {error}", file=sys.stderr)
        sys.exit(1)
