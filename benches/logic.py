#!/usr/bin/env python3
"""Logic bench on the PLL model"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen import provenance  # noqa: E402

SETS = ("typical", "slow", "fast")
SETS_DIR = ROOT / "tests" / "cases"
PARAMETERS = "model_params_{}.txt"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
MODEL_SOURCES = ("model/*.sv", "rtl/*.sv")
RESET_TEST = ROOT / "benches" / "logic_reset_tb.sv"
PARALLEL_RUNS = 2

BANDS = 16
CODES = 16
TARGET_RATIO = 32
LOCK_LIMIT_US = 50.0
TIMEOUT_US = 8.0
LOCK_ERROR_PPM = 10.0
TRIM_WINDOW = 1024
CALIBRATION_DIVIDE = 16
STALE_PCT = 2.0
BEYOND_REACH_HZ = 5e6
LOSS_PCT = 3.0
END_STEPS = 1.5
LOWEST_BAND_GAIN = 118e6
CODE_OFFSET = 12
# K of the trim at N = 32 and a 1024-cycle window, as the RTL holds it
TRIM_K32 = 491
# Two counts each off by under one can differ from the table by under two
COUNT_TOLERANCE = 2.0
# At N = 31 a count difference of 21, 22 or 23 leaves K / dcount a fraction above one half
ROUNDING_COUNTS = 22
LOCK_COUNT = 128
NEAR_COUNTS = 0.6
FAR_COUNTS = 1.7
EARLY_CYCLES = 64
# The logic's arithmetic and state do not follow the corner, so these run on the typical set alone
MODE_CASES = ("manual_unreachable", "auto_relock_unreachable", "loss_held_without_relock", "rate_in_search",
              "rate_in_trim", "enable_drop_in_trim", "start_twice", "lockwin_edges")
TYPICAL_CASES = ("trim_rounding", "relock_codes_differ", "count_loss") + MODE_CASES
# The crossing's VCO table runs with the slow set's pump, filter and detector alone
CROSSING_SHIFTS_PPM = (-400, -200, -100, 0, 100, 200, 400)
CROSSING_HOLD_US = 20.0
# Lowest and highest vctrl in lock, from the supply rails
VCTRL_ROOM_V = 0.25
# Three band steps take the target out of a band's reach at every corner
UNREACHABLE_STEPS = 3
POWER_UP_US = 1.0
# Room that the logic leaves for the temperature drift below and above the lock point
DRIFT_ROOM_BELOW_HZ = 22e6
DRIFT_ROOM_ABOVE_HZ = 12e6
# The neighbour compare's window; one count of it is the error allowed on a reach
REACH_WINDOW = 512
MOST_RESTARTS = 2
# lockwin hits on one edge of clk_logic, four in 64 reference cycles end lock
LOCKWIN_PULSES = 6
QUIET_WATCH_US = 40.0

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SCALARS = ("vdd", "fref_hz", "filter_r_ohm", "filter_c1_f", "vctrl_c_f", "vctrl_min_v", "vctrl_max_v",
           "tap_tau_s", "pfd_overlap_s", "lockwin_s", "divider_delay_s", "refbuf_delay_s", "vco_start_s",
           "pump_offset_s", "pump_turn_on_s", "pump_turn_on_tau_s")
TAPS = ("lo", "mid", "hi")


class ToolError(RuntimeError):
    """A simulator that could not run."""


def log(message):
    print(f"logic: {message}", flush=True)


# Parameter files
def read_parameters(text):
    """Items of a model parameter file; an unknown, garbled or missing item fails."""
    parameters = {"vco": {}, "icp": {}, "tap_v": {}, "vco_far": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "vco" and len(words) == 4:
                band, vctrl, frequency = int(words[1]), float(words[2]), float(words[3])
                if not 0 <= band < BANDS or frequency <= 0:
                    raise ValueError
                parameters["vco"].setdefault(band, []).append((vctrl, frequency))
            elif words[0] == "icp" and len(words) == 4:
                code = int(words[1])
                if not 0 <= code < CODES:
                    raise ValueError
                parameters["icp"][code] = (float(words[2]), float(words[3]))
            elif words[0] == "tap_v" and len(words) == 3 and words[1] in TAPS:
                parameters["tap_v"][words[1]] = float(words[2])
            elif words[0] == "vco_far" and len(words) == 5:
                temperature, band = float(words[1]), int(words[2])
                vctrl, frequency = float(words[3]), float(words[4])
                if not 0 <= band < BANDS or frequency <= 0 or not math.isfinite(temperature + vctrl + frequency):
                    raise ValueError
                parameters["vco_far"].setdefault(temperature, {}).setdefault(band, []).append((vctrl, frequency))
            elif words[0] == "temp_c" and len(words) == 2 and "temp_c" not in parameters:
                parameters["temp_c"] = float(words[1])
                if not math.isfinite(parameters["temp_c"]):
                    raise ValueError
            elif words[0] in SCALARS and len(words) == 2:
                parameters[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"parameter line {number} is garbled: {line!r}") from None
    missing = [name for name in SCALARS if name not in parameters]
    missing += [f"tap_v {tap}" for tap in TAPS if tap not in parameters["tap_v"]]
    missing += [f"vco band {band}" for band in range(BANDS) if band not in parameters["vco"]]
    missing += [f"icp code {code}" for code in range(CODES) if code not in parameters["icp"]]
    if parameters["vco_far"] and "temp_c" not in parameters:
        missing.append("temp_c, which its vco_far lines need")
    if missing:
        raise ValueError(f"parameter file lacks {', '.join(missing)}")
    if parameters.get("temp_c") in parameters["vco_far"]:
        raise ValueError(f"vco_far lines at the set's own temperature, {parameters['temp_c']:g} C")
    for band in parameters["vco"]:
        parameters["vco"][band].sort()
    for bands in parameters["vco_far"].values():
        for points in bands.values():
            points.sort()
    return parameters


def format_parameters(parameters, title):
    """A parameter file for the model, with temp_c and the vco_far curves where the set has them."""
    lines = [f"# {title}"]
    lines += [f"{name} {parameters[name]:.9g}" for name in SCALARS]
    for band in range(BANDS):
        lines += [f"vco {band} {vctrl:.6f} {frequency:.9e}" for vctrl, frequency in parameters["vco"][band]]
    for code in range(CODES):
        up, down = parameters["icp"][code]
        lines.append(f"icp {code} {up:.6e} {down:.6e}")
    lines += [f"tap_v {tap} {parameters['tap_v'][tap]:.6f}" for tap in TAPS]
    if "temp_c" in parameters:
        lines.append(f"temp_c {parameters['temp_c']:.9g}")
    for temperature, bands in sorted(parameters.get("vco_far", {}).items()):
        for band, points in sorted(bands.items()):
            lines += [f"vco_far {temperature:.9g} {band} {vctrl:.6f} {hertz:.9e}" for vctrl, hertz in points]
    return "\n".join(lines) + "\n"


def curve(parameters, band):
    """Points of BAND; a one-point band takes the shape of the nearest band with more."""
    points = parameters["vco"][band]
    if len(points) > 1:
        return points
    for distance in range(1, BANDS):
        for shape in (band - distance, band + distance):
            if 0 <= shape < BANDS and len(parameters["vco"][shape]) > 1:
                vctrl, frequency = points[0]
                scale = frequency / interpolate(parameters["vco"][shape], vctrl)
                return [(v, f * scale) for v, f in parameters["vco"][shape]]
    raise ValueError("no band has more than one point")


def interpolate(points, vctrl):
    if vctrl <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vctrl < v1:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    return points[-1][1]


def frequency(parameters, band, vctrl):
    """VCO frequency in Hz, flat beyond the table and the pump's compliance."""
    vctrl = min(max(vctrl, parameters["vctrl_min_v"]), parameters["vctrl_max_v"])
    return interpolate(curve(parameters, band), vctrl)


