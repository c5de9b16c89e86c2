#!/usr/bin/env python3
"""Loop model bench and settling run"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, provenance, spice  # noqa: E402
import drift  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = loop.REFERENCE_HZ
REFERENCE_PERIOD = loop.REFERENCE_PERIOD
RATIOS = (32, 31)
BANDS = 16
PUMP_CODES = 16
CURVE_POINTS = 7
CONTROL_MARGIN = 0.25
PARALLEL_RUNS = 2
BANDWIDTH_TARGET_MHZ = 2.0
COMPLIANCE_TOLERANCE = 0.05
COMPLIANCE_STEP = 0.02
TAP_TOLERANCE = 0.0025
TAP_SEGMENT = 1.5e-6
CAPACITANCE_HZ = 1e6
CAPACITANCE_CODE = 8
LOCKWIN_OFFSETS = np.round(np.arange(0.3e-9, 1.05e-9, 0.1e-9), 12)
PFD_MAX_STEP = 20e-12
PFD_START = 4e-9
VCO_START_RUN = 15e-9
VCO_START_TOLERANCE = 1e-3
VCO_START_STEP = 4e-12
BIAS_ENABLE_AT = 10e-9
BIAS_START_RUN = 1e-6
BIAS_TOLERANCE = 1e-3
STEP_PS = 200
# pump charge under pulses: a cycle to settle the detector, then these lags of div behind ref
CHARGE_SETTLE_CYCLES = 1
CHARGE_LAGS = (-60e-12, -20e-12, 0.0, 20e-12, 60e-12)
CHARGE_MAX_STEP = 20e-12
TURN_ON_TAUS = np.geomspace(5e-12, 1e-9, 200)
PULSE_FIGURE_MAX = 1e-9
MIN_COMPARED_CYCLES = 20
MODEL_SOURCES = ("model/*.sv", "rtl/*.sv")
MODEL_TOP = "pll_model_tb"
VERILATOR_OPTIONS = ("--binary", "--timing", "-j", "2", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_GLOBAL=-O1")

# calibration sweep: the reference moved over +-0.7 % of each rate in 15 steps
SWEEP_SPAN = 0.007
SWEEP_STEPS = 15
TEMPERATURE_ENDS = (-40.0, 125.0)
LOCK_ERROR_PPM = 10.0
SWEEP_FIGURES = ("locked", "band", "code", "cal_fail", "lock_vctrl_v")

COLD_FIGURES = ("lock_us", "band", "code", "kvcount", "cal_fail", "lock_vctrl_v", "kv_mhz_per_v",
                "icp_ua", "bw_mhz", "pm_deg", "bw_dc_mhz", "pm_dc_deg")
RELOCK_FIGURES = ("relock_us",)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\s+(\S+)\s+(\S+)\s*$")


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def curve_controls(vdd):
    return [round(float(value), 6) for value in np.linspace(CONTROL_MARGIN, vdd - CONTROL_MARGIN, CURVE_POINTS)]


# Sweep targets and the temperatures the die moves to
def sweep_shares(span=SWEEP_SPAN, steps=SWEEP_STEPS):
    """Shares by which the reference moves, from -SPAN to +SPAN in equal steps."""
    return [round(float(share), 12) for share in np.linspace(-span, span, steps)]


def sweep_targets(ratio):
    """VCO frequencies in Hz that the sweep asks of one rate."""
    return [ratio * REFERENCE_HZ * (1 + share) for share in sweep_shares()]


def corner_temperature(header_text):
    """Temperature in C of the corner's SPICE header, from its one .temp line."""
    found = re.findall(r"^\.temp\s+(\S+)", header_text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasurementError(f"the corner's header holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasurementError(f"the corner's .temp line reads {found[0]!r}") from None


def far_temperatures(temperature):
    """Ends of -40 to 125 C that the die moves to from TEMPERATURE, colder first."""
    low, high = TEMPERATURE_ENDS
    if not low <= temperature <= high:
        raise measure.MeasurementError(f"the corner's {temperature:g} C is outside {low:g} to {high:g} C")
    return [end for end in TEMPERATURE_ENDS if abs(end - temperature) > 1e-9]


def temperature_label(temperature):
    return f"m{round(-temperature)}" if temperature < 0 else f"p{round(temperature)}"


def room_judgement(vctrl, needs, vdd, margin=CONTROL_MARGIN):
    """Whether a lock at VCTRL keeps inside MARGIN to vdd - MARGIN at every far temperature.

    NEEDS maps each far temperature to the vctrl its table asks for the same frequency in the
    same band. Returns (passed, slack in V, temperature that sets the slack or None).
    """
    low, high = margin, vdd - margin
    slack, binding = min(vctrl - low, high - vctrl), None
    for temperature, need in needs.items():
        # the drift moves vctrl toward one end, and only that end's room counts
        room = need - low if need < vctrl else high - need
        if room < slack:
            slack, binding = room, temperature
    return slack >= 0, slack, binding


# Band choice
def search_band(centres, target):
    """Band the binary search and the last neighbour compare end on, from each band's mid frequency."""
    if len(centres) != BANDS:
        raise measure.MeasurementError(f"need {BANDS} band frequencies, got {len(centres)}")
    band = 0
    for bit in (8, 4, 2, 1):
        if centres[band | bit] >= target:
            band |= bit
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    if abs(centres[neighbour] - target) < abs(centres[band] - target):
        band = neighbour
    return band


def reaches(points, target):
    """Whether a measured curve of (vctrl, Hz) points spans TARGET."""
    frequencies = [frequency for _, frequency in sorted(points)]
    return len(frequencies) > 1 and frequencies[0] <= target <= frequencies[-1]


def reachable_bands(centres, targets):
    """Bands the search can end on for any target, with their neighbours."""
    bands = set()
    for target in targets:
        band = search_band(centres, target)
        bands.update(other for other in (band - 1, band, band + 1) if 0 <= other < BANDS)
    return sorted(bands)


def lock_point(controls, frequencies, target):
    """Control voltage at TARGET on a rising tuning curve, and the curve's slope there."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or np.any(np.diff(controls) <= 0):
        raise measure.MeasurementError("a lock point needs two or more rising control voltages")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"the curve does not rise with vctrl: {frequencies.tolist()}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasurementError(
            f"the curve covers {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
            f"not {target / 1e9:.5f} GHz")
    vctrl = float(np.interp(target, frequencies, controls))
    segment = int(np.clip(np.searchsorted(controls, vctrl) - 1, 0, controls.size - 2))
    slope = (frequencies[segment + 1] - frequencies[segment]) / (controls[segment + 1] - controls[segment])
    return vctrl, float(slope)


# Trim over the reachable bands
def trim_spread(parameters, bands):
    """Kv between the measured taps and the trim's code before the clip, in each of BANDS at each N.

    Returns the lowest and highest code and Kv as figures, and {band: (Kv in Hz/V, {N: code})}.
    """
    low, high = (parameters["tap_v"].get(tap) for tap in ("lo", "hi"))
    if low is None or high is None or not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise measure.MeasurementError(f"the taps read lo {low} and hi {high} V, not two rising voltages")
    if not bands:
        raise measure.MeasurementError("no bands to trim in")
    gains = {}
    for band in bands:
        points = parameters["vco"].get(band, [])
        if len(points) < 2:
            raise measure.MeasurementError(f"band {band} has no curve")
        controls = np.array([point[0] for point in points], dtype=float)
        frequencies = np.array([point[1] for point in points], dtype=float)
        if not np.all(np.isfinite(controls) & np.isfinite(frequencies)) or np.any(np.diff(controls) <= 0):
            raise measure.MeasurementError(f"band {band} has a garbled curve: {points}")

        # interp would hold the end value beyond the curve, so the taps must lie on it
        if not (controls[0] <= low and high <= controls[-1]):
            raise measure.MeasurementError(f"band {band}'s curve from {controls[0]:.3f} to {controls[-1]:.3f} V "
                                           f"does not span the taps at {low:.3f} and {high:.3f} V")
        gain = float(np.interp(high, controls, frequencies) - np.interp(low, controls, frequencies)) / (high - low)
        if gain <= 0:
            raise measure.MeasurementError(f"band {band} falls by {-gain / 1e6:.1f} MHz/V between the taps")
        fit = {"table_v": controls.tolist(), "table_hz": frequencies.tolist()}
        gains[band] = (gain, {ratio: loop.unclipped_trim_code(fit, ratio, low, high) for ratio in RATIOS})

    codes = [code for _, by_ratio in gains.values() for code in by_ratio.values()]
    slopes = [gain for gain, _ in gains.values()]
    figures = {"trim_code_min": min(codes), "trim_code_max": max(codes),
               "trim_kv_min_mhz_per_v": min(slopes) / 1e6, "trim_kv_max_mhz_per_v": max(slopes) / 1e6}
    return figures, gains


# Loop filter from its admittance
def fit_filter(frequency, admittance):
    """R, C1 and C2 of a shunt C2 beside R in series with C1, from the complex admittance.

    Y (1 + jw R C1) = jw (C1 + C2) - w^2 R C1 C2 is linear in R C1, C1 + C2 and R C1 C2, so a
    least-squares solve over every point needs no starting guess.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 3 or frequency.shape != admittance.shape:
        raise measure.MeasurementError("a filter fit needs three or more points of admittance")
    if not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise measure.MeasurementError("the filter admittance holds a zero or a value that is not finite")
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(admittance)
    columns = np.stack([-1j * omega * admittance, 1j * omega, -omega ** 2 + 0j], axis=1) * weight[:, None]
    target = admittance * weight
    system = np.concatenate([columns.real, columns.imag])
    values = np.concatenate([target.real, target.imag])
    scale = np.array([1e-7, 1e-11, 1e-18])
    solution, *_ = np.linalg.lstsq(system * scale, values, rcond=None)
    time_constant, total, product = solution * scale
    if time_constant <= 0 or total <= 0 or product <= 0:
        raise measure.MeasurementError(f"the filter fit gave R C1 {time_constant:.3g} s, "
                                       f"C1 + C2 {total:.3g} F, R C1 C2 {product:.3g}")
    c2 = product / time_constant
    c1 = total - c2
    if c1 <= 0:
        raise measure.MeasurementError(f"the filter fit gave C2 {c2:.3g} F above C1 + C2 {total:.3g} F")
    return time_constant / c1, c1, c2


def shunt_capacitance(frequency, admittance, resistance, c1, at):
    """Capacitance at AT (Hz) left once the series R and C1 branch is taken off the admittance."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] / at - 1) > 1e-3:
        raise measure.MeasurementError(f"no admittance point at {at:g} Hz")
    omega = 2 * np.pi * frequency[index]
    branch = 1 / (resistance + 1 / (1j * omega * c1))
    return float((admittance[index] - branch).imag / omega)


# Pump compliance
def compliance(vctrl, current, centre, tolerance=COMPLIANCE_TOLERANCE):
    """Range of vctrl around CENTRE over which CURRENT stays within TOLERANCE of its value there."""
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vctrl.size < 3 or vctrl.shape != current.shape or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError("a compliance sweep needs three or more rising points")
    if not vctrl[0] < centre < vctrl[-1]:
        raise measure.MeasurementError(f"the sweep does not span {centre:g} V")
    reference = float(np.interp(centre, vctrl, current))
    if reference <= 0:
        raise measure.MeasurementError("the pump gives no current at the centre of its sweep")
    error = np.abs(current / reference - 1) - tolerance
    middle = int(np.searchsorted(vctrl, centre))

    def edge(indices):
        last = None
        for index in indices:
            if error[index] > 0:
                if last is None:
                    raise measure.MeasurementError("the pump is outside its tolerance next to the centre")
                share = error[last] / (error[last] - error[index])
                return float(vctrl[last] + share * (vctrl[index] - vctrl[last]))
            last = index
        return float(vctrl[last])

    return edge(range(middle - 1, -1, -1)), edge(range(middle, vctrl.size))


# Detector thresholds
def lockwin_threshold(widths, flags):
    """Pulse width between the widest that left lockwin low and the narrowest that set it."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if widths.size != flags.size or widths.size < 2:
        raise measure.MeasurementError("a lock window threshold needs a width and a flag for each cycle")
    if flags.all() or not flags.any():
        raise measure.MeasurementError("the pulse widths do not bracket the lock window threshold")
    quiet, set_ = widths[~flags].max(), widths[flags].min()
    if quiet >= set_:
        raise measure.MeasurementError(f"lockwin was set at {set_ * 1e9:.3f} ns but not at {quiet * 1e9:.3f} ns")
    return float((quiet + set_) / 2)


def tap_time_constant(stamps, vctrl, start, stop, tolerance=TAP_TOLERANCE):
    """First-order time constant with the same settling time as vctrl after a tap move at START."""
    stamps = np.asarray(stamps, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    before = float(np.interp(start, stamps, vctrl))
    inside = (stamps > start) & (stamps <= stop)
    final = float(np.mean(vctrl[inside][-max(3, inside.sum() // 20):]))
    move = final - before
    if abs(move) < 0.05:
        raise measure.MeasurementError(f"the tap moved vctrl only {move * 1e3:.1f} mV")
    late = inside & (np.abs(vctrl - final) > tolerance * abs(move))
    if not late.any():
        raise measure.MeasurementError("vctrl shows no settling after the tap move")
    settled = float(stamps[late].max()) - start
    if settled > 0.8 * (stop - start):
        raise measure.MeasurementError(f"vctrl had not settled {(stop - start) * 1e6:.2f} us after the tap move")
    return settled / math.log(1 / tolerance), final


# Parameter file of the model
def format_parameters(parameters):
    """Text of the model's parameter file; every item must be present."""
    lines = ["# loop model parameters measured at this corner", provenance.stamp()]
    scalars = ("vdd", "fref_hz")
    for name in scalars:
        lines.append(f"{name} {_positive(parameters, name):.9g}")
    temperature = parameters.get("temp_c")
    if temperature is None or not np.isfinite(temperature):
        raise measure.MeasurementError(f"model parameter temp_c is missing or not finite ({temperature})")
    lines.append(f"temp_c {temperature:g}")
    table = parameters["vco"]
    if sorted(table) != list(range(BANDS)):
        raise measure.MeasurementError(f"the VCO table holds bands {sorted(table)}, not 0 to {BANDS - 1}")
    for band in range(BANDS):
        points = sorted(table[band])
        if not 1 <= len(points) <= 9:
            raise measure.MeasurementError(f"band {band} has {len(points)} points, not 1 to 9")
        for vctrl, frequency in points:
            if not (np.isfinite(vctrl) and np.isfinite(frequency) and frequency > 0):
                raise measure.MeasurementError(f"band {band} has a bad point {vctrl}, {frequency}")
            lines.append(f"vco {band} {vctrl:.6f} {frequency:.9e}")
    far = parameters.get("vco_far", {})
    if len(far) > 2 or any(abs(other - temperature) < 1e-9 for other in far):
        raise measure.MeasurementError(f"far tables at {sorted(far)} C from a corner at {temperature:g} C")
    for other in sorted(far):
        for band in sorted(far[other]):
            points = sorted(far[other][band])
            if not 2 <= len(points) <= 9 or not 0 <= band < BANDS:
                raise measure.MeasurementError(f"band {band} at {other:g} C has {len(points)} points, not 2 to 9")
            for vctrl, frequency in points:
                if not (np.isfinite(vctrl) and np.isfinite(frequency) and frequency > 0):
                    raise measure.MeasurementError(f"band {band} at {other:g} C has a bad point {vctrl}, {frequency}")
                lines.append(f"vco_far {other:g} {band} {vctrl:.6f} {frequency:.9e}")
    currents = parameters["icp"]
    if sorted(currents) != list(range(PUMP_CODES)):
        raise measure.MeasurementError(f"the pump table holds codes {sorted(currents)}, not 0 to {PUMP_CODES - 1}")
    for code in range(PUMP_CODES):
        up, down = currents[code]
        if not (up > 0 and down > 0):
            raise measure.MeasurementError(f"pump code {code} gives UP {up} A and DN {down} A")
        lines.append(f"icp {code} {up:.6e} {down:.6e}")
    for name in ("filter_r_ohm", "filter_c1_f", "vctrl_c_f", "vctrl_min_v", "vctrl_max_v"):
        lines.append(f"{name} {_positive(parameters, name):.6e}")
    if not parameters["vctrl_min_v"] < parameters["vctrl_max_v"]:
        raise measure.MeasurementError("the pump's compliance range is empty")
    for tap in ("lo", "mid", "hi"):
        lines.append(f"tap_v {tap} {_positive(parameters['tap_v'], tap):.6f}")
    for name in ("tap_tau_s", "pfd_overlap_s", "lockwin_s", "divider_delay_s", "refbuf_delay_s", "vco_start_s"):
        lines.append(f"{name} {_positive(parameters, name):.6e}")
    for name in ("pump_offset_s", "pump_turn_on_s"):
        value = parameters.get(name)
        if value is None or not np.isfinite(value) or abs(value) > PULSE_FIGURE_MAX:
            raise measure.MeasurementError(f"model parameter {name} is missing or not believable ({value})")
        lines.append(f"{name} {value:.6e}")
    lines.append(f"pump_turn_on_tau_s {_positive(parameters, 'pump_turn_on_tau_s'):.6e}")
    return "\n".join(lines) + "\n"


def _positive(values, name):
    value = values.get(name)
    if value is None or not np.isfinite(value) or value <= 0:
        raise measure.MeasurementError(f"model parameter {name} is missing or not positive ({value})")
    return float(value)


# Model output
def parse_model_output(text, required):
    """Figures and phase-error trace that a model scenario printed.

    Returns ({name: value}, [(cycle, error_ps), ...]). A figure line that holds no number, a
    garbled error line or a REQUIRED name that is missing fails.
    """
    figures = {}
    trace = []
    for line in text.splitlines():
        error = ERROR_LINE.match(line)
        if error:
            try:
                trace.append((int(error.group(1)), float(error.group(2))))
            except ValueError:
                raise measure.MeasurementError(f"garbled error line from the model: {line!r}") from None
            if not math.isfinite(trace[-1][1]):
                raise measure.MeasurementError(f"the model printed an error that is not finite: {line!r}")
            continue
        figure = FIGURE_LINE.match(line)
        if figure:
            try:
                value = float(figure.group(2))
            except ValueError:
                raise measure.MeasurementError(f"garbled figure line from the model: {line!r}") from None
            if not math.isfinite(value):
                raise measure.MeasurementError(f"the model printed a figure that is not finite: {line!r}")
            figures[figure.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise measure.MeasurementError(f"the model printed no {', '.join(missing)}")
    cycles = [cycle for cycle, _ in trace]
    if cycles and cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise measure.MeasurementError("the model's error lines skip or repeat a cycle")
    return figures, trace


def farthest_bandwidth(values, target=BANDWIDTH_TARGET_MHZ):
    return measure.worst(values, key=lambda value: abs(value - target))


def model_error_pct(settling_errors, model_errors, step):
    """Largest difference of two phase-error traces aligned at their first cycle, in % of STEP.

    Both traces are per reference cycle in seconds with the same sign, positive when the
    divider lags.
    """
    settling_errors = np.asarray(settling_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    compared = min(settling_errors.size, model_errors.size)
    if compared < MIN_COMPARED_CYCLES:
        raise measure.MeasurementError(f"only {compared} cycles to compare, need {MIN_COMPARED_CYCLES}")
    if step <= 0:
        raise measure.MeasurementError("the phase step must be positive")
    difference = np.abs(settling_errors[:compared] - model_errors[:compared])
    return float(100 * difference.max() / step)


# Block runs at the corner
def pump_deck(vdd):
    """Every code with UP alone and DN alone in one DC sweep of a case index, then the compliance sweeps.

    Case k holds code k // 2 with UP on for even k and DN on for odd k.
    """
    mid = vdd / 2
    bits = "".join(f"bc{bit} c{bit} 0 v = {vdd:g} * (floor(v(k) / {2 ** (bit + 1)} + 0.01) - "
                   f"2 * floor(v(k) / {2 ** (bit + 2)} + 0.01))\n" for bit in range(4))
    sweeps = []
    for code in (0, PUMP_CODES - 1):
        for offset, state in enumerate(("up", "dn")):
            sweeps += [f"alter vcase dc = {2 * code + offset}",
                       f"dc vhold 0.05 {vdd - 0.05:.4f} {COMPLIANCE_STEP:g}",
                       f"wrdata compliance_{state}_{code}.txt i(vhold)", "destroy all"]
    control = "\n".join(sweeps)
    return f"""pump currents per code
{spice.includes()}
vsupply vdd 0 {vdd:g}
ven en 0 {vdd:g}
vtap0 tap0 0 0
vtap1 tap1 0 0
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
* the vco and output buffer take their bias through diodes
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1

* case index to code and direction
vcase k 0 0
bdir dir 0 v = v(k) - 2 * floor(v(k) / 2 + 0.01)
bup up 0 v = {vdd:g} * (1 - v(dir))
bupb upb 0 v = {vdd:g} * v(dir)
bdn dn 0 v = {vdd:g} * v(dir)
bdnb dnb 0 v = {vdd:g} * (1 - v(dir))
{bits}
xpump vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
vhold vctrl 0 {mid:g}
.control
dc vcase 0 {2 * PUMP_CODES - 1} 1
wrdata currents.txt i(vhold)
destroy all
{control}
quit
.endc
.end
"""


def pump(folder, vdd):
    for stale in Path(folder).glob("*.txt"):
        stale.unlink()
    spice.run(pump_deck(vdd), folder, "pump")
    _, waves = spice.read_wrdata(Path(folder) / "currents.txt", ["current"])
    if waves["current"].size != 2 * PUMP_CODES:
        raise spice.SimulationError(f"the pump run gave {waves['current'].size} currents, not {2 * PUMP_CODES}")
    up, down = waves["current"][0::2], -waves["current"][1::2]
    if np.any(up <= 0) or np.any(down <= 0):
        raise spice.SimulationError("a pump current flows the wrong way")
    currents = {code: (float(up[code]), float(down[code])) for code in range(PUMP_CODES)}
    low, high = 0.0, vdd
    for code in (0, PUMP_CODES - 1):
        for state in ("up", "dn"):
            sweep, waves = spice.read_wrdata(Path(folder) / f"compliance_{state}_{code}.txt", ["current"])
            bottom, top = compliance(sweep, waves["current"], vdd / 2)
            log(f"pump {state} at code {code} within {COMPLIANCE_TOLERANCE:.0%} from {bottom:.3f} to {top:.3f} V")
            low, high = max(low, bottom), min(high, top)
    for code in (0, 6, 15):
        log(f"pump code {code}: UP {currents[code][0] * 1e6:.2f} uA, DN {currents[code][1] * 1e6:.2f} uA")
    return {"icp": currents, "vctrl_min_v": low, "vctrl_max_v": high}


def detector_inputs(vdd, starts, edge, load):
    """refbuf on ref, and div from a PWL pulse a reference period that rises at each of STARTS."""
    high = REFERENCE_PERIOD / 2 - edge
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {vdd:g}", f"{start + edge + high:.6e} {vdd:g}",
                   f"{start + 2 * edge + high:.6e} 0"]
    return f"""xrefbuf vdd 0 refin ref clklogic refbuf
cclklogic clklogic 0 5f
vdiv divsrc 0 pwl({' '.join(points)})
rdiv divsrc div 200
cdiv div 0 {load}
vloopen loopen 0 {vdd:g}
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
"""


def pump_charge_deck(vdd, code, vctrl, refbuf_delay):
    """Detector and pump at CODE with vctrl held, the divider edge moved about the reference's.

    ref comes through refbuf as in the loop; div is driven with the 50 ps edges, 200 ohm and
    30 fF of the settling run's behavioural divider.
    """
    edge = 50e-12
    offsets = [0.0] * CHARGE_SETTLE_CYCLES + list(CHARGE_LAGS)
    starts = []
    for cycle, offset in enumerate(offsets):
        # refin crosses mid-rail half-way up its 100 ps ramp and ref follows by the refbuf delay;
        # div's 50 ps ramp crosses half-way, and the 200 ohm and 30 fF add about 6 ps
        reference = PFD_START + loop.REFERENCE_EDGE / 2 + cycle * REFERENCE_PERIOD + refbuf_delay
        starts.append(reference + offset - edge / 2 - 6e-12)
    duration = PFD_START + (len(offsets) + 0.5) * REFERENCE_PERIOD
    code_sources = "".join(f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1):g}\n" for bit in range(4))
    deck = f"""pump charge under pulses
{spice.includes()}
vsupply vdd 0 {vdd:g}
ven en 0 {vdd:g}
vtap0 tap0 0 0
vtap1 tap1 0 0
{loop.reference_source('refin', PFD_START, vdd)}{detector_inputs(vdd, starts, edge, "30f")}clockwin lockwin 0 5f
{code_sources}xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
xpump vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
vhold vctrl 0 {vctrl:.6f}
.options method=trap
* The operating point failed at ss, -40 C, 1.26 V with the time step collapsing on refin;
* shunts of 1 Tohm and a gmin of 1e-11 S let it through, as in the settling run.
.options rshunt=1e12 gmin=1e-11
.tran 2p {duration:.6e} 0 {CHARGE_MAX_STEP:g}
.control
run
wrdata charge.txt v(ref) v(div) i(vhold)
quit
.endc
.end
"""
    return deck, len(offsets)


def net_charge(stamps, reference, divider, current, vdd, cycles):
    """Charge into vctrl in each reference period, and the divider's lag behind the reference.

    Each period runs from half a period before a reference edge to half a period after it, so
    the pulses, the switching charge and the leakage in between all count.
    """
    references = measure.crossings(stamps, reference, vdd / 2, "rise")[:cycles]
    dividers = measure.crossings(stamps, divider, vdd / 2, "rise")
    if references.size != cycles or dividers.size != cycles:
        raise measure.MeasurementError(f"the charge run made {references.size} reference and "
                                       f"{dividers.size} divider edges, not {cycles} of each")
    charges = []
    for edge in references:
        inside = (stamps >= edge - REFERENCE_PERIOD / 2) & (stamps <= edge + REFERENCE_PERIOD / 2)
        if inside.sum() < 10 or edge + REFERENCE_PERIOD / 2 > stamps[-1]:
            raise measure.MeasurementError(f"the charge run does not hold the period at {edge * 1e9:.2f} ns")
        charges.append(float(np.trapezoid(current[inside], stamps[inside])))
    return np.array(charges), dividers - references


def fit_pulse_charge(lags, charges, current):
    """Charge per comparison against the lag, as Q0 + I lag + E tanh(lag / tau).

    I is the pump's DC current, so E and tau describe the extra current of a pulse's first
    picoseconds, which saturates. Q0 and E are solved by least squares at each tau of a grid.
    Returns (Q0, E, tau).
    """
    charges = np.asarray(charges, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if charges.size < 4 or charges.shape != lags.shape:
        raise measure.MeasurementError("the charge fit needs four or more periods")
    if not (lags.min() < -10e-12 and lags.max() > 10e-12):
        raise measure.MeasurementError(f"the lags {np.round(lags * 1e12, 1).tolist()} ps do not bracket zero")
    if not current > 0:
        raise measure.MeasurementError("the pump's DC current must be positive")
    left = charges - current * lags
    best = None
    for tau in TURN_ON_TAUS:
        columns = np.stack([np.ones_like(lags), np.tanh(lags / tau)], axis=1)
        solution, *_ = np.linalg.lstsq(columns, left, rcond=None)
        error = float(np.sum((columns @ solution - left) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(solution[1]), float(tau))
    _, offset, extra, tau = best
    # the charge must still grow with the lag everywhere in the measured span
    span = np.linspace(lags.min(), lags.max(), 201)
    if np.any(np.diff(offset + current * span + extra * np.tanh(span / tau)) <= 0):
        raise measure.MeasurementError(f"the fitted charge falls with the lag (E {extra * 1e15:.2f} fC, "
                                       f"tau {tau * 1e12:.0f} ps)")
    return offset, extra, tau


def pump_pulses(folder, vdd, code, vctrl, refbuf_delay, currents, overlap):
    """The pump's charge under pulses at CODE and VCTRL, as the model's three pulse parameters.

    CURRENTS is (UP, DN) at the code. The model already carries the UP and DN currents over the
    overlap, so pump_offset_s is the rest of the charge at zero lag, in seconds of the mean current.
    """
    up, down = currents
    current = (up + down) / 2
    deck, cycles = pump_charge_deck(vdd, code, vctrl, refbuf_delay)
    spice.run(deck, folder, "charge")
    stamps, waves = spice.read_wrdata(Path(folder) / "charge.txt", ["ref", "div", "current"])
    charges, lags = net_charge(stamps, waves["ref"], waves["div"], waves["current"], vdd, cycles)
    charges, lags = charges[CHARGE_SETTLE_CYCLES:], lags[CHARGE_SETTLE_CYCLES:]
    offset, extra, tau = fit_pulse_charge(lags, charges, current)
    log(f"pump at code {code}, vctrl {vctrl:.3f} V: " + ", ".join(
        f"{charge * 1e15:+.2f} fC at {lag * 1e12:+.1f} ps" for lag, charge in zip(lags, charges)))
    log(f"pump charge beyond DC: {offset * 1e15:+.2f} fC at zero lag, {extra * 1e15:+.2f} fC more "
        f"at the start of a pulse over {tau * 1e12:.0f} ps")
    return {"pump_offset_s": (offset - (up - down) * overlap) / current,
            "pump_turn_on_s": extra / current, "pump_turn_on_tau_s": tau}


def admittance_deck(vdd):
    mid = vdd / 2
    code = "".join(f"vc{bit} c{bit} 0 {vdd * ((CAPACITANCE_CODE >> bit) & 1):g}\n" for bit in range(4))
    return f"""capacitance on vctrl
{spice.includes()}
vsupply vdd 0 {vdd:g}
* loop filter alone
vfilter filter 0 dc {mid:g} ac 1
xfilter filter 0 loopfilter
* loop filter with the idle pump and the tap buffer off
vnode vctrl 0 dc {mid:g} ac 1
xlf vctrl 0 loopfilter
vhigh high 0 {vdd:g}
{code}xpump vdd 0 0 high 0 high vctrl ibias_cp c0 c1 c2 c3 chargepump
xbias vdd 0 high 0 0 vctrl ibias_cp ibias_vco ibias_buf bias
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
.control
ac dec 10 1e3 1e8
let filter_re = real(-i(vfilter))
let filter_im = imag(-i(vfilter))
let node_re = real(-i(vnode))
let node_im = imag(-i(vnode))
wrdata admittance.txt filter_re filter_im node_re node_im
quit
.endc
.end
"""


def filter_and_node(folder, vdd):
    spice.run(admittance_deck(vdd), folder, "admittance")
    frequency, waves = spice.read_wrdata(Path(folder) / "admittance.txt",
                                         ["filter_re", "filter_im", "node_re", "node_im"])
    filter_y = waves["filter_re"] + 1j * waves["filter_im"]
    node_y = waves["node_re"] + 1j * waves["node_im"]
    resistance, c1, c2 = fit_filter(frequency, filter_y)
    node = shunt_capacitance(frequency, node_y, resistance, c1, CAPACITANCE_HZ)
    log(f"filter R {resistance / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
        f"with the idle pump and tap buffer {node * 1e12:.3f} pF on vctrl at 1 MHz")
    return {"filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2, "node_c_f": node}


def pfd_deck(vdd):
    """The divider later than the reference by a growing offset, one offset a cycle."""
    offsets = list(LOCKWIN_OFFSETS)
    edge = 100e-12
    high = REFERENCE_PERIOD / 2 - edge
    starts = [PFD_START + cycle * REFERENCE_PERIOD + offset for cycle, offset in enumerate(offsets)]
    duration = PFD_START + (len(offsets) + 0.2) * REFERENCE_PERIOD
    deck = f"""detector overlap and lock window
{spice.includes()}
vsupply vdd 0 pwl(0 0 1n {vdd:g})
vref refsrc 0 pulse(0 {vdd:g} {PFD_START:.6e} {edge:g} {edge:g} {high:.6e} {REFERENCE_PERIOD:.6e})
rref refsrc refin 50
{detector_inputs(vdd, starts, edge, "10f")}* pump switch gates as loads, channels held at vctrl
vctrl vctrl 0 {vdd / 2:g}
xloadup vctrl up vctrl vdd sg13_lv_pmos w=54u l=0.13u ng=27
xloadupb vctrl upb vctrl vdd sg13_lv_pmos w=54u l=0.13u ng=27
xloaddn vctrl dn vctrl 0 sg13_lv_nmos w=27u l=0.13u ng=27
xloaddnb vctrl dnb vctrl 0 sg13_lv_nmos w=27u l=0.13u ng=27
clockwin lockwin 0 3f
.options method=trap
.tran 5p {duration:.6e} 0 {PFD_MAX_STEP:g}
.control
run
wrdata pfd.txt v(refin) v(ref) v(up) v(dn) v(lockwin)
quit
.endc
.end
"""
    return deck, offsets


def detector(folder, vdd):
    """Overlap from the shorter pulse of every cycle, and the width at which lockwin is set."""
    deck, offsets = pfd_deck(vdd)
    spice.run(deck, folder, "pfd")
    stamps, waves = spice.read_wrdata(Path(folder) / "pfd.txt", ["refin", "ref", "up", "dn", "lockwin"])
    level = vdd / 2
    sources = measure.crossings(stamps, waves["refin"], level, "rise")
    references = measure.crossings(stamps, waves["ref"], level, "rise")
    if references.size < len(offsets) or sources.size < len(offsets):
        raise spice.SimulationError(f"the detector run made {references.size} reference edges, "
                                    f"expected {len(offsets)}")
    refbuf_delay = float(np.median(references[:len(offsets)] - sources[:len(offsets)]))

    def width(name, start):
        _, widths = measure.pulses(stamps, waves[name], level, start, start + 0.8 * REFERENCE_PERIOD)
        if widths.size != 1:
            raise measure.MeasurementError(f"{name} made {widths.size} pulses in the cycle at {start * 1e9:.2f} ns")
        return float(widths[0])

    overlaps, widths, flags = [], [], []
    for cycle in range(len(offsets)):
        start = references[cycle] - 1e-9
        up, down = width("up", start), width("dn", start)
        overlaps.append(down)
        widths.append(up)
        flags.append(np.interp(references[cycle] + 4e-9, stamps, waves["lockwin"]) > level)
    overlap = float(np.mean(overlaps))
    threshold = lockwin_threshold(widths, flags)
    log(f"detector overlap {overlap * 1e12:.0f} ps, lockwin above {threshold * 1e9:.3f} ns, "
        f"reference buffer {refbuf_delay * 1e12:.0f} ps")
    return {"pfd_overlap_s": overlap, "lockwin_s": threshold, "refbuf_delay_s": refbuf_delay}


def taps_deck(vdd):
    first, second, third = TAP_SEGMENT, 2 * TAP_SEGMENT, 3 * TAP_SEGMENT
    return f"""tap voltages and settling
{spice.includes()}
vsupply vdd 0 {vdd:g}
ven en 0 {vdd:g}
* mid, then lo, then hi, with 50 ps edges
vtap0 tap0 0 pwl(0 0 {first:g} 0 {first + 50e-12:g} {vdd:g})
vtap1 tap1 0 pwl(0 {vdd:g} {first:g} {vdd:g} {first + 50e-12:g} 0 {second:g} 0 {second + 50e-12:g} {vdd:g})
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
xlf vctrl 0 loopfilter
.options method=trap
.tran 1n {third:g} 0 2n
.control
run
wrdata taps.txt v(vctrl)
quit
.endc
.end
"""


def taps(folder, vdd):
    spice.run(taps_deck(vdd), folder, "taps")
    stamps, waves = spice.read_wrdata(Path(folder) / "taps.txt", ["vctrl"])
    vctrl = waves["vctrl"]
    window = (stamps > 0.9 * TAP_SEGMENT) & (stamps <= TAP_SEGMENT)
    mid = float(np.mean(vctrl[window]))
    tau_lo, low = tap_time_constant(stamps, vctrl, TAP_SEGMENT, 2 * TAP_SEGMENT)
    tau_hi, high = tap_time_constant(stamps, vctrl, 2 * TAP_SEGMENT, 3 * TAP_SEGMENT)
    if not low < mid < high:
        raise measure.MeasurementError(f"taps out of order: lo {low:.4f}, mid {mid:.4f}, hi {high:.4f} V")
    tau = max(tau_lo, tau_hi)
    log(f"taps lo {low:.4f}, mid {mid:.4f}, hi {high:.4f} V, time constant {tau * 1e9:.0f} ns")
    return {"tap_v": {"lo": low, "mid": mid, "hi": high}, "tap_tau_s": tau}


def bias_start_deck(vdd):
    return f"""bias start from enable
{spice.includes()}
vsupply vdd 0 {vdd:g}
ven en 0 pwl(0 0 {BIAS_ENABLE_AT:g} 0 {BIAS_ENABLE_AT + 50e-12:g} {vdd:g})
xbias vdd 0 en 0 0 vctrl ibias_cp ibias_vco ibias_buf bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
cvctrl vctrl 0 1.28p
.options method=trap
.tran 1n {BIAS_START_RUN:g} 0 2n
.control
run
wrdata bias.txt v(ibias_vco)
quit
.endc
.end
"""


def vco_start_deck(band, vdd):
    bits = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n" for index, bit in enumerate(loop.bits(band, 4)))
    return f"""vco start with the bias up
{spice.includes()}
vsupply vdd 0 {vdd:g}
{bits}xbias vdd 0 vdd 0 0 vctrl ibias_cp ibias_vco ibias_buf bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1
vctl vctrl_source 0 {vdd / 2:g}
rctl vctrl_source vctrl 100
cctl vctrl 0 1.28p
xvco vdd 0 outp outn vctrl b0 b1 b2 b3 ibias_vco vco
xcoil outp outn coil
xbuf vdd 0 outp outn clkp clkn ibias_buf outbuf
cclkp clkp 0 50f
cclkn clkn 0 50f
* a small charge pulse starts the tank, as in the vco bench but a hundredth of its size
ikick outn outp pulse(0 0.15m 0 10p 10p 30p)
.options method=trap
.tran {VCO_START_STEP:g} {VCO_START_RUN:g} 0 {VCO_START_STEP:g}
.control
run
wrdata start.txt v(outp) v(outn)
quit
.endc
.end
"""


def steady_time(edges, tolerance=VCO_START_TOLERANCE, tail=3e-9):
    """Time of the edge after which every period stays within TOLERANCE of the last TAIL's mean."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 10:
        raise measure.MeasurementError(f"the oscillator made only {edges.size} edges")
    final = edges[edges >= edges[-1] - tail]
    period = (final[-1] - final[0]) / (final.size - 1)
    off = np.nonzero(np.abs(np.diff(edges) / period - 1) > tolerance)[0]
    if off.size == 0:
        return float(edges[0])
    settled = float(edges[off[-1] + 1])
    if settled > edges[-1] - 2 * tail:
        raise measure.MeasurementError(f"the oscillator had not settled by {edges[-1] * 1e9:.1f} ns")
    return settled


def settled_time(stamps, values, tolerance):
    """Time after which VALUES stay within TOLERANCE of their last value."""
    late = np.nonzero(np.abs(np.asarray(values) - values[-1]) > tolerance)[0]
    if late.size and stamps[late[-1]] > 0.8 * stamps[-1]:
        raise measure.MeasurementError(f"no settling within {stamps[-1] * 1e9:.0f} ns")
    return float(stamps[late[-1] + 1]) if late.size else float(stamps[0])


def vco_start(folder, band, vdd):
    """Bias start from enable, then the oscillator's own start from a small kick with the bias up."""
    spice.run(bias_start_deck(vdd), folder, "bias")
    stamps, waves = spice.read_wrdata(Path(folder) / "bias.txt", ["bias"])
    bias = settled_time(stamps, waves["bias"], BIAS_TOLERANCE) - BIAS_ENABLE_AT

    spice.run(vco_start_deck(band, vdd), folder, "start")
    stamps, waves = spice.read_wrdata(Path(folder) / "start.txt", ["outp", "outn"])

    # drop the repeated point that ngspice writes at the end of the run
    keep = np.concatenate((np.diff(stamps) > 0, [True]))
    differential = (waves["outp"] - waves["outn"])[keep]
    edges = measure.crossings(stamps[keep], differential, 0.0, "rise")
    oscillator = steady_time(edges)
    log(f"bias up {bias * 1e9:.1f} ns after enable, then the vco steady {oscillator * 1e9:.1f} ns "
        f"after a kick at band {band}")
    return {"vco_start_s": bias + oscillator}


# Every measurement the model takes
def far_tables(folder, pool, header_text, temperatures, bands, controls, vdd):
    """Tuning curves of BANDS at each of TEMPERATURES with the supply held, {temperature: {band: points}}."""
    jobs = {}
    for temperature in temperatures:
        work = Path(folder) / f"far_{temperature_label(temperature)}"
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        header.write_text(drift.condition_header(header_text, temperature, vdd))

        # the bias currents and loads move with the temperature too
        loads = pool.submit(vco.bias_loads, work, header=header)

        def tuning(band, work=work, header=header, loads=loads):
            return vco.tuning(work, band, controls, "far", loads=loads.result(), header=header)

        jobs[temperature] = {band: pool.submit(tuning, band) for band in bands}
    tables = {}
    for temperature, curves in jobs.items():
        tables[temperature] = {}
        for band, job in curves.items():
            tables[temperature][band] = list(zip(controls, (float(value) for value in job.result())))
            log(f"band {band:2d} at {temperature:+.0f} C: {tables[temperature][band][0][1] / 1e9:.4f} to "
                f"{tables[temperature][band][-1][1] / 1e9:.4f} GHz")
    return tables


def measure_blocks(folder, vdd, ratios=RATIOS, sweep=True):
    """Everything the model takes, with tuning curves where the search can end at RATIOS.

    With SWEEP, the curves cover every target of the calibration sweep, and the same bands are
    measured again at the ends of the temperature range.
    """
    folder = Path(folder)
    mid = round(vdd / 2, 6)
    controls = curve_controls(vdd)
    if sweep:
        targets = [target for ratio in ratios for target in sweep_targets(ratio)]
    else:
        targets = [ratio * REFERENCE_HZ for ratio in ratios]
    header_text = spice.header().read_text()
    temperature = corner_temperature(header_text)
    pool = ThreadPoolExecutor(PARALLEL_RUNS)
    try:
        # one run of the vco bench's bias and vctrl loads serves every band
        loads = pool.submit(vco.bias_loads, folder / "vco")

        def tuning(band, controls, name):
            return vco.tuning(folder / "vco", band, controls, name, loads=loads.result())

        def centre(band):
            frequency = float(tuning(band, [mid], "mid")[0])
            log(f"band {band:2d} at mid vctrl: {frequency / 1e9:.4f} GHz")
            return frequency

        # block runs that need no band, longest first
        jobs = {
            "pump": pool.submit(pump, folder / "pump", vdd),
            "detector": pool.submit(detector, folder / "pfd", vdd),
            "taps": pool.submit(taps, folder / "taps", vdd),
            "filter": pool.submit(filter_and_node, folder / "filter", vdd),
            "divider": pool.submit(loop.divider_delay, folder / "divider", 32, 32 * REFERENCE_HZ, vdd),
        }
        centres = list(pool.map(centre, range(BANDS)))
        bands = reachable_bands(centres, targets)
        search = {ratio: search_band(centres, ratio * REFERENCE_HZ) for ratio in RATIOS}
        log(f"the search ends on band {search[32]} at N = 32 and {search[31]} at N = 31; "
            f"curves in bands {bands}")

        # curves where calibration can end, the N = 32 band first
        others = [value for value in controls if abs(value - mid) > 1e-6]
        order = [search[32]] + [band for band in bands if band != search[32]]
        curves = {band: pool.submit(tuning, band, others, "curve") for band in order}
        jobs["start"] = pool.submit(vco_start, folder / "start", search[32], vdd)
        table = {band: [(mid, centres[band])] for band in range(BANDS)}
        target = 32 * REFERENCE_HZ
        for band in order:
            table[band] = sorted(table[band] + list(zip(others, (float(value) for value in curves[band].result()))))

            # varactor capacitance at the N = 32 lock point, as soon as its curve is in
            if band == search[32] and reaches(table[band], target):
                fit = curve_fit(table, band, 32)
                jobs["capacitance"] = pool.submit(loop.varactor_capacitance, folder / "capacitance", fit, vdd,
                                                  loads.result())

        # a band whose curve ends short of the target is left for the neighbour that reaches it
        if "capacitance" not in jobs:
            reaching = [band for band in (search[32] - 1, search[32] + 1) if band in curves
                        and reaches(table[band], target)]
            if not reaching:
                raise measure.MeasurementError(f"neither band {search[32]} nor its neighbours reach "
                                               f"{target / 1e9:.4f} GHz")
            band = min(reaching, key=lambda other: abs(curve_fit(table, other, 32)["vctrl"] - mid))
            log(f"band {search[32]} ends short of {target / 1e9:.4f} GHz, so the lock point is taken in band {band}")
            search[32] = band
            jobs["capacitance"] = pool.submit(loop.varactor_capacitance, folder / "capacitance",
                                              curve_fit(table, band, 32), vdd, loads.result())
        results = {name: job.result() for name, job in jobs.items()}

        # pump charge under pulses where the loop locks at N = 32, at the code its trim will take
        fit = curve_fit(table, search[32], 32)
        code = loop.trim_code(fit, 32, vdd)
        results["pulses"] = pump_pulses(folder / "charge", vdd, code, fit["vctrl"],
                                        results["detector"]["refbuf_delay_s"], results["pump"]["icp"][code],
                                        results["detector"]["pfd_overlap_s"])
        results["pulses"]["pulse_code"] = code

        # the same bands at the far temperatures, after every other run so that their CPU time shows
        farther = far_temperatures(temperature) if sweep else []
        started = spice.cpu_seconds()
        tables = far_tables(folder, pool, header_text, farther, bands, controls, vdd)
        far_cpu = spice.cpu_seconds() - started
        if farther:
            log(f"far tables at {', '.join(f'{value:+.0f} C' for value in farther)} in {len(bands)} bands, "
                f"{len(farther) * len(bands) * len(controls)} points: {far_cpu:.1f} CPU-seconds")
    finally:
        pool.shutdown(cancel_futures=True)

    parameters = {"vdd": vdd, "fref_hz": REFERENCE_HZ, "vco": table, "search": search, "bands": bands,
                  "temp_c": temperature, "vco_far": tables, "far_cpu_s": far_cpu}
    for name in ("pump", "detector", "taps", "filter", "start"):
        parameters.update(results[name])
    parameters["divider_delay_s"] = results["divider"]
    parameters.update(results["pulses"])
    capacitance = results["capacitance"]
    parameters["varactor_c_f"] = capacitance
    parameters["vctrl_c_f"] = parameters["node_c_f"] + capacitance
    log(f"capacitance on vctrl {parameters['vctrl_c_f'] * 1e12:.3f} pF, "
        f"of which {capacitance * 1e12:.3f} pF is the oscillating VCO")
    return parameters


def curve_fit(table, band, ratio):
    """The band's measured curve at N x fref, in the form loop.behavioural_oscillator takes."""
    points = table[band]
    if len(points) < 2:
        raise measure.MeasurementError(f"band {band} has no curve")
    controls = [point[0] for point in points]
    frequencies = [point[1] for point in points]
    vctrl, slope = lock_point(controls, frequencies, ratio * REFERENCE_HZ)
    return {"band": band, "vctrl": vctrl, "kv_hz_per_v": slope, "table_v": controls, "table_hz": frequencies}


def measured_figures(parameters):
    figures = {}
    for code in (0, 6, 15):
        up, down = parameters["icp"][code]
        figures[f"icp_up_c{code:02d}_ua"] = up * 1e6
        figures[f"icp_dn_c{code:02d}_ua"] = down * 1e6
    figures.update({
        "filter_r_kohm": parameters["filter_r_ohm"] / 1e3,
        "filter_c1_pf": parameters["filter_c1_f"] * 1e12,
        "filter_c2_pf": parameters["filter_c2_f"] * 1e12,
        "vctrl_c_pf": parameters["vctrl_c_f"] * 1e12,
        "varactor_c_pf": parameters["varactor_c_f"] * 1e12,
        "compliance_min_v": parameters["vctrl_min_v"],
        "compliance_max_v": parameters["vctrl_max_v"],
        "tap_lo_v": parameters["tap_v"]["lo"],
        "tap_mid_v": parameters["tap_v"]["mid"],
        "tap_hi_v": parameters["tap_v"]["hi"],
        "tap_tau_ns": parameters["tap_tau_s"] * 1e9,
        "pfd_overlap_ps": parameters["pfd_overlap_s"] * 1e12,
        "lockwin_ns": parameters["lockwin_s"] * 1e9,
        "divider_delay_ps": parameters["divider_delay_s"] * 1e12,
        "refbuf_delay_ps": parameters["refbuf_delay_s"] * 1e12,
        "vco_start_ns": parameters["vco_start_s"] * 1e9,
        "pump_offset_ps": parameters["pump_offset_s"] * 1e12,
        "pump_turn_on_ps": parameters["pump_turn_on_s"] * 1e12,
        "pump_turn_on_tau_ps": parameters["pump_turn_on_tau_s"] * 1e12,
        "pump_pulse_code": parameters["pulse_code"],
    })
    for band in range(BANDS):
        for vctrl, frequency in parameters["vco"][band]:
            figures[f"vco_b{band:02d}_{round(vctrl * 1e3):03d}mv_ghz"] = frequency / 1e9
    return figures


# Model runs under Icarus
def build_model(folder):
    sources = sorted(str(path) for pattern in MODEL_SOURCES for path in ROOT.glob(pattern))
    if not any(Path(source).parent.name == "model" for source in sources):
        raise spice.SimulationError(f"no model sources in {ROOT / 'model'}; the model is not built yet")
    binary = Path(folder) / "pll_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(binary)] + sources,
                            cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()[-800:]}")
    return binary


def build_verilator(folder):
    """The model and logic compiled by Verilator, for the many runs of the sweep."""
    sources = sorted(str(path) for pattern in MODEL_SOURCES for path in ROOT.glob(pattern))
    if not any(Path(source).parent.name == "model" for source in sources):
        raise spice.SimulationError(f"no model sources in {ROOT / 'model'}; the model is not built yet")
    target = Path(folder).resolve() / "verilator"
    command = ["verilator", *VERILATOR_OPTIONS, "--top-module", MODEL_TOP, "-Mdir", str(target)] + sources
    started = spice.cpu_seconds()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise spice.SimulationError("verilator is not installed") from None
    target.mkdir(parents=True, exist_ok=True)
    (target / "build.log").write_text(result.stdout + result.stderr)
    binary = target / f"V{MODEL_TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise spice.SimulationError(f"verilator failed: {(result.stdout + result.stderr).strip()[-800:]}")
    cpu = spice.cpu_seconds() - started
    log(f"built the model under Verilator in {cpu:.1f} CPU-seconds")
    return binary, cpu


def run_model(binary, parameters_path, name, arguments, required, folder=None, quiet=False):
    """One scenario of the model under Icarus (a .vvp file) or Verilator; its figures and trace."""
    folder = Path(folder or Path(binary).parent)
    start = ["vvp", "-n", str(binary)] if str(binary).endswith(".vvp") else [str(binary)]
    command = start + [f"+params={parameters_path}"] + [f"+{key}={value}" for key, value in arguments.items()]
    started = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", result.stdout + result.stderr, re.MULTILINE):
        raise spice.SimulationError(f"the model's {name} run failed (exit {result.returncode}); "
                                    f"see {folder / (name + '.log')}")
    figures, trace = parse_model_output(result.stdout, list(required) + ["assertions"])
    for line in re.findall(r"^model: assertion.*$", result.stdout, re.MULTILINE):
        log(f"{name}: {line[7:]}")
    if not quiet:
        log(f"model {name} ran in {time.time() - started:.1f} s: "
            + ", ".join(f"{key} {value:g}" for key, value in figures.items()))
    return figures, trace


# Calibration sweep and temperature ramps
def read_parameters(text):
    """Supply, reference, corner temperature and both VCO tables of a parameter file.

    Lines of other keys are left to the model, which checks them.
    """
    values = {"vco": {}, "vco_far": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "vco" and len(words) == 4:
                values["vco"].setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] == "vco_far" and len(words) == 5:
                table = values["vco_far"].setdefault(float(words[1]), {})
                table.setdefault(int(words[2]), []).append((float(words[3]), float(words[4])))
            elif words[0] in ("vdd", "fref_hz", "temp_c") and len(words) == 2:
                values[words[0]] = float(words[1])
            elif words[0] in ("vco", "vco_far", "vdd", "fref_hz", "temp_c"):
                raise ValueError
        except ValueError:
            raise measure.MeasurementError(f"parameter line {number} is garbled: {line!r}") from None
    missing = [name for name in ("vdd", "fref_hz", "temp_c") if name not in values]
    if missing:
        raise measure.MeasurementError(f"the parameter file has no {', '.join(missing)} line")
    for table in [values["vco"]] + list(values["vco_far"].values()):
        for points in table.values():
            points.sort()
    return values


def judge_target(figures, target, far, vdd):
    """Outcome of one sweep target from the figures its run printed.

    FAR holds the far tables {temperature: {band: [(vctrl, Hz), ...]}}. A target fails when it
    does not lock, sets cal_fail, locks off frequency, or locks where a far table asks vctrl to
    leave 0.25 V to vdd - 0.25 V.
    """
    outcome = {"target_hz": target, "locked": bool(figures["locked"]), "cal_fail": bool(figures["cal_fail"]),
               "band": int(figures["band"]), "code": int(figures["code"]), "vctrl": figures["lock_vctrl_v"],
               "lock_us": figures.get("lock_us"), "needs": {}, "slack_v": None, "binding": None}
    if not outcome["locked"]:
        return dict(outcome, passed=False, reason="no lock")
    if outcome["cal_fail"]:
        return dict(outcome, passed=False, reason="cal_fail with lock")
    error = figures.get("lock_error_ppm")
    if error is None or abs(error) > LOCK_ERROR_PPM:
        return dict(outcome, passed=False, reason=f"locked {error} ppm off the target")
    for temperature, table in far.items():
        points = table.get(outcome["band"], [])
        if len(points) < 2:
            return dict(outcome, passed=False, reason=f"band {outcome['band']} has no curve at {temperature:+.0f} C")
        controls, frequencies = zip(*points)
        outcome["needs"][temperature] = drift.control_for(controls, frequencies, target)
    passed, slack, binding = room_judgement(outcome["vctrl"], outcome["needs"], vdd)
    outcome.update(slack_v=slack, binding=binding)
    if passed:
        return dict(outcome, passed=True, reason="")
    if binding is None:
        return dict(outcome, passed=False, reason="vctrl outside 0.25 V to vdd - 0.25 V")
    return dict(outcome, passed=False, reason=f"{binding:+.0f} C needs {outcome['needs'][binding]:.3f} V")


def ramp_events(figures, temperatures):
    """Lock losses and cycles outside the range summed over the ramps of one target, and its least headroom.

    A target without lock, or whose band has no far curve, counts one event, since its lock
    cannot be shown to hold.
    """
    if figures.get("ramp_unlocked"):
        return 1, None
    events, headroom = 0, None
    for temperature in temperatures:
        label = temperature_label(temperature)
        if figures.get(f"ramp_missing_{label}"):
            events += 1
            continue
        if f"ramp_losses_{label}" not in figures or f"ramp_outside_{label}" not in figures:
            raise measure.MeasurementError(f"the ramp to {temperature:+.0f} C printed no figures")
        events += int(figures[f"ramp_losses_{label}"]) + int(figures[f"ramp_outside_{label}"])
        value = figures[f"ramp_headroom_mv_{label}"]
        headroom = value if headroom is None else min(headroom, value)
    return events, headroom


def sweep_figures(outcomes, ratios):
    """Failures over the sweep, the worst target of each rate, and the ramps' events and headroom."""
    figures = {"sweep_failures": sum(not outcome["passed"] for outcome in outcomes)}
    for ratio in ratios:
        own = [outcome for outcome in outcomes if outcome["ratio"] == ratio]
        if len(own) != SWEEP_STEPS:
            raise measure.MeasurementError(f"the sweep at N = {ratio} has {len(own)} targets, not {SWEEP_STEPS}")
        figures[f"sweep_failures_n{ratio}"] = sum(not outcome["passed"] for outcome in own)
        worst = min(own, key=lambda outcome: -math.inf if outcome["slack_v"] is None else outcome["slack_v"])
        figures[f"sweep_worst_ghz_n{ratio}"] = worst["target_hz"] / 1e9
        figures[f"sweep_worst_band_n{ratio}"] = worst["band"]
        if worst["slack_v"] is not None:
            room = min(worst["vctrl"] - CONTROL_MARGIN, worst["vdd"] - CONTROL_MARGIN - worst["vctrl"])
            figures[f"sweep_worst_vctrl_v_n{ratio}"] = worst["vctrl"]
            figures[f"sweep_worst_room_mv_n{ratio}"] = room * 1e3
            figures[f"sweep_worst_slack_mv_n{ratio}"] = worst["slack_v"] * 1e3
            if worst["binding"] is not None:
                figures[f"sweep_worst_need_v_n{ratio}"] = worst["needs"][worst["binding"]]
        locks = [outcome["lock_us"] for outcome in own if outcome["lock_us"] is not None]
        if locks:
            figures[f"sweep_lock_us_max_n{ratio}"] = max(locks)
    if all("ramp_events" in outcome for outcome in outcomes):
        figures["temperature_lock_losses"] = sum(outcome["ramp_events"] for outcome in outcomes)
        headrooms = [outcome["ramp_headroom_mv"] for outcome in outcomes if outcome["ramp_headroom_mv"] is not None]
        if headrooms:
            figures["temperature_headroom_mv"] = min(headrooms)
    return figures


def describe(outcome):
    text = (f"N = {outcome['ratio']}, {outcome['target_hz'] / 1e9:.5f} GHz ({outcome['share'] * 100:+.2f} %): "
            f"band {outcome['band']}, code {outcome['code']}")
    if outcome["locked"]:
        text += f", lock at {outcome['lock_us']:.1f} us, vctrl {outcome['vctrl']:.3f} V"
    else:
        text += ", no lock"
    if outcome["cal_fail"]:
        text += ", cal_fail"
    for temperature, need in outcome["needs"].items():
        text += f", {temperature:+.0f} C needs {need:.3f} V"
    if outcome["slack_v"] is not None:
        text += f", slack {outcome['slack_v'] * 1e3:.1f} mV"
    if "ramp_events" in outcome:
        text += f"; ramp {outcome['ramp_events']} events"
        if outcome["ramp_headroom_mv"] is not None:
            text += f", headroom {outcome['ramp_headroom_mv']:.1f} mV"
    return text + (": pass" if outcome["passed"] else f": FAIL ({outcome['reason']})")


def calibration_sweep(binary, parameters_path, folder, ratios=RATIOS, ramp=True):
    """Cold start at every sweep target of each rate, with the temperature ramps after lock.

    The reference is moved (+ref_scale) and the VCO tables stay as measured. Returns the
    figures and every target's outcome.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = read_parameters(Path(parameters_path).read_text())
    temperatures = far_temperatures(values["temp_c"])
    if ramp and sorted(values["vco_far"]) != temperatures:
        raise measure.MeasurementError(f"the parameter file has far tables at {sorted(values['vco_far'])} C, "
                                       f"the corner at {values['temp_c']:g} C needs {temperatures}")
    cases = [(ratio, index, share) for ratio in ratios for index, share in enumerate(sweep_shares())]

    def one(case):
        ratio, index, share = case
        arguments = {"scenario": "sweep", "rate": ratio, "ref_scale": f"{1 + share:.12f}", "ramp": int(ramp)}
        figures, _ = run_model(binary, Path(parameters_path).resolve(), f"sweep_n{ratio}_{index:02d}", arguments,
                               SWEEP_FIGURES, folder=folder, quiet=True)
        target = ratio * values["fref_hz"] * (1 + share)
        outcome = judge_target(figures, target, values["vco_far"], values["vdd"])
        outcome.update(ratio=ratio, share=share, vdd=values["vdd"], assertions=figures["assertions"])
        if ramp:
            outcome["ramp_events"], outcome["ramp_headroom_mv"] = ramp_events(figures, temperatures)
        log(describe(outcome))
        return outcome

    started = spice.cpu_seconds()
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        outcomes = list(pool.map(one, cases))
    figures = sweep_figures(outcomes, ratios)
    figures["sweep_cpu_s"] = spice.cpu_seconds() - started
    (folder / "sweep.json").write_text(json.dumps({"figures": figures, "outcomes": outcomes}, indent=1))
    log(f"sweep of {len(cases)} targets in {figures['sweep_cpu_s']:.1f} CPU-seconds; "
        f"{figures['sweep_failures']} fail" + (f", {figures['temperature_lock_losses']} ramp events"
                                               if ramp else ""))
    return figures, outcomes


def write_parameters(folder, parameters, name="model_params.txt"):
    path = Path(folder) / name
    path.write_text(format_parameters(parameters))
    return path


def model_figures(cold, relocks):
    """Worst-case figures over the cold starts {N: figures} and the relock runs [figures, ...]."""
    if sorted(cold) != sorted(RATIOS) or not relocks:
        raise measure.MeasurementError("need a cold start at each N and at least one relock run")
    for ratio, figures in cold.items():
        if figures["cal_fail"] != 0:
            raise measure.MeasurementError(f"the model's calibration failed at N = {ratio}")
    changes = {}
    for figures in relocks:
        for key, value in figures.items():
            if key.startswith("relock_us"):
                changes[key] = max(value, changes.get(key, value))
    model = {
        "lock_us": max(cold[ratio]["lock_us"] for ratio in RATIOS),
        "relock_us": max(changes.values()),
        "bw_mhz": farthest_bandwidth([cold[ratio]["bw_mhz"] for ratio in RATIOS]),
        "pm_deg": min(cold[ratio]["pm_deg"] for ratio in RATIOS),
        "bw_dc_mhz": farthest_bandwidth([cold[ratio]["bw_dc_mhz"] for ratio in RATIOS]),
        "pm_dc_deg": min(cold[ratio]["pm_dc_deg"] for ratio in RATIOS),
    }
    for ratio in RATIOS:
        for key in COLD_FIGURES:
            if key != "cal_fail":
                model[f"{key}_n{ratio}"] = cold[ratio][key]
    model.update((key, value) for key, value in sorted(changes.items()) if key != "relock_us")
    model["model_assertions"] = sum(figures.get("assertions", 0) for figures in list(cold.values()) + relocks)
    return model


def model_bench(folder, vdd):
    # both simulators' builds from the same sources, before the long block runs; the sweep's many
    # runs take the Verilator build
    binary = build_model(folder)
    fast, build_cpu = build_verilator(folder)
    parameters = measure_blocks(folder / "blocks", vdd)
    spread, gains = trim_spread(parameters, parameters["bands"])
    for band, (gain, codes) in gains.items():
        log(f"band {band:2d}: {gain / 1e6:.1f} MHz/V between the taps, trim code before the clip "
            f"{codes[32]} at N = 32 and {codes[31]} at N = 31")
    path = write_parameters(folder, parameters)
    log(f"wrote {path}")
    runs = [(f"cold_n{ratio}", {"scenario": "cold", "rate": ratio}, COLD_FIGURES) for ratio in RATIOS]
    runs += [(f"relock_n{ratio}", {"scenario": "relock", "rate": ratio}, RELOCK_FIGURES) for ratio in RATIOS]
    failure = None
    try:
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            results = list(pool.map(lambda run: run_model(binary, path, *run)[0], runs))
        cold = dict(zip(RATIOS, results[:len(RATIOS)]))
        model = model_figures(cold, results[len(RATIOS):])
    except (measure.MeasurementError, spice.SimulationError) as error:
        failure = error
    measured = measured_figures(parameters)

    figures, _ = calibration_sweep(fast, path, folder / "sweep")

    # a failed cold start or relock still fails the bench, after the sweep has been logged
    if failure is not None:
        log(f"the sweep gave {', '.join(f'{key} {value:g}' for key, value in figures.items())}")
        raise failure

    # the codes come from the trim's formula, the gains from the measured curves
    model.update((name, spread[name]) for name in ("trim_code_min", "trim_code_max"))
    measured.update((name, spread[name]) for name in ("trim_kv_min_mhz_per_v", "trim_kv_max_mhz_per_v"))
    model.update(figures)
    model["verilator_build_cpu_s"] = build_cpu
    measured["far_tables_cpu_s"] = parameters["far_cpu_s"]
    return measured, model


# Settling run against the model's step response
def settling_run(folder, fit, code, ratio, vdd, delay, capacitance, duration):
    divider_edge, refbuf_delay = loop.first_edges(folder / "first", fit, ratio, vdd, delay)

    # the reference leads at the PFD, so the divider starts behind by the step
    reference_delay = divider_edge - STEP_PS * 1e-12 - refbuf_delay
    deck = f"""settling run
{spice.includes()}
vsupply vdd 0 {vdd:g}
{loop.reference_source('ref_in', reference_delay, vdd)}
xref vdd 0 ref_in ref clklogic refbuf
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
xcp vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
xlf vctrl 0 loopfilter
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
{loop.control_sources(vdd, fit['band'], code, ratio)}
* stand-ins for the vco's bias input and its load on vctrl
rvco_bias ibias_vco 0 25k
rbuf_bias ibias_buf 0 25k
cref_load clklogic 0 5f
clockwin lockwin 0 5f
{loop.behavioural_oscillator(fit, ratio, vdd, delay)}
cdiv div 0 30f
cvaractor vctrl 0 {capacitance:.4g}
.ic v(vctrl)={fit['vctrl']:.6f}
* KLU took 8 % less CPU time than the sparse solver over 60 cycles at typical, and the phase
* error stayed within 0.4 ps of it (a probe of this deck, not kept)
.options method=trap klu
* The time step collapsed in refbuf at typical where a div edge met a ref edge; shunts of
* 1 Tohm and a gmin of 1e-11 S let it through.
.options rshunt=1e12 gmin=1e-11
.tran 20p {duration:.4e} 0 {loop.SETTLING_MAX_STEP:g}
.control
run
wrdata settling.txt v(ref) v(div) v(vctrl) i(vsupply)
.endc
.end
"""
    spice.run(deck, folder, "settling")
    stamps, waves = spice.read_wrdata(folder / "settling.txt", ["ref", "div", "vctrl", "supply"])
    reference_edges = measure.crossings(stamps, waves["ref"], vdd / 2, "rise")
    divider_edges = measure.crossings(stamps, waves["div"], vdd / 2, "rise")
    return stamps, waves, reference_edges, divider_edges


def cycle_errors(reference_edges, divider_edges):
    """Phase error at each reference cycle from the first, divider minus reference."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size < 2 or divider_edges.size < 2:
        raise measure.MeasurementError("too few edges for a phase-error trace")
    errors = measure.phase_errors(reference_edges, divider_edges)
    paired = reference_edges[np.argmin(np.abs(reference_edges[None, :] - divider_edges[:, None]), axis=1)]
    if paired[0] != reference_edges[0] or np.any(np.diff(paired) <= 0):
        raise measure.MeasurementError("the divider edges do not pair one to one with the reference edges")
    return errors


def settling_bench(folder, vdd, cycles_total):
    binary = build_model(folder)
    # the settling run is at N = 32, so only the bands the search can end on there get curves
    parameters = measure_blocks(folder / "blocks", vdd, ratios=(32,), sweep=False)
    return settling_compare(folder, vdd, parameters, cycles_total, binary)


def settling_compare(folder, vdd, parameters, cycles_total, binary):
    """Settling run at the model's trim, beside the model's step response from the same state."""
    ratio = 32
    path = write_parameters(folder, parameters)
    cold, _ = run_model(binary, path, "cold_n32", {"scenario": "cold", "rate": ratio}, COLD_FIGURES)
    if cold["cal_fail"] != 0:
        raise measure.MeasurementError("the model's calibration failed at N = 32")
    band, code = int(cold["band"]), int(cold["code"])
    if band not in parameters["vco"] or len(parameters["vco"][band]) < 2:
        raise measure.MeasurementError(f"the model ended on band {band}, which has no measured curve")
    fit = curve_fit(parameters["vco"], band, ratio)
    log(f"model trim: band {band}, code {code}; settling from vctrl {fit['vctrl']:.4f} V")

    # the pump's charge under pulses again, where the trim ended elsewhere than expected
    if code != parameters["pulse_code"] or band != parameters["search"][ratio]:
        parameters = dict(parameters, pulse_code=code, **pump_pulses(
            folder / "charge", vdd, code, fit["vctrl"], parameters["refbuf_delay_s"], parameters["icp"][code],
            parameters["pfd_overlap_s"]))
        path = write_parameters(folder, parameters, "model_params_trim.txt")

    # the transistor run, then the model's step from the same preset and the same first error
    stamps, waves, reference_edges, divider_edges = settling_run(
        folder / "settling", fit, code, ratio, vdd, parameters["divider_delay_s"], parameters["varactor_c_f"],
        cycles_total * REFERENCE_PERIOD)
    settling_errors = cycle_errors(reference_edges, divider_edges)
    _, trace = run_model(binary, path, "step",
                         {"scenario": "step", "rate": ratio, "band": band, "code": code,
                          "vctrl": f"{fit['vctrl']:.6f}", "step_ps": f"{settling_errors[0] * 1e12:.3f}",
                          "cycles": cycles_total}, [])
    if not trace:
        raise measure.MeasurementError("the model's step run printed no phase error")

    figures = loop.settling_figures(reference_edges, divider_edges, ratio)
    model_errors = np.array([value for _, value in trace]) * 1e-12
    figures["model_error_pct"] = model_error_pct(settling_errors, model_errors, settling_errors[0])
    figures["settling_vctrl_v"] = float(waves["vctrl"][-1])
    figures["preset_band"] = band
    figures["pump_code"] = code
    figures["kv_mhz_per_v"] = fit["kv_hz_per_v"] / 1e6
    figures["pump_offset_ps"] = parameters["pump_offset_s"] * 1e12
    figures["pump_turn_on_ps"] = parameters["pump_turn_on_s"] * 1e12
    (folder / "settling.json").write_text(json.dumps({
        "fit": fit, "code": code, "figures": figures,
        "settling_errors_ps": (settling_errors * 1e12).tolist(),
        "model_errors_ps": (model_errors * 1e12).tolist(),
        "trace": {"time": stamps[::10].tolist(), "vctrl": waves["vctrl"][::10].tolist(),
                  "reference_edges": reference_edges.tolist(), "divider_edges": divider_edges.tolist()}}))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def sweep_main(arguments):
    """The calibration sweep alone on a parameter file, outside signoff."""
    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        raise measure.MeasurementError(f"{parameters}: no such parameter file")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fast, build_cpu = build_verilator(folder)
    figures, _ = calibration_sweep(fast, parameters, folder, ratios=arguments.rates, ramp=not arguments.no_ramp)
    figures["verilator_build_cpu_s"] = build_cpu
    figures["cpu_s"] = spice.cpu_seconds()
    print(f"model: sweep on {parameters}, figures from the model; the ramps move the VCO table alone, "
          f"the pump, filter and detector keep the corner's values", flush=True)
    print_figures(figures)


def sweep_record(data, command, source):
    """A run record of a sweep's figures and every target's outcome, from the sweep.json it wrote."""
    outcomes = []
    for outcome in data["outcomes"]:
        row = {"n": outcome["ratio"], "share_pct": round(outcome["share"] * 100, 3),
               "target_ghz": round(outcome["target_hz"] / 1e9, 6), "band": outcome["band"], "code": outcome["code"],
               "locked": outcome["locked"], "cal_fail": outcome["cal_fail"], "lock_us": outcome["lock_us"],
               "vctrl_v": outcome["vctrl"], "needs_v": {f"{float(key):+.0f} C": round(value, 4)
                                                        for key, value in outcome["needs"].items()},
               "slack_mv": None if outcome["slack_v"] is None else round(outcome["slack_v"] * 1e3, 1),
               "passed": outcome["passed"], "reason": outcome["reason"]}
        if "ramp_events" in outcome:
            row.update(ramp_events=outcome["ramp_events"], ramp_headroom_mv=outcome["ramp_headroom_mv"])
        outcomes.append(row)
    return {"command": command, "source": source,
            "rule": "a target fails on no lock, cal_fail, a lock more than 10 ppm off, vctrl outside 0.25 V to "
                    "vdd - 0.25 V, or a far table asking vctrl outside that range in the chosen band; the ramps "
                    "count lock losses and reference cycles with vctrl outside it, the VCO table alone moving",
            "figures": data["figures"], "outcomes": outcomes}


def record_main(arguments):
    import record

    data = json.loads(Path(arguments.parameters).read_text())
    result = sweep_record(data, arguments.command, arguments.source)
    result.update(commit=record.commit(), finished=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
                  written_by="benches/model.py")
    target = ROOT / "runs" / f"{arguments.name}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    print(f"model: wrote {target.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="loop model bench and settling run")
    parser.add_argument("run", choices=["model", "settling", "sweep", "record"])
    parser.add_argument("parameters", nargs="?",
                        help="parameter file of the sweep run, or the sweep.json to record")
    parser.add_argument("--name", help="record name under runs/, for the record run")
    parser.add_argument("--command", help="the command that made the sweep, for the record run")
    parser.add_argument("--source", help="where the sweep's parameters came from, for the record run")
    parser.add_argument("--cycles", type=int, default=loop.SETTLING_CYCLES,
                        help="reference cycles of the settling run")
    parser.add_argument("--out", default="build/work/sweep", help="folder of the sweep run")
    parser.add_argument("--rates", type=int, nargs="+", default=list(RATIOS), choices=RATIOS,
                        help="rates of the sweep run")
    parser.add_argument("--no-ramp", action="store_true", help="cold starts alone in the sweep run")
    arguments = parser.parse_args()
    if arguments.run == "sweep":
        if not arguments.parameters:
            parser.error("the sweep run needs a parameter file")
        sweep_main(arguments)
        return
    if arguments.run == "record":
        if not (arguments.parameters and arguments.name and arguments.command and arguments.source):
            parser.error("the record run needs a sweep.json, --name, --command and --source")
        record_main(arguments)
        return
    if arguments.parameters:
        parser.error(f"the {arguments.run} run takes no parameter file")

    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder(arguments.run)
    if arguments.run == "model":
        measured, model = model_bench(folder, vdd)

        # the model's figures first, so that signoff's one-line summary holds them
        print_figures({"cpu_s": spice.cpu_seconds()})
        print("model: figures below come from the model; its temperature ramps move the VCO table alone, "
              "the pump, filter and detector keep the corner's values", flush=True)
        print_figures(model)
        print("model: figures below are measured on the blocks at this corner", flush=True)
        print_figures(measured)
    else:
        measured = settling_bench(folder, vdd, arguments.cycles)
        model = {"model_error_pct": measured.pop("model_error_pct")}
        print_figures(measured)
        print_figures({"cpu_s": spice.cpu_seconds()})
        print("model: the figure below compares the model's step response with the settling run", flush=True)
        print_figures(model)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, vco.OscillationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
