import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from laoclockgen import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd_post  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pfd_post.py"


def square(edges, stop=20e-9, step=1e-12, high=1.2):
    """Waveform that is high between each pair of EDGES."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for rise, fall in edges:
        values[(time >= rise) & (time < fall)] = high
    return time, values


def test_pulse_starts_and_widths():
    time, values = square([(2e-9, 2.3e-9), (8e-9, 8.05e-9)])
    starts, widths = measure.pulses(time, values, 0.6)
    assert starts == pytest.approx([2e-9, 8e-9], abs=1e-12)
    assert widths == pytest.approx([300e-12, 50e-12], abs=1e-12)


def test_pulse_cut_by_the_window():
    time, values = square([(2e-9, 4e-9), (9e-9, 12e-9)])
    starts, widths = measure.pulses(time, values, 0.6, start=3e-9, stop=10e-9)
    assert starts == pytest.approx([3e-9, 9e-9], abs=1e-12)
    assert widths == pytest.approx([1e-9, 1e-9], abs=1e-12)


def test_pulse_window_outside_the_waveform_fails():
    time, values = square([(2e-9, 3e-9)])
    with pytest.raises(measure.MeasurementError):
        measure.pulses(time, values, 0.6, start=-1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pulses(time, values, 0.6, start=5e-9, stop=4e-9)


def gate_signals(up_edges, dn_edges, loopen_fall=10e-9):
    time, up = square(up_edges)
    _, dn = square(dn_edges)
    _, loopen = square([(0.0, loopen_fall)])
    return time, {"up": up, "dn": dn, "loopen": loopen}


def test_gated_count_takes_only_pulses_after_loopen_falls():
    time, signals = gate_signals([(5e-9, 5.4e-9), (12e-9, 12.03e-9)], [(14e-9, 14.01e-9)])
    assert pfd_post.gated_pulses(time, signals, 0.6) == 1


def test_gated_count_in_either_order():
    time, signals = gate_signals([(14e-9, 14.01e-9)], [(5e-9, 5.4e-9), (12e-9, 12.03e-9)])
    assert pfd_post.gated_pulses(time, signals, 0.6) == 1
    time, signals = gate_signals([(12e-9, 12.03e-9)], [(15e-9, 15.5e-9)])
    assert pfd_post.gated_pulses(time, signals, 0.6) == 2


def test_gated_count_with_loopen_high_throughout_fails():
    time, signals = gate_signals([(5e-9, 5.4e-9)], [], loopen_fall=30e-9)
    with pytest.raises(measure.MeasurementError):
        pfd_post.gated_pulses(time, signals, 0.6)


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"})


def test_post_counts_a_leak_in_every_run(tmp_path):
    for run in pfd_post.RUNS:
        shutil.copy(CASES / "pfd_gate_leak.txt", tmp_path / f"pfd_gate_{run}.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "gated_pulses = 3"


def test_post_with_a_missing_run_fails(tmp_path):
    shutil.copy(CASES / "pfd_gate_leak.txt", tmp_path / "pfd_gate_zero.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gated_pulses" not in result.stdout


def test_post_with_a_garbled_run_fails(tmp_path):
    for run in pfd_post.RUNS:
        shutil.copy(CASES / "pfd_gate_garbled.txt", tmp_path / f"pfd_gate_{run}.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gated_pulses" not in result.stdout
