"""VCO bench measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from laoclockgen import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def band_curves(centres, gain=200e6, bend=-150e6):
    """Frequencies of bands with the given mid-range centres, gain in Hz/V and a quadratic bend."""
    points = np.array(vco.control_points(VDD))
    offset = points - VDD / 2
    return points, np.array([centre + gain * offset + bend * offset**2 for centre in centres])


def write_wave(path, frequency, amplitude, supply_current, ripple=0.0, duration=1.2e-9, step=3.75e-12):
    """Write a wrdata file of a sine on outp and outn, a steady supply current and vctrl.

    vctrl carries RIPPLE peak-to-peak at twice the frequency and a slow fall of 2 mV.
    """
    time = np.arange(0, duration, step)
    outp = 0.6 + amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    outn = 1.2 - outp
    supply = np.full_like(time, supply_current)
    vctrl = 0.6 - 2e-3 * time / duration + ripple / 2 * np.cos(4 * np.pi * frequency * time + 0.3)
    columns = [time, outp, time, outn, time, supply, time, vctrl]
    np.savetxt(path, np.stack(columns, axis=1))


# control points

def test_control_points_hold_ends_and_taps():
    print("control points at 1.2 V and 1.14 V")
    for vdd in (1.2, 1.14):
        points = vco.control_points(vdd)
        assert points[0] == 0.25 and points[-1] == pytest.approx(vdd - 0.25)
        for share in (1 / 3, 1 / 2, 2 / 3):
            assert round(share * vdd, 6) in points
        assert len(points) == 9


def test_band_bits_put_b0_first():
    assert vco.band_bits(1) == [1, 0, 0, 0]
    assert vco.band_bits(8) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        vco.band_bits(16)


# local slope

def test_slope_of_known_curve():
    print("slope of a quadratic at the taps")
    points, curves = band_curves([5.0e9])
    for share in (1 / 3, 1 / 2, 2 / 3):
        at = share * VDD
        expected = 200e6 + 2 * -150e6 * (at - VDD / 2)
        assert vco.local_slope(points, curves[0], at) == pytest.approx(expected, rel=1e-9)


def test_slope_keeps_its_sign_and_ignores_order():
    points, curves = band_curves([5.0e9], gain=-180e6, bend=0)
    shuffled = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    slope = vco.local_slope(points[shuffled], curves[0][shuffled], VDD / 2)
    assert slope == pytest.approx(-180e6, rel=1e-9)


@pytest.mark.parametrize("vctrl, frequency, at", [
    ([0.5, 0.6, 0.7], [5e9, np.nan, 5.1e9], 0.6),
    ([0.5, 0.6], [5e9, 5.1e9, 5.2e9], 0.6),
    ([0.5, 0.6, 0.7], [5e9, 5.05e9, 5.1e9], 0.7),
    ([0.5, 0.5, 0.7], [5e9, 5.05e9, 5.1e9], 0.6),
])
def test_slope_refuses_bad_input(vctrl, frequency, at):
    with pytest.raises(ValueError):
        vco.local_slope(vctrl, frequency, at)


# band overlap

def test_overlap_of_known_bands():
    print("overlap of three bands, falling and rising with the code")
    ranges = [(5.00e9, 5.10e9), (4.96e9, 5.06e9), (4.95e9, 4.99e9)]
    centres = [5.05e9, 5.01e9, 4.97e9]
    expected = [150.0, 75.0]
    assert vco.band_overlaps(ranges, centres) == pytest.approx(expected)
    assert vco.band_overlaps(ranges[::-1], centres[::-1]) == pytest.approx(expected[::-1])


def test_overlap_gap_is_negative():
    overlap = vco.band_overlaps([(5.00e9, 5.04e9), (4.90e9, 4.98e9)], [5.02e9, 4.94e9])
    assert overlap == pytest.approx([-25.0])


@pytest.mark.parametrize("ranges, centres", [
    ([(5.0e9, 5.1e9)], [5.05e9]),
    ([(5.0e9, 5.1e9), (4.9e9, 5.0e9)], [5.05e9]),
    ([(5.1e9, 5.0e9), (4.9e9, 5.0e9)], [5.05e9, 4.95e9]),
    ([(5.0e9, 5.1e9), (4.9e9, 5.0e9)], [5.05e9, 5.05e9]),
    ([(5.0e9, np.nan), (4.9e9, 5.0e9)], [5.05e9, 4.95e9]),
])
def test_overlap_refuses_bad_input(ranges, centres):
    with pytest.raises(ValueError):
        vco.band_overlaps(ranges, centres)


# bench figures

def test_figures_of_known_bands():
    print("figures of four bands, 40 MHz apart")
    points, curves = band_curves([5.10e9, 5.06e9, 5.02e9, 4.98e9], bend=0)
    figures = vco.tuning_figures(points, curves, VDD, [4, 5, 6, 7])
    assert figures["fmax_ghz"] == pytest.approx(5.10 + 0.2 * 0.35, abs=1e-9)
    assert figures["fmin_ghz"] == pytest.approx(4.98 - 0.2 * 0.35, abs=1e-9)

    # a band covers 140 MHz, 3.5 steps of 40 MHz
    assert figures["overlap_pct"] == pytest.approx(250.0)
    assert figures["kv_mid_b05"] == pytest.approx(200.0)
    assert figures["kv_lo_b07"] == pytest.approx(200.0)


def test_figures_pick_the_worst_pair_in_either_place():
    print("smallest overlap at the first pair, then at the last")
    for centres, worst_pair in (([5.10e9, 5.00e9, 4.96e9], 0), ([5.10e9, 5.06e9, 4.96e9], 1)):
        points, curves = band_curves(centres, bend=0)
        figures = vco.tuning_figures(points, curves, VDD, [0, 1, 2])
        step = abs(centres[worst_pair] - centres[worst_pair + 1])
        assert figures["overlap_pct"] == pytest.approx(100 * (140e6 - step) / step)


def test_figures_refuse_bands_out_of_order_or_missing():
    points, curves = band_curves([5.10e9, 5.06e9, 5.02e9], bend=0)
    with pytest.raises(ValueError):
        vco.tuning_figures(points, curves, VDD, [2, 1, 0])
    with pytest.raises(ValueError):
        vco.tuning_figures(points, curves, VDD, [0, 1, 3])
    with pytest.raises(ValueError):
        vco.tuning_figures(points, curves[:, :-1], VDD, [0, 1, 2])
    broken = curves.copy()
    broken[1, 4] = np.nan
    with pytest.raises(ValueError):
        vco.tuning_figures(points, broken, VDD, [0, 1, 2])


# one transient

def test_point_of_known_wave(tmp_path):
    print("frequency, swing, power and vctrl ripple of a 5.2 GHz sine")
    path = tmp_path / "wave.txt"
    write_wave(path, 5.2e9, 1.0, -3e-3, ripple=0.02)
    frequency, swing, power, ripple = vco.point_figures(path, VDD)
    assert frequency == pytest.approx(5.2e9, rel=2e-4)
    assert swing == pytest.approx(1.0, rel=2e-3)
    assert power == pytest.approx(3.6e-3, rel=1e-6)
    assert ripple == pytest.approx(0.02, rel=0.03)


# ripple at a harmonic

def test_harmonic_of_known_signal():
    print("10 mV peak-to-peak at 10 GHz beside 40 mV at 5 GHz and a drift")
    time = np.arange(0, 1.2e-9, 3.75e-12)
    values = (0.5 + 0.01 * time / 1e-9 + 0.02 * np.sin(2 * np.pi * 5e9 * time)
              + 0.005 * np.sin(2 * np.pi * 10e9 * time + 1.0))
    assert vco.harmonic_peak_to_peak(time, values, 10e9, 0, 1.0e-9) == pytest.approx(0.01, rel=0.03)
    assert vco.harmonic_peak_to_peak(time, values, 5e9, 0, 1.0e-9) == pytest.approx(0.04, rel=0.03)


@pytest.mark.parametrize("frequency, start, stop", [(0, 0, 1e-9), (10e9, 1e-9, 0), (10e9, 0, 5e-11)])
def test_harmonic_refuses_bad_span(frequency, start, stop):
    time = np.arange(0, 1.2e-9, 3.75e-12)
    with pytest.raises(ValueError):
        vco.harmonic_peak_to_peak(time, np.sin(time * 6e10), frequency, start, stop)


def test_harmonic_refuses_garbled_values():
    time = np.arange(0, 1.2e-9, 3.75e-12)
    values = np.sin(time * 6e10)
    values[40] = np.nan
    with pytest.raises(ValueError):
        vco.harmonic_peak_to_peak(time, values, 10e9, 0, 1e-9)
    with pytest.raises(ValueError):
        vco.harmonic_peak_to_peak(time, values[:-1], 10e9, 0, 1e-9)


def test_point_without_oscillation_fails(tmp_path):
    path = tmp_path / "flat.txt"
    write_wave(path, 5.2e9, 0.02, -3e-3)
    with pytest.raises(vco.OscillationError):
        vco.point_figures(path, VDD)


def test_point_with_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        vco.point_figures(tmp_path / "absent.txt", VDD)
    with pytest.raises(ValueError):
        vco.point_figures(CASES / "vco_garbled.txt", VDD)


# start-up gain

STARTUP_LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
pair_gm = 1.0e-02
resonance           =  4.840000e+09
net_conductance     =  -6.000000e-03
"""


