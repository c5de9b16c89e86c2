import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model  # noqa: E402
from laoclockgen import measure, spice  # noqa: E402

PERIOD = model.REFERENCE_PERIOD
STEP = 200e-12
CASES = ROOT / "tests" / "cases"


def step_response(cycles=220):
    k = np.arange(cycles)
    return STEP * np.exp(-k / 25) * np.cos(k / 12)


# Model error
def test_model_error_known_answer():
    settling = step_response()
    response = settling.copy()
    response[7] += 12e-12
    response[40] -= 5e-12
    assert model.model_error_pct(settling, response, STEP) == pytest.approx(6.0, rel=1e-9)


def test_model_error_catches_a_swapped_sign():
    settling = step_response()
    assert model.model_error_pct(settling, -settling, STEP) == pytest.approx(200.0, rel=1e-9)


def test_model_error_compares_only_common_cycles_and_needs_enough():
    settling = step_response()
    assert model.model_error_pct(settling, settling[:100], STEP) == 0
    with pytest.raises(measure.MeasurementError):
        model.model_error_pct(settling, settling[:5], STEP)


def test_cycle_errors_sign_and_alignment():
    reference = 1e-9 + np.arange(30) * PERIOD
    lag = np.linspace(200e-12, 10e-12, 30)
    errors = model.cycle_errors(reference, reference + lag)
    assert errors[0] == pytest.approx(200e-12)
    assert np.allclose(errors, lag)

    # a divider whose first edge pairs with the second reference edge is refused
    with pytest.raises(measure.MeasurementError):
        model.cycle_errors(reference, reference[1:] + lag[1:])


# Worst picking
def cold_figures(bandwidth, margin, lock):
    figures = {name: 0.0 for name in model.COLD_FIGURES}
    figures.update(bw_mhz=bandwidth, pm_deg=margin, lock_us=lock)
    return figures


@pytest.mark.parametrize("first, second", [((1.6, 58.0, 30.0), (2.3, 61.0, 33.0)),
                                           ((2.3, 61.0, 33.0), (1.6, 58.0, 30.0))])
def test_worst_of_both_rates_in_either_order(first, second):
    cold = {32: cold_figures(*first), 31: cold_figures(*second)}
    relocks = [{"relock_us": 2.1, "assertions": 1, "relock_us_31_to_32": 2.1, "relock_us_31_to_32_stale": 41.0},
               {"relock_us": 2.4, "relock_us_31_to_32": 2.4, "relock_us_32_to_31_uncalibrated": 30.0}]
    figures = model.model_figures(cold, relocks[::1 if first[0] < 2 else -1])
    assert figures["bw_mhz"] == 1.6
    assert figures["pm_deg"] == 58.0
    assert figures["lock_us"] == 33.0
    assert figures["relock_us"] == 41.0
    assert figures["relock_us_31_to_32"] == 2.4
    assert figures["bw_mhz_n32"] == first[0]
    assert figures["bw_mhz_n31"] == second[0]
    assert figures["model_assertions"] == 1


def test_farthest_bandwidth_either_side():
    assert model.farthest_bandwidth([2.5, 1.8]) == 2.5
    assert model.farthest_bandwidth([1.8, 2.5]) == 2.5
    assert model.farthest_bandwidth([1.55, 2.4]) == 1.55
    assert model.farthest_bandwidth([2.4, 1.55]) == 1.55


def test_failed_calibration_is_not_a_figure():
    cold = {32: cold_figures(2.0, 60.0, 30.0), 31: cold_figures(2.0, 60.0, 30.0)}
    cold[31]["cal_fail"] = 1
    with pytest.raises(measure.MeasurementError):
        model.model_figures(cold, [{"relock_us": 2.0}])


# Model output
COLD_OUTPUT = """model: parameters from params.txt
model: cold start at N = 32, figures from the real-number model
lock_us = 31.250
lock_error_ppm = 0.120
band = 7
code = 6
kvcount = 27
cal_fail = 0
lock_vctrl_v = 0.5480
kv_mhz_per_v = 151.20
icp_ua = 146.80
bw_mhz = 1.9800
pm_deg = 59.60
bw_dc_mhz = 1.7300
pm_dc_deg = 59.90
assertions = 0
"""


def test_parse_cold_output():
    figures, trace = model.parse_model_output(COLD_OUTPUT, model.COLD_FIGURES)
    assert figures["lock_us"] == 31.25
    assert figures["bw_mhz"] == 1.98
    assert figures["code"] == 6
    assert trace == []


