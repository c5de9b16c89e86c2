#!/usr/bin/env python3
"""Closed-loop runs"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, spice  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = 156.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIOS = {32: (8, 0), 31: (7, 3)}
PUMP_CODE = 6
SETTLING_STEP = 200e-12
SETTLING_MAX_STEP = 100e-12
WANDER_CYCLES = 20
SETTLING_CYCLES = 220
WHOLE_CYCLES = 120
CYCLES_ENABLED = 10
CYCLES_WARMUP = 2
EARLIEST_EDGE = 0.3e-9
REFERENCE_EDGE = 100e-12
SOURCE_OHMS = 50
VCTRL_SHIFT_MIN = 0.5e-3
VCO_SHIFT_MIN_PPM = 20


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control_sources(vdd, band, code, ratio, loopen=1, en=1, tap=0):
    """DC levels on the digital controls that the logic would drive; loopen None leaves it out."""
    program, swallow = RATIOS[ratio]
    levels = {}
    for index, bit in enumerate(bits(band, 4)):
        levels[f"b{index}"] = bit
    for index, bit in enumerate(bits(code, 4)):
        levels[f"c{index}"] = bit
    for index, bit in enumerate(bits(program, 4)):
        levels[f"p{index}"] = bit
    for index, bit in enumerate(bits(swallow, 2)):
        levels[f"s{index}"] = bit
    levels["en"] = en
    if loopen is not None:
        levels["loopen"] = loopen
    levels["tap0"] = tap & 1
    levels["tap1"] = tap >> 1 & 1
    return "".join(f"v{name} {name} 0 {vdd * level:g}\n" for name, level in levels.items())


def reference_source(node, delay, vdd):
    """156.25 MHz through 50 ohm with 100 ps edges."""
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    return (f"vrefsrc {node}_src 0 pulse(0 {vdd:g} {delay:.6e} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
            f"{high:.6e} {REFERENCE_PERIOD:.6e})\n"
            f"rrefsrc {node}_src {node} {SOURCE_OHMS}\n")


# Preset band and control voltage
def preset(folder, ratio, vdd):
    """Band and vctrl for N x fref, found as the band search would find them, from the transistor VCO."""
    target = ratio * REFERENCE_HZ
    mid = vdd / 2

    # search from the top bit down at mid vctrl
    band = 0
    tried = {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        tried[trial] = vco.tuning(folder, trial, [mid], name=f"search_b{trial:02d}")[0]
        log(f"band {trial:2d} at mid vctrl runs at {tried[trial] / 1e9:.4f} GHz")
        if tried[trial] >= target:
            band = trial
    if band not in tried:
        tried[band] = vco.tuning(folder, band, [mid], name=f"search_b{band:02d}")[0]

    # compare the two neighbours
    if band < 15:
        above = band + 1
        if above not in tried:
            tried[above] = vco.tuning(folder, above, [mid], name=f"search_b{above:02d}")[0]
        if abs(tried[above] - target) < abs(tried[band] - target):
            band = above

    # fit the tuning curve of that band
    controls = [0.25, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.25]
    frequencies = vco.tuning(folder, band, controls, name=f"curve_b{band:02d}")
    curve = sorted(zip(controls, frequencies))
    controls = np.array([point[0] for point in curve])
    frequencies = np.array([point[1] for point in curve])
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError(f"band {band} does not tune monotonically: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise spice.SimulationError(
            f"band {band} covers {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
            f"not {target / 1e9:.5f} GHz")
    lock = float(np.interp(target, frequencies, controls))
    slope = np.diff(frequencies) / np.diff(controls)
    gain = float(np.interp(lock, (controls[1:] + controls[:-1]) / 2, slope))
    log(f"band {band}, vctrl {lock:.4f} V, Kv {gain / 1e6:.0f} MHz/V")
    return {"band": band, "vctrl": lock, "kv_hz_per_v": gain,
            "table_v": controls.tolist(), "table_hz": frequencies.tolist()}


# Divider delay from a short transistor run
def divider_delay(folder, ratio, frequency, vdd):
    """Delay from a VCO rising edge to the div edge it makes, from psdrv, prescaler and counters."""
    program, swallow = RATIOS[ratio]
    periods = 4 * ratio + 16
    period = 1 / frequency
    deck = f"""divider delay fit
{spice.includes()}
vsupply vdd 0 {vdd:g}
vtank tank_src 0 sin({vdd / 2:g} 0.4 {frequency:.6e})
rtank tank_src tank 100
xdrv vdd 0 tank prescaler_clk psdrv
xpre vdd 0 prescaler_clk mc prescaler_out prescaler
xcnt vdd 0 prescaler_out p0 p1 p2 p3 s0 s1 mc div counters
xtog vdd 0 div divhalf toggle
cdiv div 0 30f
{control_sources(vdd, 0, PUMP_CODE, ratio)}
{divider_start(vdd, "")}
.options method=trap
.tran {period / 50:.4e} {periods * period:.4e}
.control
run
wrdata divider.txt v(tank) v(div)
.endc
.end
"""
    spice.run(deck, folder, "divider")
    stamps, waves = spice.read_wrdata(Path(folder) / "divider.txt", ["tank", "div"])
    tank_edges = measure.crossings(stamps, waves["tank"], vdd / 2, "rise")
    div_edges = measure.crossings(stamps, waves["div"], vdd / 2, "rise")
    if div_edges.size < 4:
        raise spice.SimulationError(f"divider made {div_edges.size} edges in {periods} input periods")
    # the first period still holds the driver's start, so it is not judged
    counts = measure.counts_between(tank_edges, div_edges)[0][1:]
    if np.any(counts != ratio):
        raise spice.SimulationError(f"divider counted {counts.tolist()} instead of {ratio}")
    last = div_edges[-1]
    before = tank_edges[tank_edges < last]
    delay = float(last - before[-1])
    log(f"divider delay {delay * 1e12:.1f} ps after the last VCO edge")
    return delay


# Behavioural oscillator and divider
def behavioural_oscillator(fit, ratio, vdd, divider_delay_s):
    """The VCO's tuning curve divided by N: one phase integrator that emits only div edges."""
    table_v = [0.0] + fit["table_v"] + [vdd]
    table_hz = [fit["table_hz"][0] - fit["kv_hz_per_v"] * fit["table_v"][0]] + fit["table_hz"] + \
               [fit["table_hz"][-1] + fit["kv_hz_per_v"] * (vdd - fit["table_v"][-1])]
    controls = " ".join(f"{value:.6g}" for value in table_v)
    frequencies = " ".join(f"{value / ratio:.9e}" for value in table_hz)
    return f"""avco vctrl divclk behavioural_vco
.model behavioural_vco d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5
+ init_phase=0 rise_delay={divider_delay_s:.4e} fall_delay={divider_delay_s:.4e})
abridge [divclk] [div_src] divider_bridge
.model divider_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15
+ t_rise=50e-12 t_fall=50e-12)
rdiv div_src div 200
"""


