#!/usr/bin/env python3
"""Closed-loop runs"""

import argparse
import copy
import json
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, spice  # noqa: E402
from laoclockgen import shared_ngspice  # noqa: E402
from laoclockgen.shared_ngspice import SharedNgspice  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = 156.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIOS = {32: (8, 0), 31: (7, 3)}
PUMP_CODE = 6
SETTLING_STEP = 200e-12
# A coarse step leaves a slow tail of its own. At 50 ps the fast corner held near -30 ps for some
# 35 cycles and read 9.3 ps of wander (record settling_fast_centred). At 25 ps and at 12.5 ps its
# settled error was -10.7 and -9.8 ps and its wander 1.4 and 1.6 ps (records settling_fast_step25c,
# settling_fast_step12c).
SETTLING_MAX_STEP = 25e-12
WANDER_CYCLES = 20
# At 25 ps the wander over the last 20 of 140 cycles was 2.6 / 1.7 / 1.4 ps (typical / slow / fast)
SETTLING_CYCLES = 140
CYCLES_ENABLED = 10
CYCLES_OFFSET = 50e-12
REFERENCE_EDGE = 100e-12
REFERENCE_START = 1e-9
SOURCE_OHMS = 50
TRIM_K32 = 491
# 50 points a VCO period. At 5 ps the cycles run met every row, but at slow its lag run's phase
# error moved away from zero (records cycles_typical_step5, cycles_slow_step5, cycles_fast_step5).
TIME_STEP = 4e-12
HOLD_OHMS = 50
RELEASED_OHMS = 1e12
OPEN_WINDOWS_MAX = 16
MIN_WINDOW_EDGES = 16
# At the slow corner the open loop's frequency moves by 10 to 80 ppm from one reference window to
# the next, so two windows within 30 ppm count as settled. 40 ppm of error drifts 2.6 ps in ten cycles.
SETTLED_PPM = 30
TRIM_PPM = 40
CLOSE_MARGIN = 0.8e-9
VCTRL_SPLIT_MIN = 1e-3
VCO_SPLIT_MIN_PPM = 30
WANDER_LIMIT = 5e-12
PROGRESS_CYCLES = 10
REFERENCE_RAMPS = 2 * (PROGRESS_CYCLES + 3)
WHOLE_MAX_CYCLES = 200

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
    """Delay from a VCO rising edge to the div edge it makes, from psdrv, prescaler and counters.

    It is taken from the last VCO edge before the div edge, so a delay longer than one VCO period
    reads short by whole periods. The loop sees that only as a constant phase offset.
    The run holds three div edges: the first still holds the driver's start, the count
    between the other two is checked, and the delay is taken at the last.
    """
    program, swallow = RATIOS[ratio]
    periods = 2 * ratio + 16
    period = 1 / frequency
    deck = f"""divider delay fit
{spice.includes()}
vsupply vdd 0 {vdd:g}
vtank tank_src 0 sin({vdd / 2:g} 0.4 {frequency:.6e})
rtank tank_src tank 100
vtankn tankn_src 0 sin({vdd / 2:g} -0.4 {frequency:.6e})
rtankn tankn_src tankn 100
xdrv vdd 0 tankn prescaler_clk psdrv
xdrvb vdd 0 tank prescaler_clkb psdrv
xpre vdd 0 prescaler_clk prescaler_clkb mc prescaler_out prescaler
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
    if div_edges.size < 3:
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
DIVIDER_EDGE_SHARPNESS = 45
PHASE_SCALE = 1e-9


def behavioural_oscillator(fit, ratio, vdd, divider_delay_s):
    """The VCO's tuning curve divided by N, as one phase that emits only div edges.

    The phase's departure from fref is integrated on a capacitor, so the solver's own truncation
    control keeps it exact between edges. An XSPICE d_osc in its place integrated the frequency
    with the value at the end of each time step, and its settled phase error moved from 23 to 8 ps
    when the largest time step went from 100 to 400 ps.
    """
    table_v = [0.0] + fit["table_v"] + [vdd]
    table_hz = [fit["table_hz"][0] - fit["kv_hz_per_v"] * fit["table_v"][0]] + fit["table_hz"] + \
               [fit["table_hz"][-1] + fit["kv_hz_per_v"] * (vdd - fit["table_v"][-1])]
    curve = ", ".join(f"{volts:.6g}, {hertz / ratio - REFERENCE_HZ:.9e}" for volts, hertz in zip(table_v, table_hz))
    # start a quarter period before a rising edge, delayed by the divider
    start = f"{REFERENCE_HZ:.9e} * (time - {divider_delay_s:.4e}) + 0.75"
    return f"""* phase of the divided VCO less that of fref, in cycles: i / c = f(vctrl) / N - fref