@pytest.mark.parametrize("broken", [
    COLD_OUTPUT.replace("lock_us = 31.250\n", ""),
    COLD_OUTPUT.replace("bw_mhz = 1.9800", "bw_mhz = 1.98.00"),
    COLD_OUTPUT.replace("pm_deg = 59.60", "pm_deg = nan"),
    COLD_OUTPUT.replace("code = 6", "code = x"),
])
def test_parse_missing_or_garbled_figure_fails(broken):
    with pytest.raises(measure.MeasurementError):
        model.parse_model_output(broken, model.COLD_FIGURES)


def test_parse_step_trace():
    text = "model: phase step\n" + "".join(f"error {cycle} {200 - 10 * cycle:.4f}\n" for cycle in range(5))
    _, trace = model.parse_model_output(text + "assertions = 0\n", ["assertions"])
    assert trace == [(0, 200.0), (1, 190.0), (2, 180.0), (3, 170.0), (4, 160.0)]


@pytest.mark.parametrize("broken", ["error 0 200\nerror 2 180\n", "error 0 200\nerror 1 1.9e\n",
                                    "error 0 200\nerror x 190\n", "error 0 200\nerror 0 190\n"])
def test_parse_garbled_trace_fails(broken):
    with pytest.raises(measure.MeasurementError):
        model.parse_model_output(broken, [])


# Parameter file
def parameters():
    table = {band: [(0.6, 5.35e9 - band * 50e6)] for band in range(16)}
    table[7] = [(0.25 + index * 0.7 / 6, 4.9e9 + index * 30e6) for index in range(7)]
    return {
        "vdd": 1.2, "fref_hz": 156.25e6, "vco": table,
        "icp": {code: (10e-6 * (12 + code), 10.1e-6 * (12 + code)) for code in range(16)},
        "filter_r_ohm": 16.5e3, "filter_c1_f": 19.3e-12, "vctrl_c_f": 1.28e-12,
        "vctrl_min_v": 0.1, "vctrl_max_v": 1.05,
        "tap_v": {"lo": 0.4, "mid": 0.6, "hi": 0.8}, "tap_tau_s": 52e-9,
        "pfd_overlap_s": 334e-12, "lockwin_s": 0.9e-9, "divider_delay_s": 176e-12,
        "refbuf_delay_s": 92e-12, "vco_start_s": 103e-9,
        "pump_offset_s": -5e-12, "pump_turn_on_s": 8e-12, "pump_turn_on_tau_s": 40e-12,
        "temp_c": 27.0, "vco_far": {-40.0: {7: [(0.25, 4.95e9), (0.6, 5.0e9), (0.95, 5.1e9)]},
                                    125.0: {7: [(0.25, 4.85e9), (0.6, 4.9e9), (0.95, 5.0e9)]}},
    }


def read_back(text):
    items = {}
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if fields:
            items.setdefault(fields[0], []).append(fields[1:])
    return items


def test_parameter_file_items():
    items = read_back(model.format_parameters(parameters()))
    assert float(items["vdd"][0][0]) == 1.2
    assert len(items["vco"]) == 15 + 7
    assert sorted({int(row[0]) for row in items["vco"]}) == list(range(16))
    band7 = [(float(row[1]), float(row[2])) for row in items["vco"] if row[0] == "7"]
    assert band7[0] == (0.25, 4.9e9) and band7[-1][1] == pytest.approx(5.08e9)
    assert [int(row[0]) for row in items["icp"]] == list(range(16))
    up, down = (float(value) for value in items["icp"][6][1:])
    assert up == pytest.approx(180e-6) and down == pytest.approx(181.8e-6)
    assert float(items["filter_r_ohm"][0][0]) == pytest.approx(16.5e3)
    assert {row[0]: float(row[1]) for row in items["tap_v"]} == {"lo": 0.4, "mid": 0.6, "hi": 0.8}
    for name in ("tap_tau_s", "pfd_overlap_s", "lockwin_s", "divider_delay_s", "refbuf_delay_s", "vco_start_s",
                 "pump_offset_s", "pump_turn_on_s", "pump_turn_on_tau_s"):
        assert float(items[name][0][0]) == pytest.approx(parameters()[name])
    assert float(items["temp_c"][0][0]) == 27.0
    assert [row[:2] for row in items["vco_far"]] == [["-40", "7"]] * 3 + [["125", "7"]] * 3
    assert float(items["vco_far"][4][3]) == pytest.approx(4.9e9)


def test_parameter_file_carries_the_source_stamp():
    text = model.format_parameters(parameters())
    print("the second line stamps the blocks and benches the file came from")
    assert text.splitlines()[0].startswith("# loop model parameters")
    assert text.splitlines()[1] == model.provenance.stamp()