def copy(parameters):
    result = {name: value for name, value in parameters.items() if name not in ("vco", "icp", "tap_v", "vco_far")}
    result["vco"] = {band: [point for point in curve(parameters, band)] for band in range(BANDS)}
    result["vco_far"] = {temperature: {band: list(points) for band, points in bands.items()}
                         for temperature, bands in parameters.get("vco_far", {}).items()}
    result["icp"] = dict(parameters["icp"])
    result["tap_v"] = dict(parameters["tap_v"])
    return result


def scaled(parameters, factor):
    """Every band moved by FACTOR in frequency."""
    result = copy(parameters)
    for band in range(BANDS):
        result["vco"][band] = [(v, f * factor) for v, f in result["vco"][band]]
    for bands in result["vco_far"].values():
        for band, points in bands.items():
            bands[band] = [(v, f * factor) for v, f in points]
    return result


def target(parameters):
    return TARGET_RATIO * parameters["fref_hz"]


def mid_frequency(parameters, band):
    return frequency(parameters, band, parameters["tap_v"]["mid"])


def count(parameters, hertz, window=TRIM_WINDOW):
    """Counts of the toggle output at N = 8 in WINDOW reference cycles."""
    return hertz / CALIBRATION_DIVIDE * window / parameters["fref_hz"]


def nearest_bands(parameters, hertz, tie=0.2):
    """Band nearest HERTZ at mid, and its neighbour too when both lie within TIE of a step of half way."""
    distances = sorted((abs(mid_frequency(parameters, band) - hertz), band) for band in range(BANDS))
    (first, band), (second, other) = distances[:2]
    step = abs(mid_frequency(parameters, band) - mid_frequency(parameters, other))
    return [band, other] if abs(band - other) == 1 and second - first < 2 * tie * step else [band]


def between_bands(parameters, band, share):
    """Table moved so that the target lies SHARE of a step from BAND at mid, toward the next band."""
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    here, there = mid_frequency(parameters, band), mid_frequency(parameters, neighbour)
    return scaled(parameters, target(parameters) / (here + share * (there - here)))


def beyond_end(parameters, band, steps):
    """Table moved so that the target lies STEPS band steps beyond end BAND (0 or 15), at mid."""
    neighbour = 1 if band == 0 else BANDS - 2
    here, there = mid_frequency(parameters, band), mid_frequency(parameters, neighbour)
    return scaled(parameters, target(parameters) / (here - steps * (there - here)))


def lowest_band_count_low(parameters):
    """Target at band 15's mid, and band 15's gain cut so that its trim count is one low.

    The count is one below the lower of the band's own and the one that the fast corner's
    lowest band gave in the first cut (LOWEST_BAND_GAIN between the taps).
    """
    result = scaled(parameters, target(parameters) / mid_frequency(parameters, BANDS - 1))
    low, high = (frequency(result, BANDS - 1, result["tap_v"][tap]) for tap in ("lo", "hi"))
    counts = count(result, high - low)
    first_cut = count(result, LOWEST_BAND_GAIN * (result["tap_v"]["hi"] - result["tap_v"]["lo"]))
    gain = (min(counts, first_cut) - 1) / counts
    centre = target(result)
    result["vco"][BANDS - 1] = [(v, centre + gain * (f - centre)) for v, f in result["vco"][BANDS - 1]]
    return result, min(counts, first_cut) - 1


def counter_window(parameters, band):
    """BAND made flat beyond the trim taps, at frequencies half way between two counts.

    Each trim count is then off by half a count either way, so their difference reads the
    expected value within one.
    """
    result = copy(parameters)
    taps = result["tap_v"]
    points = []
    for tap in TAPS:
        hertz = frequency(parameters, band, taps[tap])
        if tap != "mid":
            hertz = (math.floor(count(result, hertz)) + 0.5) * CALIBRATION_DIVIDE * result["fref_hz"] / TRIM_WINDOW
        points.append((taps[tap], hertz))
    result["vco"][band] = points
    expected = count(result, points[2][1] - points[0][1])
    return result, expected


def stale_just_beyond(parameters, band):
    """Upward shift in % that leaves the target BEYOND_REACH_HZ below BAND's lowest frequency."""
    lowest = frequency(parameters, band, parameters["vctrl_min_v"])
    return ((target(parameters) + BEYOND_REACH_HZ) / lowest - 1) * 100


