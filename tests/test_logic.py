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


# exact checks

@pytest.mark.parametrize("difference, ratio, window, code", [
    (27, 32, 1024, 6),     # 491 / 27 = 18.19
    (26, 32, 1024, 7),     # 18.88 rounds up, where truncation gives 6
    (25, 32, 1024, 8),
    (25, 31, 1024, 7),     # 475.66 / 25 = 19.03
    (22, 31, 1024, 10),    # 21.62
    (54, 32, 2048, 6),     # 982 / 54 = 18.19
    (27, 32, 2048, 15),    # 36.4 clips high
    (60, 32, 1024, 0),     # 8.2 clips low
])
def test_trim_code_known_answers(difference, ratio, window, code):
    print(f"code from {difference} counts at N = {ratio}, {window} cycles")
    assert logic.trim_code(difference, ratio, window) == code


def test_trim_code_rounds_a_half_up(monkeypatch):
    print("K = 490 and 20 counts give 24.5, which rounds to 25 as the trim's divider does")
    monkeypatch.setattr(logic, "TRIM_K32", 490)
    assert logic.trim_code(20) == 13


@pytest.mark.parametrize("difference", [0, -3])
def test_trim_code_of_no_difference_is_none(difference):
    print(f"{difference} counts is not a count difference")
    assert logic.trim_code(difference) is None


def test_trim_problems_name_the_check():
    print("band 7 tunes 60 MHz between the taps, 24.58 counts")
    parameters = linear_set()
    assert logic.table_difference(parameters, 7) == pytest.approx(24.576, abs=1e-3)
    assert logic.trim_problems(parameters, 7, 8, 25) == []
    assert logic.trim_problems(parameters, 7, 9, 23) == []
    code_low = logic.trim_problems(parameters, 7, 7, 25)
    assert len(code_low) == 1 and code_low[0].startswith("trim_code: code 7, expected 8")
    for kvcount in (27, 22):
        problems = logic.trim_problems(parameters, 7, logic.trim_code(kvcount), kvcount)
        assert len(problems) == 1 and problems[0].startswith("trim_counts:")
    assert logic.trim_problems(parameters, 7, 0, 0)[0].startswith("trim_code: kvcount 0")


def stored_values(**changes):
    values = {"band_cal_n32": 6, "code_cal_n32": 6, "band_cal_n31": 9, "code_cal_n31": 10,
              "band_31_to_32": 6, "code_31_to_32": 6, "band_32_to_31": 9, "code_32_to_31": 10}
    values.update(changes)
    return values


def test_stored_codes_against_each_calibration():
    print("a change of N must preset the band and code of that rate's calibration")
    assert logic.stored_problems(stored_values()) == []
    for change in ({"code_31_to_32": 0}, {"code_32_to_31": 6}, {"band_31_to_32": 9}, {"band_32_to_31": 6}):
        problems = logic.stored_problems(stored_values(**change))
        assert len(problems) == 1 and problems[0].startswith("stored_codes:")


def count_values(**changes):
    values = {"loss_of_lock": 1}
    for side in ("high", "low"):
        values.update({f"count_{side}_near_held": 1, f"count_{side}_far_lost": 1,
                       f"count_{side}_early_lock": 0, f"count_{side}_relocked": 1})
    values.update(changes)
    return values


@pytest.mark.parametrize("change, message", [
    ({"count_high_far_lost": 0}, "lock held with the count 1.7 above"),
    ({"count_low_far_lost": 0}, "lock held with the count 1.7 below"),
    ({"count_high_near_held": 0}, "lock lost with the count 0.6 above"),
    ({"count_low_early_lock": 1}, "declared again"),
    ({"count_high_relocked": 0}, "no new lock"),
    ({"loss_of_lock": 0}, "loss_of_lock not set"),
])
def test_count_loss_problems(change, message):
    print(f"{change} fails the count_loss check")
    assert logic.count_loss_problems(count_values()) == []
    problems = logic.count_loss_problems(count_values(**change))
    assert len(problems) == 1 and problems[0].startswith("count_loss:") and message in problems[0]


def test_count_loss_without_its_early_line_fails():
    print("a loss without the early-lock line")
    values = count_values()
    del values["count_low_early_lock"]
    assert logic.count_loss_problems(values) == ["count_loss: no count_low_early_lock line"]


def test_trim_rounding_table_counts_half_way():
    print("bands 9 and 10 with counts half way and 22 apart, each difference above one half in K / dcount")
    parameters = linear_set()
    table = logic.trim_rounding_table(parameters, [9, 10])
    for band in (9, 10):
        low, high = (logic.count(table, logic.frequency(table, band, table["tap_v"][tap])) for tap in ("lo", "hi"))
        assert low - math.floor(low) == pytest.approx(0.5, abs=1e-6)
        assert high - low == pytest.approx(logic.ROUNDING_COUNTS, abs=1e-6)
        assert logic.count(table, logic.mid_frequency(table, band)) == pytest.approx(
            logic.count(parameters, logic.mid_frequency(parameters, band)), abs=0.5)
    assert table["vco"][8] == parameters["vco"][8]
    constant = logic.TRIM_K32 * 31 / 32
    for difference in range(logic.ROUNDING_COUNTS - 1, logic.ROUNDING_COUNTS + 2):
        assert constant / difference % 1 > 0.5
        assert logic.trim_code(difference, 31) == math.floor(constant / difference) + 1 - logic.CODE_OFFSET
