"""Bring-up code on a register stub and on the Verilated model"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SW = ROOT / "sw"
REGISTERS = ROOT / "rtl" / "laoclockgen_registers.sv"
HEADER = SW / "laoclockgen_regs.h"
STUB = Path(__file__).parent / "cases" / "bringup_stub.c"
PROGRAM = "build/bringup/model/Vbringup_top"
PARAMETERS = SW / "model_params_typical.txt"
RECORD = ROOT / "runs" / "model_typical_bringup.json"
LOCK_LIMIT_US = 50.0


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

    # the stub locks 34.7 us after the start and 2.0 us after a change with stored codes
    assert 34.7 < values["lock_us"] < 34.8
    assert 34.7 < values[f"relock_us_{first}_to_{second}_uncalibrated"] < 34.8
    assert 2.0 < values[f"relock_us_{second}_to_{first}"] < 2.1
    assert 2.0 < values[f"relock_us_{first}_to_{second}"] < 2.1
    assert (values["band_n32"], values["code_n32"], values["kvcount_n32"]) == (6, 6, 27)
    assert (values["band_n31"], values["code_n31"], values["kvcount_n31"]) == (8, 7, 25)


@pytest.mark.parametrize("scenario, message", [
    ("cal_fail", r"FAIL lock from enable: cal_fail set"),
    ("never", r"FAIL lock from enable: no lock in 1000 polls"),
    ("late", r"FAIL lock from enable: lock after 55\.0\d us, limit 50 us"),
    ("slow_relock", r"FAIL relock with calibration: lock after 52\.0\d us, limit 50 us"),
    ("wrong_stored", r"FAIL relock with stored codes: band 9 and pump code 7, but N = 31 calibrated to band 8"),
    ("reserved", r"FAIL lock from enable: BAND reads 0x18"),
    ("negative_count", r"FAIL lock from enable: KVCOUNT -16 outside 1 to 8191"),
    ("stuck_lock", r"FAIL relock with calibration: lock still set"),
    ("lost", r"FAIL lock from enable: lock not held"),
])
def test_stub_failed_step_exits_non_zero(stub, scenario, message):
    code, text = run_stub(stub, "9p6875", scenario)
    print(f"stub {scenario}: exit {code}")
    assert code == 1
    assert re.search(message, text), text
    assert "every step passed" not in text


def test_stub_unknown_rate_is_refused(stub):
    code, text = run_stub(stub, "5", "lock")
    assert code == 2 and "unknown rate" in text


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


def test_model_locks_at_both_rates_as_the_model_bench(model):
    bench = json.loads(RECORD.read_text())["figures"]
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


def test_model_that_cannot_reach_the_target_fails(model, tmp_path):
    low = tmp_path / "vco_15_pct_low.txt"
    lines = []
    for line in PARAMETERS.read_text().splitlines():
        words = line.split()
        if words[:1] == ["vco"]:
            line = f"vco {words[1]} {words[2]} {float(words[3]) * 0.85:.9e}"
        lines.append(line)
    low.write_text("# every band 15 % low, below the target at N = 31\n" + "\n".join(lines) + "\n")
    code, text = run_model(model, low, "9p6875")
    print(f"model with every band 15 % low: exit {code}")
    assert code == 1
    assert "FAIL lock from enable: cal_fail set" in text
    assert "lock_us" not in text


def test_model_without_parameters_stops(model, tmp_path):
    code, text = run_model(model, tmp_path / "missing.txt", "10")
    print(f"model without a parameter file: exit {code}")
    assert code != 0
    assert "lock_us" not in text
