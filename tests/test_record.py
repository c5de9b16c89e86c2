import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import record  # noqa: E402


def test_figures_of_a_corner_with_a_point():
    text = "prescaler typical fin_ghz=5.3: miscounts=0, well_forward_mv=274.09\nrow ...\n"
    figures = record.printed_figures(text, "prescaler", "typical")
    assert figures == {"miscounts": 0.0, "well_forward_mv": 274.09}


def test_figures_keep_a_range_as_text():
    text = "outbuf slow: swing_mv=406.6..407.1, duty_pct=49.99\n"
    assert record.printed_figures(text, "outbuf", "slow")["swing_mv"] == "406.6..407.1"


def test_figures_of_another_corner_are_missing():
    with pytest.raises(SystemExit):
        record.printed_figures("outbuf slow: swing_mv=406.6\n", "outbuf", "fast")


CASE = Path(__file__).resolve().parent / "cases" / "loop_whole"


def test_whole_loop_record_known_answer():
    name, data = record.record_whole("typical", CASE)
    assert name == "loop_typical"
    assert data["figures"]["wander_ps"] == 3.2
    assert data["cpu_seconds"] == pytest.approx(148.5 * 60)
    assert data["preset"] == {"band": 8, "vctrl_v": 0.6312, "pump_code": 6}
    assert data["phase_errors_ps"] == [201.5, 190.0]


def test_whole_loop_record_refuses_a_missing_figure(tmp_path):
    (tmp_path / "whole").mkdir()
    text = (CASE / "whole" / "whole.json").read_text().replace('"cpu_minutes"', '"cpu_hours"')
    (tmp_path / "whole" / "whole.json").write_text(text)
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(SystemExit):
        record.record_whole("typical", tmp_path)


def test_whole_loop_record_refuses_an_unfinished_run(tmp_path):
    with pytest.raises(SystemExit):
        record.record_whole("typical", tmp_path)


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_cpu_seconds_add_up_over_the_points_of_a_corner(tmp_path):
    write_log(tmp_path / "spec/divider/typical_ratio_8", "count_error = 0\ncpu_s = 20.5\n")
    write_log(tmp_path / "spec/divider/typical_ratio_31", "cpu_s = 40.25\n")
    write_log(tmp_path / "spec/divider/slow_ratio_8", "cpu_s = 99\n")
    assert record.printed_cpu_seconds(tmp_path, "divider", "typical") == pytest.approx(60.75)
    assert record.printed_cpu_seconds(tmp_path, "divider", "slow") == pytest.approx(99)


def test_cpu_seconds_missing_or_garbled_are_none(tmp_path):
    write_log(tmp_path / "spec/pfd/typical", "cpu_s = n/a\nError: cpu time not read\n")
    assert record.printed_cpu_seconds(tmp_path, "pfd", "typical") is None
    assert record.printed_cpu_seconds(tmp_path, "outbuf", "typical") is None


def test_every_point_of_a_corner_is_kept():
    text = ("divider typical ratio=8: cpu_s=54.81, count_error=0\n"
            "divider typical ratio=31: cpu_s=94.83, count_error=1\n"
            "divider slow ratio=8: cpu_s=70, count_error=0\n")
    points = record.printed_points(text, "divider", "typical")
    assert points == {"ratio=8": {"cpu_s": 54.81, "count_error": 0.0},
                      "ratio=31": {"cpu_s": 94.83, "count_error": 1.0}}
    assert record.printed_figures(text, "divider", "typical") == points["ratio=8"]


def test_cycles_record_keeps_the_phase_errors(tmp_path):
    folder = tmp_path / "spec" / "cycles" / "typical"
    (folder / "cycles").mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "cycles" / "cycles.json").write_text(json.dumps({
        "fit": {"band": 7, "vctrl": 0.775}, "hold_v": 0.777, "code": 11,
        "errors_ps": {"lead": [49.361, 48.85], "lag": [-50.64, -49.32]}}))
    log = tmp_path / "sim.log"
    log.write_text("cycles typical: count_error=0, wrong_sign=0, close_error_ps=0.64\n")
    _, data = record.record_sim(tmp_path, "cycles", "typical", log)
    assert data["figures"]["close_error_ps"] == 0.64
    assert data["phase_errors_ps"] == {"lead": [49.36, 48.85], "lag": [-50.64, -49.32]}
    assert data["preset"]["pump_code"] == 11
    assert data["command"] == "signoff sim signoff/laoclockgen.toml cycles --corner typical"
    _, crossing = record.record_sim(tmp_path, "cycles", "typical", log, "benches/crossings.toml")
    assert crossing["command"].startswith("signoff sim benches/crossings.toml cycles")


