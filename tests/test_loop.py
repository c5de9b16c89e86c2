import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
from laoclockgen import measure, shared_ngspice, spice  # noqa: E402

PERIOD = loop.REFERENCE_PERIOD
VDD = 1.2


def edges(count, errors):
    reference = np.arange(count) * PERIOD + 1e-9
    return reference, reference + np.asarray(errors)


# Settling figures
def test_settling_figures_known_answer():
    errors = np.concatenate([np.linspace(200e-12, 0, 40), 2e-12 * np.sin(np.arange(30))])
    reference, divider = edges(70, errors)
    figures = loop.settling_figures(reference, divider, 32)
    assert figures["start_error_ps"] == pytest.approx(200, abs=0.01)
    assert figures["wander_ps"] == pytest.approx(measure.peak_to_peak(errors[-20:]) * 1e12, rel=1e-6)
    assert figures["wander_ps"] < 4.01


def test_settling_start_error_is_a_magnitude_either_way():
    for sign in (1, -1):
        reference, divider = edges(30, sign * np.full(30, 150e-12))
        assert loop.settling_figures(reference, divider, 32)["start_error_ps"] == pytest.approx(150)


def test_settling_frequency_in_ppm():
    reference = np.arange(30) * PERIOD
    slow = np.arange(30) * PERIOD * (1 + 200e-6)
    figures = loop.settling_figures(reference, slow, 32)
    assert figures["vco_ppm"] == pytest.approx(200, rel=1e-3)


def test_settling_needs_enough_edges():
    reference, divider = edges(10, np.zeros(10))
    with pytest.raises(measure.MeasurementError):
        loop.settling_figures(reference, divider, 32)


# Synthetic whole-loop waves
def square(time, rises, width, edge=20e-12):
    """High for WIDTH after each of RISES, with straight ramps of EDGE."""
    rises = np.sort(np.asarray(rises))
    index = np.searchsorted(rises, time, side="right") - 1
    since = np.where(index >= 0, time - rises[np.clip(index, 0, None)], -1.0)
    return VDD * (np.clip(since / edge, 0, 1) - np.clip((since - width) / edge, 0, 1))


def synthetic_waves(start, stop, reference, divider, ratio=32, vctrl=0.6, supply_ma=20.0, missing=None):
    time = np.arange(start, stop, 2e-12)
    clock = np.sin(2 * np.pi * ratio / PERIOD * time)
    if missing is not None:
        gap = (time > missing) & (time < missing + 1.5 * PERIOD / ratio)
        clock[gap] = -1
    return time, {
        "clk_p": 0.2 * clock, "clk_n": -0.2 * clock,
        "div": square(time, divider, PERIOD / 2), "ref": square(time, reference, PERIOD / 2),
        "vctrl": vctrl(time) if callable(vctrl) else np.full(time.size, vctrl),
        "supply": np.full(time.size, -supply_ma * 1e-3),
    }


def closed_waves(offset, ratio=32, cycles=12, **keywords):
    # div edges sit a quarter VCO period off the VCO's rising edges, as a real divider's delay puts them
    divider = 2e-9 + np.arange(cycles) * PERIOD + 0.25 * PERIOD / 32
    waves = loop.Waves(VDD)
    waves.add(*synthetic_waves(0, divider[-1] + 0.7 * PERIOD, divider - offset, divider, ratio, **keywords))
    return waves, divider[1] - PERIOD / 2


