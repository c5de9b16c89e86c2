"""Phase noise and jitter arithmetic"""

import math
import re

import numpy as np

from laoclockgen.measure import MeasurementError

NODES = ("p", "n", "t")
FINE_POINTS = 720
SOURCES = ("vco", "pump", "filter", "reference", "divider")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def _finite(name, values, dimensions=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != dimensions or array.size == 0:
        raise MeasurementError(f"{name} must be a {dimensions}-dimensional array that is not empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


# Tuning gain as the model reads it
def tuning_gain(controls, frequencies, at):
    """Slope (Hz/V) at AT of a tuning curve, interpolated between the slopes at its segments' centres."""
    controls = _finite("control voltages", controls)
    frequencies = _finite("frequencies", frequencies)
    if controls.shape != frequencies.shape or controls.size < 2 or np.any(np.diff(controls) <= 0):
        raise MeasurementError("a tuning curve needs two or more rising control voltages, each with a frequency")
    if not math.isfinite(at):
        raise MeasurementError(f"no gain at {at} V")
    centres = (controls[1:] + controls[:-1]) / 2
    slopes = np.diff(frequencies) / np.diff(controls)
    return float(np.interp(at, centres, slopes))


# Phase shift left by each kick
def kick_response(free_edges, kicked_edges, kicks, settle, guard):
    """Phase of each kick within the cycle and the phase shift it leaves, from two copies of an oscillator.

    FREE_EDGES and KICKED_EDGES are the rising zero crossings of an untouched copy and of one that
    takes a charge at each time in KICKS. The shift is read between SETTLE after a kick and GUARD
    before the next one, as the kicked copy's lead in radians (positive when its edges come early).
    Returns (phase in cycles from the free copy's rising edge, shift in rad) for each kick.
    """
    free_edges = _finite("free edges", free_edges)
    kicked_edges = _finite("kicked edges", kicked_edges)
    kicks = _finite("kick times", kicks)
    if np.any(np.diff(free_edges) <= 0) or np.any(np.diff(kicked_edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("edges and kicks must rise strictly")
    if not 0 <= guard < settle:
        raise MeasurementError("the settling time must exceed the guard before the next kick")
    spacing = np.diff(kicks)
    if kicks.size < 2 or spacing.min() <= settle + guard:
        raise MeasurementError("need two or more kicks, spaced wider than the settling time and guard")
    period = float(np.median(np.diff(free_edges)))

    def lead(start, stop):
        inside = free_edges[(free_edges >= start) & (free_edges <= stop)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        index = np.searchsorted(kicked_edges, inside)
        above = kicked_edges[np.clip(index, 0, kicked_edges.size - 1)]
        below = kicked_edges[np.clip(index - 1, 0, kicked_edges.size - 1)]
        nearest = np.where(np.abs(inside - below) <= np.abs(inside - above), below, above)
        offsets = inside - nearest
        if np.max(np.abs(offsets)) > period / 4:
            raise MeasurementError(f"the kicked copy is more than a quarter period off near {start * 1e9:.3f} ns")
        return 2 * np.pi * float(np.mean(offsets)) / period

    # the window before the first kick is as long as the others
    width = float(spacing.min()) - settle - guard
    before = lead(kicks[0] - guard - width, kicks[0] - guard)
    stops = np.append(kicks[1:], kicks[-1] + spacing.min()) - guard
    if stops[-1] > free_edges[-1] or stops[-1] > kicked_edges[-1]:
        raise MeasurementError("the run ends before the last kick has settled")
    leads = np.array([lead(kick + settle, stop) for kick, stop in zip(kicks, stops)])
    shifts = np.diff(np.concatenate(([before], leads)))

    # phase of each kick after the free copy's last rising edge
    previous = np.searchsorted(free_edges, kicks) - 1
    if np.any(previous < 0):
        raise MeasurementError("a kick comes before the free copy's first edge")
    phases = ((kicks - free_edges[previous]) / period) % 1.0
    return phases, shifts


# Impulse sensitivity
class Sensitivity:
    """Phase shift per unit charge (rad/C) at sampled phases of the cycle, periodic in one cycle."""

    def __init__(self, phases, values):
        phases = _finite("ISF phases", phases)
        values = _finite("ISF values", values)
        if phases.shape != values.shape or phases.size < 4:
            raise MeasurementError("an ISF needs four or more phases, each with a value")
        if np.any((phases < 0) | (phases >= 1)):
            raise MeasurementError("ISF phases must lie in [0, 1) cycles")
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]
        if np.any(np.diff(self.phases) <= 0):
            raise MeasurementError("two kicks fell on the same phase")
        gaps = np.diff(np.concatenate((self.phases, [self.phases[0] + 1])))
        if gaps.max() > 0.25:
            raise MeasurementError(f"the kicks leave {gaps.max():.2f} of a cycle unsampled")

        # a Fourier series through the samples, with as many harmonics as they carry
        self.harmonics = (self.phases.size - 1) // 2
        self.coefficients = np.linalg.lstsq(self._basis(self.phases), self.values, rcond=None)[0]

    def _basis(self, phases):
        angle = 2 * np.pi * np.asarray(phases, dtype=float)[:, None] * np.arange(1, self.harmonics + 1)
        return np.concatenate((np.ones((angle.shape[0], 1)), np.cos(angle), np.sin(angle)), axis=1)

    def at(self, phases):
        phases = np.asarray(phases, dtype=float)
        return (self._basis(phases.ravel()) @ self.coefficients).reshape(phases.shape)

    def rms(self):
        grid = uniform_phases()
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    def dc(self):
        return float(np.mean(self.at(uniform_phases())))


def uniform_phases(points=FINE_POINTS):
    return np.arange(points) / points


def periodic_interp(phases, values, query):
    """Linear interpolation of VALUES (first axis along PHASES, in cycles) that wraps at one cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or values.shape[0] != phases.size or phases.size < 2:
        raise MeasurementError("periodic interpolation needs two or more phases with a value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    stacked = np.concatenate((values[-1:], values, values[:1]))
    query = np.asarray(query, dtype=float) % 1.0
    flat = stacked.reshape(stacked.shape[0], -1)
    result = np.stack([np.interp(query, extended, column) for column in flat.T], axis=-1)
    return result.reshape(query.shape + values.shape[1:])


# Node noise from .noise runs
def cross_spectra(auto, differences):
    """Real cross-spectral matrices of node currents from the PSD of each node and of each pair difference.

    AUTO maps a node to its PSD (array), DIFFERENCES maps 'jk' to the PSD of i_j - i_k. Returns an
    array (..., len(NODES), len(NODES)) with S_jk = (S_jj + S_kk - S_j-k) / 2.
    """
    missing = [node for node in NODES if node not in auto]
    missing += [a + b for index, a in enumerate(NODES) for b in NODES[index + 1:] if a + b not in differences]
    if missing:
        raise MeasurementError(f"no noise spectrum for {', '.join(missing)}")
    shapes = {np.shape(value) for value in list(auto.values()) + list(differences.values())}
    if len(shapes) != 1:
        raise MeasurementError("the node noise spectra differ in length")
    shape = shapes.pop()
    matrix = np.zeros(shape + (len(NODES), len(NODES)))
    for j, a in enumerate(NODES):
        values = np.asarray(auto[a], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"the noise of node {a} is negative or not finite")
        matrix[..., j, j] = values
    for j, a in enumerate(NODES):
        for k in range(j + 1, len(NODES)):
            values = np.asarray(differences[a + NODES[k]], dtype=float)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise MeasurementError(f"the noise of {a} - {NODES[k]} is negative or not finite")
            matrix[..., j, k] = matrix[..., k, j] = (matrix[..., j, j] + matrix[..., k, k] - values) / 2
    return matrix


def vco_phase_noise(offsets, sensitivities, bias_phases, white, spectra):
    """Single-sided phase noise (rad^2/Hz) of a free-running oscillator from its ISF and bias-point noise.

    SENSITIVITIES holds a Sensitivity for each of NODES. At each of the bias points (phases in
    BIAS_PHASES) WHITE is the cross-spectral matrix of the node currents near the carrier, and
    SPECTRA[k, f] that at each offset. The white part is averaged with the ISF over the cycle
    (its rms), and the noise at an offset above the white level is taken through the ISF's value
    at DC, each node weighted by the square root of its own noise over the cycle and the nodes
    combined with the correlation of their averaged spectra. Returns (white part, low-frequency part).
    """
    offsets = _finite("offsets", offsets)
    bias_phases = _finite("bias phases", bias_phases)
    white = np.asarray(white, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    count, size = bias_phases.size, len(NODES)
    if white.shape != (count, size, size):
        raise MeasurementError(f"white noise must be {count} matrices of {size} nodes, not {white.shape}")
    if spectra.shape != (count, offsets.size, size, size):
        raise MeasurementError(f"noise spectra must be {(count, offsets.size, size, size)}, not {spectra.shape}")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(spectra))):
        raise MeasurementError("a noise spectrum holds a value that is not finite")
    if np.any(offsets <= 0):
        raise MeasurementError("offsets must be positive")
    missing = [node for node in NODES if node not in sensitivities]
    if missing:
        raise MeasurementError(f"no ISF for node {', '.join(missing)}")

    grid = uniform_phases()
    isf = np.stack([sensitivities[node].at(grid) for node in NODES], axis=1)
    white_grid = periodic_interp(bias_phases, white, grid)
    weighted = np.einsum("mj,mjk,mk->m", isf, white_grid, isf)
    white_part = float(np.mean(weighted)) / (2 * np.pi * offsets) ** 2

    excess = periodic_interp(bias_phases, spectra - white[:, None], grid)
    diagonal = np.clip(np.diagonal(excess, axis1=2, axis2=3), 0, None)
    dc = np.mean(isf[:, None, :] * np.sqrt(diagonal), axis=0)
    average = np.mean(excess, axis=0)
    scale = np.sqrt(np.clip(np.diagonal(average, axis1=1, axis2=2), 0, None))
    product = scale[:, :, None] * scale[:, None, :]
    correlation = np.where(product > 0, average / np.where(product > 0, product, 1), 0.0)
    correlation = np.clip(correlation, -1, 1)
    index = np.arange(size)
    correlation[:, index, index] = 1.0
    low = np.clip(np.einsum("fj,fjk,fk->f", dc, correlation, dc), 0, None)
    return white_part, low / (2 * np.pi * offsets) ** 2


def control_phase_noise(offsets, gain_hz_per_v, voltage_psd):
    """Phase noise (rad^2/Hz) of a voltage noise VOLTAGE_PSD (V^2/Hz) on a control input of GAIN Hz/V."""
    offsets = _finite("offsets", offsets)
    voltage_psd = _finite("control noise", voltage_psd)
    if voltage_psd.shape != offsets.shape or np.any(voltage_psd < 0) or np.any(offsets <= 0):
        raise MeasurementError("the control noise needs a value that is not negative at each positive offset")
    return gain_hz_per_v ** 2 * voltage_psd / offsets ** 2


def duty_scaled(on, off, duty):
    """PSD of a noise that takes ON for a share DUTY of each cycle and OFF for the rest."""
    on = _finite("noise while on", on)
    off = _finite("noise while off", off)
    if on.shape != off.shape or np.any(on < 0) or np.any(off < 0):
        raise MeasurementError("the pump noise must be two spectra of equal length that are not negative")
    if not 0 < duty < 1:
        raise MeasurementError(f"a duty of {duty} is not between 0 and 1")
    return duty * on + (1 - duty) * off


# Edge jitter of switching stages
def edge_jitter(sigma_v, slew):
    """RMS edge jitter (s) of a node with SIGMA_V (V rms) of noise, crossing its threshold at SLEW (V/s, magnitude)."""
    for name, value in (("noise voltage", sigma_v), ("slew", slew)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"the {name} is missing or not finite ({value})")
    if sigma_v < 0 or slew <= 0:
        raise MeasurementError(f"an edge needs a noise voltage that is not negative and a positive slew, "
                               f"not {sigma_v} V and {slew} V/s")
    return sigma_v / slew


def sampled_phase_noise(sigma_t, reference_hz):
    """Single-sided phase noise (rad^2/Hz, up to REFERENCE_HZ / 2) of an edge sampled once a cycle with
    SIGMA_T (s rms) of white jitter, so that it integrates to (2 pi fref sigma_t)^2 over that band."""
    if sigma_t is None or not math.isfinite(sigma_t) or sigma_t < 0:
        raise MeasurementError(f"edge jitter {sigma_t} is not an rms time")
    if reference_hz is None or not math.isfinite(reference_hz) or reference_hz <= 0:
        raise MeasurementError(f"reference frequency {reference_hz} is not positive")
    return 2 * (2 * math.pi * reference_hz * sigma_t) ** 2 / reference_hz


def windowed_noise(frequency, voltage_psd, impedance, window):
    """Node voltage noise (V^2/Hz) as an edge of duration WINDOW (s) sees it.

    A node held at its threshold turns a slow current noise into voltage on its whole output
    resistance, while an edge integrates it only over its window. Below 1 / (2 pi WINDOW) the
    noise is therefore scaled by |Z(f_window) / Z(f)|^2, Z being the node's impedance (ohm, magnitude).
    """
    frequency = _finite("frequency", frequency)
    voltage_psd = _finite("voltage noise", voltage_psd)
    impedance = _finite("node impedance", impedance)
    if frequency.shape != voltage_psd.shape or frequency.shape != impedance.shape or frequency.size < 2:
        raise MeasurementError("the node noise and impedance need one value at each of two or more frequencies")
    if np.any(impedance <= 0) or np.any(voltage_psd < 0):
        raise MeasurementError("a node impedance must be positive and a noise PSD not negative")
    if window is None or not math.isfinite(window) or window <= 0:
        raise MeasurementError(f"edge window {window} is not a positive time")
    corner = 1 / (2 * math.pi * window)
    if not frequency[0] < corner < frequency[-1]:
        raise MeasurementError(f"the edge window's {corner:g} Hz lies outside the node noise sweep")
    limit = interpolate_loglog(frequency, impedance, [corner])[0]
    scale = np.where(frequency < corner, np.minimum(1.0, (limit / impedance) ** 2), 1.0)
    return voltage_psd * scale


def edge_phase_noise(frequency, voltage_psd, slew, reference_hz, offsets):
    """Phase noise (rad^2/Hz) at OFFSETS of an edge sampled once a reference cycle, from the node's
    voltage noise VOLTAGE_PSD (V^2/Hz, single-sided, at FREQUENCY) at its threshold and its SLEW (V/s).

    Noise below half the reference frequency (flicker included) keeps its own spectrum, and the rest,
    up past the node's pole, folds into a white floor across that band. Returns (phase noise, jitter
    of the whole spectrum in s rms).
    """
    frequency = _finite("frequency", frequency)
    voltage_psd = _finite("voltage noise", voltage_psd)
    offsets = _finite("offsets", offsets)
    if frequency.shape != voltage_psd.shape or frequency.size < 2:
        raise MeasurementError("the node noise needs one value at each of two or more frequencies")
    if np.any(voltage_psd < 0):
        raise MeasurementError("a voltage noise PSD cannot be negative")
    nyquist = reference_hz / 2 if reference_hz and math.isfinite(reference_hz) and reference_hz > 0 else None
    if nyquist is None:
        raise MeasurementError(f"reference frequency {reference_hz} is not positive")
    if not frequency[0] < nyquist < frequency[-1]:
        raise MeasurementError(f"the node noise covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not both sides of {nyquist:g} Hz")
    if offsets.max() > nyquist or offsets.min() < frequency[0]:
        raise MeasurementError(f"offsets from {offsets.min():g} to {offsets.max():g} Hz lie outside "
                               f"{frequency[0]:g} to {nyquist:g} Hz")
    total = integrate_powerlaw(frequency, voltage_psd, frequency[0], frequency[-1])
    above = integrate_powerlaw(frequency, voltage_psd, nyquist, frequency[-1])
    sigma_t = edge_jitter(math.sqrt(total), slew)
    below = interpolate_loglog(frequency, np.clip(voltage_psd, 1e-300, None), offsets)
    timing = (below + 2 * above / reference_hz) / slew ** 2
    return (2 * math.pi * reference_hz) ** 2 * timing, sigma_t


# Loop transfer functions
class Loop:
    """Charge-pump loop with a series R, C1 and a shunt C2 on vctrl, as the model computes it.

    ICP in A (the pump's gain under pulses at the trimmed code), KV in Hz/V, DELAY in s of sampling
    delay (half a reference period, or 0).
    """

    def __init__(self, icp, kv, ratio, resistance, c1, c2, delay=0.0):
        values = {"icp": icp, "kv": kv, "ratio": ratio, "resistance": resistance, "c1": c1, "c2": c2}
        for name, value in values.items():
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"loop parameter {name} is missing or not positive ({value})")
        if delay is None or not math.isfinite(delay) or delay < 0:
            raise MeasurementError(f"loop delay {delay} is not a time")
        self.icp, self.kv, self.ratio = icp, kv, ratio
        self.resistance, self.c1, self.c2, self.delay = resistance, c1, c2, delay

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.resistance * self.c1) / (s * total * (1 + s * self.resistance * series))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kv * self.impedance(frequency) * np.exp(-s * self.delay) / (self.ratio * s)

    def vco(self, frequency):
        """Output phase over the VCO's own phase: the high-pass 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def in_band(self, frequency):
        """Output phase over a phase at the detector's input: N G / (1 + G)."""
        gain = self.open_loop(frequency)
        return self.ratio * gain / (1 + gain)

    def pump(self, frequency):
        """Output phase (rad) over a current (A) into vctrl: Z 2 pi Kv / s / (1 + G)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.impedance(frequency) * 2 * np.pi * self.kv / s * self.vco(frequency)

    def control(self, frequency):
        """Output phase (rad) over a voltage (V) on vctrl: 2 pi Kv / s / (1 + G)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * self.kv / s * self.vco(frequency)

    def bandwidth(self):
        """Open-loop unity-gain frequency in Hz."""
        low, high = math.log(1e3), math.log(1e10)
        for _ in range(200):
            middle = (low + high) / 2
            if abs(self.open_loop(math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)


# Spectra and integration
def interpolate_loglog(frequency, values, query):
    """VALUES (positive) at QUERY, linear in log-log between the points of FREQUENCY."""
    frequency = _finite("frequency", frequency)
    values = _finite("values", values)
    query = _finite("query", query)
    if frequency.shape != values.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a spectrum needs two or more rising frequencies with a value each")
    if np.any(values <= 0) or np.any(frequency <= 0):
        raise MeasurementError("a spectrum must be positive to interpolate in log-log")
    if query.min() < frequency[0] * (1 - 1e-9) or query.max() > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not {query.min():g} to {query.max():g} Hz")
    return np.exp(np.interp(np.log(query), np.log(frequency), np.log(values)))


def integrate_powerlaw(frequency, psd, low, high):
    """Integral of PSD from LOW to HIGH, each segment taken as a power law between its points."""
    frequency = _finite("frequency", frequency)
    psd = _finite("PSD", psd)
    if frequency.shape != psd.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the PSD needs one value at each of a rising set of frequencies")
    if np.any(psd < 0):
        raise MeasurementError("a PSD cannot be negative")
    if not (0 < low < high) or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is not inside the PSD's "
                               f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    edges = np.unique(np.clip(np.concatenate(([low, high], frequency)), low, high))
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(np.clip(psd, 1e-300, None))))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def jitter_seconds(frequency, phase_psd, carrier, low, high):
    """RMS jitter (s) of a single-sided phase noise PSD (rad^2/Hz) integrated from LOW to HIGH."""
    if not carrier > 0:
        raise MeasurementError("the carrier frequency must be positive")
    return math.sqrt(integrate_powerlaw(frequency, phase_psd, low, high)) / (2 * math.pi * carrier)


def ssb_dbc(phase_psd):
    """L(f) in dBc/Hz of a single-sided phase PSD in rad^2/Hz."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(phase_psd <= 0) or not np.all(np.isfinite(phase_psd)):
        raise MeasurementError("a phase noise level must be positive and finite")
    return 10 * np.log10(phase_psd / 2)


def root_sum_square(parts):
    """Total of uncorrelated parts, each an rms value."""
    parts = list(parts)
    if not parts or any(part is None or not math.isfinite(part) or part < 0 for part in parts):
        raise MeasurementError("jitter parts must be rms values that are finite and not negative")
    return math.sqrt(sum(part ** 2 for part in parts))


# Noise contributors
DEVICE_LINE = re.compile(r"^\s*onoise_(.+?)\s*=\s*(\S+)\s*$")


def device_shares(text):
    """(instance, % of the output noise power) of each device, largest first, from ngspice's printout
    of a noise summary, one 'onoise_NAME = density' line a vector."""
    values = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2)) ** 2
        except ValueError:
            raise MeasurementError(f"garbled noise line: {line!r}") from None
    total = values.pop("spectrum", None)
    if total is None or not math.isfinite(total) or total <= 0:
        raise MeasurementError("the noise summary holds no positive onoise_spectrum")
    if not values or not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("the noise summary holds no device, or a value that is not finite")

    # a device's own vector is the one that no other name extends with its parts
    shares = {}
    for name in values:
        if any(character == "_" and name[:index] in values for index, character in enumerate(name)):
            continue
        parts = name.split(".")
        if len(parts[0]) == 1:
            parts = parts[1:]
        instance = ".".join(parts[:-1] if len(parts) > 2 else parts)
        shares[instance] = shares.get(instance, 0.0) + 100 * values[name] / total
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)


# Budget table
def read_figures(text):
    """Figures of 'name = value' lines; a garbled value on such a line fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled figure line: {line!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"a figure that is not finite: {line!r}")
        figures[match.group(1)] = value
    return figures


def budget_rows(figures, limit_ps):
    """(source, jitter in ps, share of the total's square in %) for each source, largest first,
    then the total and its margin to LIMIT_PS."""
    names = [f"{source}_ps" for source in SOURCES]
    missing = [name for name in names + ["jitter_ps"] if name not in figures]
    if missing:
        raise MeasurementError(f"the noise bench printed no {', '.join(missing)}")
    total = figures["jitter_ps"]
    if not total > 0:
        raise MeasurementError(f"total jitter {total} ps is not positive")
    parts = {source: figures[f"{source}_ps"] for source in SOURCES}
    if abs(root_sum_square(parts.values()) - total) > 0.01 * total:
        raise MeasurementError(f"the parts add up to {root_sum_square(parts.values()):.4f} ps, "
                               f"not the total {total:.4f} ps")
    rows = sorted(((source, value, 100 * value ** 2 / total ** 2) for source, value in parts.items()),
                  key=lambda row: row[1], reverse=True)
    return rows, total, limit_ps - total


def largest_source(figures):
    """Name of the source with the largest jitter part."""
    rows, _, _ = budget_rows(figures, math.inf)
    return rows[0][0]
