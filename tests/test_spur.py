import math

import numpy as np
import pytest

from laoclockgen import spur
from laoclockgen.measure import MeasurementError

REFERENCE = 156.25e6
PERIOD = 1 / REFERENCE


def ripple(cycles=8, step=20e-12, amplitude=1e-3, phase=0.4, drift=0.0, start=0.0):
    """vctrl near 0.5 V with a fundamental, two harmonics, a half-rate tone and a drift."""
    time = start + np.arange(0, cycles * PERIOD + step / 2, step)
    omega = 2 * np.pi * REFERENCE
    values = (0.5 + amplitude * np.cos(omega * time + phase) + 3e-3 * np.cos(2 * omega * time + 1.0)
              + 2e-3 * np.sin(3 * omega * time) + 0.5e-3 * np.sin(omega * time / 2) + drift * time)
    return time, values


def test_fundamental_of_a_sine_with_harmonics():
    print("fundamental: 1 mV at fref under 3 mV and 2 mV of harmonics")
    time, values = ripple()
    assert spur.fundamental(time, values, REFERENCE, 0.0, 8) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_is_the_peak_not_the_peak_to_peak():
    time, values = ripple(amplitude=2.5e-3, phase=-2.0)
    value = spur.fundamental(time, values, REFERENCE, 0.0, 6)
    assert value == pytest.approx(2.5e-3, rel=0.01)
    assert not 0.6 * 5e-3 < value < 1.4 * 5e-3


def test_fundamental_ignores_a_drift():
    print("fundamental: a drift of 2 mV a cycle is taken off")
    time, values = ripple(drift=2e-3 / PERIOD)
    assert spur.fundamental(time, values, REFERENCE, 0.0, 8) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_on_uneven_steps_and_a_later_window():
    time, values = ripple(cycles=12, step=5e-12)
    keep = np.ones(time.size, dtype=bool)
    keep[3::4] = False
    keep[5::7] = False
    value = spur.fundamental(time[keep], values[keep], REFERENCE, 4 * PERIOD, 8)
    assert value == pytest.approx(1e-3, rel=0.01)


def test_fundamental_of_a_sawtooth():
    print("fundamental: a 4 mV sawtooth has 4 mV / pi at fref")
    time = np.arange(0, 8 * PERIOD, 10e-12)
    values = 4e-3 * ((time / PERIOD) % 1.0)
    assert spur.fundamental(time, values, REFERENCE, 0.0, 7) == pytest.approx(4e-3 / np.pi, rel=0.01)


@pytest.mark.parametrize("change", ["short", "cycles", "nan", "reversed", "frequency", "sparse", "text"])
def test_fundamental_refuses_a_bad_input(change):
    time, values = ripple()
    frequency, start, cycles = REFERENCE, 0.0, 8
    if change == "short":
        cycles = 9
    elif change == "cycles":
        cycles = 2.5
    elif change == "nan":
        values[40] = np.nan
    elif change == "reversed":
        time = time[::-1].copy()
    elif change == "frequency":
        frequency = -REFERENCE
    elif change == "sparse":
        time, values = time[::200], values[::200]
    elif change == "text":
        start = "zero"
    with pytest.raises(MeasurementError):
        spur.fundamental(time, values, frequency, start, cycles)


def test_spur_of_a_known_ripple():
    print("spur: 180 MHz/V and 1 mV at 156.25 MHz")
    exact = 20 * math.log10(180e6 * 1e-3 / (2 * 156.25e6))
    assert exact == pytest.approx(-64.792, abs=1e-3)
    assert spur.spur_dbc(180e6, 1e-3, 156.25e6) == pytest.approx(exact, abs=1e-9)


def test_spur_grows_6_db_with_twice_the_ripple():
    base = spur.spur_dbc(180e6, 1e-3, REFERENCE)
    assert spur.spur_dbc(180e6, 2e-3, REFERENCE) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(360e6, 1e-3, REFERENCE) - base == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kv, ripple, reference", [
    (-180e6, 1e-3, REFERENCE), (180e6, -1e-3, REFERENCE), (180e6, 0.0, REFERENCE), (180e6, 1e-3, 0.0),
    (None, 1e-3, REFERENCE), ("fast", 1e-3, REFERENCE), (180e6, float("nan"), REFERENCE),
])
def test_spur_refuses_a_bad_input(kv, ripple, reference):
    with pytest.raises(MeasurementError):
        spur.spur_dbc(kv, ripple, reference)


