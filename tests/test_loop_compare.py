"""Model against a whole-loop record"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_compare  # noqa: E402
from laoclockgen import measure  # noqa: E402


def record(errors_ps):
    return {"ratio": 32, "preset": {"band": 6, "vctrl_v": 0.68, "pump_code": 3},
            "figures": {"start_error_ps": 200.0}, "phase_errors_ps": list(errors_ps)}


@pytest.fixture
def fake_model(monkeypatch):
    calls = []

    def run_model(binary, parameters, name, arguments, required):
        calls.append(arguments)
        cycles = int(arguments["cycles"])
        return {}, [(cycle, 200.0 * 0.9 ** cycle) for cycle in range(cycles)]

    monkeypatch.setattr(loop_compare.model, "build_model", lambda folder: Path(folder) / "model.vvp")
    monkeypatch.setattr(loop_compare.model, "run_model", run_model)
    return calls


def test_known_difference_and_the_preset_passed_on(fake_model, tmp_path):
    print("a loop trace 20 ps below the model's from cycle 10 on")
    loop = [200.0 * 0.9 ** cycle - (20.0 if cycle >= 10 else 0.0) for cycle in range(40)]
    figures, _ = loop_compare.compare(record(loop), tmp_path / "p.txt", tmp_path)
    assert figures["model_error_pct"] == pytest.approx(10.0, abs=1e-9)
    assert figures["loop_final_error_ps"] < figures["model_final_error_ps"]
    assert fake_model[0]["band"] == 6 and fake_model[0]["code"] == 3 and fake_model[0]["cycles"] == 40


def test_the_sign_of_the_difference_does_not_matter(fake_model, tmp_path):
    above = [200.0 * 0.9 ** cycle + 30.0 for cycle in range(40)]
    figures, _ = loop_compare.compare(record(above), tmp_path / "p.txt", tmp_path)
    assert figures["model_error_pct"] == pytest.approx(15.0, abs=1e-9)


def test_a_short_record_fails(fake_model, tmp_path):
    with pytest.raises(measure.MeasurementError):
        loop_compare.compare(record(np.zeros(5)), tmp_path / "p.txt", tmp_path)
