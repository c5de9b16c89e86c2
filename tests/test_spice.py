"""Tests of the .spiceinit that every command bench writes beside its decks"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laoclockgen import spice  # noqa: E402


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in kit folder holding the four compiled models by name (empty files)."""
    osdi = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in spice.OSDI_MODELS:
        (osdi / model).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return osdi


def test_lines(kit, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    spice.write_spiceinit(folder)
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi ")] == [
        f"osdi {kit / model}" for model in spice.OSDI_MODELS]


def test_missing_model_fails(kit, tmp_path):
    (kit / "psp103.osdi").unlink()
    with pytest.raises(spice.SimulationError, match="psp103.osdi"):
        spice.write_spiceinit(tmp_path)


def test_stale_file_is_swapped_whole(kit, tmp_path):
    # a run that opened the old file keeps reading all of it; rewriting in place would cut it short
    target = tmp_path / ".spiceinit"
    target.write_text("set num_threads=1\nosdi old.osdi\n")
    with open(target) as reader:
        spice.write_spiceinit(tmp_path)
        assert reader.read() == "set num_threads=1\nosdi old.osdi\n"
    assert "osdi old.osdi" not in target.read_text()
    assert sorted(path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit")) == [".spiceinit"]


def test_same_lines_left_alone(kit, tmp_path):
    spice.write_spiceinit(tmp_path)
    before = os.stat(tmp_path / ".spiceinit")
    spice.write_spiceinit(tmp_path)
    after = os.stat(tmp_path / ".spiceinit")
    assert (after.st_ino, after.st_mtime_ns) == (before.st_ino, before.st_mtime_ns)