@pytest.mark.parametrize("order", [("slow", "typical"), ("typical", "slow")])
def test_sim_record_takes_every_printed_figure_and_its_own_corner(tmp_path, order):
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "command.log").write_text("model: block runs\ncpu_s = 290.5\nbw_mhz = 2.0068\ntrim_code_max = 8\n")
    values = {"typical": "2.0068", "slow": "2.2707"}
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"loop_bandwidth,{corner},{values[corner]},MHz,schematic\n" for corner in order)
        + "".join(f"hot_low,{corner} temp=125 vdd=1.14,{values[corner]},MHz,schematic\n" for corner in order))
    log = tmp_path / "sim.log"
    log.write_text("model typical: cpu_s=290.5, bw_mhz=2.0068, relock_us_31_to_32=1.696 and 88 more\n")
    _, data = record.record_sim(tmp_path, "model", "typical", log)
    assert data["figures"]["trim_code_max"] == 8
    assert data["figures"]["relock_us_31_to_32"] == "1.696 and 88 more"
    assert data["rows"] == {"loop_bandwidth": 2.0068, "hot_low": 2.0068}


@pytest.mark.parametrize("order", [(288.0, 280.7), (280.7, 288.0)])
def test_sim_record_keeps_every_point_of_a_row(tmp_path, order):
    folder = tmp_path / "spec" / "prescaler" / "slow_fin_ghz_4.5"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"prescaler_well_peak,slow fin_ghz=4.5,{order[0]},mV,schematic\n"
        f"prescaler_well_peak,slow fin_ghz=5.3,{order[1]},mV,schematic\n"
        "prescaler_well_peak,typical fin_ghz=4.5,300.0,mV,schematic\n")
    log = tmp_path / "sim.log"
    log.write_text("prescaler slow fin_ghz=4.5: cpu_s=38.7, well_forward_mv=288.0\n"
                   "prescaler slow fin_ghz=5.3: cpu_s=37.9, well_forward_mv=280.7\n")
    _, data = record.record_sim(tmp_path, "prescaler", "slow", log)
    assert data["rows"] == {"prescaler_well_peak": {"slow fin_ghz=4.5": order[0], "slow fin_ghz=5.3": order[1]}}


def whole_run(tmp_path, logs, report=True):
    for (bench, run), text in logs.items():
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    if report:
        (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {"spec.lock_count": 0}}))
    return tmp_path


def test_report_sums_each_bench_from_its_last_cpu_line(tmp_path):
    print("cpu_s of a whole run, bench by bench")
    out = whole_run(tmp_path, {("vco", "typical"): "cpu_s = 9\nfmin_ghz = 4.4\ncpu_s = 400.5\n",
                               ("vco", "slow"): "cpu_s = 380\n", ("logic", "typical"): "cpu_s = 150\n"})
    result = record.record_report(out)
    assert result["cpu_seconds_by_bench"] == {"vco": 780.5, "logic": 150.0}
    assert result["cpu_seconds"] == pytest.approx(930.5)
    assert result["verdict"] == "OPEN"
    assert result["printed_by_run"]["vco"]["typical"] == {"cpu_s": 400.5, "fmin_ghz": 4.4}


def test_report_without_report_or_cpu_lines_fails(tmp_path):
    with pytest.raises(SystemExit):
        record.record_report(whole_run(tmp_path / "a", {("vco", "typical"): "cpu_s = 1\n"}, report=False))
    with pytest.raises(SystemExit):
        record.record_report(whole_run(tmp_path / "b", {("vco", "typical"): "fmin_ghz = 4.4\n"}))


STAMP = "# sources " + "0123456789abcdef" * 4