def test_parameter_file_reads_back():
    print("the sweep's reader takes the written file back, far tables included")
    values = model.read_parameters(model.format_parameters(parameters()))
    assert (values["vdd"], values["fref_hz"], values["temp_c"]) == (1.2, 156.25e6, 27.0)
    assert values["vco"][7][0] == (0.25, 4.9e9) and len(values["vco"][3]) == 1
    assert sorted(values["vco_far"]) == [-40.0, 125.0]
    assert values["vco_far"][125.0][7] == [(0.25, 4.85e9), (0.6, 4.9e9), (0.95, 5.0e9)]


@pytest.mark.parametrize("line", ["vco_far -40 7 0.25", "vco_far -40 x 0.25 5e9", "vco_far -40 7 0.25 5e9 1",
                                  "temp_c", "temp_c warm", "vdd 1.2 1.3"])
def test_parameter_reader_refuses_a_garbled_line(line):
    text = model.format_parameters(parameters()) + line + "\n"
    with pytest.raises(measure.MeasurementError):
        model.read_parameters(text)


def test_parameter_reader_needs_the_temperature():
    text = "\n".join(line for line in model.format_parameters(parameters()).splitlines()
                     if not line.startswith("temp_c"))
    with pytest.raises(measure.MeasurementError):
        model.read_parameters(text)


@pytest.mark.parametrize("change", [
    lambda values: values["vco"].pop(3),
    lambda values: values["vco"].__setitem__(7, values["vco"][7] * 2),
    lambda values: values["icp"].pop(15),
    lambda values: values["icp"].__setitem__(2, (0.0, 1e-4)),
    lambda values: values.pop("lockwin_s"),
    lambda values: values.__setitem__("vctrl_c_f", -1e-12),
    lambda values: values.__setitem__("vctrl_min_v", 1.1),
    lambda values: values["tap_v"].pop("hi"),
    lambda values: values.pop("pump_offset_s"),
    lambda values: values.__setitem__("pump_turn_on_s", float("nan")),
    lambda values: values.__setitem__("pump_offset_s", 3e-9),
    lambda values: values.__setitem__("pump_turn_on_tau_s", 0.0),
    lambda values: values.pop("temp_c"),
    lambda values: values["vco_far"][-40.0].__setitem__(7, [(0.6, 5.0e9)]),
    lambda values: values["vco_far"][-40.0].__setitem__(7, [(0.25, 4.9e9), (0.6, float("nan"))]),
    lambda values: values["vco_far"].__setitem__(27.0, {7: [(0.25, 4.9e9), (0.6, 5e9)]}),
])
def test_parameter_file_refuses_missing_or_bad_items(change):
    values = parameters()
    change(values)
    with pytest.raises(measure.MeasurementError):
        model.format_parameters(values)


# Net pump charge at zero phase error
def charge_waves(lags, charges, width=300e-12, vdd=1.2):
    """ref and div edges with the given lags, and a current pulse after each reference edge that
    carries the given charge."""
    stamps = np.arange(0, (len(lags) + 1) * PERIOD, 1e-12)
    reference = np.zeros_like(stamps)
    divider = np.zeros_like(stamps)
    current = np.zeros_like(stamps)
    for cycle, (lag, charge) in enumerate(zip(lags, charges)):
        edge = (cycle + 0.5) * PERIOD
        reference[(stamps >= edge) & (stamps < edge + PERIOD / 2)] = vdd
        divider[(stamps >= edge + lag) & (stamps < edge + lag + PERIOD / 2)] = vdd
        current[(stamps >= edge) & (stamps < edge + width)] = charge / width
    return stamps, reference, divider, current


def test_net_charge_known_answer_and_sign():
    lags = [0.0, -20e-12, 0.0, 20e-12]
    charges = [-1e-15, -4e-15, -1e-15, 2e-15]
    stamps, reference, divider, current = charge_waves(lags, charges)
    measured, measured_lags = model.net_charge(stamps, reference, divider, current, 1.2, len(lags))
    assert np.allclose(measured, charges, rtol=0.02)
    assert np.allclose(measured_lags, lags, atol=1.5e-12)


def test_net_charge_needs_every_edge():
    stamps, reference, divider, current = charge_waves([0.0, 10e-12, -10e-12], [0.0, 1e-15, -1e-15])
    with pytest.raises(measure.MeasurementError):
        model.net_charge(stamps, reference, np.zeros_like(divider), current, 1.2, 3)
    with pytest.raises(measure.MeasurementError):
        model.net_charge(stamps, reference, divider, current, 1.2, 4)