# Simulator output
def figures(text, required=()):
    """Figures printed as 'name = number'; a garbled number or a missing REQUIRED name fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure line {line.strip()!r} is not finite")
        found[match.group(1)] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} line")
    return found


def assertion_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("model: assertion")]


# Simulators
def compile_design(folder, top, sources, name):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"iverilog did not run: {error}") from None
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"iverilog failed on {name}: {result.stderr.strip()[-600:]}")
    return binary


def compile_cases(folder):
    """The model and the logic under the logic bench's own testbench."""
    return compile_design(folder, "logic_tb",
                          [path for path in sources(*MODEL_SOURCES) if path.name != "pll_model_tb.sv"]
                          + [ROOT / "benches" / "logic_tb.sv"], "logic_tb")


def simulate(binary, name, arguments):
    folder = binary.parent
    command = ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in arguments.items()]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"vvp did not run: {error}") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise ToolError(f"vvp failed on {name} (exit {result.returncode}); see {folder / (name + '.log')}")
    return text


# Listed misses
def read_misses(text):
    """Cases known to fail, as {(set, case): reason}; an unknown name, a missing reason or a repeat fails."""
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split(None, 2)
        if not words:
            continue
        if len(words) < 3 or words[0] not in CASES or words[1] not in SETS or (words[1], words[0]) in listed:
            raise ValueError(f"misses line {number} is not '<case> <set> <reason>' with a known case and set, "
                             f"given once: {line!r}")
        listed[(words[1], words[0])] = words[2].strip()
    return listed


# Checks
class Bench:
    def __init__(self, folder, listed=None):
        self.folder = folder
        self.listed = listed or {}
        self.failures = 0
        self.listed_misses = 0
        self.listed_passes = 0
        self.results = {}
        self.ran = set()
        self.ran_on = set()

    def report(self, corner, case, problems, summary):
        reason = self.listed.get((corner, case))
        if problems and reason is not None:
            self.listed_misses += 1
            log(f"LISTED MISS {corner} {case}: {'; '.join(problems)} ({summary}); listed: {reason}")
        elif problems:
            self.failures += 1
            log(f"FAIL {corner} {case}: {'; '.join(problems)} ({summary})")
        elif reason is not None:
            self.listed_passes += 1
            log(f"PASS {corner} {case}: {summary}; listed miss now passes, take it off the list")
        else:
            log(f"PASS {corner} {case}: {summary}")

    def check(self, corner, case, text, required, judge, shown=()):
        """Parse a run and judge it; a missing or garbled line fails the case.

        SHOWN names figures that the summary gives where the run printed them.
        """
        try:
            values = figures(text, required + ("assertions",))
        except ValueError as error:
            self.report(corner, case, [str(error)], "figures missing")
            return None
        problems = judge(values)
        asserted = assertion_lines(text)
        if values["assertions"] != 0 or asserted:
            problems.append(f"{int(values['assertions'])} model assertions"
                            + (f", first: {asserted[0][len('model: '):]}" if asserted else ""))
        summary = ", ".join(f"{name} {values[name]:g}" for name in dict.fromkeys(shown + required) if name in values)
        self.report(corner, case, problems, summary)
        self.results[(corner, case)] = values
        return values


def lock_problems(values, limit=LOCK_LIMIT_US):
    problems = []
    if values.get("cal_fail", 0) != 0:
        problems.append("cal_fail set")
    if "lock_us" not in values:
        problems.append("no lock")
    elif limit is not None and values["lock_us"] > limit:
        problems.append(f"lock after {values['lock_us']:.1f} us, limit {limit:.0f}")
    if "lock_error_ppm" in values and abs(values["lock_error_ppm"]) > LOCK_ERROR_PPM:
        problems.append(f"locked {values['lock_error_ppm']:.1f} ppm off")
    return problems


def trim_code(difference, ratio=32, window=TRIM_WINDOW):
    """clip(round(K / DIFFERENCE) - 12, 0, 15), K scaled by N and by the window; None below one count.

    A half rounds up, as the divider of the trim does, and the fraction is kept exact.
    """
    if difference < 1:
        return None
    constant = Fraction(TRIM_K32 * ratio * window, 32 * TRIM_WINDOW)
    rounded = math.floor(constant / Fraction(int(difference)) + Fraction(1, 2))
    return min(max(rounded - CODE_OFFSET, 0), CODES - 1)


def table_difference(parameters, band, window=TRIM_WINDOW):
    """Count difference between the trim taps that the table of BAND feeds the counter."""
    taps = parameters["tap_v"]
    return (count(parameters, frequency(parameters, band, taps["hi"]), window)
            - count(parameters, frequency(parameters, band, taps["lo"]), window))


def trim_problems(parameters, band, code, kvcount, ratio=32, window=TRIM_WINDOW, stage=""):
    """The code against the trim's formula from KVCOUNT, and KVCOUNT against the table's counts."""
    where = f" at {stage}" if stage else ""
    problems = []
    expected = trim_code(kvcount, ratio, window)
    if expected is None:
        problems.append(f"trim_code: kvcount {kvcount:g}{where} is not a count difference")
    elif code != expected:
        constant = TRIM_K32 * ratio / 32 * window / TRIM_WINDOW
        problems.append(f"trim_code: code {code:g}{where}, expected {expected} = clip(round({constant:.2f} / "
                        f"{kvcount:g}) - {CODE_OFFSET}, 0, {CODES - 1})")
    fed = table_difference(parameters, int(band), window)
    if abs(kvcount - fed) >= COUNT_TOLERANCE:
        problems.append(f"trim_counts: kvcount {kvcount:g}{where}, band {int(band)} of the table gives {fed:.2f} "
                        f"within {COUNT_TOLERANCE:g}")
    return problems


def stored_problems(values):
    """Band and code after each change of N with stored codes, against that rate's calibration."""
    problems = []
    for ratio in (32, 31):
        change, calibration = f"{63 - ratio}_to_{ratio}", f"cal_n{ratio}"
        now = (values[f"band_{change}"], values[f"code_{change}"])
        stored = (values[f"band_{calibration}"], values[f"code_{calibration}"])
        if now != stored:
            problems.append(f"stored_codes: band {now[0]:g}, code {now[1]:g} after the change of N to {ratio}, "
                            f"band {stored[0]:g}, code {stored[1]:g} at its calibration")
    return problems


