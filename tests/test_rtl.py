"""Logic lint, synthesis, reset and smoke tests"""

import json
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
REACH_BENCH = ROOT / "tests" / "cases" / "rtl_reach_tb.sv"
REACH_CASES = 14
FAULT = ROOT / "tests" / "faults" / "logic_far_neighbour.patch"
UNHELD = ROOT / "tests" / "cases" / "rtl_count_unheld.sv"
TOP = "laoclockgen_logic"

# The divhalf count, the register that holds it, and the file that holds that register
COUNT_NET = "u_counter.count"
HELD_NET = "count_held"
HOLD_FILE = "laoclockgen_count_hold.sv"
COUNT_BITS = 13

# Reset line removed to plant an unknown on the band pins
BAND_RESET = "      band           <= 4'd8;\n"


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


def netlist(rtl_folder, build):
    """The logic after generic synthesis, flattened, as Yosys writes it in JSON."""
    build.mkdir(parents=True, exist_ok=True)
    path = build / "netlist.json"
    script = f"read_slang {' '.join(sources(rtl_folder))} --top {TOP}; synth -top {TOP} -flatten; write_json {path}"
    result = run([tool("yosys"), "-q", "-l", str(build / "netlist.log"), "-p", script])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return json.loads(path.read_text())["modules"][TOP]


def net_bits(module, name):
    if name not in module["netnames"]:
        pytest.fail(f"no net {name} in the netlist")
    return module["netnames"][name]["bits"]


def count_fan_in(module):
    """Flip-flops of clk_logic whose D, enable, set or reset logic holds a bit of the count.

    Each flip-flop is named by the nets on its output. The walk starts at the outputs of the
    count's own flip-flops and goes through every gate up to the next flip-flop.
    """
    clock = module["ports"]["clk_logic"]["bits"][0]
    divhalf = module["ports"]["divhalf"]["bits"][0]
    names = {}
    for name, net in module["netnames"].items():
        for bit in net["bits"]:
            names.setdefault(bit, []).append(name)
    readers = {}
    flops = {}
    for name, cell in module["cells"].items():
        ports = cell["connections"]
        if "Q" in ports and "C" in ports:
            flops[name] = cell
        for port, bits in ports.items():
            if cell["port_directions"][port] == "input":
                for bit in bits:
                    readers.setdefault(bit, []).append((name, port))

    count = set(net_bits(module, COUNT_NET))
    sources = [cell for cell in flops.values() if set(cell["connections"]["Q"]) & count]
    assert len(count) == COUNT_BITS and len(sources) == COUNT_BITS, "the count is not 13 flip-flops"
    assert all(cell["connections"]["C"] == [divhalf] for cell in sources), "the count is not clocked by divhalf"

    # Walk the gates from the count to the next flip-flops
    frontier = list(count)
    seen = set(frontier)
    reached = set()
    while frontier:
        bit = frontier.pop()
        for name, port in readers.get(bit, ()):
            cell = module["cells"][name]
            if name in flops:
                if port != "C":
                    reached.add(name)
                continue
            for output, bits in cell["connections"].items():
                if cell["port_directions"][output] == "output":
                    for next_bit in bits:
                        if next_bit not in seen:
                            seen.add(next_bit)
                            frontier.append(next_bit)
    return sorted(" ".join(names.get(flops[name]["connections"]["Q"][0], [name])) for name in reached
                  if flops[name]["connections"]["C"] == [clock])


def held_only(flip_flops):
    """The clk_logic flip-flops of count_fan_in split into the holding register's and the others."""
    held = [name for name in flip_flops if HELD_NET in name.split()]
    return held, [name for name in flip_flops if name not in held]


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


def test_count_reaches_only_the_holding_register():
    module = netlist(RTL, BUILD / "fan_in")
    held, others = held_only(count_fan_in(module))
    print(f"clk_logic flip-flops with the count in their fan-in: {len(held)} of the holding register, "
          f"{len(others)} others")
    for name in others:
        print("  ", name)
    assert len(held) == COUNT_BITS
    assert not others


def test_count_check_catches_an_unheld_count(tmp_path):
    planted = tmp_path / "rtl"
    shutil.copytree(RTL, planted)
    assert (planted / HOLD_FILE).is_file(), f"{HOLD_FILE} not found"
    shutil.copy(UNHELD, planted / HOLD_FILE)
    print(f"planted: {UNHELD.name} in place of {HOLD_FILE}")
    held, others = held_only(count_fan_in(netlist(planted, tmp_path / "build")))
    print(f"clk_logic flip-flops with the count in their fan-in: {len(held)} held, {len(others)} others, "
          f"for example {others[:3]}")
    assert len(others) > COUNT_BITS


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


def test_neighbour_compare_and_reach_check():
    output = simulate([*sources(), str(REACH_BENCH)], BUILD / "reach")
    for line in output.splitlines():
        if line.startswith("reach"):
            print(line)
    assert "reach: FAIL" not in output
    assert figure(output, "reach_cases") == REACH_CASES
    assert figure(output, "reach_failures") == 0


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
    assert "smoke: FAIL band 7, whose reach leaves more room, kept by the neighbour compare" in output
    assert figure(output, "smoke_failures") > 0