def first_edges(folder, fit, ratio, vdd, divider_delay_s):
    """First div edge of the behavioural oscillator, and how late refbuf's ref follows its source."""
    source_delay = 1e-9
    deck = f"""first edges
{spice.includes()}
vsupply vdd 0 {vdd:g}
vctrl vctrl 0 {fit['vctrl']:.6f}
{behavioural_oscillator(fit, ratio, vdd, divider_delay_s)}
cdiv div 0 30f
{reference_source('ref_in', source_delay, vdd)}
xref vdd 0 ref_in ref clklogic refbuf
cref ref 0 10f
.tran 10p {1.5 * REFERENCE_PERIOD:.4e}
.control
run
wrdata first.txt v(div) v(ref)
.endc
.end
"""
    spice.run(deck, folder, "first")
    stamps, waves = spice.read_wrdata(Path(folder) / "first.txt", ["div", "ref"])
    divider = measure.crossings(stamps, waves["div"], vdd / 2, "rise")
    reference = measure.crossings(stamps, waves["ref"], vdd / 2, "rise")
    if divider.size < 1 or reference.size < 1:
        raise spice.SimulationError("no first edge of div or ref")
    return float(divider[0]), float(reference[0] - source_delay)


# Settling run
def settling(folder, ratio, vdd, duration):
    fit = preset(folder / "vco", ratio, vdd)
    delay = divider_delay(folder / "divider", ratio, ratio * REFERENCE_HZ, vdd)
    divider_edge, refbuf_delay = first_edges(folder / "first", fit, ratio, vdd, delay)
    capacitance = varactor_capacitance(folder / "capacitance", fit, vdd)

    # the reference leads at the PFD, so the divider starts behind by the step
    reference_delay = divider_edge - SETTLING_STEP - refbuf_delay
    deck = f"""settling run
{spice.includes()}
vsupply vdd 0 {vdd:g}
{reference_source('ref_in', reference_delay, vdd)}
xref vdd 0 ref_in ref clklogic refbuf
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
xcp vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
xlf vctrl 0 loopfilter
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
{control_sources(vdd, fit['band'], PUMP_CODE, ratio)}
* stand-ins for the vco's bias input and its load on vctrl
rvco_bias ibias_vco 0 25k
rbuf_bias ibias_buf 0 25k
cref_load clklogic 0 5f
clockwin lockwin 0 5f
{behavioural_oscillator(fit, ratio, vdd, delay)}
cdiv div 0 30f
cvaractor vctrl 0 {capacitance:.4g}
.ic v(vctrl)={fit['vctrl']:.6f}
.options method=trap
.tran 20p {duration:.4e} 0 {SETTLING_MAX_STEP:g}
.control
run
wrdata settling.txt v(ref) v(div) v(vctrl) i(vsupply)
.endc
.end
"""
    started = time.process_time()
    spice.run(deck, folder, "settling")
    stamps, waves = spice.read_wrdata(folder / "settling.txt", ["ref", "div", "vctrl", "supply"])
    reference_edges = measure.crossings(stamps, waves["ref"], vdd / 2, "rise")
    divider_edges = measure.crossings(stamps, waves["div"], vdd / 2, "rise")
    figures = settling_figures(reference_edges, divider_edges, ratio)
    figures["settling_vctrl_v"] = float(waves["vctrl"][-1])
    figures["preset_band"] = fit["band"]
    figures["kv_mhz_per_v"] = fit["kv_hz_per_v"] / 1e6
    log(f"settling run took {time.process_time() - started:.1f} s of this process")
    trace = {"time": stamps[::10].tolist(), "vctrl": waves["vctrl"][::10].tolist(),
             "reference_edges": reference_edges.tolist(), "divider_edges": divider_edges.tolist()}
    (folder / "settling.json").write_text(json.dumps({"fit": fit, "figures": figures, "trace": trace}))
    return figures


