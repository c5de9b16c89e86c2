import sys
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
