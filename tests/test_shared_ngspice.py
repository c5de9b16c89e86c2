import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from laoclockgen import shared_ngspice, spice  # noqa: E402

RC = """rc step
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_a_forked_result_comes_back(tmp_path):
    child = shared_ngspice.start_forked(lambda: {"pid": os.getpid(), "values": [1.5, -2.0]}, tmp_path / "r")
    result = shared_ngspice.wait_forked(child, tmp_path / "r", "test")
    assert result["values"] == [1.5, -2.0] and result["pid"] != os.getpid()


def test_a_failed_fork_raises(tmp_path):
    def broken():
        raise ValueError("deliberate failure inside the copy")

    child = shared_ngspice.start_forked(broken, tmp_path / "r")
    with pytest.raises(spice.SimulationError):
        shared_ngspice.wait_forked(child, tmp_path / "r", "test")


def rc_runs(folder):
    """Stop at 5 ns, fork, and run both copies on to 10 ns with different inputs."""
    session = shared_ngspice.SharedNgspice(folder, folder / "parent.log")
    session.send([f"source {folder / 'rc.cir'}", "save v(out)", "stop when time = 5e-9",
                  "tran 10p 10n 0 10p"])

    def branch(level, name):
        session.relog(folder / f"{name}.log")
        session.send([f"alter @vin[pwl] = [ 0 0 1n 1 5.001n 1 5.002n {level} ]", "resume",
                      f"wrdata {folder / name}.txt v(out)"])
        return float(np.loadtxt(folder / f"{name}.txt")[-1, 1])

    child = shared_ngspice.start_forked(lambda: branch(0.0, "low"), folder / "low.pickle")
    high = branch(1.0, "high")
    low = shared_ngspice.wait_forked(child, folder / "low.pickle", "low")
    return low, high


def test_both_copies_go_on_from_the_fork(tmp_path):
    (tmp_path / "rc.cir").write_text(RC)
    # the library is loaded in a copy, so that this process never holds it
    child = shared_ngspice.start_forked(lambda: rc_runs(tmp_path), tmp_path / "runs.pickle")
    low, high = shared_ngspice.wait_forked(child, tmp_path / "runs.pickle", "rc")
    # RC = 1 ns: at 5 ns the output is 1 - exp(-4) (the ramp ends at 1 ns, about 0.5 ns late)
    at_fork = 1 - np.exp(-(5e-9 - 0.5e-9) / 1e-9)
    assert high == pytest.approx(1 - (1 - at_fork) * np.exp(-5), abs=2e-3)
    assert low == pytest.approx(at_fork * np.exp(-5), abs=2e-3)


def test_one_session_a_process(tmp_path):
    def twice():
        shared_ngspice.SharedNgspice(tmp_path, tmp_path / "first.log")
        try:
            shared_ngspice.SharedNgspice(tmp_path, tmp_path / "second.log")
        except spice.SimulationError:
            return "refused"
        return "allowed"

    child = shared_ngspice.start_forked(twice, tmp_path / "twice.pickle")
    assert shared_ngspice.wait_forked(child, tmp_path / "twice.pickle", "twice") == "refused"


def sent_in_a_copy(folder, commands):
    """Whether a session in a forked copy sends COMMANDS after sourcing the RC circuit, or raises."""
    (folder / "rc.cir").write_text(RC)

    def send():
        session = shared_ngspice.SharedNgspice(folder, folder / "session.log")
        session.send([f"source {folder / 'rc.cir'}"])
        try:
            session.send(commands)
        except spice.SimulationError:
            return "refused"
        return "sent"

    child = shared_ngspice.start_forked(send, folder / "sent.pickle")
    return shared_ngspice.wait_forked(child, folder / "sent.pickle", "send")


def test_a_command_too_long_for_ngspice_is_refused(tmp_path):
    points = " ".join(f"{index}n 0" for index in range(300))
    assert sent_in_a_copy(tmp_path, [f"alter @vin[pwl] = [ {points} ]"]) == "refused"


def test_a_command_that_ngspice_refuses_raises(tmp_path):
    assert sent_in_a_copy(tmp_path, ["save v(out)"]) == "sent"
    assert sent_in_a_copy(tmp_path, [f"source {tmp_path / 'nofile.cir'}"]) == "refused"