def calibration_problems(parameters, values):
    problems = []
    for ratio in (32, 31):
        name = f"cal_n{ratio}"
        problems += trim_problems(parameters, values[f"band_{name}"], values[f"code_{name}"],
                                  values[f"kvcount_{name}"], ratio, stage=f"the calibration at N = {ratio}")
    return problems


def trim_rounding_table(parameters, bands, difference=ROUNDING_COUNTS):
    """BANDS scaled in gain about their mid so that the trim counts sit half way between counts.

    The counts at the two taps lie DIFFERENCE apart, so the trim reads DIFFERENCE within one.
    """
    result = copy(parameters)
    taps = result["tap_v"]
    hertz_per_count = CALIBRATION_DIVIDE * result["fref_hz"] / TRIM_WINDOW
    for band in bands:
        centre = mid_frequency(result, band)
        gain = difference / table_difference(result, band)
        points = [(v, centre + gain * (f - centre)) for v, f in result["vco"][band]]
        low = count(result, interpolate(points, taps["lo"]))
        offset = (math.floor(low) + 0.5 - low) * hertz_per_count
        result["vco"][band] = [(v, f + offset) for v, f in points]
    return result


def count_loss_problems(values):
    """A loss seen only in the divhalf count: held within one count, lost beyond it, not declared early."""
    problems = []
    if values["loss_of_lock"] != 1:
        problems.append("count_loss: loss_of_lock not set")
    for side, sense in (("high", "above"), ("low", "below")):
        if values[f"count_{side}_near_held"] != 1:
            problems.append(f"count_loss: lock lost with the count {NEAR_COUNTS:g} {sense} {LOCK_COUNT}")
        if values[f"count_{side}_far_lost"] != 1:
            problems.append(f"count_loss: lock held with the count {FAR_COUNTS:g} {sense} {LOCK_COUNT} "
                            f"and lockwin quiet")
        elif f"count_{side}_early_lock" not in values:
            problems.append(f"count_loss: no count_{side}_early_lock line")
        elif values[f"count_{side}_early_lock"] != 0:
            problems.append(f"count_loss: lock declared again within {EARLY_CYCLES} logic cycles of the "
                            f"loss {sense} {LOCK_COUNT}")
        if values[f"count_{side}_relocked"] != 1:
            problems.append(f"count_loss: no new lock after the count {sense} {LOCK_COUNT}")
    return problems


def reach_margins(parameters, ratio=32):
    """Margins in Hz beyond the drift's rooms of the bands either side of the target at mid.

    The faster band B is judged at 0.25 V against the room below and the slower band B + 1 at
    vdd - 0.25 V against the room above, as the neighbour compare judges them.
    """
    hertz = ratio * parameters["fref_hz"]
    fast = [band for band in range(BANDS) if mid_frequency(parameters, band) >= hertz]
    margins = {}
    if fast:
        band = max(fast)
        margins[band] = hertz - frequency(parameters, band, VCTRL_ROOM_V) - DRIFT_ROOM_BELOW_HZ
    slow = max(fast) + 1 if fast else 0
    if slow < BANDS:
        margins[slow] = frequency(parameters, slow, parameters["vdd"] - VCTRL_ROOM_V) - hertz - DRIFT_ROOM_ABOVE_HZ
    return margins


def reach_outcome(parameters, ratio=32):
    """'lock', 'fail' or 'either' from the table's margins, and the margins in MHz as text."""
    margins = reach_margins(parameters, ratio)
    best = max(margins.values())
    error = CALIBRATION_DIVIDE * parameters["fref_hz"] / REACH_WINDOW
    text = ", ".join(f"band {band} {margin / 1e6:+.1f} MHz" for band, margin in sorted(margins.items()))
    return ("lock" if best > error else "fail" if best < -error else "either"), text


def unreachable_band(parameters):
    """A band UNREACHABLE_STEPS from the target's whose whole range misses the target."""
    band = nearest_bands(parameters, target(parameters))[0]
    choice = band + UNREACHABLE_STEPS if band + UNREACHABLE_STEPS < BANDS else band - UNREACHABLE_STEPS
    low, high = (frequency(parameters, choice, parameters[f"vctrl_{end}_v"]) for end in ("min", "max"))
    if low <= target(parameters) <= high:
        raise ValueError(f"band {choice} reaches the target, so it cannot stand for a band that does not")
    return choice


def crossing_name(shift):
    return "crossing_0ppm" if shift == 0 else f"crossing_{'m' if shift < 0 else 'p'}{abs(shift)}ppm"


def crossing_problems(values, vdd):
    """Lock inside 0.25 V to vdd - 0.25 V within the limit and held, or cal_fail with the loop open."""
    problems = []
    if values["cal_fail"] == 1:
        if "lock_us" in values:
            problems.append(f"lock declared at {values['lock_us']:.1f} us, then cal_fail")
        if values["loop_closed"] != 0:
            problems.append("cal_fail with the loop closed")
        if values.get("lock_after_fail", 0) != 0:
            problems.append("lock rose after cal_fail")
        return problems
    problems = lock_problems(values)
    if "lock_us" not in values:
        return problems + ["and no cal_fail"]
    low, high = VCTRL_ROOM_V, vdd - VCTRL_ROOM_V
    if not low <= values["lock_vctrl_v"] <= high:
        problems.append(f"lock point {values['lock_vctrl_v']:.3f} V outside {low:.2f} to {high:.2f} V")
    if values.get("lock_held") != 1:
        problems.append(f"lock lost or loss_of_lock set within {CROSSING_HOLD_US:.0f} us")
    return problems