def test_startup_gain_of_known_log():
    print("start-up gain of 10 mS pairs against 4 mS of loss")
    gain, resonance = vco.startup_figures(STARTUP_LOG)
    assert gain == pytest.approx(2.5)
    assert resonance == pytest.approx(4.84e9)


@pytest.mark.parametrize("log_text", [
    STARTUP_LOG.replace("net_conductance", "failed_measure"),
    STARTUP_LOG.replace("pair_gm = 1.0e-02", "pair_gm = -1.0e-02"),
    STARTUP_LOG.replace("-6.000000e-03", "-1.200000e-02"),
    "",
])
def test_startup_gain_refuses_missing_or_impossible_values(log_text):
    with pytest.raises(spice.SimulationError):
        vco.startup_figures(log_text)


# bias currents and pump load

LOADS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i(vsvco) = 2.015e-05
i(vsbuf) = 2.020e-05
v(ibias_vco) = 5.6e-01
v(ibias_buf) = 5.2e-01
pump_tap_f = 3.42e-13
"""


def test_loads_of_known_log():
    print("bias currents, mirror voltages and pump capacitance from a loads log")
    loads = vco.loads_figures(LOADS_LOG, 1.2)
    assert loads == pytest.approx({"ibias_vco_a": 2.015e-5, "ibias_buf_a": 2.02e-5, "ibias_vco_v": 0.56,
                                   "ibias_buf_v": 0.52, "pump_tap_f": 3.42e-13, "vdd": 1.2})


def test_feed_resistors_give_the_bias_current_at_the_mirror_voltage():
    print("feed resistors from the loads")
    lines = vco.feed_resistors(vco.loads_figures(LOADS_LOG, 1.2), "vdd", "nv", "nb").splitlines()
    assert lines[0].split()[:3] == ["ribvco", "vdd", "nv"]
    assert float(lines[0].split()[3]) == pytest.approx((1.2 - 0.56) / 2.015e-5, rel=1e-5)
    assert float(lines[1].split()[3]) == pytest.approx((1.2 - 0.52) / 2.02e-5, rel=1e-5)


@pytest.mark.parametrize("log_text", [
    LOADS_LOG.replace("pump_tap_f", "pump_tap"),
    LOADS_LOG.replace("i(vsvco) = 2.015e-05", "i(vsvco) = -2.015e-05"),
    LOADS_LOG.replace("3.42e-13", "3.42e-10"),
    LOADS_LOG.replace("2.020e-05", "garbled"),
    LOADS_LOG.replace("v(ibias_vco) = 5.6e-01", "v(ibias_vco) = 1.19"),
    LOADS_LOG.replace("v(ibias_buf) = 5.2e-01\n", ""),
    "",
])
def test_loads_refuse_missing_or_impossible_values(log_text):
    with pytest.raises(spice.SimulationError):
        vco.loads_figures(log_text, 1.2)


# settled frequency

def test_settle_of_known_cases():
    print("bench 0.02 % low at one point and 0.01 % high at another")
    figures = vco.settle_figures([(15, 0.25, 4.999e9, 5.0e9), (0, 0.95, 5.0005e9, 5.0e9)])
    assert figures["settle_b15_250mv_pct"] == pytest.approx(-0.02)
    assert figures["settle_b00_950mv_pct"] == pytest.approx(0.01)
    assert figures["settle_error_pct"] == pytest.approx(-0.02)


def test_settle_picks_the_largest_error_in_either_place():
    cases = [(15, 0.25, 5.0005e9, 5.0e9), (0, 0.95, 4.999e9, 5.0e9)]
    assert vco.settle_figures(cases)["settle_error_pct"] == pytest.approx(-0.02)
    assert vco.settle_figures(cases[::-1])["settle_error_pct"] == pytest.approx(-0.02)
    cases = [(15, 0.25, 4.9995e9, 5.0e9), (0, 0.95, 5.001e9, 5.0e9)]
    assert vco.settle_figures(cases)["settle_error_pct"] == pytest.approx(0.02)
    assert vco.settle_figures(cases[::-1])["settle_error_pct"] == pytest.approx(0.02)


@pytest.mark.parametrize("cases", [[], [(15, 0.25, np.nan, 5e9)], [(15, 0.25, 5e9, 0.0)]])
def test_settle_refuses_missing_or_garbled_cases(cases):
    with pytest.raises(ValueError):
        vco.settle_figures(cases)


def test_settle_points_span_the_range():
    points = vco.settle_points(1.14)
    assert points[0] == (15, 0.25) and points[-1] == (0, pytest.approx(0.89))
    assert (8, 0.57) in points


# Runs at another temperature
def test_deck_takes_another_header(tmp_path, monkeypatch):
    corner, far, netlist = (tmp_path / name for name in ("corner.spice", "far.spice", "cells.spice"))
    corner.write_text(".temp 27\n")
    far.write_text(".temp -40\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    loads = {"vdd": VDD, "ibias_vco_v": 0.6, "ibias_vco_a": 20e-6, "ibias_buf_v": 0.6, "ibias_buf_a": 20e-6,
             "pump_tap_f": 200e-15}
    print("a far-temperature deck includes its own header and the same cells")
    text = vco.deck(6, [0.6], "far", loads, header=far)
    assert f".include {far}\n.include {netlist}\n" in text
    assert str(corner) not in text
    assert f".include {corner}\n" in vco.deck(6, [0.6], "curve", loads)
    assert f".include {far}\n" in vco.loads_deck(0.6, header=far)
    with pytest.raises(spice.SimulationError):
        vco.deck(6, [0.6], "far", loads, header=tmp_path / "missing.spice")