def test_model_parameters_become_the_logic_bench_set(tmp_path):
    folder = tmp_path / "spec" / "model" / "slow" / "model"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text(f"# loop model parameters measured at this corner\n{STAMP}\nvdd 1.14\n")
    target = record.logic_parameters(tmp_path, "slow", "model_slow", cases=tmp_path)
    lines = target.read_text().splitlines()
    assert target.name == "model_params_slow.txt"
    assert "model_slow" in lines[1] and lines[2:] == [STAMP, "vdd 1.14"]


def test_model_parameters_for_the_bringup_name_it(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical" / "model"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text(f"{STAMP}\n# loop model parameters measured at this corner\nvdd 1.2\n")
    target = record.logic_parameters(tmp_path, "typical", "model_typical_bringup", tmp_path, "the bring-up")
    lines = target.read_text().splitlines()
    print("bring-up parameters:", lines[0])
    assert target == tmp_path / "model_params_typical.txt"
    assert lines[0].startswith("# Model parameters, typical corner, for the bring-up. Generated: benches/record.py")
    assert "model_typical_bringup" in lines[1] and lines[2:] == [STAMP, "vdd 1.2"]


@pytest.mark.parametrize("text", [
    None,
    "vdd 1.14\n",
    f"vdd 1.14\n# loop model parameters measured at this corner\n{STAMP}\n",
    "# loop model parameters measured at this corner\nvdd 1.14\n",
    f"# loop model parameters measured at this corner\n{STAMP}\n{STAMP}\nvdd 1.14\n",
    f"# loop model parameters measured at this corner\n{STAMP[:-2]}\nvdd 1.14\n",
])
def test_model_parameters_missing_foreign_or_unstamped_fail(tmp_path, text):
    folder = tmp_path / "spec" / "model" / "slow" / "model"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "model_params.txt").write_text(text)
    with pytest.raises(SystemExit):
        record.logic_parameters(tmp_path, "slow", "model_slow", cases=tmp_path)
    assert not (tmp_path / "model_params_slow.txt").exists()


def test_sim_record_names_the_extracted_cells(tmp_path):
    extracted = ".subckt prescaler vdd vss clk\nX0 a clk vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0\n.ends prescaler\n"
    drawn = ".subckt psdrv vdd vss in out\nxm out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends psdrv\n"
    for name, text in (("slow_fin_ghz_4.5", drawn + extracted), ("typical_fin_ghz_4.5", drawn)):
        folder = tmp_path / "spec" / "prescaler" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    assert record.netlist_source([tmp_path / "spec" / "prescaler" / "slow_fin_ghz_4.5"]).startswith(
        "extracted layout of prescaler,")
    assert record.netlist_source([tmp_path / "spec" / "prescaler" / "typical_fin_ghz_4.5"]) == "schematic"
    with pytest.raises(SystemExit):
        record.netlist_source([tmp_path / "missing"])


def test_sim_record_keeps_the_failure_of_a_run(tmp_path):
    folder = tmp_path / "spec" / "model" / "ss_cold_low"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    log = tmp_path / "sim.log"
    log.write_text("model ss_cold_low: the command of bench model exited with 1: model: the curve covers "
                   "4.9110 to 4.9989 GHz, not 5.00000 GHz; see command.log\n")
    _, data = record.record_sim(tmp_path, "model", "ss_cold_low", log)
    assert data["failed"][""].startswith("the command of bench model exited with 1")
    assert data["figures"] == {}


FIXTURES = Path(__file__).resolve().parent / "fixtures"
TREE = Path(__file__).resolve().parent / "cases" / "datasheet_tree"


def signoff_tree(tmp_path, logs=None):
    """A project tree with the trimmed report and values of record signoff_ci9 in build/signoff/laoclockgen."""
    (tmp_path / "signoff").mkdir(parents=True)
    for path in (TREE / "signoff").iterdir():
        (tmp_path / "signoff" / path.name).write_text(path.read_text())
    out = tmp_path / "build" / "signoff" / "laoclockgen"
    (out / "spec").mkdir(parents=True)
    (out / "report.json").write_text((FIXTURES / "signoff_ci9_report.json").read_text())
    (out / "spec" / "values.csv").write_text((FIXTURES / "signoff_ci9_values.csv").read_text())
    for (bench, run, log), text in (logs or {("vco", "typical", "command.log"): "cpu_s = 197.38\n"}).items():
        (out / "spec" / bench / run).mkdir(parents=True, exist_ok=True)
        (out / "spec" / bench / run / log).write_text(text)
    return out


