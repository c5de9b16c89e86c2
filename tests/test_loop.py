import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
from laoclockgen import measure  # noqa: E402

PERIOD = loop.REFERENCE_PERIOD


def edges(count, errors):
    reference = np.arange(count) * PERIOD + 1e-9
    return reference, reference + np.asarray(errors)


def test_settling_figures_known_answer():
    errors = np.concatenate([np.linspace(200e-12, 0, 40), 2e-12 * np.sin(np.arange(30))])
    reference, divider = edges(70, errors)
    figures = loop.settling_figures(reference, divider, 32)
    assert figures["start_error_ps"] == pytest.approx(200, abs=0.01)
    assert figures["wander_ps"] == pytest.approx(measure.peak_to_peak(errors[-20:]) * 1e12, rel=1e-6)
    assert figures["wander_ps"] < 4.01


def test_settling_start_error_is_a_magnitude_either_way():
    for sign in (1, -1):
        reference, divider = edges(30, sign * np.full(30, 150e-12))
        assert loop.settling_figures(reference, divider, 32)["start_error_ps"] == pytest.approx(150)


def test_settling_frequency_in_ppm():
    reference = np.arange(30) * PERIOD
    slow = np.arange(30) * PERIOD * (1 + 200e-6)
    figures = loop.settling_figures(reference, slow, 32)
    assert figures["vco_ppm"] == pytest.approx(200, rel=1e-3)


def test_settling_needs_enough_edges():
    reference, divider = edges(10, np.zeros(10))
    with pytest.raises(measure.MeasurementError):
        loop.settling_figures(reference, divider, 32)


def synthetic_run(ratio, offset, vctrl_end, missing_edge=False, supply_ma=20.0):
    step = 4e-12
    time = np.arange(0, 13 * PERIOD, step)
    frequency = ratio / PERIOD
    clock = np.sin(2 * np.pi * frequency * time - np.pi / 2)
    if missing_edge:
        gap = (time > 8 * PERIOD + 1e-11) & (time < 8 * PERIOD + 1.5 / frequency)
        clock[gap] = -1
    vco_edges = measure.crossings(time, clock, 0.0, "rise")
    div_edges = np.arange(13) * PERIOD + 0.5 / frequency
    ref_edges = div_edges - offset
    loopen_at = 1.5 * PERIOD
    vctrl = np.where(time < loopen_at, 0.6, 0.6 + (vctrl_end - 0.6) * (time - loopen_at) / (time[-1] - loopen_at))
    waves = {"clk_p": 0.2 * clock, "clk_n": -0.2 * clock, "vctrl": vctrl,
             "supply": np.full(time.size, -supply_ma * 1e-3)}
    run = {"time": time, "waves": waves, "vco_edges": vco_edges, "div_edges": div_edges, "ref_edges": ref_edges}
    return run, loopen_at


def test_cycles_count_power_and_swing():
    run, loopen_at = synthetic_run(32, 50e-12, 0.603)
    figures = loop.cycles_figures(run, 32, 1.2, loopen_at)
    assert figures["count_error"] == 0
    assert figures["power_mw"] == pytest.approx(24.0)
    assert figures["swing_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["end_frequency_hz"] == pytest.approx(5e9, rel=1e-4)
    assert figures["first_error_ps"] == pytest.approx(50, abs=0.01)


def ending(vctrl, frequency):
    return {"end_vctrl_v": vctrl, "end_frequency_hz": frequency}


def test_correction_signs_right():
    zero = ending(0.600, 5.000e9)
    assert loop.correction_signs(ending(0.603, 5.0005e9), zero, ending(0.597, 4.9995e9)) == 0


def test_correction_signs_wrong_way_in_either_run():
    zero = ending(0.600, 5.000e9)
    assert loop.correction_signs(ending(0.597, 4.9995e9), zero, ending(0.597, 4.9995e9)) == 1
    assert loop.correction_signs(ending(0.603, 5.0005e9), zero, ending(0.603, 5.0005e9)) == 1
    assert loop.correction_signs(ending(0.597, 4.9995e9), zero, ending(0.603, 5.0005e9)) == 2


def test_correction_signs_no_movement_or_vco_not_following():
    zero = ending(0.600, 5.000e9)
    assert loop.correction_signs(zero, zero, zero) == 2
    assert loop.correction_signs(ending(0.603, 5.000e9), zero, ending(0.597, 4.9995e9)) == 1


def test_cycles_counts_a_missing_vco_edge_and_a_wrong_ratio():
    run, loopen_at = synthetic_run(32, 50e-12, 0.603, missing_edge=True)
    assert loop.cycles_figures(run, 32, 1.2, loopen_at)["count_error"] == 1
    run, loopen_at = synthetic_run(32, 50e-12, 0.603)
    assert loop.cycles_figures(run, 31, 1.2, loopen_at)["count_error"] == 10


def test_cycles_fail_without_divider_edges():
    run, loopen_at = synthetic_run(32, 50e-12, 0.603)
    run["div_edges"] = run["div_edges"][:3]
    with pytest.raises(measure.MeasurementError):
        loop.cycles_figures(run, 32, 1.2, loopen_at)


def test_control_levels():
    text = loop.control_sources(1.2, 6, 6, 31)
    assert "vb1 b1 0 1.2" in text and "vb0 b0 0 0" in text
    assert "vp0 p0 0 1.2" in text and "vp3 p3 0 0" in text
    assert "vs0 s0 0 1.2" in text and "vs1 s1 0 1.2" in text
