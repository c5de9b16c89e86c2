"""Reference spur arithmetic"""

import math

import numpy as np

from laoclockgen.measure import MeasurementError

GRID_POINTS = 512


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {value}")
    return value


def fundamental(time, values, frequency, start, cycles, points=GRID_POINTS):
    """Amplitude (peak) of the component of VALUES at FREQUENCY over CYCLES whole periods from START.

    The waveform is read on a uniform grid of POINTS a period by linear interpolation between the
    simulator's points. A straight line through the period means is taken off first, so a slow
    drift of vctrl does not read as ripple: a ramp over whole periods has a fundamental of its own,
    2 slope / (2 pi f), whatever the length of the window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be one-dimensional, of equal length and two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    frequency = _finite(frequency, "the frequency")
    start = _finite(start, "the window start")
    if frequency <= 0:
        raise MeasurementError(f"the frequency must be positive, not {frequency}")
    if int(cycles) != cycles or cycles < 2:
        raise MeasurementError(f"the window must hold two or more whole periods, not {cycles}")
    cycles = int(cycles)
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4e} to {stop:.4e} s is not inside the waveform "
                               f"({time[0]:.4e} to {time[-1]:.4e} s)")
    if np.count_nonzero((time >= start) & (time <= stop)) < 4 * cycles:
        raise MeasurementError("the window holds fewer than four simulator points a period")

    # uniform grid over whole periods
    offsets = np.arange(cycles * points) * (period / points)
    grid = np.interp(start + offsets, time, values)

    # take off the drift, from the period means
    # The logic clock is ref halved, so the means can alternate from one period to the next; the fit
    # carries that term along, or it would tilt the line.
    means = grid.reshape(cycles, points).mean(axis=1)
    centres = (np.arange(cycles) + 0.5 - 0.5 / points) * period
    columns = [np.ones(cycles), centres]
    if cycles > 2:
        columns.append((-1.0) ** np.arange(cycles))
    slope = np.linalg.lstsq(np.stack(columns, axis=1), means, rcond=None)[0][1]
    grid = grid - slope * offsets

    # Fourier sum at the fundamental
    phasor = 2 * np.mean(grid * np.exp(-2j * np.pi * frequency * offsets))
    return float(abs(phasor))


def spur_dbc(kv_hz_per_v, ripple_v, reference_hz):
    """Reference spur from a ripple of amplitude RIPPLE_V at REFERENCE_HZ on vctrl, in dBc.

    Narrow-band FM: the sidebands stand at beta / 2 against the carrier, beta = Kv V1 / fref.
    """
    kv = _finite(kv_hz_per_v, "Kv")
    ripple = _finite(ripple_v, "the ripple")
    reference = _finite(reference_hz, "the reference frequency")
    if kv <= 0:
        raise MeasurementError(f"Kv must be positive, not {kv} Hz/V")
    if ripple <= 0:
        raise MeasurementError(f"the ripple must be positive, not {ripple} V")
    if reference <= 0:
        raise MeasurementError(f"the reference frequency must be positive, not {reference} Hz")
    return 20 * math.log10(kv * ripple / (2 * reference))


def worse_spur(cases):
    """The (name, dBc) of CASES, a {name: dBc} mapping, with the highest spur."""
    if not cases:
        raise MeasurementError("no spur to pick from")
    checked = {name: _finite(value, f"the spur of {name}") for name, value in cases.items()}
    return max(checked.items(), key=lambda item: item[1])


def zero_charge_lag(lags, charges):
    """Lag at which the net charge per cycle crosses zero, the charge's slope there, and whether
    the lags bracket it.

    The charge must rise with the lag (the divider later, more UP). Inside a bracket the lag is
    interpolated between its two ends; outside, it is extrapolated from the two nearest points,
    as the centre of the next try.
    """
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 2:
        raise MeasurementError("need two or more lags, each with one charge")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a lag or charge is not finite")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    if np.any(np.diff(lags) <= 0):
        raise MeasurementError("two charges were taken at the same lag")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError(f"the charge does not rise with the lag: {np.round(charges * 1e15, 3).tolist()} fC "
                               f"at {np.round(lags * 1e12, 1).tolist()} ps")
    above = np.nonzero(charges >= 0)[0]
    if above.size and above[0] > 0:
        low, high = above[0] - 1, above[0]
        bracketed = True
    elif above.size:
        low, high, bracketed = 0, 1, charges[0] == 0
    else:
        low, high, bracketed = lags.size - 2, lags.size - 1, False
    slope = (charges[high] - charges[low]) / (lags[high] - lags[low])
    return float(lags[low] - charges[low] / slope), float(slope), bool(bracketed)


def balancing_current(charge, period):
    """Steady current into vctrl that takes away CHARGE (C) a period of PERIOD (s)."""
    charge = _finite(charge, "the charge")
    period = _finite(period, "the period")
    if period <= 0:
        raise MeasurementError(f"the period must be positive, not {period}")
    return -charge / period


def settled(values, tolerance, span=1):
    """True when the last of VALUES agrees within TOLERANCE, as a share of it, with the one SPAN before."""
    values = [_finite(value, "a ripple figure") for value in values]
    if int(span) != span or span < 1:
        raise MeasurementError(f"the span must be a whole number of one or more, not {span}")
    if len(values) <= span:
        return False
    if values[-1] <= 0:
        raise MeasurementError(f"the ripple must be positive, not {values[-1]}")
    return abs(values[-1] - values[-1 - int(span)]) <= tolerance * values[-1]
