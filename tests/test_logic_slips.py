"""Planted slips against the logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laoclockgen import provenance  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH_FILES = ("benches/logic.py", "benches/logic_tb.sv", "benches/logic_reset_tb.sv", "benches/search_crossing.py",
               "benches/record.py", "tests/cases/logic_misses.txt")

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
    """The logic, the model, the logic bench, the sources that the sets are stamped from, and the sets.

    The sets are stamped with the copy's source hash, so the copy runs whether or not the sets
    in the tree are current.
    """
    for part in ("rtl", "model", "laoclockgen"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests" / "cases").mkdir(parents=True)
    names = list(BENCH_FILES) + [path.relative_to(ROOT) for path in provenance.source_files(ROOT)]
    for name in names:
        if not (folder / name).exists():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, folder / name)
    line = provenance.stamp(folder)
    for path in CASES.glob("model_params_*.txt"):
        lines = [entry for entry in path.read_text().splitlines() if not entry.startswith(provenance.LINE_PREFIX)]
        (folder / "tests" / "cases" / path.name).write_text("\n".join([line] + lines) + "\n")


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


def listed_figures(output):
    """listed_misses and listed_passes of a bench run; each line must be there once."""
    found = [re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE) for name in ("listed_misses", "listed_passes")]
    assert all(len(lines) == 1 for lines in found), "no listed_misses or listed_passes line"
    return tuple(int(lines[0]) for lines in found)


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


def test_bench_refuses_sets_of_other_blocks(tmp_path):
    print("a block changed in a copy after its sets were stamped: the bench must stop before it runs")
    copy_tree(tmp_path)
    sys.path.insert(0, str(ROOT / "benches"))
    import logic
    logic.check_sets(tmp_path / "tests" / "cases", tmp_path)
    block = sorted((tmp_path / "blocks").glob("*.spice"))[0]
    block.write_text(block.read_text() + "* changed\n")
    with pytest.raises(provenance.StaleParameters, match="other blocks or benches"):
        logic.check_sets(tmp_path / "tests" / "cases", tmp_path)
    command = [sys.executable, str(tmp_path / "benches" / "logic.py"), "--sets", "typical", "--cases", "registers"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "build")})
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "made from other blocks or benches" in result.stderr
    assert "failures =" not in result.stdout


def test_bench_refuses_an_unstamped_set(tmp_path):
    print("a set without its sources line")
    copy_tree(tmp_path)
    path = tmp_path / "tests" / "cases" / "model_params_fast.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith(provenance.LINE_PREFIX)))
    command = [sys.executable, str(tmp_path / "benches" / "logic.py"), "--sets", "typical", "--cases", "registers"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "build")})
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "model_params_fast.txt" in result.stderr and "found 0" in result.stderr


def test_listed_slip_counts_apart(tmp_path):
    print("trim_truncated planted and trim_rounding listed: a listed miss, not a failure")
    copy_tree(tmp_path)
    (tmp_path / "tests" / "cases" / "logic_misses.txt").write_text("trim_rounding typical planted slip\n")
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / "logic_trim_truncated.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    failures, output = run_bench(tmp_path, ["trim_rounding"])
    assert failures == 0 and listed_figures(output) == (1, 0)
    assert re.search(r"^logic: LISTED MISS typical trim_rounding: .*listed: planted slip$", output, re.MULTILINE)


def test_listed_case_that_passes_is_named(tmp_path):
    print("trim_rounding listed on an unpatched copy: it passes and is named for removal")
    copy_tree(tmp_path)
    (tmp_path / "tests" / "cases" / "logic_misses.txt").write_text("trim_rounding typical planted slip\n")
    failures, output = run_bench(tmp_path, ["trim_rounding"])
    assert failures == 0 and listed_figures(output) == (0, 1)
    assert "listed miss now passes" in output
