"""Planted slips against the logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH_FILES = ("benches/logic.py", "benches/logic_tb.sv", "benches/logic_reset_tb.sv")

# patch, the case that must catch it, and the check that its failure names
SLIPS = [
    ("logic_trim_truncated.patch", "trim_rounding", "trim_code"),
    ("logic_stored_code_in_use.patch", "relock_codes_differ", "stored_codes"),
    ("logic_count_window_wide.patch", "count_loss", "count_loss"),
]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


def copy_tree(folder):
    """The logic, the model, the logic bench and its parameter sets, copied into FOLDER."""
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, folder / part)
    (folder / "benches").mkdir()
    for name in BENCH_FILES:
        shutil.copy(ROOT / name, folder / name)
    (folder / "tests" / "cases").mkdir(parents=True)
    for path in CASES.glob("model_params_*.txt"):
        shutil.copy(path, folder / "tests" / "cases" / path.name)


def run_bench(folder, cases):
    """Failures and output of the bench's fast path: the typical set, CASES alone."""
    for name in ("iverilog", "vvp"):
        tool(name)
    command = [sys.executable, str(folder / "benches" / "logic.py"), "--sets", "typical", "--cases", *cases]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder / "build")})
    print(result.stdout[-3000:] + result.stderr[-2000:])
    assert result.returncode == 0, "the bench did not run to its figures"
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, "no failures line"
    return int(found[0]), result.stdout


@pytest.mark.parametrize("patch, case, check", SLIPS)
def test_slip_patch_says_it_is_a_test_bug(patch, case, check):
    print(f"{patch} opens with its notice")
    first = (CASES / patch).read_text().splitlines()[0]
    assert first.startswith("This is a deliberate test bug for the logic bench")


@pytest.mark.parametrize("patch, case, check", SLIPS)
def test_bench_catches_slip(tmp_path, patch, case, check):
    print(f"{patch} in a copy of the tree, {case} must fail its {check} check")
    tool("patch")
    copy_tree(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=tmp_path, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    failures, output = run_bench(tmp_path, [case])
    assert failures >= 1
    assert re.search(rf"^logic: FAIL typical {case}: .*\b{check}:", output, re.MULTILINE)


def test_slip_cases_pass_on_the_logic(tmp_path):
    print("the same cases on an unpatched copy pass")
    copy_tree(tmp_path)
    failures, output = run_bench(tmp_path, [case for _, case, _ in SLIPS])
    assert failures == 0
    for _, case, _ in SLIPS:
        assert f"logic: PASS typical {case}:" in output
