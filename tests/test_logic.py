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


# temperature items of a parameter file

def bare_set_text():
    """The typical set without its temperature items, so that a test can add its own."""
    lines = (CASES / "model_params_typical.txt").read_text().splitlines()
    return "\n".join(line for line in lines if line.split()[:1] not in (["temp_c"], ["vco_far"])) + "\n"


FAR_LINES = """temp_c 27
vco_far -40 7 0.600000 5.03e9
vco_far -40 7 0.400000 5.00e9
vco_far 125 7 0.600000 4.96e9
"""


def test_temperature_items_read_and_write_back():
    print("temp_c 27 and band 7's curves at -40 and 125 C, read, written and read again")
    text = bare_set_text() + FAR_LINES
    parameters = logic.read_parameters(text)
    assert parameters["temp_c"] == 27.0
    assert parameters["vco_far"][-40.0][7] == [(0.4, 5.00e9), (0.6, 5.03e9)]
    assert parameters["vco_far"][125.0][7] == [(0.6, 4.96e9)]
    again = logic.read_parameters(logic.format_parameters(parameters, "with temperatures"))
    assert again["temp_c"] == 27.0
    assert again["vco_far"] == parameters["vco_far"]
    assert logic.scaled(parameters, 1.01)["vco_far"][-40.0][7][0][1] == pytest.approx(5.05e9)
    assert parameters["vco_far"][-40.0][7][0][1] == 5.00e9


def test_set_without_temperature_items_writes_none():
    print("a set without temp_c writes no temp_c or vco_far line")
    parameters = linear_set()
    parameters.pop("temp_c", None)
    parameters["vco_far"] = {}
    text = logic.format_parameters(parameters, "no temperature")
    assert "temp_c" not in text and "vco_far" not in text


@pytest.mark.parametrize("line", ["vco_far -40 16 0.6 5e9", "vco_far -40 7 0.6", "vco_far -40 7 0.6 fast",
                                  "vco_far -40 7 0.6 -5e9", "vco_far cold 7 0.6 5e9", "temp_c", "temp_c warm",
                                  "temp_c 27 85", "temp_c 27\ntemp_c 85", "vco_far -40 7 0.6 5e9",
                                  "temp_c 27\nvco_far 27 7 0.6 5e9"])
def test_garbled_temperature_item_fails(line):
    print(f"{line!r} must not read")
    with pytest.raises(ValueError):
        logic.read_parameters(bare_set_text() + line + "\n")


# listed misses

def test_misses_list_reads():
    print("two listed cases with their reasons, comments skipped")
    listed = logic.read_misses("# case set reason\ncrossing_0ppm slow the band stops short\n\n"
                               "start_twice typical restarts late  # note\n")
    assert listed == {("slow", "crossing_0ppm"): "the band stops short", ("typical", "start_twice"): "restarts late"}


@pytest.mark.parametrize("text", ["crossing_0ppm slow\n", "crossing_9ppm slow short\n", "crossing_0ppm hot short\n",
                                  "crossing_0ppm slow short\ncrossing_0ppm slow again\n"])
def test_garbled_misses_list_fails(text):
    print(f"{text!r} must not read")
    with pytest.raises(ValueError):
        logic.read_misses(text)


def test_project_misses_list_reads():
    print("tests/cases/logic_misses.txt")
    logic.read_misses(logic.MISSES.read_text())


def test_listed_cases_are_counted_apart(capsys):
    print("a listed failure, a listed pass, an unlisted failure and a listing for another set")
    bench = logic.Bench(Path("."), {("slow", "crossing_0ppm"): "stops short", ("typical", "start_twice"): "late"})
    bench.report("slow", "crossing_0ppm", ["no lock"], "band 9")
    bench.report("typical", "start_twice", [], "lock_us 34")
    bench.report("typical", "cold_n32", ["no lock"], "band 6")
    bench.report("fast", "crossing_0ppm", ["no lock"], "band 9")
    assert (bench.failures, bench.listed_misses, bench.listed_passes) == (2, 1, 1)
    out = capsys.readouterr().out
    assert "logic: LISTED MISS slow crossing_0ppm: no lock (band 9); listed: stops short" in out
    assert "logic: PASS typical start_twice: lock_us 34; listed miss now passes" in out
    assert "logic: FAIL fast crossing_0ppm" in out


