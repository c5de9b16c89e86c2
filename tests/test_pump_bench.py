import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pump.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Stand-ins with known currents: Iref 20 uA, UP and DN scaled by their own factor,
# which falls linearly from the given value at vctrl = 0.25 V to 1 at vdd - 0.25 V.
STAND_INS = """
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rdiode d s 10k
.ends

.subckt bias vdd vss en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf
isource vdd ibias_cp 20u
isourcevco vdd ibias_vco 20u
isourcebuf vdd ibias_buf 20u
btarget target vss v = v(tap0) > 0.6 ? (v(tap1) > 0.6 ? 2 * v(vdd) / 3 : v(vdd) / 3) : v(vdd) / 2
bbuffer vctrl vss i = (v(tap0) > 0.6 || v(tap1) > 0.6) ? (v(vctrl) - v(target)) / 10k : 0
.ends

.subckt chargepump vdd vss up upb dn dnb vctrl ibias c0 c1 c2 c3
rinput ibias vss 10k
bunits units vss v = 12 + (v(c0) > 0.6) + 2 * (v(c1) > 0.6) + 4 * (v(c2) > 0.6) + 8 * (v(c3) > 0.6)
bslope slope vss v = (v(vdd) - 0.25 - v(vctrl)) / (v(vdd) - 0.5)
bup vdd vctrl i = (v(up) > 0.6) * 0.5 * 20u * v(units) * (1 + {upgain} * v(slope))
bdn vctrl vss i = (v(dn) > 0.6) * 0.5 * 20u * v(units) * (1 + {dngain} * v(slope))
.ends

.subckt loopfilter vctrl vss
cfilter vctrl vss 20p
.ends
"""


def run_bench(tmp_path, upgain, dngain, cells=STAND_INS):
    print(f"pump bench with UP {upgain:+.3f} and DN {dngain:+.3f} at vctrl = 0.25 V")
    deck = DECK.read_text().splitlines()
    header = [deck[0], ".param vdd=1.2", f".param upgain={upgain} dngain={dngain}", cells]
    (tmp_path / "run.sp").write_text("\n".join(header + deck[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=environment, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return result, figures


def test_known_currents_and_taps(tmp_path):
    result, figures = run_bench(tmp_path, 0.03, 0.01)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["iref_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["icp_code0_ua"] == pytest.approx(120 * 1.01, rel=1e-3)
    assert figures["icp_ua"] == pytest.approx(180 * 1.01, rel=1e-3)
    assert figures["icp_code15_ua"] == pytest.approx(270 * 1.01, rel=1e-3)
    assert figures["icp_ratio_error_pct"] == pytest.approx(3.0, abs=0.02)
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.02 / 1.02, abs=0.02)
    assert figures["tap_mid_v"] == pytest.approx(0.6, abs=2e-3)
    assert figures["tap_lo_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["tap_hi_v"] == pytest.approx(0.8, abs=2e-3)

    # 10 kohm into 20 pF settles to 0.25 % of the step in ln(400) time constants
    assert figures["tap_settle_us"] == pytest.approx(0.2 * 5.991, rel=0.02)
    assert figures["cpu_s"] > 0


def test_worst_side_is_taken_either_way(tmp_path):
    _, up_worse = run_bench(tmp_path, -0.04, 0.01)
    _, dn_worse = run_bench(tmp_path, 0.01, -0.04)
    for figures in (up_worse, dn_worse):
        assert figures["icp_ratio_error_pct"] == pytest.approx(4.0, abs=0.02)
        assert figures["mismatch_pct"] == pytest.approx(100 * 0.05 / 0.985, abs=0.02)


def test_missing_pump_fails(tmp_path):
    cells = re.sub(r"\.subckt chargepump.*?\.ends\n", "", STAND_INS, flags=re.DOTALL)
    result, figures = run_bench(tmp_path, 0.0, 0.0, cells)
    assert "icp_ratio_error_pct" not in figures
    assert "error" in (result.stdout + result.stderr).lower()