def pulse_charges(lags, offset=2e-15, extra=1.5e-15, tau=30e-12, current=150e-6):
    lags = np.asarray(lags)
    return offset + current * lags + extra * np.tanh(lags / tau)


LAGS = np.array([-60e-12, -20e-12, 0.5e-12, 20e-12, 60e-12])


def test_pulse_charge_fit_known_answer():
    offset, extra, tau = model.fit_pulse_charge(LAGS, pulse_charges(LAGS), 150e-6)
    assert offset == pytest.approx(2e-15, abs=0.05e-15)
    assert extra == pytest.approx(1.5e-15, rel=0.05)
    assert tau == pytest.approx(30e-12, rel=0.1)


def test_pulse_charge_fit_keeps_signs():
    offset, extra, _ = model.fit_pulse_charge(LAGS, pulse_charges(LAGS, offset=-2e-15, extra=-0.5e-15), 150e-6)
    assert offset == pytest.approx(-2e-15, abs=0.05e-15) and extra < 0


def test_pulse_charge_fit_refuses_bad_runs():
    charges = pulse_charges(LAGS)
    with pytest.raises(measure.MeasurementError):
        model.fit_pulse_charge(LAGS[:3], charges[:3], 150e-6)
    with pytest.raises(measure.MeasurementError):
        model.fit_pulse_charge(LAGS + 70e-12, charges, 150e-6)
    # a charge that falls as the divider lags more is a swapped edge, not a pump
    with pytest.raises(measure.MeasurementError):
        model.fit_pulse_charge(LAGS, -charges, 150e-6)


def test_pulse_parameters_take_off_the_dc_overlap_term(monkeypatch, tmp_path):
    lags = np.concatenate([[0.0], LAGS])
    monkeypatch.setattr(model.spice, "run", lambda *arguments: "")
    monkeypatch.setattr(model.spice, "read_wrdata", lambda *arguments: (None, {"ref": 0, "div": 0, "current": 0}))
    monkeypatch.setattr(model, "net_charge", lambda *arguments: (pulse_charges(lags), lags))
    monkeypatch.setattr(model.spice, "includes", lambda: "")
    figures = model.pump_pulses(tmp_path, 1.2, 8, 0.6, 100e-12, (151e-6, 149e-6), 400e-12)
    # 2 fC at zero lag less the 2 uA of mismatch over 400 ps, in seconds of 150 uA
    assert figures["pump_offset_s"] == pytest.approx((2e-15 - 2e-6 * 400e-12) / 150e-6, rel=0.05)
    assert figures["pump_turn_on_s"] == pytest.approx(1.5e-15 / 150e-6, rel=0.05)


# Measurement helpers
def test_filter_fit_known_answer():
    frequency = np.logspace(3, 8, 51)
    omega = 2 * np.pi * frequency
    resistance, c1, c2 = 16.5e3, 19.3e-12, 0.38e-12
    admittance = 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))
    fitted = model.fit_filter(frequency, admittance)
    assert fitted == pytest.approx((resistance, c1, c2), rel=1e-6)
    assert model.shunt_capacitance(frequency, admittance, resistance, c1, 1e6) == pytest.approx(c2, rel=1e-6)


def test_compliance_known_answer():
    vctrl = np.arange(0.05, 1.16, 0.01)
    current = 150e-6 * (1 - 0.1 * np.clip((0.2 - vctrl) / 0.1, 0, None) - 0.1 * np.clip((vctrl - 1.0) / 0.1, 0, None))
    low, high = model.compliance(vctrl, current, 0.6)
    assert low == pytest.approx(0.15, abs=1e-6)
    assert high == pytest.approx(1.05, abs=1e-6)


def test_lockwin_threshold_known_answer_and_order():
    widths = np.array([0.55, 0.65, 0.75, 0.85, 0.95, 1.05]) * 1e-9
    assert model.lockwin_threshold(widths, [0, 0, 0, 0, 1, 1]) == pytest.approx(0.9e-9)
    assert model.lockwin_threshold(widths[::-1], [1, 1, 0, 0, 0, 0]) == pytest.approx(0.9e-9)
    for flags in ([0, 0, 1, 0, 1, 1], [0] * 6, [1] * 6):
        with pytest.raises(measure.MeasurementError):
            model.lockwin_threshold(widths, flags)


