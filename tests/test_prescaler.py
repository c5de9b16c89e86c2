"""Prescaler post script"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laoclockgen.measure import MeasurementError
from laoclockgen.spice import SimulationError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "prescaler_post.py"
spec = importlib.util.spec_from_file_location("prescaler_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 200e-12


def test_counts_between_takes_out_the_delay():
    # place output edges 5, 4, 5 input periods apart, one period plus a hair late
    fast = np.arange(40) * PERIOD
    slow = np.array([2, 7, 11, 16]) * PERIOD + PERIOD + 1e-15
    counts, starts = post.counts_between(fast, slow)
    assert list(counts) == [5, 4, 5]
    assert starts.size == 4


def test_counts_between_sees_a_halved_output():
    # an output at twice the period must count twice the input periods
    fast = np.arange(60) * PERIOD
    counts, _ = post.counts_between(fast, np.arange(3, 50, 8) * PERIOD + 30e-12)
    assert set(counts) == {8}


def test_counts_between_needs_two_output_edges():
    with pytest.raises(MeasurementError):
        post.counts_between(np.arange(20) * PERIOD, np.array([5 * PERIOD]))


def test_modulus_errors_follow_mc():
    # check high mc against 5 and low mc against 4, each way round
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    mc = np.array([1.2, 1.2, 0.0, 0.0, 0.0])
    starts = np.array([0.0, 1.0, 2.0, 3.0])
    assert post.modulus_errors([5, 5, 4], starts, time, mc, 0.6) == 0
    assert post.modulus_errors([4, 5, 5], starts, time, mc, 0.6) == 2
    assert post.modulus_errors([5, 4, 4], starts, time, mc, 0.6) == 1


def test_modulus_errors_need_one_count_a_period():
    with pytest.raises(MeasurementError):
        post.modulus_errors([5, 4], [0.0, 1.0], [0.0, 1.0], [0.0, 0.0], 0.6)


def test_ratio_errors():
    assert post.ratio_errors([31, 31, 31], 31) == 0
    assert post.ratio_errors([31, 62, 30], 31) == 2
    with pytest.raises(MeasurementError):
        post.ratio_errors([], 31)


def test_phase_means_split_by_clock():
    # forward bias of 0.3 V while the clock is low and 0.05 V while high
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time // 1e-9) % 2 == 0, 0.0, 1.2)
    forward = np.where(clock < 0.6, 0.3, 0.05)
    low, high = post.phase_means(time, forward, clock, 0.6)
    assert low == pytest.approx(0.3, abs=1e-3)
    assert high == pytest.approx(0.05, abs=1e-3)


def test_phase_means_need_both_phases():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        post.phase_means(time, np.zeros(11), np.zeros(11), 0.6)


def test_input_edges_check_the_frequency():
    time = np.linspace(0, 4e-9, 8001)
    wave = 0.4 * np.sin(2 * np.pi * 5e9 * time)
    assert post.input_edges(time, wave, -wave, 5e9).size == 19
    with pytest.raises(MeasurementError):
        post.input_edges(time, wave, -wave, 2.5e9)


def worst_case_waves(folder, master_low, slave_low, master_hold=0.0, slave_hold=0.0, swallow_slip=False,
                     driver_ma=2.5, prescaler_ma=1.0):
    # four whole divider periods of ideal waveforms in the deck's column order
    period = 1 / 5e9
    time = np.arange(0, 40e-9, period / 50)
    vdd = np.full(time.size, 1.2)
    clock = np.where((time / period) % 1 < 0.5, 1.2, 0.0)
    tank = 0.4 * np.sin(2 * np.pi * time / period + 0.3)
    mc_high = (time / period) % 31 < 15
    phase = (time / period) % 31
    out = np.zeros(time.size)
    starts = (0, 5, 10, 15, 19, 23, 27) if not swallow_slip else (0, 4, 10, 15, 19, 23, 27)
    for start in starts:
        out = np.where((phase >= start + 0.7) & (phase < start + 2.7), 1.2, out)
    div = np.where(phase < 2, 1.2, 0.0)
    master = np.where(clock < 0.6, 1.2 - master_low, 1.2 - master_hold)
    slave = np.where(clock < 0.6, 1.2 - slave_low, 1.2 - slave_hold)
    mc = np.where(mc_high, 1.2, 0.0)
    ripple = 1e-3 * np.sin(2 * np.pi * time / period)
    columns = [np.full(time.size, 5.0), vdd, 0.6 + tank, 0.6 - tank, clock, out, mc, div,
               div, master, slave, -driver_ma * 1e-3 + ripple, -prescaler_ma * 1e-3 + ripple]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(Path(folder) / post.WAVES, data)


def test_figures_pick_the_worst_well_either_way(tmp_path):
    worst_case_waves(tmp_path, 0.30, 0.25, 0.01, 0.04)
    first = post.figures(tmp_path)
    worst_case_waves(tmp_path, 0.25, 0.30, 0.04, 0.01)
    second = post.figures(tmp_path)
    for values in (first, second):
        assert values["well_forward_mv"] == pytest.approx(300, abs=1)
        assert values["well_conducting_mv"] == pytest.approx(250, abs=5)
        assert values["well_holding_mv"] == pytest.approx(40, abs=10)
        assert values["miscounts"] == 0
        assert values["modulus_errors"] == 0
        assert values["out_period_ps"] == pytest.approx(31 / 7 * 200, rel=0.05)


def test_figures_fail_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        post.figures(tmp_path)


def test_figures_fail_on_garbled_waves(tmp_path):
    (tmp_path / post.WAVES).write_text("0 1 2\n3 4 nonsense\n")
    with pytest.raises(ValueError):
        post.figures(tmp_path)


def test_figures_count_a_slip_of_the_modulus(tmp_path):
    # one prescaler period of 4 where mc asked for 5, with the divider still counting 31
    worst_case_waves(tmp_path, 0.30, 0.25, swallow_slip=True)
    values = post.figures(tmp_path)
    assert values["modulus_errors"] >= 1
    assert values["miscounts"] >= values["modulus_errors"]


def test_figures_give_each_supply_its_own_power(tmp_path):
    # 2.5 mA into the drivers and 1.0 mA into the prescaler at 1.2 V, under a clock-rate ripple
    worst_case_waves(tmp_path, 0.30, 0.25)
    values = post.figures(tmp_path)
    assert values["driver_power_mw"] == pytest.approx(3.0, rel=0.02)
    assert values["prescaler_power_mw"] == pytest.approx(1.2, rel=0.02)
    worst_case_waves(tmp_path, 0.30, 0.25, driver_ma=1.0, prescaler_ma=2.5)
    values = post.figures(tmp_path)
    assert values["driver_power_mw"] == pytest.approx(1.2, rel=0.02)
    assert values["prescaler_power_mw"] == pytest.approx(3.0, rel=0.02)


def test_mean_over_fails_outside_or_garbled():
    time = np.linspace(0, 1e-9, 11)
    assert post.mean_over(time, 4e-6 + 0 * time, 0.15e-9, 0.85e-9) == pytest.approx(4e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        post.mean_over(time, np.zeros(11), 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        post.mean_over(time, np.full(11, np.nan), 0.1e-9, 0.9e-9)
    with pytest.raises(MeasurementError):
        post.mean_over(time, np.zeros(10), 0.1e-9, 0.9e-9)
