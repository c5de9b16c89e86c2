import numpy as np
import pytest

from laoclockgen import measure


def sine(frequency, duration, step, phase=0.0):
    time = np.arange(0, duration, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_rising_crossings_of_a_sine():
    time, values = sine(5e9, 2e-9, 1e-12, phase=-np.pi / 2)
    edges = measure.crossings(time, values, 0.0, "rise")
    assert edges[0] == pytest.approx(50e-12, abs=0.5e-12)
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-3)


def test_falling_edges_are_half_a_period_later():
    time, values = sine(1e9, 5e-9, 1e-12, phase=-np.pi / 2)
    rise = measure.crossings(time, values, 0.0, "rise")
    fall = measure.crossings(time, values, 0.0, "fall")
    assert rise[0] == pytest.approx(0.25e-9, abs=1e-12)
    assert fall[0] == pytest.approx(0.75e-9, abs=1e-12)


def test_counts_per_period_of_divide_by_32():
    fast = np.arange(0, 200e-9, 0.2e-9)
    slow = np.arange(0, 20e-9, 6.4e-9)
    assert list(measure.counts_per_period(fast, slow)) == [32, 32, 32]


def test_count_catches_a_missing_fast_edge():
    fast = np.delete(np.arange(0, 20e-9, 0.2e-9), 40)
    slow = np.array([0.0, 6.4e-9, 12.8e-9])
    assert list(measure.counts_per_period(fast, slow)) == [32, 31]


def test_phase_error_sign_lag_and_lead():
    reference = np.arange(0, 64e-9, 6.4e-9)
    assert measure.phase_errors(reference, reference + 50e-12) == pytest.approx(50e-12)
    assert measure.phase_errors(reference, reference - 50e-12) == pytest.approx(-50e-12)


def test_peak_to_peak_and_ppm():
    assert measure.peak_to_peak([3.0, -2.0, 1.0]) == 5.0
    assert measure.ppm(5.0005e9, 5e9) == pytest.approx(100.0)
    assert measure.ppm(4.9995e9, 5e9) == pytest.approx(100.0)


def test_worst_in_either_order():
    assert measure.worst([1.0, -3.0]) == -3.0
    assert measure.worst([-3.0, 1.0]) == -3.0
    assert measure.worst([2.0, 5.0], key=lambda v: v) == 5.0
    assert measure.worst([5.0, 2.0], key=lambda v: v) == 5.0


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, values, 0.5)


def test_missing_edges_fail():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.counts_per_period([], [0, 1e-9])


def test_counts_between_ignores_edges_that_coincide():
    period = 206e-12
    fast = np.arange(400) * period
    jitter = np.array([-0.4e-12, 0.3e-12, -0.2e-12, 0.5e-12, -0.3e-12, 0.2e-12])
    slow = (np.arange(1, 7) * 31 * period + 2 * period) + jitter
    assert sorted(set(measure.counts_per_period(fast, slow))) != [31]
    counts, inside = measure.counts_between(fast, slow)
    assert list(counts) == [31] * 5
    assert inside.size == 6


def test_counts_between_catches_an_extra_period_and_fails_without_edges():
    period = 200e-12
    fast = np.arange(300) * period
    slow = np.array([10, 42, 74, 107, 139]) * period + 60e-12
    assert list(measure.counts_between(fast, slow)[0]) == [32, 32, 33, 32]
    with pytest.raises(measure.MeasurementError):
        measure.counts_between(fast, slow[:1])
    with pytest.raises(measure.MeasurementError):
        measure.counts_between(fast[:1], slow)
