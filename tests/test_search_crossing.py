"""VCO table of the cold crossing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import search_crossing  # noqa: E402


def test_crossing_table_reads_back():
    print("the crossing table written and read again")
    table = search_crossing.crossing_table()
    again = logic.read_parameters(logic.format_parameters(table, "crossing"))
    assert sorted(again["vco"]) == list(range(logic.BANDS))
    assert again["tap_v"]["lo"] == pytest.approx(0.3819)


def test_band_9_stops_short_and_band_8_reaches_between_the_taps():
    print("band 9 tops out 1.1 MHz under 5 GHz; band 8 crosses it between the lo tap and mid")
    table = search_crossing.crossing_table()
    assert logic.frequency(table, 9, table["vctrl_max_v"]) == pytest.approx(4.9989e9)
    assert logic.frequency(table, 8, table["tap_v"]["lo"]) < 5e9 < logic.frequency(table, 8, table["tap_v"]["mid"])


def test_mid_errors_name_both_neighbours():
    print("band 8 sits 6.5 counts above the target at mid and band 9 6.1 below")
    errors = search_crossing.mid_errors(search_crossing.crossing_table())
    assert (errors["above_band"], errors["below_band"]) == (8, 9)
    assert errors["above_counts"] == pytest.approx(6.59, abs=0.05)
    assert errors["below_counts"] == pytest.approx(6.06, abs=0.05)