def manual_problems(values, band):
    """A manual start on BAND, which cannot reach: the lock wait times out into cal_fail and busy falls."""
    problems = []
    limit = POWER_UP_US + TIMEOUT_US + 1.0
    if values["lock_seen"] != 0:
        problems.append(f"lock declared on band {band}, which cannot reach the target")
    if values["cal_fail"] != 1:
        problems.append(f"cal_fail not set after a manual start on band {band}")
    elif "cal_fail_us" not in values:
        problems.append("no cal_fail_us line")
    elif values["cal_fail_us"] > limit:
        problems.append(f"cal_fail {values['cal_fail_us']:.1f} us after the start, expected the {TIMEOUT_US:.0f} us "
                        f"lock wait after the {POWER_UP_US:.0f} us power-up, {limit:.0f} us at most")
    if values["busy"] != 0:
        problems.append("busy still high")
    return problems


def relock_limit_problems(values):
    """Losses with auto_relock: one or two restarts, then cal_fail and nothing more."""
    problems = []
    if values["restarts"] > MOST_RESTARTS:
        problems.append(f"{values['restarts']:g} restarts after {values['losses']:g} losses with auto_relock, "
                        f"at most {MOST_RESTARTS}")
    elif values["restarts"] < 1:
        problems.append("no restart after a loss with auto_relock")
    if values["cal_fail"] != 1:
        problems.append(f"cal_fail not set after {values['losses']:g} losses")
    for name, what in (("lock_after_fail", "lock declared"), ("busy_after_fail", "busy high"),
                       ("calibrated_after_fail", "a calibration ran")):
        if values[name] != 0:
            problems.append(f"{what} in the {QUIET_WATCH_US:.0f} us after the last loss")
    if values["loop_closed"] != 0:
        problems.append("loop closed after cal_fail")
    return problems


def held_low_problems(values):
    """A loss without auto_relock that the loop recovers from: lock low and the loss held until a start."""
    problems = []
    if values["lock_again"] != 0:
        problems.append(f"lock declared again without a start, within {QUIET_WATCH_US:.0f} us")
    if values["loss_of_lock_held"] != 1:
        problems.append("loss_of_lock cleared before the next start")
    if values["busy_seen"] != 0 or values["calibrated_again"] != 0:
        problems.append("a new sequence ran without auto_relock")
    if "restart_lock_us" not in values:
        problems.append("no lock after the next start")
    elif values["restart_lock_us"] > LOCK_LIMIT_US:
        problems.append(f"lock {values['restart_lock_us']:.1f} us after the next start, limit {LOCK_LIMIT_US:.0f}")
    return problems


def lockwin_problems(values):
    """lockwin hits on either edge of clk_logic alone must end lock."""
    return [f"lock held through {LOCKWIN_PULSES} lockwin hits sampled by the {edge} edges of clk_logic alone"
            for edge in ("falling", "rising") if values[f"lockwin_{edge}_lost"] != 1]


def stopped_problems(values):
    """Enable dropped: outputs idle and busy low at once, and nothing starts by itself."""
    problems = []
    if values["stopped_outputs_idle"] != 1:
        problems.append("en, loopen, a tap or lock still high 1 us after enable fell")
    if values["stopped_busy"] != 0:
        problems.append("busy high 1 us after enable fell")
    if values["stopped_activity"] != 0:
        problems.append("lock, busy, en or a calibration in the 10 us after enable fell")
    return problems


COLD = ("band", "code", "kvcount", "cal_fail", "lock_vctrl_v", "bw_mhz", "pm_deg")
FAILED = ("band", "cal_fail")
RELOCK = ("relock_us_32_to_31", "relock_us_31_to_32", "band", "code", "kvcount") + tuple(f"{item}_{stage}" for stage in ("cal_n32", "cal_n31")
                                               for item in ("band", "code", "kvcount")) \
    + tuple(f"{item}_{change}" for change in ("31_to_32", "32_to_31") for item in ("band", "code"))
STATE = ("band", "code", "kvcount", "cal_fail", "lock_vctrl_v", "loop_closed", "ratio")
CROSSING = ("band", "code", "kvcount", "cal_fail", "lock_vctrl_v", "loop_closed")
COUNT_LOSS = ("lock_us", "loss_of_lock") + tuple(f"count_{side}_{item}" for side in ("high", "low")
                                                 for item in ("near_held", "far_lost", "relocked"))
CASES = ("cold_n32", "cold_n31", "relock_stale", "relock_just_beyond", "target_0p3_step", "target_0p5_step",
         "lowest_band_count_low", "trim_window_2048", "beyond_band_0", "below_band_15", "reset_in_calibration",
         "loss_of_lock", "loss_of_lock_auto_relock", "registers", "counter_window") + TYPICAL_CASES \
    + tuple(crossing_name(shift) for shift in CROSSING_SHIFTS_PPM)
NEEDS = {"trim_window_2048": ("cold_n32",)}