bphase 0 dphase i = {PHASE_SCALE:g} * pwl(v(vctrl), {curve})
cphase dphase 0 {PHASE_SCALE:g}
rphase dphase 0 1e12
.ic v(dphase)=0
* div: rising where the whole phase crosses a whole cycle, with edges of about 50 ps
bdivider div_src 0 v = {vdd / 2:g} * (1 + tanh({DIVIDER_EDGE_SHARPNESS} * sin(2 * pi * ({start} + v(dphase)))))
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
* ref and div loaded as in the settling run
* With a 10 fF stand-in for the detector, ref came 6 ps later than in the loop.
cclklogic clklogic 0 5f
vloopen loopen 0 {vdd:g}
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
clockwin lockwin 0 5f
* as in the settling run, where the operating point failed at ss, -40 C, 1.26 V without them
.options rshunt=1e12 gmin=1e-11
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


# Settling figures, shared with the settling run in benches/model.py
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
def unclipped_trim_code(fit, ratio, low_v, high_v, window=1024):
    """round(K / dcount) - 12 from the band's fitted curve at the taps LOW_V and HIGH_V, before the clip."""
    low = float(np.interp(low_v, fit["table_v"], fit["table_hz"]))
    high = float(np.interp(high_v, fit["table_v"], fit["table_hz"]))
    dcount = (high - low) * window / (16 * REFERENCE_HZ)
    if dcount <= 0:
        raise spice.SimulationError(f"the band does not tune between the taps ({dcount:.2f} counts)")
    constant = TRIM_K32 * ratio / 32 * window / 1024
    return round(constant / dcount) - 12


def trim_code(fit, ratio, vdd, window=1024):
    """Pump code that the logic's trim would pick from the band's fitted curve."""
    return int(np.clip(unclipped_trim_code(fit, ratio, vdd / 3, 2 * vdd / 3, window), 0, 15))


def transitions_pwl(levels, vdd, count, initial=0):
    """PWL points of a source that starts at INITIAL and ramps to each (time, high) in LEVELS.

    The points are padded to COUNT ramps, because ngspice alters a PWL only point for point.
    """
    if len(levels) > count:
        raise spice.SimulationError(f"{len(levels)} ramps do not fit in {count}")
    level = vdd * initial
    points = [(0.0, level)]
    for time, high in levels:
        if time <= points[-1][0]:
            raise spice.SimulationError("source ramps overlap")
        points += [(time, level), (time + REFERENCE_EDGE, vdd * high)]
        level = vdd * high
    pad = points[-1][0]
    for index in range(count - len(levels)):
        points += [(pad + (2 * index + 1) * 1e-9, level), (pad + (2 * index + 2) * 1e-9, level)]
    # times in ns keep an alter of the reference below ngspice's command length
    return " ".join(f"{time * 1e9:.6f}n {value:g}" for time, value in points)


def ramps_ahead(ramps, start, stop):
    """The level at START and the ramps that a run from START to STOP can reach."""
    if any(time < start < time + REFERENCE_EDGE for time, _ in ramps):
        raise spice.SimulationError(f"a run cannot start at {start:.4e} s, inside a ramp of its source")
    past = [high for time, high in ramps if time + REFERENCE_EDGE <= start]
    ahead = [ramp for ramp in ramps if start < ramp[0] < stop + REFERENCE_PERIOD]
    return (past[-1] if past else 0), ahead


def reference_ramps(rises, falls):
    return sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])


