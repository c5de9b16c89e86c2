"""Logic lint, synthesis, reset and smoke tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "test_rtl"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
SMOKE_BENCH = ROOT / "tests" / "cases" / "rtl_smoke_tb.sv"
TRIM_BENCH = ROOT / "tests" / "cases" / "rtl_trim_tb.sv"
FAULT = ROOT / "tests" / "faults" / "logic_far_neighbour.patch"
TOP = "laoclockgen_logic"

# Reset line removed to plant an unknown on the band pins
BAND_RESET = "      band         <= 4'd0;\n"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def sources(folder=RTL):
    files = sorted(folder.glob("*.sv"))
    if not files:
        pytest.fail(f"no SystemVerilog sources in {folder}")
    return [str(file) for file in files]


def run(command, cwd=ROOT):
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result


def simulate(files, build):
    build.mkdir(parents=True, exist_ok=True)
    image = build / "bench.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-o", str(image), *files])
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = run([tool("vvp"), "-n", str(image)])
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line in:\n{output}"
    return int(found[0])


def reset_unknowns(rtl_folder, build):
    output = simulate([*sources(rtl_folder), str(RESET_BENCH)], build)
    for line in output.splitlines():
        if line.startswith("reset"):
            print(line)
    assert any(line.startswith("reset: ") for line in output.splitlines()), output
    return figure(output, "reset_unknowns")


def smoke(rtl_folder, build):
    output = simulate([*sources(rtl_folder), str(SMOKE_BENCH)], build)
    for line in output.splitlines():
        if line.startswith("smoke"):
            print(line)
    return output


def test_lint_is_clean():
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *sources()])
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "%Warning" not in result.stderr
    assert "%Error" not in result.stderr


def test_synthesis_has_no_latch():
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "yosys.log"
    script = f"read_slang {' '.join(sources())} --top {TOP}; synth -top {TOP}; check -assert; stat"
    result = run([tool("yosys"), "-q", "-l", str(log), "-p", script])
    text = log.read_text() if log.exists() else ""
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0, result.stderr
    cells = re.findall(r"^\s+(\d+)\s+(\$\S+)", text, re.MULTILINE)
    assert cells, "no cell statistics in the Yosys log"
    print("cells:", ", ".join(f"{count} {name}" for count, name in cells[: len(cells) // 2]))
    assert not [name for _, name in cells if "dlatch" in name.lower()]
    assert "latch inferred" not in text.lower()


def test_reset_leaves_no_unknown_output():
    assert reset_unknowns(RTL, BUILD / "reset") == 0


def test_reset_test_catches_missing_reset(tmp_path):
    planted = tmp_path / "rtl"
    shutil.copytree(RTL, planted)
    sequencer = planted / "laoclockgen_sequencer.sv"
    text = sequencer.read_text()
    assert text.count(BAND_RESET) == 1, "band reset line not found once"
    sequencer.write_text(text.replace(BAND_RESET, ""))
    print("planted: band register without reset")
    assert reset_unknowns(planted, tmp_path / "build") > 0


def test_trim_code_follows_formula():
    output = simulate([str(RTL / "laoclockgen_trim.sv"), str(TRIM_BENCH)], BUILD / "trim")
    for line in output.splitlines():
        if line.startswith("trim"):
            print(line)
    assert "trim: FAIL" not in output
    assert "trim: 480 cases" in output
    assert figure(output, "trim_failures") == 0


def test_smoke_calibrates_and_locks():
    output = smoke(RTL, BUILD / "smoke")
    assert "smoke: FAIL" not in output
    assert figure(output, "smoke_failures") == 0


def test_far_neighbour_fault_applies_and_is_seen(tmp_path):
    dry = run([tool("patch"), "-p1", "--dry-run", "-i", str(FAULT)])
    print(dry.stdout + dry.stderr)
    assert dry.returncode == 0

    shutil.copytree(RTL, tmp_path / "rtl")
    applied = run([tool("patch"), "-p1", "-i", str(FAULT)], cwd=tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    output = smoke(tmp_path / "rtl", tmp_path / "build")
    assert "smoke: FAIL nearer band 7 kept by the neighbour compare" in output
    assert figure(output, "smoke_failures") > 0