def run_set(bench, corner, model, cases, pool, selected=None, sets_dir=SETS_DIR):
    base_path = Path(sets_dir) / PARAMETERS.format(corner)
    base = read_parameters(base_path.read_text())
    folder = bench.folder / corner
    folder.mkdir(parents=True, exist_ok=True)

    def variant(name, parameters, title):
        path = folder / f"{name}.txt"
        path.write_text(format_parameters(parameters, f"{title}, from {base_path.name}"))
        return path


    def run(binary, name, path, **arguments):
        log(f"{corner} {name} running")
        return simulate(binary, f"{corner}/{name}", {"params": path, **arguments})

    taps = base["tap_v"]
    band = nearest_bands(base, target(base))[0]
    bands_n31 = nearest_bands(base, 31 * base["fref_hz"])

    # table variants, then every case of the set
    near, near_shift = between_bands(base, band, 0.3), between_bands(base, band, 0.5)
    lowest, lowest_count = lowest_band_count_low(base)
    window, expected_count = counter_window(base, band)
    # the rounding case's table with the N = 31 target at its band's mid, so that reach plays no part
    centred_n31 = scaled(base, 31 * base["fref_hz"] / mid_frequency(base, bands_n31[0]))
    rounding_bands = nearest_bands(centred_n31, 31 * base["fref_hz"])
    rounding = trim_rounding_table(centred_n31, rounding_bands)
    just_beyond_pct = stale_just_beyond(base, band)
    jobs = {
        "cold_n32": (model, base_path, {"scenario": "cold", "rate": 32}),
        "cold_n31": (model, base_path, {"scenario": "cold", "rate": 31}),
        "relock_stale": (model, base_path, {"scenario": "relock", "stale_pct": STALE_PCT}),
        "relock_just_beyond": (model, base_path, {"scenario": "relock", "stale_pct": f"{just_beyond_pct:.4f}"}),
        "target_0p3_step": (model, variant("target_0p3_step", near, "target 0.3 step from the band"),
                            {"scenario": "cold"}),
        "target_0p5_step": (model, variant("target_0p5_step", near_shift, "target 0.5 step from the band"),
                            {"scenario": "cold"}),
        "lowest_band_count_low": (model, variant("lowest_band", lowest, "band 15 at the target, count one low"),
                                  {"scenario": "cold"}),
        "trim_window_2048": (model, base_path, {"scenario": "cold", "windows": 2}),
        "beyond_band_0": (model, variant("beyond_band_0", beyond_end(base, 0, END_STEPS), "target beyond band 0"),
                          {"scenario": "cold"}),
        "below_band_15": (model, variant("below_band_15", beyond_end(base, BANDS - 1, END_STEPS),
                                         "target below band 15"), {"scenario": "cold"}),
        "reset_in_calibration": (cases, base_path, {"scenario": "reset"}),
        "loss_of_lock": (cases, base_path, {"scenario": "loss", "auto_relock": 0, "shift_pct": LOSS_PCT}),
        "loss_of_lock_auto_relock": (cases, base_path, {"scenario": "loss", "auto_relock": 1,
                                                        "shift_pct": LOSS_PCT}),
        "registers": (cases, base_path, {"scenario": "registers"}),
        "counter_window": (model, variant("counter_window", window, "band with counts half way"),
                           {"scenario": "cold"}),
    }
    if corner == "typical":
        rounding_path = variant("trim_rounding", rounding, f"N = 31 bands with trim counts {ROUNDING_COUNTS} apart")
        jobs.update({
            "trim_rounding": (model, rounding_path, {"scenario": "cold", "rate": 31}),
            "relock_codes_differ": (model, rounding_path, {"scenario": "relock", "stale_pct": 0}),
            "count_loss": (cases, base_path, {"scenario": "count_loss", "near_counts": NEAR_COUNTS,
                                              "far_counts": FAR_COUNTS, "early_cycles": EARLY_CYCLES}),
            "manual_unreachable": (cases, base_path, {"scenario": "manual_unreachable",
                                                      "band": unreachable_band(base)}),
            "auto_relock_unreachable": (cases, base_path, {"scenario": "relock_limit", "shift_pct": LOSS_PCT,
                                                           "rounds": MOST_RESTARTS + 3,
                                                           "watch_us": QUIET_WATCH_US}),
            "loss_held_without_relock": (cases, base_path, {"scenario": "loss_held_low", "shift_pct": LOSS_PCT,
                                                            "watch_us": QUIET_WATCH_US}),
            "rate_in_search": (cases, base_path, {"scenario": "rate_during", "step": "search"}),
            "rate_in_trim": (cases, base_path, {"scenario": "rate_during", "step": "trim"}),
            "enable_drop_in_trim": (cases, base_path, {"scenario": "enable_drop"}),
            "start_twice": (cases, base_path, {"scenario": "start_twice"}),
            "lockwin_edges": (cases, base_path, {"scenario": "lockwin_edges", "pulses": LOCKWIN_PULSES}),
        })
    crossing = None
    if corner == "slow":
        import search_crossing
        crossing = search_crossing.crossing_table(base_path)
        for shift in CROSSING_SHIFTS_PPM:
            name = crossing_name(shift)
            path = variant(name, scaled(crossing, 1 + shift * 1e-6),
                           f"crossing ss, -40 C, 1.14 V, table moved by {shift} ppm")
            jobs[name] = (cases, path, {"scenario": "cold", "hold_us": CROSSING_HOLD_US})
    if selected is not None:
        wanted = set(selected) | {need for name in selected for need in NEEDS.get(name, ())}
        jobs = {name: job for name, job in jobs.items() if name in wanted}
    texts = dict(zip(jobs, pool.map(lambda name: run(jobs[name][0], name, jobs[name][1], **jobs[name][2]), jobs)))
    bench.ran.update(texts)
    bench.ran_on.update((corner, name) for name in texts)

    # lock figures, printed only where lock came, are judged by each rule and shown where present
    def judge(case, required, rule, shown=("lock_us", "relock_us_31_to_32_stale", "lock_error_ppm")):
        return bench.check(corner, case, texts[case], required, rule, shown) if case in texts else None

    def centred(values, limit=LOCK_LIMIT_US):
        """Lock, and a lock point between the trim taps, where the search must leave it."""
        problems = lock_problems(values, limit)
        if not taps["lo"] <= values["lock_vctrl_v"] <= taps["hi"]:
            problems.append(f"lock point {values['lock_vctrl_v']:.3f} V outside the taps "
                            f"{taps['lo']:.3f} to {taps['hi']:.3f} V")
        return problems

    def trimmed(values, parameters, ratio=32, window=TRIM_WINDOW):
        return trim_problems(parameters, values["band"], values["code"], values["kvcount"], ratio, window)

    def searched(values, ratio):
        problems = centred(values) + trimmed(values, base, ratio)
        allowed = nearest_bands(base, ratio * base["fref_hz"])
        if int(values["band"]) not in allowed:
            problems.append(f"band {int(values['band'])}, expected {' or '.join(map(str, allowed))}")
        return problems

    results = {}
    for ratio in (32, 31):
        results[ratio] = judge(f"cold_n{ratio}", COLD, lambda values: searched(values, ratio))

    cold_code, cold_count = (results[32]["code"], results[32]["kvcount"]) if results[32] else (None, None)

    def relock(values, stale_name, shifted):
        problems = []
        for change in ("32_to_31", "31_to_32"):
            took = values.get(f"relock_us_{change}")
            if took is None:
                problems.append(f"no relock {change} with stored codes")
            elif took >= TIMEOUT_US:
                problems.append(f"relock {change} with stored codes took {took:.1f} us")
        took = values.get("relock_us_31_to_32_stale")
        if took is None:
            problems.append(f"no relock with {stale_name}, where the table leaves {reach_outcome(shifted)[1]} "
                            f"beyond the drift's room")
        elif not TIMEOUT_US <= took <= LOCK_LIMIT_US:
            problems.append(f"relock with {stale_name} took {took:.1f} us, not {TIMEOUT_US:.0f} to "
                            f"{LOCK_LIMIT_US:.0f} us")
        if values.get("cal_fail", 0) != 0:
            problems.append("cal_fail set")
        if abs(values.get("lock_error_ppm", 0)) > LOCK_ERROR_PPM:
            problems.append(f"locked {values['lock_error_ppm']:.1f} ppm off")

        # check each calibration's code, the stored codes, and the calibration after the stale attempt
        problems += calibration_problems(base, values) + stored_problems(values)
        problems += trim_problems(shifted, values["band"], values["code"], values["kvcount"],
                                  stage="the calibration after the stale attempt")
        return problems

    judge("relock_stale", RELOCK,
          lambda values: relock(values, "codes made stale", scaled(base, 1 + STALE_PCT / 100)))
    judge("relock_just_beyond", RELOCK,
          lambda values: relock(values, f"the band {BEYOND_REACH_HZ / 1e6:.0f} MHz short",
                                scaled(base, 1 + float(f"{just_beyond_pct:.4f}") / 100)))

    def nearer(values, allowed, parameters):
        problems = centred(values) + trimmed(values, parameters)
        if int(values["band"]) not in allowed:
            problems.append(f"band {int(values['band'])}, expected {' or '.join(map(str, allowed))}")
        return problems

    neighbour = band + 1 if band < BANDS - 1 else band - 1
    judge("target_0p3_step", COLD, lambda values: nearer(values, [band], near))
    # Half way between bands the table decides: lock where a band reaches with the drift's room,
    # cal_fail where neither does, and either within the compare's error of the room
    outcome, margins = reach_outcome(near_shift)

    def half_step(values):
        if outcome != "lock" and values["cal_fail"] == 1 and "lock_us" not in values:
            return []
        if outcome == "fail":
            return [f"reach: {'lock' if 'lock_us' in values else 'no cal_fail'} where the table leaves margins of "
                    f"{margins}, both below the error"]
        return nearer(values, [band, neighbour], near_shift)

    judge("target_0p5_step", COLD, half_step)
    judge("lowest_band_count_low", COLD,
          lambda values: nearer(values, [BANDS - 1], lowest) +
          ([f"kvcount {values['kvcount']:g}, expected {lowest_count:.1f} within one"]
           if abs(values["kvcount"] - lowest_count) > 1 else []))

    def long_trim(values):
        problems = centred(values, None) + trimmed(values, base, window=2 * TRIM_WINDOW)
        if cold_code is None:
            return problems + ["no cold start at 1024 cycles to compare with"]
        if abs(values["code"] - cold_code) > 1:
            problems.append(f"code {values['code']:g} against {cold_code:g} with 1024 cycles")
        if abs(values["kvcount"] - 2 * cold_count) > 3:
            problems.append(f"kvcount {values['kvcount']:g} against 2 x {cold_count:g}")
        return problems

    judge("trim_window_2048", COLD, long_trim)

    def unreachable(values):
        problems = []
        if values["cal_fail"] != 1:
            problems.append("cal_fail not set")
        if "lock_us" in values:
            problems.append(f"lock declared after {values['lock_us']:.1f} us")
        return problems

    judge("beyond_band_0", FAILED, unreachable)
    judge("below_band_15", FAILED, unreachable)

    def after_reset(values):
        problems = lock_problems(values)
        if values["reset_outputs_clear"] != 1:
            problems.append("outputs not cleared by reset")
        if values["reset_register_mismatches"] != 0:
            problems.append(f"{values['reset_register_mismatches']:g} registers not cleared")
        return problems

    judge("reset_in_calibration", ("reset_outputs_clear", "reset_register_mismatches", "lock_us"), after_reset)

    def loss(values, auto_relock):
        problems = []
        if values["loss_of_lock"] != 1:
            problems.append("loss_of_lock not set")
        if auto_relock and values["relocked"] != 1:
            problems.append("no new lock with auto_relock")
        if not auto_relock and (values["relocked"] != 0 or values["busy_after"] != 0):
            problems.append("a new sequence ran without auto_relock")
        return problems

    loss_figures = ("lock_us", "lock_fell_us", "loss_of_lock", "relocked", "busy_after", "band_before", "band_after")
    judge("loss_of_lock", loss_figures, lambda values: loss(values, False))
    judge("loss_of_lock_auto_relock", loss_figures, lambda values: loss(values, True))
    judge("registers", ("register_mismatches",),
          lambda values: [f"{values['register_mismatches']:g} registers wrong"]
          if values["register_mismatches"] != 0 else [])

    def counted(values):
        problems = lock_problems(values, None) + trimmed(values, window)
        if int(values["band"]) != band:
            problems.append(f"band {int(values['band'])}, expected {band}")
        if abs(values["kvcount"] - expected_count) > 1:
            problems.append(f"kvcount {values['kvcount']:g}, expected {expected_count:g} within one")
        return problems

    judge("counter_window", COLD, counted)

    # cases on the typical set alone
    def rounded(values):
        problems = centred(values) + trimmed(values, rounding, 31)
        if int(values["band"]) not in rounding_bands:
            problems.append(f"band {int(values['band'])}, expected {' or '.join(map(str, rounding_bands))}")
        if abs(values["kvcount"] - ROUNDING_COUNTS) > 1:
            problems.append(f"trim_code: kvcount {values['kvcount']:g}, expected {ROUNDING_COUNTS} within one, "
                            f"where the fraction of K / kvcount is above one half")
        return problems

    judge("trim_rounding", COLD, rounded)

    def codes_differ(values):
        problems = []
        for change in ("32_to_31", "31_to_32", "31_to_32_stale"):
            took = values.get(f"relock_us_{change}")
            if took is None:
                problems.append(f"no relock {change}")
            elif took >= TIMEOUT_US:
                problems.append(f"relock {change} with stored codes took {took:.1f} us")
        if values.get("cal_fail", 0) != 0:
            problems.append("cal_fail set")
        if values["code_cal_n32"] == values["code_cal_n31"]:
            problems.append(f"stored_codes: both rates trimmed to code {values['code_cal_n32']:g}, so the case "
                            f"cannot tell them apart")
        return problems + calibration_problems(rounding, values) + stored_problems(values)

    judge("relock_codes_differ", RELOCK, codes_differ)

    judge("count_loss", COUNT_LOSS, count_loss_problems)

    # interruptions and modes
    def restarted(values, ratio):
        """Lock within the limit of the last write, at the rate's N, band and trim code."""
        problems = lock_problems(values)
        if "lock_us" not in values:
            return problems
        if not taps["lo"] <= values["lock_vctrl_v"] <= taps["hi"]:
            problems.append(f"lock point {values['lock_vctrl_v']:.3f} V outside the taps "
                            f"{taps['lo']:.3f} to {taps['hi']:.3f} V")
        if values["ratio"] != ratio:
            problems.append(f"divider at N = {values['ratio']:g}, expected {ratio}")
        allowed = nearest_bands(base, ratio * base["fref_hz"])
        if int(values["band"]) not in allowed:
            problems.append(f"band {int(values['band'])}, expected {' or '.join(map(str, allowed))} at N = {ratio}")
        return problems + trimmed(values, base, ratio)

    shown = ("lock_us", "lock_error_ppm")
    if "manual_unreachable" in jobs:
        band_given = jobs["manual_unreachable"][2]["band"]
        judge("manual_unreachable", ("lock_seen", "cal_fail", "busy", "loop_closed"),
              lambda values: manual_problems(values, band_given), ("cal_fail_us",))
    judge("auto_relock_unreachable", ("losses", "restarts", "lock_after_fail", "busy_after_fail",
                                      "calibrated_after_fail", "cal_fail", "loop_closed"), relock_limit_problems)
    judge("loss_held_without_relock", ("lock_fell_us", "lock_again", "busy_seen", "calibrated_again",
                                       "loss_of_lock_held", "cal_fail"), held_low_problems, ("restart_lock_us",))
    judge("rate_in_search", STATE, lambda values: restarted(values, 31), shown)
    judge("rate_in_trim", STATE, lambda values: restarted(values, 31), shown)
    judge("enable_drop_in_trim", STATE + ("stopped_outputs_idle", "stopped_busy", "stopped_activity"),
          lambda values: stopped_problems(values) + restarted(values, 32), shown)
    judge("start_twice", STATE, lambda values: restarted(values, 32), shown)
    judge("lockwin_edges", ("lock_us", "lockwin_falling_lost", "lockwin_rising_lost"), lockwin_problems)

    # the crossing's table at each shift
    for shift in CROSSING_SHIFTS_PPM:
        judge(crossing_name(shift), CROSSING, lambda values: crossing_problems(values, crossing["vdd"]),
              ("lock_us", "lock_held"))