def test_search_band_and_reachable_bands():
    centres = [5.35e9 - band * 50e6 for band in range(16)]
    assert model.search_band(centres, 5.0e9) == 7
    assert model.search_band(centres, 5.02e9) == 7
    assert model.search_band(centres, 5.03e9) == 6
    assert model.search_band(centres, 4.84375e9) == 10
    assert model.search_band(centres, 6e9) == 0
    assert model.search_band(centres, 4e9) == 15
    assert model.reachable_bands(centres, [5.0e9, 4.84375e9]) == [6, 7, 8, 9, 10, 11]


# Trim over the reachable bands
COUNT_HZ = 16 * model.REFERENCE_HZ / 1024
TAP_LO, TAP_HI = 0.41, 0.79


def tap_curve(counts, start=5.0e9):
    """Curve with COUNTS between the taps at 0.41 and 0.79 V, and half that slope outside them."""
    slope = counts * COUNT_HZ / (TAP_HI - TAP_LO)
    return [(0.25, start - slope / 2 * 0.16), (TAP_LO, start), (0.6, start + slope * 0.19),
            (TAP_HI, start + slope * 0.38), (0.95, start + slope * 0.38 + slope / 2 * 0.16)]


def trim_parameters(curves):
    table = {band: [(0.6, 5.35e9 - band * 50e6)] for band in range(16)}
    table.update(curves)
    return {"vdd": 1.2, "tap_v": {"lo": TAP_LO, "mid": 0.6, "hi": TAP_HI}, "vco": table}


@pytest.fixture
def constant(monkeypatch):
    # hold K at 491 so that the codes worked out below do not follow the constant in loop.py
    monkeypatch.setattr(model.loop, "TRIM_K32", 491)


def test_trim_spread_known_answer(constant):
    # K is 491 at N = 32 and 475.66 at N = 31; the code before the clip is round(K / dcount) - 12
    #   28 counts: round(17.54) - 12 = 6 and round(16.99) - 12 = 5
    #   20 counts: round(24.55) - 12 = 13 and round(23.78) - 12 = 12
    #   44 counts: round(11.16) - 12 = -1 and round(10.81) - 12 = -1
    # Kv between the taps is counts x 2.4414 MHz / 0.38 V: 179.89, 128.49 and 282.69 MHz/V.
    # Ideal taps at 0.4 and 0.8 V would read 2.5 % lower, and half or twice the slope moves every code.
    parameters = trim_parameters({5: tap_curve(28), 6: tap_curve(20), 7: tap_curve(44)})
    figures, gains = model.trim_spread(parameters, [5, 6, 7])
    assert gains[5][0] == pytest.approx(179.893e6, rel=1e-5)
    assert gains[6][0] == pytest.approx(128.495e6, rel=1e-5)
    assert gains[7][0] == pytest.approx(282.689e6, rel=1e-5)
    assert {band: codes for band, (_, codes) in gains.items()} == {
        5: {32: 6, 31: 5}, 6: {32: 13, 31: 12}, 7: {32: -1, 31: -1}}
    assert figures == pytest.approx({"trim_code_min": -1, "trim_code_max": 13,
                                     "trim_kv_min_mhz_per_v": 128.495, "trim_kv_max_mhz_per_v": 282.689},
                                    rel=1e-5)


@pytest.mark.parametrize("counts, bands", [((20, 28), [5, 6]), ((28, 20), [5, 6]), ((20, 28), [6, 5])])
def test_trim_spread_takes_the_extremes_in_either_order(constant, counts, bands):
    # the highest code is 13 from 20 counts at N = 32, the lowest 5 from 28 counts at N = 31
    parameters = trim_parameters({5: tap_curve(counts[0]), 6: tap_curve(counts[1])})
    figures, gains = model.trim_spread(parameters, bands)
    assert list(gains) == bands
    assert figures["trim_code_min"] == 5
    assert figures["trim_code_max"] == 13
    assert figures["trim_kv_min_mhz_per_v"] == pytest.approx(128.495, rel=1e-5)
    assert figures["trim_kv_max_mhz_per_v"] == pytest.approx(179.893, rel=1e-5)


@pytest.mark.parametrize("change, bands", [
    (lambda values: None, [5, 8]),
    (lambda values: values["vco"].pop(6), [5, 6]),
    (lambda values: None, []),
    (lambda values: values["vco"].__setitem__(6, tap_curve(-20)), [5, 6]),
    (lambda values: values["vco"].__setitem__(6, tap_curve(0)), [5, 6]),
    (lambda values: values["vco"].__setitem__(6, tap_curve(20)[2:]), [5, 6]),
    (lambda values: values["vco"].__setitem__(6, tap_curve(20)[::-1]), [5, 6]),
    (lambda values: values["vco"][6].__setitem__(2, (0.6, float("nan"))), [5, 6]),
    (lambda values: values["tap_v"].update(lo=TAP_HI, hi=TAP_LO), [5, 6]),
    (lambda values: values["tap_v"].pop("hi"), [5, 6]),
])
def test_trim_spread_refuses_missing_or_garbled_bands(constant, change, bands):
    values = trim_parameters({5: tap_curve(28), 6: tap_curve(20)})
    change(values)
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        model.trim_spread(values, bands)


