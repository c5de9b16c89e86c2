"""PLL model under Icarus"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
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


def loop_figures_by_hand(parameters, icp, kv, n, period=6.4e-9):
    """Unity-gain frequency and phase margin of the loop equation, from R, C1 and C2 of a file."""
    values = {}
    for line in Path(parameters).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    resistance, c1, c2 = values["filter_r_ohm"], values["filter_c1_f"], values["vctrl_c_f"]
    total, series = c1 + c2, c1 * c2 / (c1 + c2)
    low, high = 2 * math.pi * 1e4, 2 * math.pi * 1e9
    for _ in range(100):
        omega = math.sqrt(low * high)
        gain = icp * kv * math.hypot(1, omega * resistance * c1) / (
            n * omega ** 2 * total * math.hypot(1, omega * resistance * series))
        low, high = (omega, high) if gain > 1 else (low, omega)
    margin = math.atan(omega * resistance * c1) - math.atan(omega * resistance * series) - omega * period / 2
    return omega / (2 * math.pi) / 1e6, math.degrees(margin)


def test_loop_equation_gives_hand_figures(model):
    bandwidth, margin = loop_figures_by_hand(TYPICAL, 144e-6, 180e6, 32)
    print(f"144 uA x 180 MHz/V at N = 32 on the typical filter: {bandwidth:.3f} MHz and {margin:.2f} degrees by hand")
    code, text = run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=32)
    assert code == 0
    assert figure(text, "bw_mhz") == pytest.approx(bandwidth, abs=0.01)
    assert figure(text, "pm_deg") == pytest.approx(margin, abs=0.1)
    assert 1.5 < bandwidth < 2.5


def test_bandwidth_follows_gain_and_ratio(model):
    print("twice the current raises the bandwidth, N = 31 against 32 raises it a little")
    low = figure(run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=32)[1], "bw_mhz")
    high = figure(run(model, TYPICAL, scenario="loop", icp_ua=288, kv_mhz=180, n=32)[1], "bw_mhz")
    fewer = figure(run(model, TYPICAL, scenario="loop", icp_ua=144, kv_mhz=180, n=31)[1], "bw_mhz")
    assert 1.4 * low < high < 2.2 * low
    assert low < fewer < 1.05 * low


def test_phase_step_starts_at_the_step_and_corrects(model):
    print("a 200 ps step at N = 32 in band 6: the divider lags by 200 ps and catches up")
    code, text = run(model, TYPICAL, scenario="step", rate=32, band=6, code=6, step_ps=200, cycles=40)
    assert code == 0
    errors = [float(value) for value in re.findall(r"^error \d+ (\S+)$", text, re.MULTILINE)]
    assert len(errors) == 40
    # the pump's first pulse speeds the VCO a little before the first divider edge
    assert errors[0] == pytest.approx(200.0, abs=0.2)
    assert errors[10] < 0.6 * errors[0]
    assert min(errors) < 0 < errors[5]
    assert figure(text, "assertions") == 0


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "nofile.txt"])
def test_bad_parameter_file_stops_the_model(model, name):
    print(f"{name} must stop the model")
    code, text = run(model, CASES / name, scenario="cold")
    assert code != 0 or "FATAL" in text
    assert "lock_us" not in text


# Far tables and the temperature ramp
def typical_curves():
    curves = {}
    for line in TYPICAL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "vco":
            curves.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    return {band: sorted(points) for band, points in curves.items() if len(points) > 1}


def far_file(path, temperature, shares, extra=""):
    """The typical file at TEMPERATURE with far tables {temperature: share} that scale every full band."""
    lines = [line for line in TYPICAL.read_text().splitlines() if not line.startswith(("temp_c", "vco_far"))]
    lines.append(f"temp_c {temperature:g}")
    for other, share in shares.items():
        for band, points in typical_curves().items():
            lines += [f"vco_far {other:g} {band} {v:.6f} {f * (1 + share):.9e}" for v, f in points]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_table_moves_linearly_with_temperature(model, tmp_path):
    path = far_file(tmp_path / "far.txt", 27, {-40: 0.01, 125: -0.02})
    base = dict(typical_curves()[6])[0.6]
    expected = {27: base, 125: base * 0.98, 76: base * 0.99, -40: base * 1.01, -6.5: base * 1.005}
    print("band 6 at 0.6 V: 1 % up at -40 C, 2 % down at 125 C, half of each midway")
    for temperature, frequency in expected.items():
        code, text = run(model, path, scenario="table", band=6, vctrl=0.6, temp=temperature)
        assert code == 0, text
        assert figure(text, "frequency_hz") == pytest.approx(frequency, rel=1e-9)


@pytest.mark.parametrize("extra", ["vco_far -40 6 0.25\n", "vco_far -40 6 0.25 5e9 7\n", "vco_far cold 6 0.25 5e9\n",
                                   "vco_far -40 6 0.25 -5e9\n", "temp_k 300\n"])
def test_garbled_far_line_stops_the_model(model, tmp_path, extra):
    path = far_file(tmp_path / "far.txt", 27, {-40: 0.01}, extra)
    print(f"{extra.strip()!r} must stop the model")
    code, text = run(model, path, scenario="table", band=6, vctrl=0.6)
    assert code != 0 or "FATAL" in text
    assert "frequency_hz" not in text


def test_far_table_needs_the_corner_temperature(model, tmp_path):
    path = far_file(tmp_path / "far.txt", 27, {-40: 0.01})
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("temp_c")))
    code, text = run(model, path, scenario="table", band=6, vctrl=0.6)
    assert code != 0 or "FATAL" in text


def test_ramp_follows_the_table_and_counts_cycles_outside(model, tmp_path):
    print("calibrated at 100 C, the die moved to 125 C in 30 us: a table 0.3 % lower is held, 3 % lower is not")
    code, text = run(model, far_file(tmp_path / "small.txt", 100, {125: -0.003}), scenario="sweep", rate=32)
    assert code == 0, text
    band, vctrl = int(figure(text, "band")), figure(text, "lock_vctrl_v")
    controls, frequencies = zip(*typical_curves()[band])
    need = float(np.interp(5e9 / 0.997, frequencies, controls))
    assert figure(text, "ramp_losses_p125") == 0
    assert figure(text, "ramp_outside_p125") == 0
    assert figure(text, "ramp_vctrl_max_v_p125") == pytest.approx(need, abs=0.01)
    assert need - vctrl > 0.05

    code, text = run(model, far_file(tmp_path / "large.txt", 100, {125: -0.03}), scenario="sweep", rate=32)
    assert code == 0, text
    assert figure(text, "ramp_outside_p125") > 100
    assert figure(text, "ramp_headroom_mv_p125") < 0
