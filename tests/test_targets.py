import json
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import targets  # noqa: E402


def clone(tmp_path):
    folder = tmp_path / "clone"
    (folder / "build").mkdir(parents=True)
    (folder / "Makefile").write_text(
        "good:\n\t@test ! -d build\n\t@echo first\n\t@echo last of good\n"
        "bad:\n\t@echo refused >&2\n\t@exit 3\n"
        "corner:\n\t@echo corner $(CORNER)\n")
    return folder


def test_exit_codes_last_lines_and_a_fresh_build_folder(tmp_path):
    folder = clone(tmp_path)
    logs = tmp_path / "logs"
    logs.mkdir()
    good = targets.run_target(folder, ["good"], logs)
    assert (good["exit"], good["last_line"]) == (0, "last of good")
    bad = targets.run_target(folder, ["bad"], logs)
    assert bad["exit"] == 2
    assert "Error 3" in bad["last_line"]
    assert targets.run_target(folder, ["corner", "CORNER=slow"], logs)["last_line"] == "corner slow"
    assert (logs / "corner_CORNER-slow.log").is_file()


def test_a_folder_without_a_makefile_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["targets.py", str(tmp_path), "good"])
    with pytest.raises(SystemExit, match="no Makefile"):
        targets.main()


def test_list_file_keeps_variables_and_skips_comments(tmp_path):
    path = tmp_path / "targets.txt"
    path.write_text("# README targets\nsetup\n\nmodel CORNER=slow  # the slow corner\ncrossings BENCH=divider JOBS=2\n")
    assert targets.read_list(path) == ["setup", "model CORNER=slow", "crossings BENCH=divider JOBS=2"]


@pytest.mark.parametrize("text", ["# nothing\n\n", "CORNER=slow model\n", "--bounded loop\n"])
def test_list_file_without_a_target_first_fails(tmp_path, text):
    path = tmp_path / "targets.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        targets.read_list(path)


def long_clone(tmp_path):
    folder = clone(tmp_path)
    with open(folder / "Makefile", "a") as handle:
        handle.write("long:\n\t@mkdir -p build/layout && touch build/layout/prescaler.gds\n"
                     "\t@sleep 300 & echo $$! > ../sleep.pid; echo signoff sim loop; echo started; wait\n")
    return folder


def running(pid):
    """Whether PID still runs, asked up to 50 times while it may still be dying of the signal."""
    for _ in range(50):
        status = Path(f"/proc/{pid}/status")
        if not status.is_file() or "State:\tZ" in status.read_text():
            return False
        time.sleep(0.1)
    return True


@pytest.mark.parametrize("after", [0, 1])
def test_bounded_target_is_stopped_once_started_and_never_passes(tmp_path, after):
    folder = long_clone(tmp_path)
    logs = tmp_path / "logs"
    logs.mkdir()
    print(f"a target that would run 300 s, stopped {after} lines after it has started")
    result = targets.run_target(folder, ["long"], logs, bounded=True, after=after)
    assert result["exit"] is None
    assert "not a pass" in result["stopped"] and "'signoff sim loop'" in result["stopped"]
    assert result["built"] == {"build/layout/prescaler.gds": True}
    assert not running(int((tmp_path / "sleep.pid").read_text()))


def test_bounded_target_that_ends_first_keeps_its_exit_code(tmp_path):
    folder = long_clone(tmp_path)
    logs = tmp_path / "logs"
    logs.mkdir()
    result = targets.run_target(folder, ["bad"], logs, bounded=True)
    assert result["exit"] == 2 and "stopped" not in result and "built" not in result
    result = targets.run_target(folder, ["good"], logs, bounded=True, marker="^never printed")
    assert result["exit"] == 0 and "stopped" not in result


def test_bounded_target_not_in_the_run_is_refused(tmp_path, monkeypatch):
    folder = clone(tmp_path)
    monkeypatch.setattr(sys, "argv", ["targets.py", str(folder), "good", "--bounded", "loop CORNER=typical"])
    with pytest.raises(SystemExit, match="not among the targets"):
        targets.main()


