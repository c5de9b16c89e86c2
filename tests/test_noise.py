"""Phase noise and jitter arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import budget  # noqa: E402
import jitter  # noqa: E402
from laoclockgen import noise, spice  # noqa: E402
from laoclockgen.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 5e9
LOW, HIGH = 10e3, 40e6


def white_jitter(level_dbc):
    """RMS jitter in s of a flat L(f) from LOW to HIGH at CARRIER, by hand."""
    return math.sqrt(2 * 10 ** (level_dbc / 10) * (HIGH - LOW)) / (2 * math.pi * CARRIER)


# integration

def test_white_phase_noise_integrates_to_known_jitter():
    print("white -120 dBc/Hz from 10 kHz to 40 MHz at 5 GHz")
    grid = np.geomspace(1e3, 1e8, 11)
    psd = np.full_like(grid, 2e-12)
    jitter = noise.jitter_seconds(grid, psd, CARRIER, LOW, HIGH)
    assert jitter == pytest.approx(white_jitter(-120), rel=0.01)
    assert jitter == pytest.approx(284.7e-15, rel=0.01)
    doubled = noise.jitter_seconds(grid, 2 * psd, CARRIER, LOW, HIGH)
    assert doubled == pytest.approx(math.sqrt(2) * jitter, rel=1e-6)


def test_one_over_f_squared_integrates_exactly_on_a_coarse_grid():
    grid = np.geomspace(1e3, 1e8, 6)
    psd = 1e2 / grid ** 2
    assert noise.integrate_powerlaw(grid, psd, LOW, HIGH) == pytest.approx(1e2 * (1 / LOW - 1 / HIGH), rel=1e-9)
    flicker = 1e-6 / grid
    assert noise.integrate_powerlaw(grid, flicker, LOW, HIGH) == pytest.approx(1e-6 * math.log(HIGH / LOW),
                                                                               rel=1e-9)


def test_integration_refuses_a_band_outside_the_spectrum_or_a_negative_psd():
    grid = np.geomspace(1e5, 1e8, 5)
    with pytest.raises(MeasurementError):
        noise.integrate_powerlaw(grid, np.ones(5), LOW, HIGH)
    grid = np.geomspace(1e3, 1e8, 5)
    with pytest.raises(MeasurementError):
        noise.integrate_powerlaw(grid, np.array([1, 1, -1, 1, 1.0]), LOW, HIGH)
    with pytest.raises(MeasurementError):
        noise.integrate_powerlaw(grid, np.array([1, 1, np.nan, 1, 1.0]), LOW, HIGH)
    with pytest.raises(MeasurementError):
        noise.jitter_seconds(grid, np.ones(5), 0, LOW, HIGH)


def test_ssb_level_is_half_the_phase_psd():
    assert noise.ssb_dbc([2e-12])[0] == pytest.approx(-120)
    assert noise.ssb_dbc([2e-10])[0] == pytest.approx(-100)
    with pytest.raises(MeasurementError):
        noise.ssb_dbc([0.0])


def test_loglog_interpolation_follows_a_power_law_and_refuses_to_extrapolate():
    grid = np.array([1e4, 1e6])
    values = np.array([1e-8, 1e-12])
    assert noise.interpolate_loglog(grid, values, [1e5])[0] == pytest.approx(1e-10)
    with pytest.raises(MeasurementError):
        noise.interpolate_loglog(grid, values, [1e7])
    with pytest.raises(MeasurementError):
        noise.interpolate_loglog(grid, np.array([1e-8, 0.0]), [1e5])


def test_root_sum_square_of_parts():
    assert noise.root_sum_square([0.3, 0.4]) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        noise.root_sum_square([])
    with pytest.raises(MeasurementError):
        noise.root_sum_square([0.3, float("nan")])


# impulse sensitivity

def sampled(function, count=20, start=0.013):
    phases = (start + np.arange(count) / count) % 1
    return noise.Sensitivity(phases, function(phases))


def test_sinusoidal_isf_has_known_rms_and_no_dc():
    print("ISF of amplitude 0.8 rad/pC sampled at 20 phases")
    amplitude = 0.8e12
    isf = sampled(lambda phase: amplitude * np.sin(2 * np.pi * phase + 0.4))
    assert isf.rms() == pytest.approx(amplitude / math.sqrt(2), rel=0.01)
    assert abs(isf.dc()) < 0.01 * amplitude
    shifted = sampled(lambda phase: 0.3e12 + amplitude * np.sin(2 * np.pi * phase))
    assert shifted.dc() == pytest.approx(0.3e12, rel=0.01)
    assert shifted.rms() == pytest.approx(math.sqrt(0.3e12 ** 2 + amplitude ** 2 / 2), rel=0.01)


def test_isf_refuses_too_few_kicks_a_gap_or_a_repeated_phase():
    with pytest.raises(MeasurementError):
        noise.Sensitivity([0.1, 0.4, 0.7], [1, 2, 3])
    with pytest.raises(MeasurementError):
        noise.Sensitivity([0.0, 0.1, 0.2, 0.3, 0.4], [1, 2, 3, 4, 5])
    with pytest.raises(MeasurementError):
        noise.Sensitivity([0.0, 0.2, 0.2, 0.4, 0.6, 0.8], [1, 2, 3, 4, 5, 6])
    with pytest.raises(MeasurementError):
        noise.Sensitivity([0.0, 0.25, 0.5, 0.75], [1, 2, np.nan, 4])
    with pytest.raises(MeasurementError):
        noise.Sensitivity([0.0, 0.25, 0.5, 1.25], [1, 2, 3, 4])


def test_periodic_interpolation_wraps_at_one_cycle():
    values = noise.periodic_interp([0.25, 0.75], np.array([1.0, 3.0]), [0.0, 0.5, 0.99, 1.25])
    assert values == pytest.approx([2.0, 2.0, 3.0 - 2 * 0.48, 1.0])


def kicked_edges(period, kicks, shifts, count):
    """Free and kicked rising edges: each kick at KICKS advances the kicked copy by its shift (rad)."""
    free = 0.37e-12 + period * np.arange(count)
    advance = np.zeros(count)
    for time, shift in zip(kicks, shifts):
        advance[free > time] += shift
    return free, free - advance / (2 * np.pi) * period


def test_kick_response_reads_each_shift_and_its_sign():
    print("three kicks of +2, -1 and +0.5 mrad")
    period = 200e-12
    kicks = np.array([2.03e-9, 5.25e-9, 8.48e-9])
    shifts = np.array([2e-3, -1e-3, 0.5e-3])
    free, kicked = kicked_edges(period, kicks, shifts, 60)
    phases, measured = noise.kick_response(free, kicked, kicks, settle=1.0e-9, guard=0.05e-9)
    assert measured == pytest.approx(shifts, abs=1e-9)
    assert phases == pytest.approx(((kicks - 0.37e-12) / period) % 1, abs=1e-9)

    # a copy that lags reads as a negative shift
    _, lagging = kicked_edges(period, kicks, -shifts, 60)
    assert noise.kick_response(free, lagging, kicks, 1.0e-9, 0.05e-9)[1] == pytest.approx(-shifts, abs=1e-9)


def test_kick_response_refuses_a_short_run_or_crowded_kicks():
    period = 200e-12
    kicks = np.array([2.03e-9, 5.25e-9])
    free, kicked = kicked_edges(period, kicks, [1e-3, 1e-3], 40)
    with pytest.raises(MeasurementError):
        noise.kick_response(free, kicked, kicks, settle=1.0e-9, guard=0.05e-9)
    free, kicked = kicked_edges(period, kicks, [1e-3, 1e-3], 60)
    with pytest.raises(MeasurementError):
        noise.kick_response(free, kicked, kicks, settle=3.5e-9, guard=0.05e-9)
    with pytest.raises(MeasurementError):
        noise.kick_response(free, kicked[::-1], kicks, settle=1.0e-9, guard=0.05e-9)
    garbled = kicked.copy()
    garbled[20] = np.nan
    with pytest.raises(MeasurementError):
        noise.kick_response(free, garbled, kicks, settle=1.0e-9, guard=0.05e-9)


# node noise and the oscillator's phase noise

def test_cross_spectra_from_pair_differences():
    print("i_p = a + b, i_n = c - b, i_t = a")
    a, b, c = 1.0, 2.0, 3.0
    auto = {"p": a + b, "n": c + b, "t": a}
    differences = {"pn": a + 4 * b + c, "pt": b, "nt": c + b + a}
    matrix = noise.cross_spectra({key: np.array([value]) for key, value in auto.items()},
                                 {key: np.array([value]) for key, value in differences.items()})[0]
    assert matrix == pytest.approx(np.array([[a + b, -b, a], [-b, c + b, 0.0], [a, 0.0, a]]))


def test_cross_spectra_refuse_a_missing_pair_or_a_negative_density():
    auto = {"p": np.ones(2), "n": np.ones(2), "t": np.ones(2)}
    with pytest.raises(MeasurementError):
        noise.cross_spectra(auto, {"pn": np.ones(2), "pt": np.ones(2)})
    with pytest.raises(MeasurementError):
        noise.cross_spectra(dict(auto, t=-np.ones(2)), {"pn": np.ones(2), "pt": np.ones(2), "nt": np.ones(2)})


def flat_isf(values):
    return {node: noise.Sensitivity(np.arange(8) / 8, np.full(8, value)) for node, value in zip(noise.NODES, values)}


def test_white_noise_takes_the_rms_isf():
    print("white noise on node p with a sinusoidal ISF")
    offsets = np.array([1e5, 1e6])
    amplitude = 0.4e12
    sensitivities = flat_isf([0.0, 0.0, 0.0])
    sensitivities["p"] = sampled(lambda phase: amplitude * np.sin(2 * np.pi * phase))
    bias = np.arange(4) / 4
    white = np.zeros((4, 3, 3))
    white[:, 0, 0] = 1e-22
    spectra = np.repeat(white[:, None], offsets.size, axis=1)
    white_part, low_part = noise.vco_phase_noise(offsets, sensitivities, bias, white, spectra)
    assert white_part * (2 * np.pi * offsets) ** 2 == pytest.approx(1e-22 * amplitude ** 2 / 2, rel=0.01)
    assert low_part == pytest.approx(0, abs=1e-30)


def test_low_frequency_noise_takes_the_dc_isf():
    offsets = np.array([1e5, 1e6])
    sensitivities = flat_isf([0.0, 0.0, 0.15e12])
    bias = np.arange(4) / 4
    white = np.zeros((4, 3, 3))
    white[:, 2, 2] = 1e-21
    spectra = np.repeat(white[:, None], offsets.size, axis=1)
    spectra[:, :, 2, 2] += np.array([4e-18, 1e-18])
    white_part, low_part = noise.vco_phase_noise(offsets, sensitivities, bias, white, spectra)
    assert low_part * (2 * np.pi * offsets) ** 2 == pytest.approx(0.15e12 ** 2 * np.array([4e-18, 1e-18]), rel=1e-6)
    assert white_part * (2 * np.pi * offsets) ** 2 == pytest.approx(0.15e12 ** 2 * 1e-21, rel=1e-6)


@pytest.mark.parametrize("sign, expected", [(-1, 0.0), (1, 4.0)])
def test_correlated_nodes_combine_with_their_sign(sign, expected):
    print("one source between nodes p and t, both with the same DC ISF")
    offsets = np.array([1e6])
    sensitivities = flat_isf([0.1e12, 0.0, 0.1e12])
    bias = np.arange(4) / 4
    white = np.zeros((4, 3, 3))
    spectra = np.zeros((4, 1, 3, 3))
    spectra[:, 0, 0, 0] = spectra[:, 0, 2, 2] = 1e-18
    spectra[:, 0, 0, 2] = spectra[:, 0, 2, 0] = sign * 1e-18
    _, low_part = noise.vco_phase_noise(offsets, sensitivities, bias, white, spectra)
    assert low_part[0] * (2 * np.pi * 1e6) ** 2 == pytest.approx(expected * 0.1e12 ** 2 * 1e-18, rel=1e-6, abs=1e-6)


def test_phase_noise_refuses_missing_nodes_or_misshaped_spectra():
    offsets = np.array([1e6])
    bias = np.arange(4) / 4
    white = np.zeros((4, 3, 3))
    spectra = np.zeros((4, 1, 3, 3))
    partial = flat_isf([1.0, 1.0, 1.0])
    del partial["t"]
    with pytest.raises(MeasurementError):
        noise.vco_phase_noise(offsets, partial, bias, white, spectra)
    with pytest.raises(MeasurementError):
        noise.vco_phase_noise(offsets, flat_isf([1.0, 1.0, 1.0]), bias, white[:3], spectra)
    spectra[1, 0, 1, 1] = np.nan
    with pytest.raises(MeasurementError):
        noise.vco_phase_noise(offsets, flat_isf([1.0, 1.0, 1.0]), bias, white, spectra)


def test_control_noise_is_kv_squared_over_f_squared():
    offsets = np.array([1e5, 1e6])
    assert noise.control_phase_noise(offsets, 150e6, np.full(2, 1e-16)) == pytest.approx(
        (150e6) ** 2 * 1e-16 / offsets ** 2)
    with pytest.raises(MeasurementError):
        noise.control_phase_noise(offsets, 150e6, np.array([1e-16]))


def test_duty_weights_the_on_and_off_noise():
    assert noise.duty_scaled([1e-20], [1e-26], 0.05)[0] == pytest.approx(0.05e-20 + 0.95e-26)
    with pytest.raises(MeasurementError):
        noise.duty_scaled([1e-20], [1e-26], 1.2)
    with pytest.raises(MeasurementError):
        noise.duty_scaled([1e-20], [-1e-26], 0.05)


def test_tuning_gain_interpolates_the_segment_slopes():
    controls = np.linspace(0.25, 0.95, 8)
    frequencies = 4.9e9 + 150e6 * controls - 80e6 * controls ** 2
    assert noise.tuning_gain(controls, frequencies, 0.6) == pytest.approx(150e6 - 160e6 * 0.6, rel=1e-9)
    assert noise.tuning_gain(controls, frequencies, 0.2) == pytest.approx(
        (frequencies[1] - frequencies[0]) / (controls[1] - controls[0]))
    with pytest.raises(MeasurementError):
        noise.tuning_gain(controls[::-1], frequencies, 0.6)


# loop

def architecture_loop(delay=0.0):
    return noise.Loop(144e-6, 180e6, 32, 16.5e3, 19.3e-12, 1.28e-12, delay)


def test_loop_bandwidth_of_the_architecture():
    assert architecture_loop().bandwidth() == pytest.approx(2.0e6, rel=0.05)


def test_in_band_gain_is_n_and_the_vco_high_pass_is_one_far_out():
    print("N G / (1 + G) and 1 / (1 + G) at 100 Hz and 2 GHz")
    loop = architecture_loop(delay=3.2e-9)
    assert abs(loop.in_band(100.0)) == pytest.approx(32, rel=1e-4)
    assert abs(loop.in_band(2e9)) < 0.01
    assert abs(loop.vco(2e9)) == pytest.approx(1, rel=1e-3)
    assert abs(loop.vco(100.0)) < 1e-6
    assert abs(loop.in_band(1e3)) == pytest.approx(abs(loop.pump(1e3)) * 144e-6 / (2 * np.pi), rel=1e-3)


def test_pump_and_control_transfers_follow_the_filter_and_kv():
    loop = architecture_loop()
    frequency = 1e9
    impedance = loop.impedance(frequency)
    assert impedance == pytest.approx(1 / (2j * np.pi * frequency * 1.28e-12), rel=0.01)
    assert abs(loop.control(frequency)) == pytest.approx(180e6 / frequency, rel=1e-3)
    assert abs(loop.pump(frequency)) == pytest.approx(abs(impedance) * 180e6 / frequency, rel=1e-3)


def test_loop_refuses_missing_or_negative_parameters():
    with pytest.raises(MeasurementError):
        noise.Loop(144e-6, 180e6, 32, 0.0, 19.3e-12, 1.28e-12)
    with pytest.raises(MeasurementError):
        noise.Loop(144e-6, None, 32, 16.5e3, 19.3e-12, 1.28e-12)
    with pytest.raises(MeasurementError):
        noise.Loop(144e-6, 180e6, 32, 16.5e3, 19.3e-12, 1.28e-12, delay=-1e-9)


# edge jitter of switching stages

def test_edge_jitter_is_noise_voltage_over_slew():
    print("1 mV rms over 10 V/ns")
    assert noise.edge_jitter(1e-3, 10e9) == pytest.approx(100e-15, rel=1e-9)
    assert noise.edge_jitter(2e-3, 10e9) == pytest.approx(200e-15, rel=1e-9)
    assert noise.edge_jitter(1e-3, 5e9) == pytest.approx(200e-15, rel=1e-9)


@pytest.mark.parametrize("sigma_v, slew", [(None, 10e9), (1e-3, None), (float("nan"), 10e9), (1e-3, 0.0),
                                           (1e-3, -10e9), (-1e-3, 10e9)])
def test_edge_jitter_refuses_missing_or_garbled_inputs(sigma_v, slew):
    with pytest.raises(MeasurementError):
        noise.edge_jitter(sigma_v, slew)


def test_sampled_edge_gives_known_phase_noise_and_jitter():
    print("100 fs rms sampled at 156.25 MHz")
    reference = 156.25e6
    level = noise.sampled_phase_noise(100e-15, reference)
    # (2 pi 156.25 MHz 100 fs)^2 = 9.638e-9 rad^2, spread single-sided over 78.125 MHz
    assert level == pytest.approx(1.2337e-16, rel=1e-3)
    grid = np.geomspace(1e3, reference / 2, 41)
    whole = noise.jitter_seconds(grid, np.full_like(grid, level) * 32 ** 2, 32 * reference, 1e3, reference / 2)
    assert whole == pytest.approx(100e-15, rel=1e-4)

    # in band through a loop far wider than the band, the output keeps sqrt(39.99 / 78.125) of it
    wide = noise.Loop(1.0, 1e9, 32, 1e3, 1e-9, 1e-15)
    band = np.geomspace(LOW, HIGH, 200)
    shaped = level * np.abs(wide.in_band(band)) ** 2
    assert np.abs(wide.in_band(band)) == pytest.approx(32, rel=0.01)
    inside = noise.jitter_seconds(band, shaped, 32 * reference, LOW, HIGH)
    assert inside == pytest.approx(100e-15 * math.sqrt((HIGH - LOW) / (reference / 2)), rel=0.01)
    assert inside == pytest.approx(71.54e-15, rel=0.01)


@pytest.mark.parametrize("sigma_t, reference", [(None, 156.25e6), (-1e-15, 156.25e6), (100e-15, 0.0),
                                                (100e-15, float("inf"))])
def test_sampled_phase_noise_refuses_missing_or_garbled_inputs(sigma_t, reference):
    with pytest.raises(MeasurementError):
        noise.sampled_phase_noise(sigma_t, reference)


def test_white_node_noise_folds_into_the_sampled_floor():
    print("white node noise with a single pole at 1 GHz, sampled once a reference cycle")
    reference, pole = 156.25e6, 1e9
    frequency = np.geomspace(1e4, 1e12, 161)
    # 1 mV rms in all: S0 pi / 2 fp = 1e-6 V^2
    white = 1e-6 / (math.pi / 2 * pole)
    psd = white / (1 + (frequency / pole) ** 2)
    offsets = np.geomspace(LOW, HIGH, 5)
    phase, sigma_t = noise.edge_phase_noise(frequency, psd, 10e9, reference, offsets)
    assert sigma_t == pytest.approx(100e-15, rel=0.01)
    assert phase == pytest.approx(np.full(5, noise.sampled_phase_noise(100e-15, reference)), rel=0.02)
    falling = noise.edge_phase_noise(frequency, psd, 20e9, reference, offsets)[0]
    assert falling == pytest.approx(phase / 4, rel=1e-6)


def test_node_flicker_keeps_its_own_spectrum_at_the_pfd():
    print("flicker of 1e-12 V^2/Hz at 10 kHz over a small white floor")
    reference = 156.25e6
    frequency = np.geomspace(1e4, 1e12, 161)
    psd = 1e-12 * 1e4 / frequency + 1e-22
    offsets = np.array([1e4, 1e5])
    phase, _ = noise.edge_phase_noise(frequency, psd, 10e9, reference, offsets)
    expected = (2 * math.pi * reference / 10e9) ** 2 * np.array([1e-12, 1e-13])
    assert phase == pytest.approx(expected, rel=0.05)


def test_edge_phase_noise_refuses_short_or_garbled_spectra():
    frequency = np.geomspace(1e4, 1e12, 161)
    psd = np.full_like(frequency, 1e-18)
    offsets = np.array([1e5])
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(frequency[:60], psd[:60], 10e9, 156.25e6, offsets)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(frequency, -psd, 10e9, 156.25e6, offsets)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(frequency, psd[:-1], 10e9, 156.25e6, offsets)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(frequency, psd, None, 156.25e6, offsets)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(frequency, psd, 10e9, 156.25e6, np.array([1e8]))


def test_window_scales_slow_noise_by_the_node_impedance():
    print("node of 100 kohm and 10 fF (pole 159 MHz) seen by an edge of 16 ps (10 GHz)")
    frequency = np.geomspace(1e4, 1e12, 81)
    impedance = 1e5 / np.abs(1 + 2j * np.pi * frequency * 1e5 * 10e-15)
    psd = 1e-16 * impedance ** 2 / 1e10
    window = 1 / (2 * math.pi * 1e10)
    seen = noise.windowed_noise(frequency, psd, impedance, window)
    at_window = 1 / (2 * math.pi * 1e10 * 10e-15)
    # at 10 kHz the held node shows the whole 100 kohm, the edge only 1.59 kohm
    assert seen[0] == pytest.approx(psd[0] * (at_window / 1e5) ** 2, rel=0.02)
    assert seen[-1] == pytest.approx(psd[-1])
    with pytest.raises(MeasurementError):
        noise.windowed_noise(frequency, psd, -impedance, window)
    with pytest.raises(MeasurementError):
        noise.windowed_noise(frequency, psd, impedance, None)
    with pytest.raises(MeasurementError):
        noise.windowed_noise(frequency, psd, impedance[:-1], window)


def test_stages_add_in_quadrature():
    assert noise.root_sum_square([30e-15, 40e-15]) == pytest.approx(50e-15)
    with pytest.raises(MeasurementError):
        noise.root_sum_square([30e-15, None])


# budget

def bench_figures(vco, pump, filter_=0.05, reference=0.03, divider=0.04):
    return {"vco_ps": vco, "pump_ps": pump, "filter_ps": filter_, "reference_ps": reference, "divider_ps": divider,
            "jitter_ps": math.sqrt(vco ** 2 + pump ** 2 + filter_ ** 2 + reference ** 2 + divider ** 2),
            "cpu_s": 400.0}


@pytest.mark.parametrize("vco, pump, first", [(0.7, 0.4, "vco"), (0.4, 0.7, "pump")])
def test_budget_rows_put_the_largest_source_first(vco, pump, first):
    rows, total, margin = noise.budget_rows(bench_figures(vco, pump), 1.5)
    assert [row[0] for row in rows][0] == first
    assert noise.largest_source(bench_figures(vco, pump)) == first
    assert total == pytest.approx(math.sqrt(vco ** 2 + pump ** 2 + 0.05 ** 2 + 0.03 ** 2 + 0.04 ** 2))
    assert margin == pytest.approx(1.5 - total)
    assert sum(row[2] for row in rows) == pytest.approx(100)


def test_budget_refuses_missing_parts_or_parts_that_do_not_add_up():
    figures = bench_figures(0.7, 0.4)
    del figures["pump_ps"]
    with pytest.raises(MeasurementError):
        noise.budget_rows(figures, 1.5)
    figures = bench_figures(0.7, 0.4)
    figures["jitter_ps"] *= 2
    with pytest.raises(MeasurementError):
        noise.budget_rows(figures, 1.5)


def test_read_figures_takes_name_value_lines_and_refuses_a_garbled_value():
    text = "noise: a note\njitter_ps = 0.93\nvco_ps = 0.66\n"
    assert noise.read_figures(text) == {"jitter_ps": 0.93, "vco_ps": 0.66}
    with pytest.raises(MeasurementError):
        noise.read_figures("jitter_ps = 0.9x3\n")
    with pytest.raises(MeasurementError):
        noise.read_figures("jitter_ps = nan\n")


# budget table and bench helpers

def test_budget_table_from_a_bench_log():
    print("budget of tests/cases/noise_bench.txt")
    text = (CASES / "noise_bench.txt").read_text()
    figures = noise.read_figures(text)
    lines, margin = budget.table(text)
    assert margin == pytest.approx(1.5 - figures["jitter_ps"])
    assert any(line.startswith("Total") and f"{figures['jitter_ps']:.3f}" in line for line in lines)
    assert "Left out:" in lines
    assert sum(line.startswith("- ") for line in lines) == text.count("noise: left out:")


def test_budget_table_refuses_a_log_without_left_out_sources_or_with_a_garbled_figure():
    text = (CASES / "noise_bench.txt").read_text()
    with pytest.raises(MeasurementError):
        budget.table("\n".join(line for line in text.splitlines() if "left out" not in line))
    with pytest.raises(MeasurementError):
        budget.table(text.replace("vco_ps = ", "vco_ps = x"))
    with pytest.raises(MeasurementError):
        budget.table("\n".join(line for line in text.splitlines() if not line.startswith("bw_mhz")))


def test_budget_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["budget.py", str(tmp_path), "typical"])
    assert budget.main() == 1


def test_kick_plan_steps_each_node_across_one_cycle():
    plan = jitter.kick_plan()
    assert len(plan) == sum(count for _, count in jitter.KICKS)
    assert 20 <= len(plan) <= 50
    for node, count in jitter.KICKS:
        times = np.array([time for other, time in plan if other == node])
        phases = ((times - jitter.FIRST_KICK) / jitter.PERIOD) % 1
        assert np.sort(phases) == pytest.approx(np.arange(count) / count, abs=1e-6)
    gaps = np.diff([time for _, time in plan])
    assert gaps.min() > jitter.KICK_SETTLE + jitter.KICK_GUARD


def test_spectrum_files_of_the_wrong_length_fail(tmp_path):
    path = tmp_path / "p.txt"
    np.savetxt(path, np.stack([np.geomspace(1e4, 1e8, 21), np.full(21, 1e-11)], axis=1))
    frequency, density = jitter.read_spectrum(path, jitter.SWEEP_POINTS)
    assert density == pytest.approx(np.full(21, 1e-22))
    with pytest.raises(spice.SimulationError):
        jitter.read_spectrum(path, 2)
    with pytest.raises(spice.SimulationError):
        jitter.read_spectrum(tmp_path / "missing.txt", 21)


# noise contributors

def summary_text(first, second):
    """A noise summary of two devices with their sub-vectors, densities in V/sqrt(Hz)."""
    total = math.sqrt(first ** 2 + second ** 2)
    return "\n".join([
        "frequency = 1.0e+06", f"onoise_spectrum = {total:.10e}", "inoise_spectrum = 1.0e+02",
        f"onoise_n.xpump.xmru.nsg13_lv_pmos = {first:.10e}",
        f"onoise_n.xpump.xmru.nsg13_lv_pmos_flicker = {first / 2:.10e}",
        f"onoise_n.xbias.xrl1.nr1 = {second:.10e}",
        f"onoise_n.xbias.xrl1.nr1_body thermal noise = {second:.10e}",
    ])


@pytest.mark.parametrize("first, second, largest", [(3e-11, 1e-11, "xpump.xmru"), (1e-11, 3e-11, "xbias.xrl1")])
def test_device_shares_rank_devices_without_their_parts(first, second, largest):
    shares = noise.device_shares(summary_text(first, second))
    assert [name for name, _ in shares] == sorted(["xpump.xmru", "xbias.xrl1"], key=lambda name: name != largest)
    assert shares[0][1] == pytest.approx(90.0)
    assert sum(share for _, share in shares) == pytest.approx(100.0)


def test_device_shares_refuse_a_summary_without_its_total_or_with_a_garbled_value():
    text = summary_text(3e-11, 1e-11)
    with pytest.raises(MeasurementError):
        noise.device_shares("\n".join(line for line in text.splitlines() if "spectrum" not in line))
    with pytest.raises(MeasurementError):
        noise.device_shares(text.replace("nr1 = ", "nr1 = x"))