def test_closed_figures_count_power_swing_and_errors():
    waves, loopen_at = closed_waves(50e-12)
    figures = loop.closed_figures(waves, 32, loopen_at, 10)
    assert figures["count_error"] == 0
    assert figures["power_mw"] == pytest.approx(24.0)
    assert figures["swing_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["end_frequency_hz"] == pytest.approx(5e9, rel=1e-6)
    assert figures["end_vctrl_v"] == pytest.approx(0.6)
    assert figures["errors"].size == 11
    assert np.allclose(figures["errors"], 50e-12, atol=0.05e-12)


def test_closed_figures_error_sign_follows_the_divider():
    waves, loopen_at = closed_waves(-50e-12)
    assert np.allclose(loop.closed_figures(waves, 32, loopen_at, 10)["errors"], -50e-12, atol=0.05e-12)


def test_closed_figures_vctrl_is_a_time_mean():
    waves, loopen_at = closed_waves(0, vctrl=lambda time: 0.6 + 0.1 * (time > 50e-9))
    end = loop.closed_figures(waves, 32, loopen_at, 10)["end_vctrl_v"]
    assert end == pytest.approx(0.7, abs=1e-3)


def test_closed_figures_count_a_missing_vco_edge_and_a_wrong_ratio():
    waves, loopen_at = closed_waves(50e-12, missing=2e-9 + 8.3 * PERIOD)
    assert loop.closed_figures(waves, 32, loopen_at, 10)["count_error"] == 1
    waves, loopen_at = closed_waves(50e-12)
    assert loop.closed_figures(waves, 31, loopen_at, 10)["count_error"] == 10


def test_closed_figures_fail_without_enough_divider_edges():
    waves, loopen_at = closed_waves(50e-12, cycles=5)
    with pytest.raises(measure.MeasurementError):
        loop.closed_figures(waves, 32, loopen_at, 10)


# Lead against lag
def ending(vctrl, frequency):
    return {"end_vctrl_v": vctrl, "end_frequency_hz": frequency}


def test_wrong_signs_right_way():
    assert loop.wrong_signs(ending(0.610, 5.0015e9), ending(0.590, 4.9985e9)) == 0


def test_wrong_signs_swapped_runs_count_both():
    assert loop.wrong_signs(ending(0.590, 4.9985e9), ending(0.610, 5.0015e9)) == 2


def test_wrong_signs_vctrl_right_but_vco_the_other_way():
    assert loop.wrong_signs(ending(0.610, 4.9985e9), ending(0.590, 5.0015e9)) == 2
    assert loop.wrong_signs(ending(0.590, 5.0015e9), ending(0.610, 4.9985e9)) == 2


def test_wrong_signs_too_close_counts_one():
    same = ending(0.600, 5.000e9)
    assert loop.wrong_signs(same, same) == 1
    # vctrl apart by half the threshold, VCO apart enough
    assert loop.wrong_signs(ending(0.6005, 5.0015e9), ending(0.600, 4.9985e9)) == 1
    # VCO apart by half the threshold in ppm, vctrl apart enough
    half = 1 + loop.VCO_SPLIT_MIN_PPM / 2 * 1e-6
    assert loop.wrong_signs(ending(0.610, 5e9 * half), ending(0.590, 5e9)) == 1


def test_close_error_worst_of_the_two_runs_either_order():
    lead = np.array([53e-12, 40e-12])
    lag = np.array([-42e-12, -30e-12])
    assert loop.close_error([(50e-12, lead), (-50e-12, lag)]) == pytest.approx(8e-12)
    assert loop.close_error([(-50e-12, lag), (50e-12, lead)]) == pytest.approx(8e-12)


def test_close_error_catches_a_swapped_sign():
    assert loop.close_error([(50e-12, np.array([-50e-12]))]) == pytest.approx(100e-12)


def test_close_error_needs_a_run():
    with pytest.raises(measure.MeasurementError):
        loop.close_error([])


# Pump code from the band's curve
def curve(kv):
    table_v = [0.25, 0.4, 0.6, 0.8, 0.95]
    return {"table_v": table_v, "table_hz": [5e9 + kv * (v - 0.6) for v in table_v]}


def test_trim_code_known_answer():
    # 25 counts between the taps: round(491 / 25) - 12 = 8
    kv = 25 * 16 * loop.REFERENCE_HZ / 1024 / 0.4
    assert loop.trim_code(curve(kv), 32, VDD) == 8
    # twice the gain halves K / dcount: round(9.82) - 12 = -2 clips to 0
    assert loop.unclipped_trim_code(curve(2 * kv), 32, VDD / 3, 2 * VDD / 3) == -2
    assert loop.trim_code(curve(2 * kv), 32, VDD) == 0


def test_trim_code_scales_with_n_and_window():
    # 20 counts: round(491 / 20) - 12 = 13, and round(475.7 / 20) - 12 = 12 at N = 31
    kv = 20 * 16 * loop.REFERENCE_HZ / 1024 / 0.4
    assert loop.trim_code(curve(kv), 32, VDD) == 13
    assert loop.trim_code(curve(kv), 31, VDD) == 12
    assert loop.trim_code(curve(kv), 32, VDD, window=2048) == 13


def test_trim_code_clips_high_and_refuses_a_flat_band():
    assert loop.trim_code(curve(2e6), 32, VDD) == 15
    with pytest.raises(spice.SimulationError):
        loop.trim_code(curve(0.0), 32, VDD)
    with pytest.raises(spice.SimulationError):
        loop.trim_code(curve(-100e6), 32, VDD)


# Sources that are altered between runs
def pwl_points(text):
    values = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pwl_keeps_its_length_and_levels():
    short = loop.transitions_pwl([(1e-9, 1)], VDD, 4)
    long = loop.transitions_pwl([(1e-9, 1), (4e-9, 0), (7e-9, 1), (10e-9, 0)], VDD, 4)
    assert len(short.split()) == len(long.split()) == 2 * (1 + 2 * 4)
    times, levels = pwl_points(long)
    assert np.all(np.diff(times) > 0)
    assert np.interp(2e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(5e-9, times, levels) == pytest.approx(0)
    assert levels[-1] == 0


def test_pwl_refuses_overlap_and_overflow():
    with pytest.raises(spice.SimulationError):
        loop.transitions_pwl([(1e-9, 1), (1e-9, 0)], VDD, 4)
    with pytest.raises(spice.SimulationError):
        loop.transitions_pwl([(1e-9, 1), (2e-9, 0)], VDD, 1)


def test_an_alter_of_the_longest_stretch_fits_one_command():
    rises = 1e-9 + np.arange(40) * PERIOD
    ramps = loop.reference_ramps(rises, rises + PERIOD / 2)
    # ten cycles after a stop at 0.7 of a period, as the cycles run and each make loop stretch
    start = 1e-9 + 4.7 * PERIOD
    initial, ahead = loop.ramps_ahead(ramps, start, start + 10 * PERIOD)
    command = f"alter @vrefsrc[pwl] = [ {loop.transitions_pwl(ahead, VDD, loop.REFERENCE_RAMPS, initial)} ]"
    assert len(command) <= shared_ngspice.COMMAND_MAX


def test_pwl_starts_at_the_given_level():
    times, levels = pwl_points(loop.transitions_pwl([(5e-9, 0)], VDD, 2, initial=1))
    assert levels[0] == VDD and np.interp(4e-9, times, levels) == VDD and levels[-1] == 0


def test_ramps_ahead_of_a_run():
    rises = 1e-9 + np.arange(6) * PERIOD
    ramps = loop.reference_ramps(rises, rises + PERIOD / 2)
    level, ahead = loop.ramps_ahead(ramps, rises[2] + 1e-9, rises[3] + 1e-9)
    assert level == 1
    assert [time for time, _ in ahead] == pytest.approx([rises[2] + PERIOD / 2, rises[3], rises[3] + PERIOD / 2,
                                                         rises[4]])
    level, ahead = loop.ramps_ahead(ramps, 0, 5e-9)
    assert level == 0 and ahead[0] == (rises[0], 1)
    with pytest.raises(spice.SimulationError):
        loop.ramps_ahead(ramps, rises[2] + 50e-12, rises[3])


def start_state(frequency=5e9, last_edge=20.0e-9, end=21.0e-9, delay=0.1e-9):
    return {"frequency_hz": frequency, "last_divider_edge": last_edge, "end": end, "refbuf_delay": delay}


def test_close_plan_known_answer():
    closing, rise = loop.close_plan(start_state(), 32, 50e-12, 21.0e-9)
    # first edge after 21 + 3.2 + 0.8 ns, in whole divider periods of 6.4 ns from 20 ns
    assert closing == pytest.approx(26.4e-9)
    assert rise == pytest.approx(26.4e-9 - 50e-12 - 0.1e-9)
    _, lag_rise = loop.close_plan(start_state(), 32, -50e-12, 21.0e-9)
    assert lag_rise - rise == pytest.approx(100e-12)


def test_close_plan_follows_the_settled_frequency():
    closing, _ = loop.close_plan(start_state(frequency=5e9 * (1 + 1e-3)), 32, 0, 21.0e-9)
    assert closing == pytest.approx(20e-9 + 6.4e-9 / (1 + 1e-3))


def test_moved_reference_keeps_the_past_and_moves_the_rest():
    rises = 1e-9 + np.arange(4) * PERIOD
    ramps = loop.reference_ramps(rises, rises + PERIOD / 2)
    end = rises[2] + PERIOD / 4
    moved = loop.moved_reference(ramps, end, end + PERIOD / 2 + 1e-9, 60e-9)
    assert moved[:5] == ramps[:5]
    assert moved[5] == (pytest.approx(end + 1e-9), 0)
    assert moved[6] == (pytest.approx(end + PERIOD / 2 + 1e-9), 1)
    assert all(later[0] - earlier[0] == pytest.approx(PERIOD / 2) for earlier, later in zip(moved[5:], moved[6:]))


def test_moved_reference_refuses_a_low_reference_or_a_fall_in_the_past():
    rises = 1e-9 + np.arange(4) * PERIOD
    ramps = loop.reference_ramps(rises, rises + PERIOD / 2)
    with pytest.raises(spice.SimulationError):
        loop.moved_reference(ramps, rises[2] + 0.75 * PERIOD, rises[3] + PERIOD, 60e-9)
    with pytest.raises(spice.SimulationError):
        loop.moved_reference(ramps, rises[2] + PERIOD / 4, rises[2] + PERIOD / 2, 60e-9)


# Open-loop settling
def test_window_frequency_known_answer():
    vco = np.arange(100) / 5.001e9 + 3e-12
    assert loop.window_frequency(vco, 1e-9, 15e-9) == pytest.approx(5.001e9, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        loop.window_frequency(vco, 1e-9, 2e-9)


def test_settled_compares_the_last_two_windows_since_the_trim():
    assert loop.settled([5e9, 5e9 * (1 + 5e-6)], 0, 10)
    assert loop.settled([5e9 * (1 + 5e-6), 5e9], 0, 10)
    assert not loop.settled([5e9, 5e9 * (1 + 20e-6)], 0, 10)
    assert not loop.settled([5e9 * (1 + 20e-6), 5e9], 0, 10)
    assert not loop.settled([5e9, 5e9], 1, 10)
    assert loop.settled([4e9, 5e9, 5e9], 1, 10)


def test_hold_gain_from_the_last_trim_or_the_fit():
    assert loop.hold_gain([], 0.6, 5e9, 150e6) == 150e6
    assert loop.hold_gain([(0.5, 4.99e9)], 0.6, 5.0e9, 150e6) == pytest.approx(100e6)
    # a slope of the wrong sign or far off the fit is not believed
    assert loop.hold_gain([(0.5, 5.01e9)], 0.6, 5.0e9, 150e6) == 150e6
    assert loop.hold_gain([(0.5, 4.9e9)], 0.6, 5.0e9, 150e6) == 150e6


# Closed run: progress and stop
def test_wander_rule():
    assert not loop.wander_met(np.zeros(19))
    assert loop.wander_met(np.concatenate([np.full(10, 100e-12), np.full(20, 1e-12)]))
    assert not loop.wander_met(np.concatenate([np.full(10, 1e-12), [7e-12], np.full(19, 1e-12)]))


OPEN_END = 1e-9 + 4.25 * PERIOD


class FakeLoop:
    """A WholeLoop stand-in whose phase error falls by DECAY a cycle from the closing offset."""

    def __init__(self, decay):
        self.ratio, self.vdd, self.duration, self.time = 32, VDD, 2e-6, OPEN_END
        rises = 1e-9 + np.arange(5) * PERIOD
        self.reference = loop.reference_ramps(rises, rises + PERIOD / 2)
        self.decay = decay
        self.runs = []

    def close(self, loopen_at):
        self.closing = loopen_at + PERIOD / 2

    def run(self, name, stop_at):
        self.runs.append(name)
        rises = np.array([time for time, high in self.reference if high]) + 0.1e-9
        count = int(np.floor((stop_at - self.closing) / PERIOD)) + 1
        divider = self.closing + np.arange(count) * PERIOD
        paired = rises[np.searchsorted(rises, divider - PERIOD / 2)]
        divider = paired + (divider[0] - paired[0]) * self.decay ** np.arange(count)
        stamps, waves = synthetic_waves(self.time, stop_at, rises, divider)
        self.time = stop_at
        return stamps, waves


def fake_start():
    waves = loop.Waves(VDD)
    waves.add(*synthetic_waves(0, OPEN_END, [1e-9], [1e-9]))
    return {"frequency_hz": 5e9, "last_divider_edge": 27.05e-9, "end": OPEN_END,
            "refbuf_delay": 0.1e-9, "waves": waves}


def run_fake(decay, cycles_total):
    fake = FakeLoop(decay)
    reports = []
    waves, loopen_at, closing = loop.closed_loop(
        fake, fake_start(), 200e-12, cycles_total, "closed",
        progress=lambda done, errors, waves: reports.append((done, errors.size, errors[-1])),
        stop_rule=loop.wander_met)
    return fake, reports, waves, loopen_at


def test_closed_loop_reports_every_ten_cycles_and_stops_on_the_wander_rule():
    fake, reports, _, _ = run_fake(0.8, 100)
    assert [done for done, _, _ in reports] == [10, 20, 30, 40]
    assert all(done == size for done, size, _ in reports)
    # 200 ps x 0.8^20 = 2.3 ps: the last 20 errors of 40 lie within 5 ps, those of 30 do not
    assert reports[-1][2] == pytest.approx(200e-12 * 0.8 ** 39, abs=0.1e-12)
    assert fake.runs == ["closed_010", "closed_020", "closed_030", "closed_040"]


def test_closed_loop_stops_at_the_cap():
    _, reports, waves, loopen_at = run_fake(0.99, 25)
    assert [done for done, _, _ in reports] == [10, 20, 25]
    errors = measure.phase_errors(waves.edges(loopen_at)["ref"], waves.edges(loopen_at)["div"])
    assert errors[0] == pytest.approx(200e-12, abs=0.1e-12)
    assert errors.size == 25


def test_closed_loop_without_progress_runs_in_one_stretch():
    fake = FakeLoop(0.9)
    loop.closed_loop(fake, fake_start(), 50e-12, 10, "lead")
    assert fake.runs == ["lead_010"]


# ngspice stops
STOPPED = """ngspice 7 -> resume
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

5 : condition met: stop  when time = 1.54e-08
doAnalyses: Too many iterations without convergence
tran simulation interrupted
"""


def test_segment_stop_lines_are_not_failures():
    assert loop.segment_problem(STOPPED) is None
    assert loop.segment_problem(STOPPED.replace("Too many iterations without convergence", "pause requested")
                                .replace("tran simulation", "simulation")) is None
    assert loop.segment_problem("ngspice 9 -> wrdata part.txt v(xpll.div)\n") is None


def test_segment_failures():
    assert loop.segment_problem(STOPPED + "Error: no such vector xpll.div\n")
    assert loop.segment_problem("ngspice 7 -> resume\ndoAnalyses: Too many iterations without convergence\n"
                                "tran simulation interrupted\n")
    assert loop.segment_problem("ngspice 7 -> resume\nDoing analysis at TEMP = 27\n") == "no stop"
    assert loop.segment_problem("Timestep too small\n" + STOPPED)
    assert loop.segment_problem("alter: too many args.\n" + STOPPED) == "alter: too many args."


def test_control_levels():
    text = loop.control_sources(1.2, 6, 6, 31)
    assert "vb1 b1 0 1.2" in text and "vb0 b0 0 0" in text
    assert "vp0 p0 0 1.2" in text and "vp3 p3 0 0" in text
    assert "vs0 s0 0 1.2" in text and "vs1 s1 0 1.2" in text


# Whole-loop runs in one ngspice process
FIT = {"band": 8, "vctrl": 0.6, "kv_hz_per_v": 150e6}


class FakeSession:
    """Stands in for ngspice: answers stops and writes the transient so far on wrdata."""

    started = []

    def __init__(self, folder, log_path):
        self.sent = []
        self.stop = 0.0
        self.reached = 0.0
        FakeSession.started.append(self)

    def send(self, commands):
        text = ""
        for command in commands:
            self.sent.append(command)
            if command.startswith("stop when time = "):
                self.stop = float(command.split("= ")[1])
            elif command.startswith("tran ") or command == "resume":
                self.reached = self.stop
                text += f"3 : condition met: stop  when time = {self.stop:g}\nsimulation interrupted\n"
            elif command.startswith("wrdata "):
                stamps = np.linspace(0.0, self.reached, 400)
                np.savetxt(command.split()[1], np.column_stack([stamps, np.zeros(400)] * len(loop.WHOLE_COLUMNS)))
        return text

    def relog(self, log_path):
        self.sent.append(f"relog {Path(log_path).name} in {Path(log_path).parent.name}")

    def close(self):
        self.sent.append("quit")


@pytest.fixture
def whole_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "includes", lambda: "* corner and cells\n")
    monkeypatch.setattr(loop, "SharedNgspice", FakeSession)
    FakeSession.started = []
    return loop.WholeLoop(tmp_path, FIT, 32, 6, VDD, 40 * PERIOD), FakeSession.started


def test_every_stretch_sets_the_hold_release_and_loopen_again(whole_loop):
    run, sessions = whole_loop
    run.run("first", 1e-9 + 1.25 * PERIOD)
    first = list(sessions[0].sent)
    run.hold_volts = 0.61
    run.run("second", 1e-9 + 2.25 * PERIOD)
    second = sessions[0].sent[len(first):]
    run.close(3 * PERIOD)
    run.run("third", 1e-9 + 3.25 * PERIOD)
    third = sessions[0].sent[len(first) + len(second):]
    assert len(sessions) == 1
    assert first[0].startswith("source /") and first[0].endswith("/circuit.cir")
    assert any(line.startswith("tran ") for line in first)
    assert "resume" in second and not any(line.startswith(("tran ", "source")) for line in second)
    assert "alter vhold dc = 0.600000" in first and "alter vhold dc = 0.610000" in second
    assert not any("rhold" in line or "vloopen" in line for line in first + second)
    assert "alter rhold_vctrl r = 1e+12" in third and "alter rhold_c1 r = 1e+12" in third
    assert any(line.startswith("alter @vloopen[pwl]") for line in third)


def test_a_stretch_returns_only_its_own_points(whole_loop):
    run, _ = whole_loop
    run.run("first", 1e-9 + 1.25 * PERIOD)
    stamps, _ = run.run("second", 1e-9 + 2.25 * PERIOD)
    assert stamps[0] >= 1e-9 + 1.25 * PERIOD and stamps[-1] == pytest.approx(1e-9 + 2.25 * PERIOD)


def test_a_branch_takes_over_the_process_and_logs_in_its_folder(whole_loop, tmp_path):
    run, sessions = whole_loop
    run.run("first", 1e-9 + 1.25 * PERIOD)
    run.run("second", 1e-9 + 2.25 * PERIOD)
    taken = run.branch(tmp_path / "lead")
    taken.run("lead", 1e-9 + 3.25 * PERIOD)
    assert len(sessions) == 1 and taken.session is sessions[0] and run.session is None
    assert "relog ngspice.log in lead" in sessions[0].sent
    assert sessions[0].sent.count("resume") == 2

    # the parent's stretches ran only in that process, so neither may start ngspice again
    with pytest.raises(spice.SimulationError):
        run.branch(tmp_path / "lag").run("lag", 1e-9 + 3.25 * PERIOD)


def test_a_run_must_go_forward_inside_the_transient(whole_loop):
    run, _ = whole_loop
    run.run("first", 1e-9 + 1.25 * PERIOD)
    with pytest.raises(spice.SimulationError):
        run.run("back", 1e-9 + 0.25 * PERIOD)
    with pytest.raises(spice.SimulationError):
        run.run("beyond", 41 * PERIOD)
