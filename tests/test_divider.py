"""Divider post script"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from laoclockgen.measure import MeasurementError
from laoclockgen.spice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("divider_post", BENCHES / "divider_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 1 / 5.3e9


def write_waves(folder, ratio, divider_every, toggle_every):
    # ideal divider and toggle pulses every given number of input periods
    time = np.arange(0, 30e-9, PERIOD / 40)
    tank = 0.4 * np.sin(2 * np.pi * time / PERIOD + 0.2)
    cycle = time / PERIOD
    div = np.where(cycle % divider_every < 1.5, 1.2, 0.0)
    tout = np.where(cycle % toggle_every < toggle_every / 2, 1.2, 0.0)
    columns = [np.full(time.size, float(ratio)), np.full(time.size, 1.2), 0.6 + tank, 0.6 - tank,
               div, tout]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(Path(folder) / post.WAVES, data)


def test_right_ratio_gives_no_error(tmp_path):
    write_waves(tmp_path, 31, 31, 62)
    values = post.figures(tmp_path)
    assert values["count_error"] == 0
    assert values["div_period_ns"] == pytest.approx(31 / 5.3, rel=1e-3)


def test_wrong_ratio_counts_every_period(tmp_path):
    write_waves(tmp_path, 32, 16, 32)
    values = post.figures(tmp_path)
    assert values["count_error"] == 8
    assert values["div_period_ns"] == pytest.approx(16 / 5.3, rel=1e-3)


def test_calibration_ratio_checks_the_toggle(tmp_path):
    write_waves(tmp_path, 8, 8, 16)
    assert post.figures(tmp_path)["count_error"] == 0
    write_waves(tmp_path, 8, 8, 8)
    assert post.figures(tmp_path)["count_error"] > 0


def test_toggle_is_ignored_at_other_ratios(tmp_path):
    write_waves(tmp_path, 32, 32, 8)
    assert post.figures(tmp_path)["count_error"] == 0


def test_ratio_must_be_whole():
    assert post.whole_ratio([31.0, 31.0]) == 31
    with pytest.raises(MeasurementError):
        post.whole_ratio([30.5])
    with pytest.raises(MeasurementError):
        post.whole_ratio([0.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.figures(tmp_path)


def test_short_file_fails(tmp_path):
    (tmp_path / post.WAVES).write_text("0 31 0 1.2\n")
    with pytest.raises(SimulationError):
        post.figures(tmp_path)
