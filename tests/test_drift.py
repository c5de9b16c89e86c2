"""Drift measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
from laoclockgen import spice  # noqa: E402

HEADER = """* slow
.lib /kit/cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.14
.param coil_q=10
"""


def test_header_takes_the_condition():
    print("header at -40 C and 1.26 V")
    text = drift.condition_header(HEADER, -40, 1.26)
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text
    assert ".temp 125" not in text and "mos_ss" in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER + ".temp 27\n", ""])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(spice.SimulationError):
        drift.condition_header(text, -40, 1.26)


# control voltage for a frequency

def test_control_of_known_curve():
    print("a 200 MHz/V line through 5 GHz at 0.6 V")
    vctrl = np.array(drift.curve_points(1.2))
    frequency = 5e9 + 200e6 * (vctrl - 0.6)
    assert drift.control_for(vctrl, frequency, 5.02e9) == pytest.approx(0.7)
    assert drift.control_for(vctrl[::-1], frequency[::-1], 4.98e9) == pytest.approx(0.5)


def test_control_extends_past_both_ends():
    vctrl = np.array([0.1, 0.6, 1.1])
    frequency = np.array([4.90e9, 5.00e9, 5.05e9])
    assert drift.control_for(vctrl, frequency, 4.88e9) == pytest.approx(0.0)
    assert drift.control_for(vctrl, frequency, 5.06e9) == pytest.approx(1.2)


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.1, 0.6, 1.1], [5.0e9, 4.9e9, 5.1e9]),
    ([0.1, 0.6, 1.1], [4.9e9, np.nan, 5.1e9]),
    ([0.1], [4.9e9]),
    ([0.1, 0.6], [4.9e9, 5.0e9, 5.1e9]),
])
def test_control_refuses_bad_curves(vctrl, frequency):
    with pytest.raises(ValueError):
        drift.control_for(vctrl, frequency, 5e9)


# lock points and figures

def test_lock_points_sit_0_6_step_from_mid():
    vctrl = [0.25, 0.6, 0.95]
    points = drift.lock_points(vctrl, [4.9e9, 5.0e9, 5.1e9], 50e6, 1.2)
    assert points == pytest.approx({"below": 4.97e9, "above": 5.03e9})


def test_figures_of_known_cases():
    print("lowest and highest control voltage and the headroom left")
    cases = [("a", 1.14, 0.30), ("b", 1.26, 0.95), ("c", 1.14, 0.85), ("d", 1.26, 0.20)]
    figures = drift.drift_figures(cases, (1.14, 1.26))
    assert figures["vctrl_min_case"] == "d" and figures["headroom_low_v"] == pytest.approx(-0.05)
    assert figures["vctrl_max_case"] == "c" and figures["headroom_high_v"] == pytest.approx(0.04)
    reordered = drift.drift_figures(cases[::-1], (1.14, 1.26))
    assert reordered["vctrl_min_case"] == "d" and reordered["vctrl_max_case"] == "c"


def test_figures_refuse_no_cases_or_another_supply():
    with pytest.raises(ValueError):
        drift.drift_figures([], (1.14, 1.26))
    with pytest.raises(ValueError):
        drift.drift_figures([("a", 1.2, 0.5)], (1.14, 1.26))


def test_nearest_band():
    mids = {0: 5.40e9, 1: 5.35e9, 2: 5.30e9}
    assert drift.nearest_band(mids, 5.34e9) == 1
    assert drift.nearest_band(mids, 5.50e9) == 0