def test_report_keeps_rows_by_corner_with_limits_and_verdicts(tmp_path):
    print("rows of the trimmed signoff_ci9 report")
    result = record.record_report(signoff_tree(tmp_path))
    rows = {row["name"]: row for row in result["rows"]}
    assert list(rows)[:2] == ["vco_low_end", "vco_high_end"] and len(rows) == 10
    assert rows["vco_low_end"]["max"] == 4.8 and "min" not in rows["vco_low_end"]
    assert rows["vco_low_end"]["file"] == "signoff/laoclockgen.limits.toml"
    assert [(point["where"], point["value"]) for point in rows["vco_low_end"]["values"]] == [
        ("typical", 4.4822), ("slow", 4.5665), ("fast", 4.3635)]
    assert rows["vco_high_end"]["min"] == 5.04 and rows["vco_high_end"]["status"] == "pass"
    assert rows["loop_bandwidth"]["min"] == 1.5 and rows["loop_bandwidth"]["max"] == 2.5
    assert len(rows["output_swing"]["values"]) == 6
    assert rows["output_swing"]["file"] == "signoff/laoclockgen.toml"
    assert rows["prescaler_top_speed"]["status"] == "fail"
    assert rows["prescaler_top_speed"]["pending"].startswith("the extracted prescaler divides up to 5.7 GHz")
    assert rows["jitter"]["status"] == "fail" and rows["jitter"]["values"] == []
    assert rows["loop_bandwidth_stretch"]["status"] == "stretch"
    assert rows["loop_bandwidth_stretch"]["text"].startswith("met on the schematic")
    assert rows["jitter_stretch"]["text"].startswith("not measured")
    assert [corner["name"] for corner in result["corners"]] == ["typical", "slow", "fast"]
    assert result["checks"]["faults"]["status"] == "pass"


def test_report_keeps_what_deck_benches_print(tmp_path):
    out = signoff_tree(tmp_path, {
        ("outbuf", "typical", "run.log"): "swing_mv = 435.48\noutbuf_power_mw = 3.29292\ncpu_s = 24.83\n",
        ("prescaler", "typical_fin_ghz_5.3", "run.log"): "cpu_s = 28.75\n",
        ("prescaler", "typical_fin_ghz_5.3", "post.log"): "miscounts = 0\nprescaler_power_mw = 1.16244\n"})
    printed = record.record_report(out)["printed_by_run"]
    assert printed["outbuf"]["typical"]["outbuf_power_mw"] == 3.29292
    assert printed["prescaler"]["typical_fin_ghz_5.3"] == {"cpu_s": 28.75, "miscounts": 0.0,
                                                           "prescaler_power_mw": 1.16244}