class WholeLoop:
    """Every block on transistors, in one transient that stops and goes on in one ngspice process.

    While the loop is open, vctrl and the top of C1 are held from a bench source through
    HOLD_OHMS, so that vctrl can be trimmed to the lock point; the hold is let go as the loop closes.
    Each stretch gets only the reference ramps that it can reach, because ngspice refuses to alter a
    PWL of some 450 points or more.
    """

    def __init__(self, folder, fit, ratio, code, vdd, duration):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.ratio, self.vdd, self.duration = ratio, vdd, duration
        start = REFERENCE_START + np.arange(int(np.ceil(duration / REFERENCE_PERIOD)) + 1) * REFERENCE_PERIOD
        self.reference = reference_ramps(start, start + REFERENCE_PERIOD / 2)
        controls = control_sources(vdd, fit["band"], code, ratio, loopen=None)
        # ngspice alters a PWL only with the same number of points, so every stretch alters the
        # reference again with the ramps it can reach, and the hold and loopen with it.
        text = f"""whole loop
{spice.includes()}
.include {ROOT / 'blocks' / 'pll.spice'}
vsupply vdd 0 {vdd:g}
vrefsrc ref_src 0 pwl({transitions_pwl([], vdd, REFERENCE_RAMPS)})
rrefsrc ref_src ref_in {SOURCE_OHMS}
xpll vdd 0 ref_in clk_p clk_n b0 b1 b2 b3 c0 c1 c2 c3 p0 p1 p2 p3 s0 s1
+ en loopen tap0 tap1 lockwin divhalf clklogic pll
* serializer clock input, 50 fF a side; outbuf holds its own wire
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
clockwin lockwin 0 5f
cdivhalf divhalf 0 5f
cclklogic clklogic 0 5f
{controls}vloopen loopen 0 pwl({transitions_pwl([], vdd, 1)})
* bench hold of vctrl and C1 while the loop is open
vhold hold 0 {fit['vctrl']:.6f}
rhold_vctrl hold xpll.vctrl {HOLD_OHMS}
rhold_c1 hold xpll.xlf.c1top {HOLD_OHMS}
.ic v(xpll.vctrl)={fit['vctrl']:.6f} v(xpll.xlf.c1top)={fit['vctrl']:.6f}
.ic v(xpll.tankp)={vdd / 2 + 0.15:g} v(xpll.tankn)={vdd / 2 - 0.15:g}
{divider_start(vdd, "xpll.")}
* KLU: the operating point in 5 s against 46 s with the sparse solver, and 5 % off each time point
* (a probe of this deck at typical, not kept)
.options method=trap klu
.end
"""
        (self.folder / "circuit.cir").write_text(text)
        self.session = None
        self.history = []
        self.time = self.stop_at = 0.0
        self.hold_volts = fit["vctrl"]
        self.released = False
        self.loopen_at = None

    def branch(self, folder):
        """A copy that goes on from this one's last stop in a folder of its own.

        The copy takes over this one's ngspice. To run two copies apart, fork the process
        (shared_ngspice.start_forked) and branch in each.
        """
        other = copy.copy(self)
        other.folder = Path(folder)
        other.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.folder / "circuit.cir", other.folder / "circuit.cir")
        other.history = list(self.history)
        if self.session is not None:
            self.session.relog(other.folder / "ngspice.log")
        self.session = None
        return other

    def alters(self):
        """The sources and hold as they stand now."""
        lines = [f"alter vhold dc = {self.hold_volts:.6f}"]
        if self.released:
            lines += [f"alter rhold_vctrl r = {RELEASED_OHMS:g}", f"alter rhold_c1 r = {RELEASED_OHMS:g}"]
        if self.loopen_at is not None:
            lines.append(f"alter @vloopen[pwl] = [ {transitions_pwl([(self.loopen_at, 1)], self.vdd, 1)} ]")
        initial, ahead = ramps_ahead(self.reference, self.time, self.stop_at)
        lines.append(f"alter @vrefsrc[pwl] = [ {transitions_pwl(ahead, self.vdd, REFERENCE_RAMPS, initial)} ]")
        return lines

    def close(self, loopen_at):
        """Let go of the hold and raise loopen at LOOPEN_AT."""
        self.released = True
        self.loopen_at = loopen_at

    def stretch(self, name, commands):
        text = self.session.send(commands)
        problem = segment_problem(text)
        if problem:
            raise spice.SimulationError(f"ngspice failed in {self.folder / name} ({problem}); "
                                        f"see {self.folder / 'ngspice.log'}")

    def open_session(self):
        """Start ngspice on the circuit; a copy that has run stretches has no ngspice to start."""
        if self.history:
            raise spice.SimulationError(f"{self.folder}: a branch cannot start ngspice again; it holds "
                                        f"{len(self.history)} stretches that only its parent's process has run")
        self.session = SharedNgspice(self.folder, self.folder / "ngspice.log")
        self.stretch("source", [f"source {(self.folder / 'circuit.cir').resolve()}",
                                f"save {' '.join(WHOLE_VECTORS)}"])

    def run(self, name, stop_at):
        """Go on to STOP_AT and stop there; returns the waves of this stretch."""
        if not self.time < stop_at < self.duration:
            raise spice.SimulationError(f"{name}: stop at {stop_at:.4e} s is outside {self.time:.4e} to {self.duration:.4e} s")
        if self.session is None:
            self.open_session()
        go = f"tran {TIME_STEP:g} {self.duration:.6e} 0 {TIME_STEP:g}" if not self.history else "resume"
        self.stop_at = stop_at
        commands = [*self.alters(), f"stop when time = {stop_at:.6e}", go]
        self.stretch(name, commands)
        self.history.append(commands)
        vectors = " ".join(WHOLE_VECTORS)
        self.stretch(name, [f"wrdata {(self.folder / name).resolve()}.txt {vectors}"])
        stamps, waves = spice.read_wrdata(self.folder / f"{name}.txt", WHOLE_COLUMNS)
        if abs(stamps[-1] - stop_at) > TIME_STEP:
            raise spice.SimulationError(f"{name}: the run ended at {stamps[-1]:.4e} s, not {stop_at:.4e} s")

        # wrdata writes the whole transient so far; keep this stretch and the point it began at
        keep = stamps >= self.time
        self.time = stop_at
        return stamps[keep], {column: values[keep] for column, values in waves.items()}

    def quit(self):
        if self.session is not None:
            self.session.close()
            self.session = None