# judges of the crossing and the modes

def crossing_values(**changes):
    values = {"lock_us": 34.2, "lock_error_ppm": 0.0, "cal_fail": 0, "lock_vctrl_v": 0.41, "loop_closed": 1,
              "lock_held": 1}
    values.update(changes)
    return values


def test_crossing_names():
    print("-400, 0 and +100 ppm")
    assert [logic.crossing_name(shift) for shift in (-400, 0, 100)] == ["crossing_m400ppm", "crossing_0ppm",
                                                                         "crossing_p100ppm"]
    assert all(logic.crossing_name(shift) in logic.CASES for shift in logic.CROSSING_SHIFTS_PPM)


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"lock_vctrl_v": 0.964}, "outside 0.25 to 0.89 V"),
    ({"lock_vctrl_v": 0.24}, "outside 0.25 to 0.89 V"),
    ({"lock_us": 51.0}, "lock after 51.0 us"),
    ({"lock_held": 0}, "lock lost"),
    ({"lock_error_ppm": 180.0}, "ppm off"),
])
def test_crossing_lock_judged(changes, message):
    print(f"a lock on the crossing with {changes}")
    problems = logic.crossing_problems(crossing_values(**changes), 1.14)
    assert problems == [] if message is None else len(problems) == 1 and message in problems[0]


def test_crossing_failure_judged():
    print("cal_fail with the loop open passes; closed, after a lock, or without cal_fail fails")
    failed = {"cal_fail": 1, "loop_closed": 0, "lock_vctrl_v": 0.57, "lock_after_fail": 0}
    assert logic.crossing_problems(failed, 1.14) == []
    assert "loop closed" in logic.crossing_problems({**failed, "loop_closed": 1}, 1.14)[0]
    assert "lock rose" in logic.crossing_problems({**failed, "lock_after_fail": 1}, 1.14)[0]
    assert "then cal_fail" in logic.crossing_problems({**failed, "lock_us": 30.0}, 1.14)[0]
    assert logic.crossing_problems({**failed, "cal_fail": 0}, 1.14) == ["no lock", "and no cal_fail"]


def test_unreachable_band_is_three_steps_slower():
    print("target at band 7: band 10 tops out at 4.906 GHz; with 600 MHz/V it reaches and is refused")
    parameters = linear_set()
    assert logic.unreachable_band(parameters) == 10
    assert logic.frequency(parameters, 10, parameters["vctrl_max_v"]) < 4.95e9
    with pytest.raises(ValueError, match="reaches"):
        logic.unreachable_band(linear_set(gain=600e6))


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"cal_fail": 0}, "cal_fail not set"),
    ({"cal_fail_us": 12.5}, "12.5 us after the start"),
    ({"busy": 1}, "busy still high"),
    ({"lock_seen": 1}, "lock declared on band 10"),
])
def test_manual_timeout_judged(changes, message):
    print(f"a manual start on band 10 with {changes}")
    values = {"lock_seen": 0, "cal_fail": 1, "cal_fail_us": 9.07, "busy": 0, **changes}
    problems = logic.manual_problems(values, 10)
    assert problems == [] if message is None else len(problems) == 1 and message in problems[0]