def test_report_without_values_or_configuration_fails(tmp_path):
    out = signoff_tree(tmp_path / "a")
    (out / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        record.record_report(out)
    out = signoff_tree(tmp_path / "b")
    (tmp_path / "b" / "signoff" / "laoclockgen.limits.toml").unlink()
    with pytest.raises(SystemExit):
        record.record_report(out)


def test_report_with_a_row_it_did_not_judge_fails(tmp_path):
    out = signoff_tree(tmp_path)
    report = json.loads((out / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "total_power"]
    (out / "report.json").write_text(json.dumps(report))
    with pytest.raises(SystemExit):
        record.record_report(out)


@pytest.mark.parametrize("text", ['{"verdict": "OPEN", "figures": {', "[1, 2]"])
def test_report_garbled_fails(tmp_path, text):
    out = signoff_tree(tmp_path)
    (out / "report.json").write_text(text)
    with pytest.raises(SystemExit):
        record.record_report(out)


def test_report_with_a_value_that_is_not_a_number_fails(tmp_path):
    out = signoff_tree(tmp_path)
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvco_low_end,typical,4.48 GHz,GHz,x\n")
    with pytest.raises(SystemExit):
        record.record_report(out)


BRINGUP_LOG = """model: parameters from sw/model_params_typical.txt
bringup:     0.302 us  enable and start
lock_us = 34.688
bringup:    35.042 us  locked at N = 32 after 34.69 us: band 6, pump code 6
relock_us_32_to_31_uncalibrated = 33.9328
model_assertions = 0
cpu_s = 0.075
bringup: PASS
"""


def test_bringup_record_keeps_figures_steps_and_verdict(tmp_path):
    log = tmp_path / "bringup.log"
    log.write_text(BRINGUP_LOG)
    name, data = record.record_bringup(log, "10")
    print("bring-up record:", name, data["verdict"], data["figures"])
    assert name == "bringup_10" and data["verdict"] == "PASS"
    assert data["figures"]["lock_us"] == 34.688 and data["figures"]["relock_us_32_to_31_uncalibrated"] == 33.9328
    assert data["cpu_seconds"] == 0.075 and len(data["steps"]) == 2
    assert data["source"] == "model, parameters from sw/model_params_typical.txt"


FAILED_END = ("bringup:    17.518 us  FAIL lock from enable: cal_fail set after 17.23 us (STATUS 0x08)\n"
              "bringup:    17.531 us  enable cleared, exit code 11 (cal_fail)\n")


def test_bringup_record_of_a_failed_run_says_so(tmp_path):
    log = tmp_path / "bringup.log"
    log.write_text(BRINGUP_LOG.split("lock_us")[0] + FAILED_END
                   + "model_assertions = 0\ncpu_s = 0.014\nbringup: FAIL\n")
    data = record.record_bringup(log, "9p6875")[1]
    print("failed bring-up:", data["verdict"], data.get("exit_code"), data.get("failure"))
    assert data["verdict"] == "FAIL" and data["exit_code"] == 11 and data["failure"] == "cal_fail"
    assert len(data["steps"]) == 3


def test_bringup_record_of_a_pass_with_a_failed_end_fails(tmp_path):
    log = tmp_path / "bringup.log"
    log.write_text(BRINGUP_LOG.replace("model_assertions", FAILED_END + "model_assertions"))
    with pytest.raises(SystemExit):
        record.record_bringup(log, "10")


@pytest.mark.parametrize("text", [
    BRINGUP_LOG.replace("bringup: PASS\n", ""),
    BRINGUP_LOG.replace("lock_us = 34.688\n", ""),
    BRINGUP_LOG.replace("model: parameters from sw/model_params_typical.txt\n", ""),
])
def test_bringup_record_of_a_cut_log_fails(tmp_path, text):
    log = tmp_path / "bringup.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        record.record_bringup(log, "10")


def test_samples_keep_every_printed_figure_in_order(tmp_path):
    for number, value in ((10, -61.5), (2, -57.5), (1, -60.0)):
        folder = tmp_path / f"spec/spur/slow_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"spur: a progress line\nspur_dbc = {value}\ncpu_s = 100\n")
    (tmp_path / "spec/spur/typical_sample_1").mkdir(parents=True)
    samples = record.sample_figures(tmp_path, "spur", "slow")
    assert list(samples) == ["1", "2", "10"]
    assert samples["2"] == {"spur_dbc": -57.5, "cpu_s": 100.0}
    assert record.sample_figures(tmp_path, "spur", "fast") == {}


def test_report_counts_the_cpu_of_deck_and_command_faults(tmp_path):
    print("a deck fault prints cpu_s in run.log, a command fault in command.log")
    out = signoff_tree(tmp_path)
    for fault, run, log, value in (("deck_fault", "typical", "run.log", 19.5),
                                   ("deck_fault", "fast", "run.log", 21.0),
                                   ("command_fault", "typical", "command.log", 80.0)):
        folder = out / "faults" / fault / "run" / "spec" / "bench" / run
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text(f"cpu_s = {value}\n")
    (out / "faults" / "deck_fault" / "run.log").write_text("cpu_s = 1000\n")
    result = record.record_report(out)
    assert result["cpu_seconds_by_fault"] == {"command_fault": 80.0, "deck_fault": 40.5}
    assert result["cpu_seconds"] == round(sum(result["cpu_seconds_by_bench"].values()) + 120.5, 1)
