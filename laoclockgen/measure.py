"""Edge times, periods, counts and phase error"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times where VALUES cross LEVEL, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, values = _checked(time, values)
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    before, after = values[change], values[change + 1]
    share = (level - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a frequency needs two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def counts_per_period(fast_edges, slow_edges):
    """Edges of the fast clock in each period [slow_k, slow_k+1) of the slow clock."""
    fast_edges = np.sort(np.asarray(fast_edges, dtype=float))
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasurementError("a count needs two slow edges")
    if fast_edges.size == 0:
        raise MeasurementError("the fast clock has no edge")
    index = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(index)


def counts_between(fast_edges, slow_edges):
    """Fast periods in each slow period, with the fast edges moved to sit midway between slow edges.

    The move takes out the constant delay of the divider, so a delay near a whole input period
    can't shift an edge from one slow period into the next. Returns the counts and the slow
    edges that lie inside the fast clock.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if fast_edges.size < 2:
        raise MeasurementError("the fast clock needs two edges")
    period = float(np.median(np.diff(fast_edges)))
    inside = slow_edges[(slow_edges > fast_edges[0]) & (slow_edges < fast_edges[-1])]
    if inside.size < 2:
        raise MeasurementError("fewer than two slow edges inside the fast clock")
    preceding = fast_edges[np.searchsorted(fast_edges, inside, side="right") - 1]

    # average the delay as a phase, since it wraps when the edges nearly coincide
    phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - preceding) / period)))
    offset = (phase % (2 * np.pi)) / (2 * np.pi) * period
    return counts_per_period(fast_edges + offset - period / 2, inside), inside


def phase_errors(reference_edges, divider_edges):
    """Divider edge minus the nearest reference edge, for each divider edge.

    Positive means the divider lags the reference.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasurementError("phase error needs edges of both clocks")
    index = np.searchsorted(reference_edges, divider_edges)
    below = reference_edges[np.clip(index - 1, 0, reference_edges.size - 1)]
    above = reference_edges[np.clip(index, 0, reference_edges.size - 1)]
    nearest = np.where(np.abs(divider_edges - below) <= np.abs(divider_edges - above), below, above)
    return divider_edges - nearest


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("peak to peak of nothing")
    return float(values.max() - values.min())


def ppm(measured, target):
    if target == 0:
        raise MeasurementError("target frequency is zero")
    return float(abs(measured - target) / target * 1e6)


def worst(values, key=abs):
    """The entry of VALUES that KEY ranks highest."""
    values = list(values)
    if not values:
        raise MeasurementError("worst of nothing")
    return max(values, key=key)


def pulses(time, values, level, start=None, stop=None):
    """Start times and widths of the high pulses of VALUES inside [start, stop].

    A pulse already high at START begins there, and one still high at STOP ends there.
    """
    time, values = _checked(time, values)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} is not inside the waveform")
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    if np.interp(start, time, values) >= level:
        rises = np.concatenate(([start], rises))
    if np.interp(stop, time, values) >= level:
        falls = np.concatenate((falls, [stop]))
    if rises.size != falls.size or np.any(falls < rises):
        raise MeasurementError("rising and falling edges do not alternate")
    return rises, falls - rises