# ngspice reports a stop by 'when' as an interrupted analysis, with a wrong reason beside it
STOP_LINES = re.compile(r"^(doAnalyses: (Too many iterations without convergence|pause requested)|"
                        r"(tran )?simulation interrupted)\s*$", re.MULTILINE)


def segment_problem(text):
    """Why a stretch that should have stopped at its time failed, or None."""
    stopped = "condition met: stop" in text
    bad = spice.ERROR_PATTERNS.search(STOP_LINES.sub("", text) if stopped else text)
    if bad:
        return bad.group(0)
    refused = re.search(r"^(ngspice \d+ -> )?(alter|resume|source|wrdata): .*$", text, re.MULTILINE)
    if refused:
        return refused.group(0)
    if "tran " in text or "resume" in text:
        if not stopped:
            return "no stop"
    return None


WHOLE_VECTORS = ["v(clk_p)", "v(clk_n)", "v(xpll.div)", "v(xpll.ref)", "v(xpll.vctrl)", "i(vsupply)"]
WHOLE_COLUMNS = ["clk_p", "clk_n", "div", "ref", "vctrl", "supply"]


class Waves:
    """Edges and levels gathered over the runs of one whole-loop transient."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.parts = []

    def add(self, stamps, waves):
        self.parts.append((stamps, waves))

    def joined(self, start=None):
        stamps = np.concatenate([part[0] for part in self.parts])
        waves = {name: np.concatenate([part[1][name] for part in self.parts]) for name in WHOLE_COLUMNS}
        # each run repeats the point it started from
        keep = np.concatenate(([True], np.diff(stamps) > 0))
        if start is not None:
            keep &= stamps >= start
        return stamps[keep], {name: values[keep] for name, values in waves.items()}

    def edges(self, start=None):
        stamps, waves = self.joined(start)
        return {
            "vco": measure.crossings(stamps, waves["clk_p"] - waves["clk_n"], 0.0, "rise"),
            "div": measure.crossings(stamps, waves["div"], self.vdd / 2, "rise"),
            "ref": measure.crossings(stamps, waves["ref"], self.vdd / 2, "rise"),
        }


def window_frequency(vco_edges, start, stop):
    """VCO frequency in [START, STOP] from a straight-line fit of its edge times."""
    inside = vco_edges[(vco_edges >= start) & (vco_edges <= stop)]
    if inside.size < MIN_WINDOW_EDGES:
        raise measure.MeasurementError(f"only {inside.size} VCO edges from {start:.4e} to {stop:.4e} s")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1 / period


def settled(frequencies, since, limit_ppm):
    """True once the last two windows from SINCE on agree within LIMIT_PPM."""
    usable = frequencies[since:]
    if len(usable) < 2:
        return False
    return abs(usable[-1] / usable[-2] - 1) * 1e6 <= limit_ppm


def hold_gain(trims, hold, frequency, fitted):
    """Slope of frequency against the hold from the last trim, where it is believable, else the fit's."""
    if trims:
        last_hold, last_frequency = trims[-1]
        if hold != last_hold:
            slope = (frequency - last_frequency) / (hold - last_hold)
            if fitted / 3 < slope < 3 * fitted:
                return slope
    return fitted