def settling_figures(reference_edges, divider_edges, ratio):
    """Start error, wander and frequency from the edges of a settling run."""
    if reference_edges.size < WANDER_CYCLES + 2 or divider_edges.size < WANDER_CYCLES + 2:
        raise measure.MeasurementError("the settling run holds too few edges")
    errors = measure.phase_errors(reference_edges, divider_edges)
    last = divider_edges[-(WANDER_CYCLES + 1):]
    vco_hz = ratio * measure.frequency(last)
    return {
        "start_error_ps": abs(float(errors[0])) * 1e12,
        "wander_ps": measure.peak_to_peak(errors[-WANDER_CYCLES:]) * 1e12,
        "final_error_ps": float(np.mean(errors[-WANDER_CYCLES:])) * 1e12,
        "vco_ppm": measure.ppm(vco_hz, ratio * REFERENCE_HZ),
    }


def divider_start(vdd, path):
    """Initial conditions that start the prescaler and counters at a reload."""
    high = f"{vdd:g}"
    return (f".ic v({path}xpre.x1)=0 v({path}xpre.x2)=0 v({path}xpre.x3)={high}\n"
            f".ic v({path}xcnt.c0_b)=0 v({path}xcnt.c1_b)={high} v({path}xcnt.c2_b)={high} "
            f"v({path}xcnt.c3_b)={high}\n"
            f".ic v({path}xcnt.w0_b)={high} v({path}xcnt.w1_b)={high} v({path}xcnt.dv_b)={high}\n")


# Whole loop on transistors
def whole_loop_deck(fit, ratio, vdd, vctrl, reference_delay, loopen_at, duration, step, name):
    loopen = "0" if loopen_at is None else f"pulse(0 {vdd:g} {loopen_at:.6e} 50p 50p 1 2)"
    controls = control_sources(vdd, fit["band"], PUMP_CODE, ratio, loopen=None)
    return f"""{name}
{spice.includes()}
.include {ROOT / 'blocks' / 'pll.spice'}
vsupply vdd 0 {vdd:g}
{reference_source('ref_in', reference_delay, vdd)}
xpll vdd 0 ref_in clk_p clk_n b0 b1 b2 b3 c0 c1 c2 c3 p0 p1 p2 p3 s0 s1
+ en loopen tap0 tap1 lockwin divhalf clklogic pll
* serializer clock input, 50 fF a side; outbuf holds its own wire
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
clockwin lockwin 0 5f
cdivhalf divhalf 0 5f
cclklogic clklogic 0 5f
{controls}vloopen loopen 0 {loopen}
.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.tankp)={vdd / 2 + 0.15:g} v(xpll.tankn)={vdd / 2 - 0.15:g}
{divider_start(vdd, "xpll.")}
.options method=trap
.tran {step:g} {duration:.4e} 0 {step:g}
.control
run
wrdata {name}.txt v(clk_p) v(clk_n) v(xpll.div) v(xpll.ref) v(xpll.vctrl) i(vsupply) v(loopen)
.endc
.end
"""