def test_model_bench_prints_the_codes_with_the_model(constant, monkeypatch, tmp_path):
    parameters = trim_parameters({5: tap_curve(28), 6: tap_curve(20)})
    parameters["bands"] = [5, 6]
    cold = {name: 0.0 for name in model.COLD_FIGURES}
    monkeypatch.setattr(model, "build_model", lambda folder: tmp_path / "pll_model.vvp")
    monkeypatch.setattr(model, "measure_blocks", lambda folder, vdd: parameters)
    monkeypatch.setattr(model, "write_parameters", lambda folder, values: tmp_path / "model_params.txt")
    monkeypatch.setattr(model, "run_model", lambda binary, path, name, *rest: (
        dict(cold) if name.startswith("cold") else {"relock_us": 2.0}, []))
    monkeypatch.setattr(model, "measured_figures", lambda values: {"tap_lo_v": values["tap_v"]["lo"]})
    monkeypatch.setattr(model, "build_verilator", lambda folder: (tmp_path / "Vpll_model_tb", 30.0))
    monkeypatch.setattr(model, "calibration_sweep", lambda binary, path, folder: (
        {"sweep_failures": 2, "temperature_lock_losses": 3}, []))
    parameters["far_cpu_s"] = 12.0
    measured, figures = model.model_bench(tmp_path, 1.2)
    assert (figures["sweep_failures"], figures["temperature_lock_losses"]) == (2, 3)
    assert measured["far_tables_cpu_s"] == 12.0
    assert (figures["trim_code_min"], figures["trim_code_max"]) == (5, 13)
    assert "trim_kv_min_mhz_per_v" not in figures
    assert measured["trim_kv_min_mhz_per_v"] == pytest.approx(128.495, rel=1e-5)
    assert measured["trim_kv_max_mhz_per_v"] == pytest.approx(179.893, rel=1e-5)
    assert "trim_code_max" not in measured


def test_model_bench_runs_the_sweep_before_a_failed_start_fails_it(constant, monkeypatch, tmp_path):
    parameters = trim_parameters({5: tap_curve(28), 6: tap_curve(20)})
    parameters.update(bands=[5, 6], far_cpu_s=1.0)
    failed = {name: 0.0 for name in model.COLD_FIGURES}
    failed["cal_fail"] = 1
    swept = []
    monkeypatch.setattr(model, "build_model", lambda folder: tmp_path / "pll_model.vvp")
    monkeypatch.setattr(model, "measure_blocks", lambda folder, vdd: parameters)
    monkeypatch.setattr(model, "write_parameters", lambda folder, values: tmp_path / "model_params.txt")
    monkeypatch.setattr(model, "run_model", lambda binary, path, name, *rest: (
        dict(failed) if name.startswith("cold") else {"relock_us": 2.0}, []))
    monkeypatch.setattr(model, "measured_figures", lambda values: {})
    monkeypatch.setattr(model, "build_verilator", lambda folder: (tmp_path / "Vpll_model_tb", 30.0))
    monkeypatch.setattr(model, "calibration_sweep", lambda binary, path, folder: (
        swept.append(path) or ({"sweep_failures": 4}, [])))
    with pytest.raises(measure.MeasurementError):
        model.model_bench(tmp_path, 1.2)
    assert swept == [tmp_path / "model_params.txt"]


def test_lock_point_known_answer():
    vctrl, slope = model.lock_point([0.25, 0.6, 0.95], [4.9e9, 5.0e9, 5.14e9], 5.07e9)
    assert vctrl == pytest.approx(0.775)
    assert slope == pytest.approx(0.4e9)
    with pytest.raises(measure.MeasurementError):
        model.lock_point([0.25, 0.6, 0.95], [4.9e9, 5.0e9, 5.14e9], 5.2e9)


def test_tap_time_constant_known_answer():
    stamps = np.arange(0, 3e-6, 1e-9)
    tau = 50e-9
    vctrl = np.where(stamps < 1.5e-6, 0.4, 0.8 - 0.4 * np.exp(-(stamps - 1.5e-6) / tau))
    fitted, final = model.tap_time_constant(stamps, vctrl, 1.5e-6, 3e-6)
    assert final == pytest.approx(0.8, abs=1e-6)
    assert fitted == pytest.approx(tau, rel=0.01)