def open_loop(folder, fit, ratio, code, vdd, duration, prefix):
    """Open-loop run until the VCO has settled at N x fref, with vctrl trimmed through the hold."""
    loop = WholeLoop(folder, fit, ratio, code, vdd, duration)
    try:
        return loop, open_loop_windows(loop, fit, ratio, vdd, prefix)
    except Exception:
        loop.quit()
        raise


def open_loop_windows(loop, fit, ratio, vdd, prefix):
    target = ratio * REFERENCE_HZ
    waves = Waves(vdd)
    hold = fit["vctrl"]
    frequencies, since, trims = [], 0, []
    window_end = REFERENCE_START + REFERENCE_PERIOD / 4
    for window in range(OPEN_WINDOWS_MAX):
        window_end += REFERENCE_PERIOD
        waves.add(*loop.run(f"{prefix}_open{window:02d}", window_end))
        edges = waves.edges(window_end - REFERENCE_PERIOD)
        frequencies.append(window_frequency(edges["vco"], window_end - REFERENCE_PERIOD, window_end))
        error_ppm = (frequencies[-1] / target - 1) * 1e6
        drift = (frequencies[-1] / frequencies[-2] - 1) * 1e6 if len(frequencies) > 1 else float("nan")
        log(f"{prefix} open window {window}: {frequencies[-1] / 1e9:.6f} GHz, {error_ppm:+.1f} ppm from N x fref, "
            f"{drift:+.1f} ppm from the window before, hold {hold:.5f} V, cpu {spice.cpu_seconds():.0f} s")
        if settled(frequencies, since, SETTLED_PPM) and abs(error_ppm) <= TRIM_PPM:
            break

        # move the hold by the error, then wait for two windows after it that agree
        # The first window still holds the oscillator's start, 30 to 110 ppm from the next one, so a
        # trim on it is checked by the same two windows. It saved one window at typical and two at
        # slow, and none at fast (records signoff_ci3, signoff_ci4).
        if abs(error_ppm) > TRIM_PPM:
            gain = hold_gain(trims, hold, frequencies[-1], fit["kv_hz_per_v"])
            trims.append((hold, frequencies[-1]))
            hold += (target - frequencies[-1]) / gain
            loop.hold_volts = hold
            since = len(frequencies)
    else:
        raise spice.SimulationError(f"{prefix}: the open loop did not settle within {TRIM_PPM} ppm of N x fref "
                                    f"in {OPEN_WINDOWS_MAX} reference cycles")

    # refbuf delay and the divider's edges at the end of the open loop
    edges = waves.edges(REFERENCE_START)
    sources = np.array([time for time, high in loop.reference if high])
    paired = sources[np.searchsorted(sources, edges["ref"]) - 1]
    refbuf_delay = float(np.median(edges["ref"] - paired))
    if not 0 < refbuf_delay < REFERENCE_PERIOD / 4:
        raise measure.MeasurementError(f"refbuf delay of {refbuf_delay * 1e12:.0f} ps is not believable")
    divider = edges["div"][edges["div"] > window_end - 2 * REFERENCE_PERIOD]
    if divider.size < 1:
        raise measure.MeasurementError(f"{prefix}: no divider edge in the last two open windows")
    return {
        "frequency_hz": frequencies[-1], "drift_ppm": abs(frequencies[-1] / frequencies[-2] - 1) * 1e6,
        "windows": len(frequencies), "hold_v": hold, "refbuf_delay": refbuf_delay,
        "last_divider_edge": float(divider[-1]), "end": window_end, "waves": waves,
    }


