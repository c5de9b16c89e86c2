"""Bring-up code on a register stub and on the Verilated model"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SW = ROOT / "sw"
REGISTERS = ROOT / "rtl" / "laoclockgen_registers.sv"
HEADER = SW / "laoclockgen_regs.h"
STUB = Path(__file__).parent / "cases" / "bringup_stub.c"
PROGRAM = "build/bringup/model/Vbringup_top"
PARAMETERS = SW / "model_params_typical.txt"
LOCK_LIMIT_US = 50.0
HOLD_US = 100.0

sys.path.insert(0, str(SW))

import unreachable_params  # noqa: E402


def result_codes():
    """{name: exit code} of enum bringup_result in sw/bringup.h."""
    return {name: int(value) for name, value in
            re.findall(r"^\s*BRINGUP_(\w+) = (\d+),?$", (SW / "bringup.h").read_text(), re.MULTILINE)}


CODES = result_codes()


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+)$", text, re.MULTILINE)}


# Register map of the logic and of the header
def logic_map(text):
    """{name: value} of the addresses and bits that rtl/laoclockgen_registers.sv decodes."""
    found = {f"ADDR_{name}": int(value)
             for name, value in re.findall(r"localparam logic \[3:0\] ADDR_(\w+)\s*=\s*4'd(\d+);", text)}
    status = re.search(r"ADDR_STATUS:\s*reg_rdata = \{3'd0, ([\w, ]+)\};", text)
    control = re.search(r"ADDR_CTRL: begin(.*?)end", text, re.DOTALL)
    windows = re.search(r"ADDR_WINDOWS:\s*\{(\w+), (\w+)\} <= reg_wdata\[1:0\];", text)
    rate = re.search(r"ADDR_RATE:\s*rate <= reg_wdata\[(\d)\];", text)
    if len(found) != 8 or not (status and control and windows and rate):
        raise ValueError("the register block does not decode as expected")
    for bit, name in enumerate(reversed(status.group(1).split(", "))):
        found[f"STATUS_{name.upper()}"] = 1 << bit
    for name, bit in re.findall(r"(\w+)\s*<= reg_wdata\[(\d)\];", control.group(1)):
        found[f"CTRL_{name.upper()}"] = 1 << int(bit)
    found["WINDOWS_TRIM_2048"], found["WINDOWS_BAND_512"] = 2, 1
    if windows.groups() != ("trim_long", "band_long"):
        raise ValueError("WINDOWS does not hold trim_long above band_long")
    found["RATE_N31"] = 1 << int(rate.group(1))
    return found


def header_map(text):
    return {name: int(value, 16) for name, value in re.findall(r"#define LAOCLOCKGEN_(\w+)\s+0x([0-9a-f]+)u", text)}


def test_register_map_matches_the_logic():
    logic = logic_map(REGISTERS.read_text())
    header = header_map(HEADER.read_text())
    print(f"{len(logic)} addresses and bits from the logic against the header")
    for name, value in logic.items():
        key = name.removeprefix("ADDR_")
        assert header.get(key) == value, f"{key}: header {header.get(key)}, logic {value}"
    assert header["STATUS"] == 2 and header["STATUS_CAL_FAIL"] == 0x08 and header["CTRL_START"] == 0x02


def test_register_map_without_a_decode_fails():
    text = REGISTERS.read_text()
    print("the register block without its STATUS read or with WINDOWS swapped must not parse")
    with pytest.raises(ValueError):
        logic_map(re.sub(r"ADDR_STATUS:\s*reg_rdata.*\n", "", text))
    with pytest.raises(ValueError):
        logic_map(text.replace("{trim_long, band_long} <=", "{band_long, trim_long} <="))


# Bring-up code against the register stub
@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    program = tmp_path_factory.mktemp("stub") / "bringup_stub"
    print("compiling the bring-up code with the register stub")
    result = subprocess.run([tool("cc"), "-std=c11", "-O1", "-Wall", "-Wextra", "-Werror", f"-I{SW}",
                             str(STUB), str(SW / "bringup.c"), "-o", str(program)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def run_stub(stub, rate, scenario):
    result = subprocess.run([str(stub), rate, scenario], capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout


@pytest.mark.parametrize("rate, writes", [
    ("9p6875", [(5, 0), (1, 1), (0, 3), (1, 0), (1, 1), (1, 0)]),
    ("10", [(5, 0), (1, 0), (0, 3), (1, 1), (1, 0), (1, 1)]),
])
def test_stub_lock_writes_the_registers_and_times_each_lock(stub, rate, writes):
    code, text = run_stub(stub, rate, "lock")
    print(f"stub at {rate}: exit {code}")
    assert code == 0, text
    assert [(int(a), int(d, 16)) for a, d in re.findall(r"^stub: write (\d+) 0x(\w+)$", text, re.MULTILINE)] == writes
    values = figures(text)
    first, second = (31, 32) if rate == "9p6875" else (32, 31)

    # four holds, each polled for 100 us at one read every 64 ns
    holds = re.findall(r"lock held for ([\d.]+) us, (\d+) reads of STATUS", text)
    assert len(holds) == 4
    assert all(HOLD_US <= float(held) < HOLD_US + 0.1 and 1500 < int(reads) < 1600 for held, reads in holds)
    assert HOLD_US <= values["hold_us"] < HOLD_US + 0.1

    # the stub locks 34.7 us after the start and 2.0 us after a change with stored codes
    assert 34.7 < values["lock_us"] < 34.8
    assert 34.7 < values[f"relock_us_{first}_to_{second}_uncalibrated"] < 34.8
    assert 2.0 < values[f"relock_us_{second}_to_{first}"] < 2.1
    assert 2.0 < values[f"relock_us_{first}_to_{second}"] < 2.1
    assert (values["band_n32"], values["code_n32"], values["kvcount_n32"]) == (6, 6, 27)
    assert (values["band_n31"], values["code_n31"], values["kvcount_n31"]) == (8, 7, 25)


def test_result_codes_are_distinct_and_named():
    print("exit codes of sw/bringup.h:", CODES)
    assert CODES["PASS"] == 0 and CODES["USAGE"] == 2 and CODES["MODEL_STOPPED"] == 3
    assert len(set(CODES.values())) == len(CODES) == 8
    assert 1 not in CODES.values()
    for name in ("REGISTER", "CAL_FAIL", "LOCK_TIMEOUT", "LOST_LOCK", "ASSERTIONS"):
        assert CODES[name] >= 10


@pytest.mark.parametrize("scenario, result, message", [
    ("cal_fail", "CAL_FAIL", r"FAIL lock from enable: cal_fail set after 17\.\d\d us"),
    ("retry_fail", "CAL_FAIL", r"FAIL lock from enable: cal_fail set after 86\.\d\d us"),
    ("never", "LOCK_TIMEOUT", r"FAIL lock from enable: no lock in 2000 polls"),
    ("late", "LOCK_TIMEOUT", r"FAIL lock from enable: lock after 55\.0\d us, limit 50 us"),
    ("slow_relock", "LOCK_TIMEOUT", r"FAIL relock with calibration: lock after 52\.0\d us, limit 50 us"),
    ("wrong_stored", "REGISTER",
     r"FAIL relock with stored codes: band 9 and pump code 7, but N = 31 calibrated to band 8"),
    ("reserved", "REGISTER", r"FAIL lock from enable: BAND reads 0x18"),
    ("negative_count", "REGISTER", r"FAIL lock from enable: KVCOUNT -16 outside 1 to 8191"),
    ("stuck_lock", "REGISTER", r"FAIL relock with calibration: lock still set"),
    ("lost", "LOST_LOCK", r"FAIL lock from enable: lock lost (4\.9|5\.0)\d us into the hold"),
    ("late_loss", "LOST_LOCK", r"FAIL lock from enable: lock lost (59\.9|60\.0)\d us into the hold"),
])
def test_stub_failed_step_exits_with_its_code_and_clears_enable(stub, scenario, result, message):
    code, text = run_stub(stub, "9p6875", scenario)
    print(f"stub {scenario}: exit {code}, expected {CODES[result]}")
    assert code == CODES[result]
    assert re.search(message, text), text
    assert "every step passed" not in text and "hold_us" not in text

    # the last write clears CTRL, and the run ends with the code and its name
    writes = re.findall(r"^stub: write (\d+) 0x(\w+)$", text, re.MULTILINE)
    assert writes[-1] == ("0", "00")
    assert text.rstrip().endswith(f"enable cleared, exit code {code} ({result_name(result)})")


def result_name(result):
    return {"CAL_FAIL": "cal_fail", "LOCK_TIMEOUT": "lock timeout", "LOST_LOCK": "lost lock",
            "REGISTER": "wrong register value"}[result]


def test_stub_unknown_rate_is_refused(stub):
    code, text = run_stub(stub, "5", "lock")
    assert code == CODES["USAGE"] and "unknown rate" in text
    assert "stub: write" not in text


# Bring-up code on the Verilated model
@pytest.fixture(scope="module")
def model():
    tool("verilator")
    print(f"building {PROGRAM} with make")
    result = subprocess.run([tool("make"), "-C", str(ROOT), PROGRAM], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return ROOT / PROGRAM


def run_model(program, parameters, rate):
    result = subprocess.run([str(program), f"+params={parameters}", rate], capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout + result.stderr


def bench_record(parameters):
    """The record of the model bench run that the parameter set names in its heading."""
    name = re.search(r"in the run recorded as (\w+)\.", parameters.read_text())
    if name is None:
        pytest.fail(f"{parameters} names no model bench record")
    return ROOT / "runs" / f"{name.group(1)}.json"


def test_model_locks_at_both_rates_as_the_model_bench(model):
    record = bench_record(PARAMETERS)
    print(f"{PARAMETERS.name} against record {record.stem}")
    bench = json.loads(record.read_text())["figures"]
    for rate, first in (("10", 32), ("9p6875", 31)):
        code, text = run_model(model, PARAMETERS, rate)
        values = figures(text)
        print(f"model at {rate}: exit {code}, lock {values.get('lock_us')} us, bench {bench[f'lock_us_n{first}']} us")
        assert code == 0, text
        assert values["model_assertions"] == 0
        assert values["lock_us"] == pytest.approx(bench[f"lock_us_n{first}"], abs=0.2)
        for ratio in (32, 31):
            assert values[f"band_n{ratio}"] == bench[f"band_n{ratio}"]

        # the second rate is calibrated from a locked loop, where its trim count can differ by one
        second = 63 - first
        assert values[f"code_n{first}"] == bench[f"code_n{first}"]
        assert abs(values[f"code_n{second}"] - bench[f"code_n{second}"]) <= 1
        relocks = [value for name, value in values.items() if name.startswith("relock_us_")]
        assert len(relocks) == 3 and max(relocks) <= LOCK_LIMIT_US
        assert HOLD_US <= values["hold_us"] < HOLD_US + 0.1


# Table that no band can bring to the target
TABLE = """# loop model parameters
# sources 0123
fref_hz 100e6
vco 0 0.6 4.0e9
vco 1 0.3 3.6e9
vco 1 0.6 3.8e9
vco 1 0.9 3.9e9
vco 2 0.6 3.5e9
"""


def test_unreachable_table_known_answer():
    text, scale = unreachable_params.scaled(TABLE)
    lines = text.splitlines()
    print("scale of the small table:", scale)

    # band 0 can reach 4.0 GHz times band 1's rise of 3.9 / 3.6, and must end 5 % below 31 x 100 MHz
    assert scale == pytest.approx(0.95 * 3.1e9 / (4.0e9 * 3.9 / 3.6))
    assert lines[0].startswith("# Generated by sw/unreachable_params.py")
    assert lines[1:4] == ["# loop model parameters", "# sources 0123", "fref_hz 100e6"]
    assert float(lines[4].split()[3]) == pytest.approx(4.0e9 * scale)
    assert float(lines[6].split()[3]) == pytest.approx(3.8e9 * scale)
    assert len(lines) == len(TABLE.splitlines()) + 1


@pytest.mark.parametrize("text", [
    TABLE.replace("fref_hz 100e6\n", ""),
    "fref_hz 100e6\n",
    TABLE.replace("vco 1 0.9 3.9e9", "vco 1 0.9 fast"),
    "fref_hz 100e6\nvco 0 0.6 4.0e9\nvco 1 0.6 3.8e9\n",
])
def test_unreachable_table_from_a_short_or_garbled_set_fails(text):
    with pytest.raises(unreachable_params.TableError):
        unreachable_params.scaled(text)


def test_model_that_cannot_reach_the_target_returns_cal_fail(model, tmp_path):
    low = tmp_path / "unreachable.txt"
    low.write_text(unreachable_params.scaled(PARAMETERS.read_text())[0])
    for rate in ("9p6875", "10"):
        code, text = run_model(model, low, rate)
        print(f"model with no band that reaches the target at {rate}: exit {code}")
        assert code == CODES["CAL_FAIL"]
        assert "FAIL lock from enable: cal_fail set" in text
        assert "lock_us" not in text and "enable cleared" in text


def test_model_without_parameters_stops(model, tmp_path):
    code, text = run_model(model, tmp_path / "missing.txt", "10")
    print(f"model without a parameter file: exit {code}")
    assert code != 0
    assert "lock_us" not in text