def test_manual_timeout_without_its_time_fails():
    print("cal_fail set, but no cal_fail_us line")
    assert logic.manual_problems({"lock_seen": 0, "cal_fail": 1, "busy": 0}, 10) == ["no cal_fail_us line"]


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"restarts": 1}, None),
    ({"restarts": 3, "losses": 4}, "3 restarts after 4 losses"),
    ({"restarts": 0}, "no restart"),
    ({"cal_fail": 0}, "cal_fail not set"),
    ({"calibrated_after_fail": 1}, "a calibration ran"),
    ({"lock_after_fail": 1}, "lock declared"),
    ({"loop_closed": 1}, "loop closed"),
])
def test_relock_limit_judged(changes, message):
    print(f"losses with auto_relock and {changes}")
    values = {"losses": 3, "restarts": 2, "cal_fail": 1, "lock_after_fail": 0, "busy_after_fail": 0,
              "calibrated_after_fail": 0, "loop_closed": 0, **changes}
    problems = logic.relock_limit_problems(values)
    assert problems == [] if message is None else len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"lock_again": 1}, "declared again"),
    ({"loss_of_lock_held": 0}, "loss_of_lock cleared"),
    ({"busy_seen": 1}, "new sequence"),
    ({"calibrated_again": 1}, "new sequence"),
    ({"restart_lock_us": 51.0}, "51.0 us after the next start"),
])
def test_held_low_judged(changes, message):
    print(f"a loss without auto_relock and {changes}")
    values = {"lock_again": 0, "loss_of_lock_held": 1, "busy_seen": 0, "calibrated_again": 0,
              "restart_lock_us": 34.5, **changes}
    problems = logic.held_low_problems(values)
    assert problems == [] if message is None else len(problems) == 1 and message in problems[0]
    del values["restart_lock_us"]
    assert "no lock after the next start" in logic.held_low_problems(values)


@pytest.mark.parametrize("name", ["stopped_outputs_idle", "stopped_busy", "stopped_activity"])
def test_enable_drop_judged(name):
    print(f"{name} wrong after enable fell")
    values = {"stopped_outputs_idle": 1, "stopped_busy": 0, "stopped_activity": 0}
    assert logic.stopped_problems(values) == []
    values[name] = 1 - values[name]
    assert len(logic.stopped_problems(values)) == 1


# reach of the bands either side of the target

def test_reach_margins_known_answer():
    print("target at band 7's mid: band 7 reaches 52.5 MHz down, band 8 2.5 MHz up, less 22 and 12 MHz")
    margins = logic.reach_margins(linear_set())
    assert sorted(margins) == [7, 8]
    assert margins[7] == pytest.approx(30.5e6, abs=1)
    assert margins[8] == pytest.approx(-9.5e6, abs=1)


@pytest.mark.parametrize("best, outcome", [(6e6, "lock"), (4e6, "either"), (-4e6, "either"), (-6e6, "fail")])
def test_reach_outcome_thresholds(best, outcome):
    print(f"band 7's margin {best / 1e6:+.0f} MHz against one count of a 512-cycle window, 4.88 MHz")
    parameters = linear_set(gain=(best + logic.DRIFT_ROOM_BELOW_HZ) / 0.35)
    margins = logic.reach_margins(parameters)
    assert margins[7] == pytest.approx(best, abs=1) and margins[8] < margins[7]
    assert logic.reach_outcome(parameters)[0] == outcome


def test_reach_outcome_at_the_slow_half_step():
    print("half way between the slow set's bands 8 and 9, band 8 reaches with about 10 MHz beyond its room")
    slow = logic.read_parameters((CASES / "model_params_slow.txt").read_text())
    band = logic.nearest_bands(slow, logic.target(slow))[0]
    parameters = logic.between_bands(slow, band, 0.5)
    outcome, text = logic.reach_outcome(parameters)
    assert outcome == "lock" and "band 8" in text and "band 9" in text
    margins = logic.reach_margins(parameters)
    assert margins[8] == pytest.approx(10.1e6, abs=0.5e6) and margins[9] < margins[8]


@pytest.mark.parametrize("edge", ["falling", "rising"])
def test_lockwin_edges_judged(edge):
    print(f"lock held through hits on the {edge} edges")
    values = {"lockwin_falling_lost": 1, "lockwin_rising_lost": 1}
    assert logic.lockwin_problems(values) == []
    values[f"lockwin_{edge}_lost"] = 0
    problems = logic.lockwin_problems(values)
    assert len(problems) == 1 and f"the {edge} edges" in problems[0]