def close_plan(start, ratio, offset, end_time):
    """Reference ramps after the open loop, and when loopen rises, for an error of OFFSET at closing.

    The divider edge that the loop closes on is predicted from the last open-loop edge and
    the settled frequency. The reference's high phase that holds END_TIME is stretched or cut
    so that every later edge sits OFFSET ahead of its divider edge (behind when negative).
    """
    divider_period = ratio / start["frequency_hz"]
    earliest = end_time + REFERENCE_PERIOD / 2 + CLOSE_MARGIN
    steps = np.ceil((earliest - start["last_divider_edge"]) / divider_period)
    closing = start["last_divider_edge"] + steps * divider_period
    rise = closing - offset - start["refbuf_delay"]
    if rise - REFERENCE_PERIOD / 2 < end_time + CLOSE_MARGIN / 2:
        raise spice.SimulationError("the reference cannot move before the loop closes")
    return closing, rise


def moved_reference(ramps, end_time, rise, duration):
    """The reference's ramps up to END_TIME, then a fall and rises every period from RISE on."""
    kept = [ramp for ramp in ramps if ramp[0] + REFERENCE_EDGE <= end_time]
    if not kept or kept[-1][1] != 1:
        raise spice.SimulationError("the reference must be high where it is moved")
    if rise - REFERENCE_PERIOD / 2 <= end_time:
        raise spice.SimulationError("the moved reference would fall before the open loop ends")
    rises = np.arange(rise, duration, REFERENCE_PERIOD)
    return kept + reference_ramps(rises, rises - REFERENCE_PERIOD / 2)


