import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_time  # noqa: E402


def test_fields_after_a_name_with_spaces_and_brackets():
    line = "4242 (ng (x) spice) S 17 4242 4242 0 -1 4194304 10 0 0 0 250 31 0 0 20 0 1 0\n"
    fields = cpu_time.after_name(line)
    assert fields[0] == "S" and fields[1] == "17"
    assert (fields[11], fields[12]) == ("250", "31")


def test_own_cpu_time_is_read():
    busy = sum(index * index for index in range(2_000_000))
    assert busy > 0
    seconds = cpu_time.cpu_seconds(os.getpid())
    times = os.times()
    assert 0 < seconds <= times.user + times.system + 0.05


def test_outside_ngspice_it_fails(capsys):
    with pytest.raises(LookupError):
        cpu_time.ngspice_ancestor(os.getpid())
    assert cpu_time.main() == 1
    assert capsys.readouterr().out.startswith("Error:")
