"""PLL model under Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_params_typical.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "pll_model.vvp"
    sources = sorted(ROOT.glob("model/*.sv")) + sorted(ROOT.glob("rtl/*.sv"))
    print(f"compiling {len(sources)} model and logic sources")
    subprocess.run(["iverilog", "-g2012", "-s", "pll_model_tb", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    return binary


def run(binary, parameters, **arguments):
    command = ["vvp", "-n", str(binary), f"+params={parameters}"] + [f"+{k}={v}" for k, v in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert match, f"no {name} line in:\n{text}"
    return float(match.group(1))


def test_loop_equation_gives_hand_figures(model):
    print("144 uA x 180 MHz/V at N = 32: 2.0 MHz and 59.7 degrees by hand")
    code, text = run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=32)
    assert code == 0
    assert figure(text, "bw_mhz") == pytest.approx(2.0, abs=0.03)
    assert figure(text, "pm_deg") == pytest.approx(59.7, abs=0.2)


def test_bandwidth_follows_gain_and_ratio(model):
    print("twice the current raises the bandwidth, N = 31 against 32 raises it a little")
    low = figure(run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=32)[1], "bw_mhz")
    high = figure(run(model, TYPICAL, scenario="loop", icp_ua=288, kv_mhz=180, n=32)[1], "bw_mhz")
    fewer = figure(run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=31)[1], "bw_mhz")
    assert 1.4 * low < high < 2.2 * low
    assert low < fewer < 1.05 * low


def test_phase_step_starts_at_the_step_and_corrects(model):
    print("a 200 ps step at N = 32 in band 7: the divider lags by 200 ps and catches up")
    code, text = run(model, TYPICAL, scenario="step", rate=32, band=7, code=6, step_ps=200, cycles=40)
    assert code == 0
    errors = [float(value) for value in re.findall(r"^error \d+ (\S+)$", text, re.MULTILINE)]
    assert len(errors) == 40
    assert errors[0] == pytest.approx(200.0, abs=0.01)
    assert errors[10] < 0.6 * errors[0]
    assert min(errors) < 0 < errors[5]
    assert figure(text, "assertions") == 0


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "nofile.txt"])
def test_bad_parameter_file_stops_the_model(model, name):
    print(f"{name} must stop the model")
    code, text = run(model, CASES / name, scenario="cold")
    assert code != 0 or "FATAL" in text
    assert "lock_us" not in text
