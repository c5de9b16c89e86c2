import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import record  # noqa: E402


def test_figures_of_a_corner_with_a_point():
    text = "prescaler typical fin_ghz=5.3: miscounts=0, well_forward_mv=274.09\nrow ...\n"
    figures = record.printed_figures(text, "prescaler", "typical")
    assert figures == {"miscounts": 0.0, "well_forward_mv": 274.09}


def test_figures_keep_a_range_as_text():
    text = "outbuf slow: swing_mv=406.6..407.1, duty_pct=49.99\n"
    assert record.printed_figures(text, "outbuf", "slow")["swing_mv"] == "406.6..407.1"


def test_figures_of_another_corner_are_missing():
    with pytest.raises(SystemExit):
        record.printed_figures("outbuf slow: swing_mv=406.6\n", "outbuf", "fast")