def closed_loop(loop, start, offset, cycles_total, name, progress=None, stop_rule=None):
    """Close the loop with the reference OFFSET ahead of the divider, and run CYCLES_TOTAL reference cycles.

    Runs in stretches of PROGRESS_CYCLES when PROGRESS is given, and ends early once STOP_RULE
    holds for the phase errors so far.
    """
    closing, rise = close_plan(start, loop.ratio, offset, start["end"])
    levels = moved_reference(loop.reference, start["end"], rise, loop.duration)
    loopen_at = closing - REFERENCE_PERIOD / 2
    loop.reference = levels
    loop.close(loopen_at)
    waves = Waves(loop.vdd)
    waves.parts = list(start["waves"].parts)
    stretch = PROGRESS_CYCLES if progress else cycles_total
    done = 0
    errors = np.array([])
    while done < cycles_total:
        done = min(done + stretch, cycles_total)
        stop_at = closing + (done - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD * 0.7
        waves.add(*loop.run(f"{name}_{done:03d}", stop_at))
        edges = waves.edges(loopen_at)
        errors = measure.phase_errors(edges["ref"], edges["div"])
        if progress:
            progress(done, errors, waves)
        if stop_rule and stop_rule(errors):
            break
    return waves, loopen_at, closing


def closed_figures(waves, ratio, loopen_at, expected):
    """Count, power, swing and phase errors after the loop closed, and where vctrl and the VCO ended."""
    stamps, levels = waves.joined(loopen_at)
    edges = waves.edges(loopen_at)
    divider = edges["div"]
    if divider.size < max(expected, 3):
        raise measure.MeasurementError(f"only {divider.size} of {expected} divider edges after the loop closed")
    # VCO edges at clk_p - clk_n can sit within a picosecond of a div edge, so count centred
    counts = measure.counts_between(edges["vco"], divider)[0]
    last = stamps >= divider[-3]
    errors = measure.phase_errors(edges["ref"], divider)
    return {
        "count_error": int(np.sum(counts != ratio)),
        "end_vctrl_v": time_mean(stamps[last], levels["vctrl"][last]),
        "end_frequency_hz": window_frequency(edges["vco"], divider[-3], divider[-1]),
        "errors": errors,
        "power_mw": -time_mean(stamps, levels["supply"]) * waves.vdd * 1e3,
        "swing_mv": min(measure.peak_to_peak(levels["clk_p"]), measure.peak_to_peak(levels["clk_n"])) * 1e3,
    }


def time_mean(stamps, values):
    if stamps.size < 2:
        raise measure.MeasurementError("a mean over time needs two points")
    return float(np.trapezoid(values, stamps) / (stamps[-1] - stamps[0]))


def wrong_signs(lead, lag):
    """Lead and lag runs that did not end apart in the right direction: 0, 1 or 2.

    A lead must end with vctrl and the VCO above the lag's by at least the thresholds. When
    they end the wrong way round, both runs count; when they end too close, one does.
    """
    vctrl_split = lead["end_vctrl_v"] - lag["end_vctrl_v"]
    vco_split = (lead["end_frequency_hz"] / lag["end_frequency_hz"] - 1) * 1e6
    if vctrl_split <= -VCTRL_SPLIT_MIN or vco_split <= -VCO_SPLIT_MIN_PPM:
        return 2
    if vctrl_split < VCTRL_SPLIT_MIN or vco_split < VCO_SPLIT_MIN_PPM:
        return 1
    return 0


def close_error(errors_by_offset):
    """Largest distance of the error at the closing cycle from the intended offset, in seconds."""
    if not errors_by_offset:
        raise measure.MeasurementError("no run to judge")
    return max(abs(errors[0] - offset) for offset, errors in errors_by_offset)


def cycles(folder, vdd, code=None, ratio=32, offset=CYCLES_OFFSET):
    fit = preset(folder / "vco", ratio, vdd)
    code = trim_code(fit, ratio, vdd) if code is None else code
    log(f"pump code {code}")
    duration = (OPEN_WINDOWS_MAX + CYCLES_ENABLED + 4) * REFERENCE_PERIOD
    loop, start = open_loop(folder / "open", fit, ratio, code, vdd, duration, "cycles")

    def case(side, sign):
        branch = loop.branch(folder / side)
        try:
            waves, loopen_at, _ = closed_loop(branch, start, sign * offset, CYCLES_ENABLED, side)
        finally:
            branch.quit()
        result = closed_figures(waves, ratio, loopen_at, CYCLES_ENABLED)
        for cycle, error in enumerate(result["errors"]):
            log(f"{side} cycle {cycle}: phase error {error * 1e12:+.2f} ps")
        return result

    # the lag goes on in a forked copy of the open loop's process, the lead in this one
    handover = folder / "lag_result.pickle"
    child = shared_ngspice.start_forked(lambda: case("lag", -1), handover)
    try:
        lead = case("lead", 1)
    finally:
        lag = shared_ngspice.wait_forked(child, handover, "lag")
    results = {"lead": lead, "lag": lag}
    figures = {
        "count_error": lead["count_error"] + lag["count_error"],
        "wrong_sign": wrong_signs(lead, lag),
        "close_error_ps": close_error([(offset, lead["errors"]), (-offset, lag["errors"])]) * 1e12,
        "power_mw": max(lead["power_mw"], lag["power_mw"]),
        "swing_mv": min(lead["swing_mv"], lag["swing_mv"]),
        "vctrl_split_mv": (lead["end_vctrl_v"] - lag["end_vctrl_v"]) * 1e3,
        "vco_split_ppm": (lead["end_frequency_hz"] / lag["end_frequency_hz"] - 1) * 1e6,
        "pump_code": code,
        "band": fit["band"],
        "open_windows": start["windows"],
        "open_error_ppm": (start["frequency_hz"] / (ratio * REFERENCE_HZ) - 1) * 1e6,
    }
    (folder / "cycles.json").write_text(json.dumps({
        "fit": fit, "code": code, "hold_v": start["hold_v"],
        "errors_ps": {side: (result["errors"] * 1e12).tolist() for side, result in results.items()},
        "figures": figures}))
    figures["cpu_s"] = spice.cpu_seconds()
    return figures


def wander_met(errors):
    """True once the last WANDER_CYCLES phase errors stay within WANDER_LIMIT peak to peak."""
    errors = np.asarray(errors)
    return errors.size >= WANDER_CYCLES and measure.peak_to_peak(errors[-WANDER_CYCLES:]) <= WANDER_LIMIT


def whole(folder, vdd, ratio, code, cycles_max):
    """Every block on transistors from a settled open loop, closed with the settling run's phase step."""
    started = time.time()
    fit = preset(folder / "vco", ratio, vdd)
    code = trim_code(fit, ratio, vdd) if code is None else code
    log(f"pump code {code}")
    duration = (OPEN_WINDOWS_MAX + cycles_max + 4) * REFERENCE_PERIOD
    loop, start = open_loop(folder / "open", fit, ratio, code, vdd, duration, "whole")

    def progress(done, errors, waves):
        stamps, levels = waves.parts[-1]
        log(f"cycle {done}: phase error {errors[-1] * 1e12:+.2f} ps, vctrl {levels['vctrl'][-1]:.5f} V, "
            f"cpu {spice.cpu_seconds() / 60:.1f} min")

    try:
        waves, loopen_at, _ = closed_loop(loop, start, SETTLING_STEP, cycles_max, "closed",
                                          progress=progress, stop_rule=wander_met)
    finally:
        loop.quit()
    edges = waves.edges(loopen_at)
    result = closed_figures(waves, ratio, loopen_at, edges["div"].size)
    errors = result["errors"]
    figures = settling_figures(edges["ref"], edges["div"], ratio)
    figures.update({
        "count_error": result["count_error"],
        "cycles": int(errors.size),
        "wander_met": int(wander_met(errors)),
        "open_windows": start["windows"],
        "pump_code": code,
        "wall_minutes": (time.time() - started) / 60,
        "cpu_minutes": spice.cpu_seconds() / 60,
    })
    (folder / "whole.json").write_text(json.dumps({
        "fit": fit, "start": {"vctrl": start["hold_v"], "open_windows": start["windows"],
                              "open_frequency_hz": start["frequency_hz"]},
        "code": code, "figures": figures, "ratio": ratio, "cycles": int(errors.size), "max_cycles": cycles_max,
        "divider_edges": edges["div"].tolist(), "phase_errors": errors.tolist()}))
    figures["cpu_s"] = spice.cpu_seconds()
    return figures


def varactor_capacitance(folder, fit, vdd, loads=None):
    """Average capacitance of the oscillating vco on vctrl, from the charge a 20 mV step draws.

    A twin with a flat vctrl runs beside it, and its charge is taken off, so the tank's own
    ripple current through the varactors cancels. LOADS from vco.bias_loads() sizes the resistors
    that feed the bias currents in place of the bias block, as in the vco bench.
    """
    step = 0.02
    levels = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n"
                     for index, bit in enumerate(bits(fit["band"], 4)))
    start, rise, end = 3e-9, 1e-9, 7e-9
    lock = fit["vctrl"]
    twins = ""
    for name, final in (("step", lock + step), ("flat", lock)):
        if loads is None:
            supplies = f"""xps_{name} vdd 0 clkps_{name} clkpsb_{name} 0 prescaler_out_{name} prescaler
cps_{name} prescaler_out_{name} 0 10f
xbias_{name} vdd 0 vdd 0 0 vctrl_bias_{name} ibias_cp_{name} ibias_vco_{name} ibias_buf_{name} bias
rcp_{name} ibias_cp_{name} 0 25k
"""
        else:
            supplies = (f"cps_{name} clkps_{name} 0 30f\ncpsb_{name} clkpsb_{name} 0 10f\n"
                        + vco.feed_resistors(loads, "vdd", f"ibias_vco_{name}", f"ibias_buf_{name}", f"_{name}"))
        twins += f"""vctl_{name} vctrl_{name} 0 pwl(0 {lock:.6f} {start:g} {lock:.6f} {start + rise:g} {final:.6f})
xvco_{name} vdd 0 tankp_{name} tankn_{name} vctrl_{name} b0 b1 b2 b3 ibias_vco_{name} vco
xcoil_{name} tankp_{name} tankn_{name} coil
xbuf_{name} vdd 0 tankp_{name} tankn_{name} clkp_{name} clkn_{name} ibias_buf_{name} outbuf
xdrv_{name} vdd 0 tankn_{name} clkps_{name} psdrv
xdrvb_{name} vdd 0 tankp_{name} clkpsb_{name} psdrv
{supplies}cclkp_{name} clkp_{name} 0 50f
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


def pump_code(text):
    code = int(text)
    if not 0 <= code <= 15:
        raise argparse.ArgumentTypeError(f"pump code {code} is outside 0..15")
    return code


def main():
    parser = argparse.ArgumentParser(description="whole-loop runs on transistors")
    parser.add_argument("run", choices=["cycles", "whole"])
    parser.add_argument("--ratio", type=int, choices=sorted(RATIOS), default=32, help="N of the whole run")
    parser.add_argument("--code", type=pump_code, default=None,
                        help="pump code; by default the one the logic's trim takes from the band's curve")
    parser.add_argument("--max-cycles", type=int, default=WHOLE_MAX_CYCLES,
                        help=f"reference cycles after closing at most, whole run (default {WHOLE_MAX_CYCLES})")
    arguments = parser.parse_args()

    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder(arguments.run)
    if arguments.run == "cycles":
        figures = cycles(folder, vdd, arguments.code)
    else:
        figures = whole(folder, vdd, arguments.ratio, arguments.code, arguments.max_cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
