"""Prescaler division and well bias figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laoclockgen import measure  # noqa: E402
from laoclockgen.measure import MeasurementError, counts_between  # noqa: E402
from laoclockgen.spice import post_main, read_wrdata  # noqa: E402

WAVES = "prescaler_waves.txt"
WELLS = ("well_master", "well_slave")
COLUMNS = ["freq", "vdd", "tankp", "tankn", "clk", "pout", "mc", "div", "tout", *WELLS, "driver_current", "prescaler_current"]
PROGRAM, SWALLOW = 7, 3
SETTLE = 1e-9


def input_edges(time, positive, negative, frequency):
    """Rising zero crossings of the differential input, checked against FREQUENCY."""
    edges = measure.crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, "rise")
    if edges.size < 10:
        raise MeasurementError(f"input has only {edges.size} rising edges")
    measured = measure.frequency(edges)
    if abs(measured / frequency - 1) > 0.01:
        raise MeasurementError(f"input runs at {measured / 1e9:.4f} GHz, not {frequency / 1e9:.4f} GHz")
    return edges


def modulus_errors(counts, starts, time, mc, level):
    """Output periods whose input count is not 5 where mc was high at their start, or 4 where low."""
    counts = np.asarray(counts)
    starts = np.asarray(starts, dtype=float)
    if counts.size != starts.size - 1 or counts.size == 0:
        raise MeasurementError("one count is needed for each output period")
    asked = np.where(np.interp(starts[:-1], time, mc) > level, 5, 4)
    return int(np.count_nonzero(counts != asked))


def ratio_errors(counts, ratio):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasurementError("no whole divider period")
    return int(np.count_nonzero(counts != ratio))


def phase_means(time, forward, clock, level):
    """Time-weighted mean of FORWARD while CLOCK is below LEVEL and while it is above."""
    time = np.asarray(time, dtype=float)
    forward = np.asarray(forward, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.size < 3 or forward.shape != time.shape or clock.shape != time.shape:
        raise MeasurementError("phase means need equal waveforms of three points or more")
    step = np.diff(time)
    middle = (forward[1:] + forward[:-1]) / 2
    low = (clock[1:] + clock[:-1]) / 2 < level
    if not low.any() or low.all():
        raise MeasurementError("the clock never changes phase")
    return (float(np.sum(middle[low] * step[low]) / np.sum(step[low])),
            float(np.sum(middle[~low] * step[~low]) / np.sum(step[~low])))


def mean_over(time, values, start, stop):
    """Average of VALUES from START to STOP, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or values.shape != time.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("the average needs a finite waveform of three points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"averaging window {start:.3g} to {stop:.3g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def figures(folder):
    time, waves = read_wrdata(Path(folder) / WAVES, COLUMNS)
    vdd = float(np.median(waves["vdd"]))
    frequency = float(np.median(waves["freq"])) * 1e9
    level = vdd / 2
    print(f"prescaler_post: {time.size} points to {time[-1] * 1e9:.2f} ns at {frequency / 1e9:.3f} GHz")

    # input periods and divider edges after the start
    edges = input_edges(time, waves["tankp"], waves["tankn"], frequency)
    divider = measure.crossings(time, waves["div"], level, "rise")
    divider = divider[divider > SETTLE]
    if divider.size < 4:
        raise MeasurementError(f"only {divider.size} divider edges after the start")
    ratio = 4 * PROGRAM + SWALLOW

    # prescaler periods against the modulus, over whole divider periods
    output = measure.crossings(time, waves["pout"], level, "rise")
    output = output[(output >= divider[0]) & (output <= divider[-1])]
    output_counts, output_starts = counts_between(edges, output)
    wrong_modulus = modulus_errors(output_counts, output_starts, time, waves["mc"], level)
    divider_counts, _ = counts_between(edges, divider)
    wrong_ratio = ratio_errors(divider_counts, ratio)
    print(f"prescaler_post: {output_counts.size} prescaler periods, {wrong_modulus} off the modulus; "
          f"{divider_counts.size} divider periods, {wrong_ratio} off {ratio}")

    # forward bias of each well against the PMOS sources at vdd
    forward = {well: waves["vdd"] - waves[well] for well in WELLS}
    peak = max(float(values.max()) for values in forward.values())
    settled = time >= divider[0]
    conducting, holding = [], []
    for values in forward.values():
        low, high = phase_means(time[settled], values[settled], waves["clk"][settled], level)
        conducting.append(low)
        holding.append(high)

    # supply power over whole divider periods; a source delivering current reads negative
    driver_power = -mean_over(time, waves["driver_current"], divider[0], divider[-1]) * vdd
    prescaler_power = -mean_over(time, waves["prescaler_current"], divider[0], divider[-1]) * vdd

    return {
        "miscounts": wrong_modulus + wrong_ratio,
        "modulus_errors": wrong_modulus,
        "out_period_ps": float(np.mean(np.diff(output))) * 1e12,
        "well_forward_mv": peak * 1e3,
        "well_conducting_mv": min(conducting) * 1e3,
        "well_holding_mv": max(holding) * 1e3,
        "driver_power_mw": driver_power * 1e3,
        "prescaler_power_mw": prescaler_power * 1e3,
    }


if __name__ == "__main__":
    sys.exit(post_main("prescaler_post", figures))