def test_worse_spur_in_both_orders():
    assert spur.worse_spur({"zero_charge": -72.0, "whole_loop": -55.5}) == ("whole_loop", -55.5)
    assert spur.worse_spur({"whole_loop": -55.5, "zero_charge": -72.0}) == ("whole_loop", -55.5)
    assert spur.worse_spur({"zero_charge": -50.0, "whole_loop": -61.0}) == ("zero_charge", -50.0)
    assert spur.worse_spur({"whole_loop": -61.0, "zero_charge": -50.0}) == ("zero_charge", -50.0)


@pytest.mark.parametrize("cases", [{}, {"whole_loop": float("nan"), "zero_charge": -60.0},
                                   {"whole_loop": "missing"}])
def test_worse_spur_refuses_a_bad_input(cases):
    with pytest.raises(MeasurementError):
        spur.worse_spur(cases)


def test_zero_charge_lag_inside_a_bracket():
    print("zero charge: 0.18 fC/ps through zero at -10 ps")
    lags = np.array([-50.0, -40.0, -20.0, 0.0, 20.0]) * 1e-12
    charges = 0.18e-15 * (lags * 1e12 + 10.0)
    lag, slope, bracketed = spur.zero_charge_lag(lags, charges)
    assert bracketed
    assert lag == pytest.approx(-10e-12, abs=0.01e-12)
    assert slope == pytest.approx(0.18e-15 / 1e-12, rel=1e-6)


def test_zero_charge_lag_in_any_order_of_points():
    lags = np.array([20.0, -50.0, 0.0, -20.0]) * 1e-12
    charges = 0.18e-15 * (lags * 1e12 - 7.0)
    lag, _, bracketed = spur.zero_charge_lag(lags, charges)
    assert bracketed
    assert lag == pytest.approx(7e-12, abs=0.01e-12)


@pytest.mark.parametrize("shift, expected", [(40.0, -40.0), (-60.0, 60.0)])
def test_zero_charge_lag_outside_the_lags_is_extrapolated(shift, expected):
    lags = np.array([-20.0, 0.0, 20.0]) * 1e-12
    charges = 0.2e-15 * (lags * 1e12 + shift)
    lag, slope, bracketed = spur.zero_charge_lag(lags, charges)
    assert not bracketed
    assert lag == pytest.approx(expected * 1e-12, abs=0.01e-12)
    assert slope == pytest.approx(0.2e-15 / 1e-12, rel=1e-6)


@pytest.mark.parametrize("lags, charges", [
    ([0.0], [1e-15]),
    ([0.0, 10e-12], [1e-15]),
    ([0.0, 10e-12, 20e-12], [-1e-15, 2e-15, 1e-15]),
    ([0.0, 0.0, 20e-12], [-1e-15, -0.5e-15, 1e-15]),
    ([0.0, 10e-12, 20e-12], [-1e-15, float("nan"), 1e-15]),
    ([0.0, 10e-12], [2e-15, -1e-15]),
])
def test_zero_charge_lag_refuses_a_bad_input(lags, charges):
    with pytest.raises(MeasurementError):
        spur.zero_charge_lag(lags, charges)


def test_balancing_current_takes_the_charge_away():
    print("balance: 6.4 fC of DN a cycle needs 1 uA into vctrl")
    assert spur.balancing_current(-6.4e-15, PERIOD) == pytest.approx(1.0e-6, rel=1e-9)
    assert spur.balancing_current(3.2e-15, PERIOD) == pytest.approx(-0.5e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        spur.balancing_current(1e-15, 0.0)
    with pytest.raises(MeasurementError):
        spur.balancing_current(None, PERIOD)


def test_settled_needs_two_close_values():
    assert not spur.settled([1.0e-3], 0.02)
    assert spur.settled([1.2e-3, 1.0e-3, 1.01e-3], 0.02)
    assert not spur.settled([1.0e-3, 1.1e-3], 0.02)
    assert not spur.settled([1.1e-3, 1.0e-3], 0.02)


def test_settled_over_a_span_sees_a_slow_creep():
    creeping = [1.00e-3, 1.008e-3, 1.016e-3, 1.024e-3]
    assert spur.settled(creeping, 0.01)
    assert not spur.settled(creeping, 0.01, span=2)
    assert not spur.settled(creeping[:2], 0.01, span=2)
    assert spur.settled([1.0e-3, 1.1e-3, 1.004e-3], 0.01, span=2)


@pytest.mark.parametrize("values, span", [([1.0e-3, float("nan")], 1), ([1.0e-3, -1.0e-3], 1),
                                          ([1.0e-3, "high"], 1), ([1.0e-3, 1.0e-3, 1.0e-3], 0),
                                          ([1.0e-3, 1.0e-3, 1.0e-3], 1.5)])
def test_settled_refuses_a_bad_input(values, span):
    with pytest.raises(MeasurementError):
        spur.settled(values, 0.02, span)