# Targets that simulate the prescaler build its layout first (a fresh clone has none)
ROOT = Path(__file__).resolve().parents[1]


def dry_run(words, tmp_path):
    result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), f"GDS={tmp_path}/prescaler.gds",
                             f"BRINGUP={tmp_path}/bringup"] + words, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    return next((index for index, line in enumerate(lines) if text in line), None)


@pytest.mark.parametrize("words", [["loop", "CORNER=typical"], ["model", "CORNER=slow"], ["settling-plot"],
                                   ["budget"], ["signoff"], ["prescaler-lvs"], ["crossings", "BENCH=divider"],
                                   ["crossings", "BENCH=cycles"], ["crossings", "BENCH=prescaler"]])
def test_prescaler_benches_draw_the_layout_first(tmp_path, words):
    lines = dry_run(words, tmp_path)
    layout, bench = first(lines, "klayout"), first(lines, "signoff ")
    print(f"make -n {' '.join(words)}: klayout at line {layout}, signoff at line {bench}")
    assert layout is not None and bench is not None and layout < bench


@pytest.mark.parametrize("words", [["crossings", "BENCH=vco"], ["drift"], ["logic"]])
def test_other_benches_leave_the_layout(tmp_path, words):
    assert first(dry_run(words, tmp_path), "klayout") is None


@pytest.mark.parametrize("words", [["bringup", "RATE=10"], ["bringup-rates"], ["bringup-fail"]])
def test_bringup_checks_its_parameters_before_anything_else(tmp_path, words):
    lines = dry_run(words, tmp_path)
    assert "-m laoclockgen.provenance check sw/model_params_typical.txt" in lines[0]


def test_check_runs_the_cal_fail_case(tmp_path):
    lines = dry_run(["check"], tmp_path)
    run = first(lines, "model_params_unreachable.txt 9p6875")
    print("make -n check:", lines[run], lines[run + 1])
    code = re.search(r"BRINGUP_CAL_FAIL = (\d+),", (ROOT / "sw" / "bringup.h").read_text()).group(1)
    assert run is not None and f"if [ $status -eq {code} ]" in lines[run + 1]


README = """# ip

```
make setup
make loop CORNER=typical
```

| `make model CORNER=slow`, `make model-verilator` | the model |
| `make  crossings   BENCH=vco` | crossings; see `make loop` and `make setup` again |
"""


def test_readme_targets_in_order_without_repeats_or_bare_duplicates():
    assert targets.readme_targets(README) == ["setup", "loop CORNER=typical", "model CORNER=slow", "model-verilator",
                                              "crossings BENCH=vco"]


def test_readme_without_targets_fails():
    with pytest.raises(SystemExit, match="no make target"):
        targets.readme_targets("# ip\n\nRun `pytest` and `signoff run`.\n")


def test_readme_run_records_each_target_and_what_was_left_out(tmp_path, monkeypatch):
    folder = clone(tmp_path)
    (folder / "README.md").write_text("Run `make good`, `make bad` and `make corner CORNER=fast`.\n")
    (tmp_path / "runs").mkdir()
    monkeypatch.setattr(targets, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["targets.py", str(folder), "--readme", "--leave-out", "bad",
                                      "a whole transistor run of an hour", "--name", "readme_test"])
    targets.main()
    record = json.loads((tmp_path / "runs" / "readme_test.json").read_text())
    results = {result["target"]: result for result in record["targets"]}
    print("recorded:", {target: result["exit"] for target, result in results.items()})
    assert list(results) == ["good", "corner CORNER=fast", "bad"]
    assert results["good"]["exit"] == 0 and results["corner CORNER=fast"]["last_line"] == "corner fast"
    assert results["bad"] == {"target": "bad", "exit": None, "left_out": "a whole transistor run of an hour"}
    assert "--leave-out 'bad'" in record["command"]