WHOLE_COLUMNS = ["clk_p", "clk_n", "div", "ref", "vctrl", "supply", "loopen"]


def whole_loop_run(folder, deck_text, name, vdd):
    spice.run(deck_text, folder, name)
    stamps, waves = spice.read_wrdata(Path(folder) / f"{name}.txt", WHOLE_COLUMNS)
    clock = waves["clk_p"] - waves["clk_n"]
    return {
        "time": stamps,
        "waves": waves,
        "vco_edges": measure.crossings(stamps, clock, 0.0, "rise"),
        "div_edges": measure.crossings(stamps, waves["div"], vdd / 2, "rise"),
        "ref_edges": measure.crossings(stamps, waves["ref"], vdd / 2, "rise"),
    }


def open_loop_prepass(folder, fit, ratio, vdd, vctrl, name):
    """Loop held open: VCO frequency at clk_p - clk_n and the div edges."""
    duration = 2.2 * REFERENCE_PERIOD
    deck = whole_loop_deck(fit, ratio, vdd, vctrl, REFERENCE_PERIOD, None, duration, 4e-12, name)
    run = whole_loop_run(folder, deck, name, vdd)
    last = run["vco_edges"][run["vco_edges"] > duration - REFERENCE_PERIOD]
    frequency = measure.frequency(last)
    if run["ref_edges"].size < 1:
        raise spice.SimulationError(f"{name}: refbuf made no edge")
    refbuf_delay = float(run["ref_edges"][0] - REFERENCE_PERIOD)
    log(f"{name}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz")
    return frequency, run["div_edges"], refbuf_delay


def locked_start(folder, fit, ratio, vdd, prefix):
    """vctrl trimmed twice on the open transistor loop to N x fref, and the div edges then expected."""
    target = ratio * REFERENCE_HZ
    vctrl = fit["vctrl"]
    for attempt in (1, 2):
        frequency, div_edges, refbuf_delay = open_loop_prepass(folder, fit, ratio, vdd, vctrl,
                                                               f"{prefix}_open{attempt}")
        vctrl += (target - frequency) / fit["kv_hz_per_v"]
    # the reference must pair with the very first div edge, or the PFD holds a stale DN
    edges = div_edges[div_edges > EARLIEST_EDGE]
    if edges.size < 1 or edges[0] > REFERENCE_PERIOD + EARLIEST_EDGE:
        raise spice.SimulationError(f"{prefix}: the divider's first edge is not in the first cycle")

    # the last trim moves the edge by the frequency it corrects, counted from the start
    first = float(edges[0] * frequency / target)
    return {"vctrl": vctrl, "first_edge": first, "frequency": frequency, "refbuf_delay": refbuf_delay}


def closed_loop(folder, fit, start, ratio, vdd, offset, cycles_total, name):
    """Reference edges OFFSET ahead of the divider's (negative: behind), loop closed after the warm-up."""
    first = start["first_edge"]
    reference_delay = first - offset - start["refbuf_delay"]
    loopen_at = first + (CYCLES_WARMUP - 0.5) * REFERENCE_PERIOD
    duration = first + (CYCLES_WARMUP + cycles_total - 0.3) * REFERENCE_PERIOD
    deck = whole_loop_deck(fit, ratio, vdd, start["vctrl"], reference_delay, loopen_at, duration,
                           4e-12, name)
    return whole_loop_run(folder, deck, name, vdd), loopen_at