def test_steady_time_known_answer():
    periods = 200e-12 * (1 + 0.01 * np.exp(-np.arange(400) / 40))
    edges = np.concatenate(([0], np.cumsum(periods)))
    settled = model.steady_time(edges, tolerance=1e-3)
    index = int(np.ceil(40 * np.log(10)))
    assert settled == pytest.approx(edges[index], abs=201e-12)

    # an oscillator still drifting at the end of the run has no start time
    drifting = np.concatenate(([0], np.cumsum(200e-12 * (1 + np.linspace(0.01, 0, 200)))))
    with pytest.raises(measure.MeasurementError):
        model.steady_time(drifting, tolerance=1e-3)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_SOURCES", ("nomodel/*.sv",))
    with pytest.raises(model.spice.SimulationError):
        model.build_model(tmp_path)



# Calibration sweep
def test_sweep_targets_known_answer():
    targets = model.sweep_targets(32)
    print("15 targets from 4.965 to 5.035 GHz at N = 32, the rate's own in the middle")
    assert len(targets) == 15
    assert targets[0] == pytest.approx(4.965e9, rel=1e-12)
    assert targets[-1] == pytest.approx(5.035e9, rel=1e-12)
    assert targets[7] == pytest.approx(5.0e9, rel=1e-12)
    assert np.allclose(np.diff(targets), 5e6, rtol=1e-9)
    assert model.sweep_targets(31)[0] == pytest.approx(31 * 156.25e6 * 0.993, rel=1e-12)


@pytest.mark.parametrize("temperature, ends", [(27.0, [-40.0, 125.0]), (125.0, [-40.0]), (-40.0, [125.0])])
def test_far_temperatures_follow_the_corner(temperature, ends):
    assert model.far_temperatures(temperature) == ends


@pytest.mark.parametrize("header", ["* no temperature\n", ".temp 27\n.temp 125\n", ".temp warm\n"])
def test_corner_temperature_needs_one_temp_line(header):
    with pytest.raises(measure.MeasurementError):
        model.corner_temperature(header)


def test_corner_temperature_read_and_range():
    assert model.corner_temperature("* corner\n.temp -40\n.param vdd=1.26\n") == -40.0
    with pytest.raises(measure.MeasurementError):
        model.far_temperatures(150.0)


@pytest.mark.parametrize("vctrl, needs, passed, slack", [
    (0.24, {}, False, -0.01),
    (0.30, {-40.0: 0.26}, True, 0.01),
    (0.30, {-40.0: 0.24}, False, -0.01),
    (0.30, {125.0: 0.34}, True, 0.05),
    (0.90, {125.0: 0.94}, True, 0.01),
    (0.90, {125.0: 0.96}, False, -0.01),
    (0.90, {-40.0: 0.86}, True, 0.05),
    (0.60, {-40.0: 0.26, 125.0: 0.96}, False, -0.01),
    (0.60, {-40.0: 0.24, 125.0: 0.94}, False, -0.01),
])
def test_room_judgement_in_both_directions(vctrl, needs, passed, slack):
    result = model.room_judgement(vctrl, needs, 1.2)
    assert result[0] is passed
    assert result[1] == pytest.approx(slack, abs=1e-9)


def sweep_run(band=7, vctrl=0.45, locked=1, cal_fail=0, error=0.1):
    return {"locked": locked, "band": band, "code": 6, "cal_fail": cal_fail, "lock_vctrl_v": vctrl,
            "lock_us": 34.0, "lock_error_ppm": error, "assertions": 0}


FAR = {-40.0: {7: [(0.25, 5.0e9), (0.95, 5.14e9)]}, 125.0: {7: [(0.25, 4.86e9), (0.95, 5.0e9)]}}


def test_judge_target_known_answer():
    print("5.02 GHz in band 7: -40 C needs 0.35 V, 125 C needs 1.05 V, past 0.95 V")
    outcome = model.judge_target(sweep_run(vctrl=0.70), 5.02e9, FAR, 1.2)
    assert outcome["needs"][-40.0] == pytest.approx(0.35)
    assert outcome["needs"][125.0] == pytest.approx(1.05)
    assert not outcome["passed"] and outcome["binding"] == 125.0
    assert outcome["slack_v"] == pytest.approx(-0.10)
    narrower = {-40.0: {7: [(0.25, 4.98e9), (0.95, 5.12e9)]}, 125.0: {7: [(0.25, 4.88e9), (0.95, 5.02e9)]}}
    outcome = model.judge_target(sweep_run(vctrl=0.60), 5.0e9, narrower, 1.2)
    assert outcome["needs"] == pytest.approx({-40.0: 0.35, 125.0: 0.85})
    assert outcome["passed"] and outcome["slack_v"] == pytest.approx(0.10)


@pytest.mark.parametrize("run", [sweep_run(locked=0), sweep_run(cal_fail=1), sweep_run(band=8),
                                 sweep_run(error=250.0), sweep_run(vctrl=0.2)])
def test_judge_target_failures(run):
    outcome = model.judge_target(run, 4.95e9, FAR, 1.2)
    assert not outcome["passed"] and outcome["reason"]


def outcome(ratio, share, slack, passed=True, events=0, headroom=50.0):
    return {"ratio": ratio, "share": share, "target_hz": ratio * 156.25e6 * (1 + share), "band": 7, "vctrl": 0.5,
            "vdd": 1.2, "slack_v": slack, "needs": {-40.0: 0.3}, "binding": -40.0 if slack is not None else None,
            "passed": passed, "lock_us": 34.0, "ramp_events": events, "ramp_headroom_mv": headroom}


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures_pick_the_worst_in_either_order(order):
    outcomes = [outcome(32, share, 0.1) for share in model.sweep_shares()]
    outcomes += [outcome(31, share, 0.2) for share in model.sweep_shares()]
    outcomes[3] = outcome(32, model.sweep_shares()[3], 0.02, events=2, headroom=-5.0)
    outcomes[20] = outcome(31, model.sweep_shares()[5], None, passed=False, events=1, headroom=None)
    figures = model.sweep_figures(outcomes[::order], (32, 31))
    assert figures["sweep_failures"] == 1
    assert (figures["sweep_failures_n32"], figures["sweep_failures_n31"]) == (0, 1)
    assert figures["sweep_worst_ghz_n32"] == pytest.approx(32 * 0.15625 * 0.996)
    assert figures["sweep_worst_slack_mv_n32"] == pytest.approx(20.0)
    assert figures["sweep_worst_room_mv_n32"] == pytest.approx(250.0)
    assert figures["sweep_worst_ghz_n31"] == pytest.approx(31 * 0.15625 * 0.998)
    assert "sweep_worst_slack_mv_n31" not in figures
    assert figures["temperature_lock_losses"] == 3
    assert figures["temperature_headroom_mv"] == -5.0


def test_sweep_figures_need_every_target():
    outcomes = [outcome(32, share, 0.1) for share in model.sweep_shares()[1:]]
    with pytest.raises(measure.MeasurementError):
        model.sweep_figures(outcomes, (32,))


def test_ramp_events_sum_and_missing_legs():
    figures = {"ramp_losses_m40": 1, "ramp_outside_m40": 30, "ramp_headroom_mv_m40": -4.0,
               "ramp_losses_p125": 0, "ramp_outside_p125": 0, "ramp_headroom_mv_p125": 12.0}
    assert model.ramp_events(figures, [-40.0, 125.0]) == (31, -4.0)
    assert model.ramp_events({"ramp_missing_p125": 1}, [125.0]) == (1, None)
    assert model.ramp_events({"ramp_unlocked": 1}, [125.0]) == (1, None)
    with pytest.raises(measure.MeasurementError):
        model.ramp_events({"ramp_losses_m40": 0}, [-40.0])


def test_reaches_needs_a_curve_that_spans_the_target():
    curve = [(0.95, 5.03e9), (0.25, 4.93e9), (0.6, 4.99e9)]
    assert model.reaches(curve, 5.0e9)
    assert not model.reaches(curve, 5.031e9)
    assert not model.reaches(curve, 4.92e9)
    assert not model.reaches([(0.6, 5.0e9)], 5.0e9)


def test_sweep_record_keeps_every_outcome():
    outcomes = [dict(outcome(32, share, 0.0123), code=6, locked=True, cal_fail=False, reason="")
                for share in model.sweep_shares()]
    outcomes[0].update(passed=False, reason="no lock", slack_v=None, needs={})
    data = {"figures": {"sweep_failures": 1}, "outcomes": outcomes}
    result = model.sweep_record(data, "signoff sim", "model")
    assert len(result["outcomes"]) == 15 and result["figures"] == {"sweep_failures": 1}
    assert result["outcomes"][0]["slack_mv"] is None and result["outcomes"][0]["reason"] == "no lock"
    assert result["outcomes"][14]["share_pct"] == 0.7
    assert result["outcomes"][14]["needs_v"] == {"-40 C": 0.3}
    assert result["outcomes"][14]["slack_mv"] == 12.3
