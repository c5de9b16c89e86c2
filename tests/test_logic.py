"""Logic bench parsing and table variants"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

CASES = Path(__file__).parent / "cases"
COLD_OUTPUT = """model: parameters from model_params_typical.txt
model: cold start at N = 32, figures from the real-number model
lock_us = 34.707
lock_error_ppm = 0.000
band = 7
code = 6
kvcount = 24
cal_fail = 0
assertions = 0
"""


def linear_set(step=50e6, gain=150e6):
    """Parameters whose band B runs at 5.35 GHz - B x STEP at 0.6 V, with GAIN in Hz/V."""
    parameters = logic.read_parameters((CASES / "model_params_typical.txt").read_text())
    for band in range(logic.BANDS):
        centre = 5.35e9 - band * step
        parameters["vco"][band] = [(v, centre + gain * (v - 0.6)) for v in (0.25, 0.4, 0.6, 0.8, 0.95)]
    parameters["tap_v"] = {"lo": 0.4, "mid": 0.6, "hi": 0.8}
    return parameters


# figures

def test_figures_read_names_and_numbers():
    print("figures of a cold start")
    values = logic.figures(COLD_OUTPUT, ("lock_us", "band", "assertions"))
    assert values["lock_us"] == pytest.approx(34.707)
    assert values["band"] == 7
    assert "model" not in values


def test_missing_figure_fails():
    print("a run without its lock_us line")
    text = COLD_OUTPUT.replace("lock_us = 34.707\n", "")
    with pytest.raises(ValueError, match="lock_us"):
        logic.figures(text, ("lock_us",))


@pytest.mark.parametrize("line", ["lock_us = 34.7us", "lock_us = nan", "band = seven"])
def test_garbled_figure_fails(line):
    print(f"garbled line {line!r}")
    name = line.split()[0]
    text = "\n".join(line if entry.startswith(name + " =") else entry for entry in COLD_OUTPUT.splitlines())
    with pytest.raises(ValueError):
        logic.figures(text, (name,))


def test_check_counts_missing_lines_and_assertions(capsys):
    print("a case without its assertions line, and one with an assertion, both fail")
    bench = logic.Bench(Path("."))
    bench.check("typical", "cold", COLD_OUTPUT.replace("assertions = 0\n", ""), ("lock_us",), lambda v: [])
    fired = COLD_OUTPUT.replace("assertions = 0", "model: assertion at 3.000 us: divider ratio 0\nassertions = 1")
    bench.check("typical", "cold", fired, ("lock_us",), lambda v: [])
    bench.check("typical", "cold", COLD_OUTPUT, ("lock_us",), lambda v: [])
    assert bench.failures == 2
    assert "logic: PASS typical cold" in capsys.readouterr().out


def test_lock_problems_judge_time_and_failure():
    print("lock after 51 us, cal_fail and no lock each fail")
    assert logic.lock_problems({"lock_us": 34.0, "cal_fail": 0}) == []
    assert logic.lock_problems({"lock_us": 51.0, "cal_fail": 0})
    assert logic.lock_problems({"lock_us": 34.0, "cal_fail": 1})
    assert logic.lock_problems({"cal_fail": 0})


# parameter files

@pytest.mark.parametrize("corner", logic.SETS)
def test_parameter_sets_read(corner):
    print(f"model_params_{corner}.txt")
    parameters = logic.read_parameters((CASES / f"model_params_{corner}.txt").read_text())
    assert sorted(parameters["vco"]) == list(range(16))
    assert parameters["vctrl_min_v"] < parameters["tap_v"]["lo"] < parameters["tap_v"]["hi"] < parameters["vdd"]
    # 0.5 Iref x (12 + code): code 6 carries 18 units against code 0's 12, UP and DN alike
    up, down = parameters["icp"][6]
    assert up == pytest.approx(down, rel=0.02)
    assert up == pytest.approx(1.5 * parameters["icp"][0][0], rel=0.03)
    assert 100e-6 < parameters["icp"][0][0] < 160e-6


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt"])
def test_bad_parameter_file_fails(name):
    print(f"{name} must not read")
    with pytest.raises(ValueError):
        logic.read_parameters((CASES / name).read_text())


def test_written_set_reads_back():
    print("a variant written and read again")
    parameters = linear_set()
    again = logic.read_parameters(logic.format_parameters(parameters, "variant"))
    assert [f for _, f in again["vco"][5]] == pytest.approx([f for _, f in parameters["vco"][5]])
    assert again["icp"][3] == pytest.approx(parameters["icp"][3])


def test_one_point_band_borrows_its_neighbour_shape():
    print("band 9 given at mid alone takes band 8's slope")
    parameters = linear_set()
    parameters["vco"][9] = [(0.6, 4.9e9)]
    assert logic.frequency(parameters, 9, 0.8) == pytest.approx(4.9e9 * (1 + 30e6 / 4.95e9), rel=1e-9)


# table variants

def test_target_between_bands():
    print("0.3 step from band 7 toward band 8")
    parameters = logic.between_bands(linear_set(), 7, 0.3)
    here, there = logic.mid_frequency(parameters, 7), logic.mid_frequency(parameters, 8)
    assert (logic.target(parameters) - here) / (there - here) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("band, sign", [(0, 1), (15, -1)])
def test_target_beyond_the_end_bands(band, sign):
    print(f"1.5 steps beyond band {band}")
    parameters = logic.beyond_end(linear_set(), band, 1.5)
    step = abs(logic.mid_frequency(parameters, 0) - logic.mid_frequency(parameters, 1))
    beyond = (logic.target(parameters) - logic.mid_frequency(parameters, band)) * sign
    assert beyond == pytest.approx(1.5 * step, rel=1e-9)


def test_counter_window_sits_half_way():
    print("trim counts of the counter window case sit half way between counts")
    parameters, expected = logic.counter_window(linear_set(), 7)
    counts = [logic.count(parameters, logic.frequency(parameters, 7, parameters["tap_v"][tap])) for tap in ("lo", "hi")]
    for value in counts:
        assert value - math.floor(value) == pytest.approx(0.5, abs=1e-6)
    assert expected == pytest.approx(counts[1] - counts[0])
    assert 20 < expected < 40


def test_lowest_band_count_is_one_low():
    print("band 15 at the target with its count one below the lower of its own and 118 MHz/V")
    parameters, expected = logic.lowest_band_count_low(linear_set(gain=150e6))
    low, high = (logic.frequency(parameters, 15, parameters["tap_v"][tap]) for tap in ("lo", "hi"))
    first_cut = logic.count(parameters, 118e6 * 0.4)
    assert logic.count(parameters, high - low) == pytest.approx(first_cut - 1, rel=1e-9)
    assert expected == pytest.approx(first_cut - 1)
    assert logic.mid_frequency(parameters, 15) == pytest.approx(logic.target(parameters), rel=1e-9)


def test_stale_shift_leaves_the_band_just_short():
    print("shift that leaves the target 5 MHz below band 7's lowest frequency")
    parameters = linear_set()
    shift = logic.stale_just_beyond(parameters, 7)
    lowest = logic.frequency(parameters, 7, parameters["vctrl_min_v"]) * (1 + shift / 100)
    assert lowest - logic.target(parameters) == pytest.approx(5e6, rel=1e-6)


def test_nearest_band_and_its_tie():
    print("a target 0.2 step from band 7 names band 7, one 0.45 step from it names 7 and 8")
    parameters = linear_set()
    centre = logic.mid_frequency(parameters, 7)
    assert logic.nearest_bands(parameters, centre - 0.2 * 50e6) == [7]
    assert logic.nearest_bands(parameters, centre - 0.45 * 50e6) == [7, 8]
    assert logic.nearest_bands(parameters, centre - 0.55 * 50e6) == [8, 7]