def cycles_figures(run, ratio, vdd, loopen_at):
    """Count, power and swing after the loop closed, and where vctrl and the VCO ended."""
    stamps, waves = run["time"], run["waves"]
    enabled = stamps >= loopen_at
    div_edges = run["div_edges"][run["div_edges"] > loopen_at]
    if div_edges.size < CYCLES_ENABLED - 1:
        raise measure.MeasurementError(f"only {div_edges.size} divider edges after the loop closed")
    # VCO edges at clk_p - clk_n can sit within a picosecond of a div edge, so count centred
    counts = measure.counts_between(run["vco_edges"], div_edges)[0]
    last = stamps >= div_edges[-2]
    last_vco = run["vco_edges"][(run["vco_edges"] >= div_edges[-2]) & (run["vco_edges"] <= div_edges[-1])]
    errors = measure.phase_errors(run["ref_edges"], div_edges)
    return {
        "count_error": int(np.sum(counts != ratio)),
        "end_vctrl_v": float(np.mean(waves["vctrl"][last])),
        "end_frequency_hz": measure.frequency(last_vco),
        "first_error_ps": float(errors[0]) * 1e12,
        "last_error_ps": float(errors[-1]) * 1e12,
        "power_mw": float(-np.mean(waves["supply"][enabled]) * vdd * 1e3),
        "swing_mv": min(measure.peak_to_peak(waves["clk_p"][enabled]),
                        measure.peak_to_peak(waves["clk_n"][enabled])) * 1e3,
    }


def correction_signs(lead, zero, lag):
    """Wrong-sign count of the lead and lag runs against the run with no offset.

    The VCO and its bias still drift after the start, by the same amount in all three runs,
    so each run's correction is where it ended against where the zero-offset run ended.
    A lead must end with vctrl and the VCO higher, a lag lower, by at least the thresholds.
    """
    wrong = 0
    for run, sign in ((lead, 1), (lag, -1)):
        vctrl_moved = sign * (run["end_vctrl_v"] - zero["end_vctrl_v"]) >= VCTRL_SHIFT_MIN
        vco_moved = sign * (run["end_frequency_hz"] / zero["end_frequency_hz"] - 1) * 1e6 >= VCO_SHIFT_MIN_PPM
        wrong += int(not (vctrl_moved and vco_moved))
    return wrong


CYCLES_CASES = ((32, 1), (32, 0), (32, -1), (31, 0))
SIDES = {1: "lead", 0: "zero", -1: "lag"}


def cycles(folder, vdd, offset=50e-12):
    def start(ratio):
        fit = preset(folder / f"vco_n{ratio}", ratio, vdd)
        return fit, locked_start(folder, fit, ratio, vdd, f"n{ratio}")

    def case(ratio, sign):
        fit, begin = starts[ratio]
        name = f"n{ratio}_{SIDES[sign]}"
        run, loopen_at = closed_loop(folder, fit, begin, ratio, vdd, sign * offset, CYCLES_ENABLED, name)
        result = cycles_figures(run, ratio, vdd, loopen_at)
        log(f"{name}: " + ", ".join(f"{key} {value:.6g}" for key, value in result.items()))
        return (ratio, sign), result

    with ThreadPoolExecutor(2) as pool:
        starts = dict(zip(RATIOS, pool.map(start, RATIOS)))
    with ThreadPoolExecutor(len(CYCLES_CASES)) as pool:
        results = dict(pool.map(lambda pair: case(*pair), CYCLES_CASES))

    lead, zero, lag = results[(32, 1)], results[(32, 0)], results[(32, -1)]
    figures = {
        "count_error": sum(result["count_error"] for result in results.values()),
        "wrong_sign": correction_signs(lead, zero, lag),
        "power_mw": max(result["power_mw"] for result in results.values()),
        "swing_mv": min(result["swing_mv"] for result in results.values()),
        "lead_vctrl_mv": (lead["end_vctrl_v"] - zero["end_vctrl_v"]) * 1e3,
        "lag_vctrl_mv": (lag["end_vctrl_v"] - zero["end_vctrl_v"]) * 1e3,
        "lead_vco_ppm": (lead["end_frequency_hz"] / zero["end_frequency_hz"] - 1) * 1e6,
        "lag_vco_ppm": (lag["end_frequency_hz"] / zero["end_frequency_hz"] - 1) * 1e6,
    }
    for (ratio, sign), result in results.items():
        figures[f"count_error_n{ratio}_{SIDES[sign]}"] = result["count_error"]
    (folder / "cycles.json").write_text(json.dumps({
        "starts": {str(ratio): value[1] for ratio, value in starts.items()},
        "results": {f"{ratio}:{sign}": result for (ratio, sign), result in results.items()}}))
    return figures