def reset_test(folder):
    """Unknown outputs after reset, from the logic's own reset test; None when it gives no figure."""
    if not RESET_TEST.is_file():
        log(f"FAIL reset test: {RESET_TEST.relative_to(ROOT)} is missing")
        return None
    binary = compile_design(folder, "logic_reset_tb", [RESET_TEST] + sources("rtl/*.sv"), "reset")
    text = simulate(binary, "reset", {})
    try:
        unknowns = figures(text, ("reset_unknowns",))["reset_unknowns"]
    except ValueError as error:
        log(f"FAIL reset test: {error}")
        return None
    log(f"{'PASS' if unknowns == 0 else 'FAIL'} reset test: {unknowns:g} unknown output bits")
    return unknowns


def check_sets(folder, root=ROOT):
    """Every set in FOLDER made from the blocks and benches now in ROOT; a stale or unstamped set fails."""
    for corner in SETS:
        provenance.check(Path(folder) / PARAMETERS.format(corner), root)


def sources(*patterns):
    found = sorted(path for pattern in patterns for path in ROOT.glob(pattern))
    if not found:
        raise ToolError(f"no sources match {', '.join(patterns)}")
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sets", nargs="+", choices=SETS, default=list(SETS),
                        help="parameter sets to run, all three by default")
    parser.add_argument("--cases", nargs="+", choices=CASES, metavar="CASE",
                        help="cases to run, every case by default (the fast path of the slip tests)")
    parser.add_argument("--sets-dir", type=Path, default=SETS_DIR,
                        help="folder of the three parameter sets, tests/cases by default; each set must carry "
                             "the source hash of the blocks and benches in the tree")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not installed", file=sys.stderr)
            return 1
    # Refuse parameter sets made from other blocks or benches, and a garbled list of misses
    try:
        check_sets(options.sets_dir)
        listed = read_misses(MISSES.read_text())
    except (provenance.StaleParameters, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    bench = Bench(folder, listed)
    try:
        log(f"compiling the model and the logic into {folder}")
        model = compile_design(folder, "pll_model_tb", sources(*MODEL_SOURCES), "pll_model")
        cases = compile_cases(folder)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            for corner in options.sets:
                try:
                    run_set(bench, corner, model, cases, pool, options.cases, options.sets_dir)
                except ValueError as error:
                    bench.report(corner, "parameter set", [str(error)], "not run")
        for case in options.cases or ():
            if case not in bench.ran:
                bench.report(" ".join(options.sets), case, ["the case ran on none of these sets"], "not run")
        for corner, case in sorted(listed):
            if corner in options.sets and not options.cases and (corner, case) not in bench.ran_on:
                bench.report(corner, f"{case} (listed miss)", ["listed, but the case does not run on this set"],
                             "not run")
        print(f"failures = {bench.failures}", flush=True)
        print(f"listed_misses = {bench.listed_misses}", flush=True)
        print(f"listed_passes = {bench.listed_passes}", flush=True)
        unknowns = reset_test(folder)
    except ToolError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    if unknowns is not None:
        print(f"reset_unknowns = {unknowns:g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