def whole(folder, vdd, ratio, cycles_total):
    """Every block on transistors, from the preset band and vctrl with the settling run's phase step."""
    started = time.time()
    fit = preset(folder / "vco", ratio, vdd)
    begin = locked_start(folder, fit, ratio, vdd, "whole")
    run, loopen_at = closed_loop(folder, fit, begin, ratio, vdd, SETTLING_STEP, cycles_total, "whole")
    div_edges = run["div_edges"][run["div_edges"] > loopen_at]
    figures = settling_figures(run["ref_edges"], div_edges, ratio)
    counts = measure.counts_between(run["vco_edges"], div_edges)[0]
    figures["count_error"] = int(np.sum(counts != ratio))
    figures["wall_minutes"] = (time.time() - started) / 60
    errors = measure.phase_errors(run["ref_edges"], div_edges)
    (folder / "whole.json").write_text(json.dumps({
        "fit": fit, "start": begin, "figures": figures, "ratio": ratio, "cycles": cycles_total,
        "divider_edges": div_edges.tolist(), "phase_errors": errors.tolist()}))
    return figures


def varactor_capacitance(folder, fit, vdd):
    """Average capacitance of the oscillating vco on vctrl, from the charge a 20 mV step draws.

    A twin with a flat vctrl runs beside it, and its charge is taken off, so the tank's own
    ripple current through the varactors cancels.
    """
    step = 0.02
    levels = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n"
                     for index, bit in enumerate(bits(fit["band"], 4)))
    start, rise, end = 3e-9, 1e-9, 7e-9
    lock = fit["vctrl"]
    twins = ""
    for name, final in (("step", lock + step), ("flat", lock)):
        twins += f"""vctl_{name} vctrl_{name} 0 pwl(0 {lock:.6f} {start:g} {lock:.6f} {start + rise:g} {final:.6f})
xvco_{name} vdd 0 tankp_{name} tankn_{name} vctrl_{name} b0 b1 b2 b3 ibias_vco_{name} vco
xcoil_{name} tankp_{name} tankn_{name} coil
xbuf_{name} vdd 0 tankp_{name} tankn_{name} clkp_{name} clkn_{name} ibias_buf_{name} outbuf
xdrv_{name} vdd 0 tankp_{name} clkps_{name} psdrv
xps_{name} vdd 0 clkps_{name} 0 prescaler_out_{name} prescaler
cps_{name} prescaler_out_{name} 0 10f
xbias_{name} vdd 0 vdd 0 0 vctrl_bias_{name} ibias_cp_{name} ibias_vco_{name} ibias_buf_{name} bias
rcp_{name} ibias_cp_{name} 0 25k
cclkp_{name} clkp_{name} 0 50f
cclkn_{name} clkn_{name} 0 50f
"""
    deck = f"""vctrl capacitance of the vco
{spice.includes()}
vsupply vdd 0 {vdd:g}
{levels}{twins}
.ic v(tankp_step)={vdd / 2 + 0.15:g} v(tankn_step)={vdd / 2 - 0.15:g}
.ic v(tankp_flat)={vdd / 2 + 0.15:g} v(tankn_flat)={vdd / 2 - 0.15:g}
.options method=trap
.tran 4p {end:g} 0 4p
.control
run
meas tran charge_step integ i(vctl_step) from={start - 1e-9:g} to={end:g}
meas tran charge_flat integ i(vctl_flat) from={start - 1e-9:g} to={end:g}
.endc
.end
"""
    text = spice.run(deck, folder, "capacitance")
    values = spice.measures(text)
    if "charge_step" not in values or "charge_flat" not in values:
        raise spice.SimulationError("the vctrl charge was not measured")
    capacitance = abs(values["charge_step"] - values["charge_flat"]) / step
    log(f"vco capacitance on vctrl {capacitance * 1e15:.0f} fF")
    return capacitance


def main():
    parser = argparse.ArgumentParser(description="closed-loop runs")
    parser.add_argument("run", choices=["settling", "cycles", "whole"])
    parser.add_argument("--ratio", type=int, choices=sorted(RATIOS), default=32)
    parser.add_argument("--duration-cycles", type=int, default=None,
                        help="reference cycles to run (settling 220, whole 120)")
    arguments = parser.parse_args()

    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder(arguments.run)
    if arguments.run == "settling":
        cycles_total = arguments.duration_cycles or SETTLING_CYCLES
        figures = settling(folder, arguments.ratio, vdd, cycles_total * REFERENCE_PERIOD)
    elif arguments.run == "cycles":
        figures = cycles(folder, vdd)
    else:
        figures = whole(folder, vdd, arguments.ratio, arguments.duration_cycles or WHOLE_CYCLES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
