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


def test_crossing_table_drops_the_sets_temperature_items(tmp_path):
    print("a slow set with temp_c and vco_far lines gives a crossing table without them")
    path = tmp_path / "model_params_slow.txt"
    path.write_text(search_crossing.SCALARS_FROM.read_text().replace("temp_c", "# temp_c").replace("vco_far", "# vco")
                    + "temp_c 125\nvco_far -40 9 0.5 5.0e9\n")
    table = search_crossing.crossing_table(path)
    assert "temp_c" not in table and table["vco_far"] == {}
    assert "temp_c" not in logic.format_parameters(table, "crossing")
    assert table["vdd"] == pytest.approx(1.14)


def test_crossing_shifts_reach_400_ppm_both_ways():
    print("shifts of 0, 100, 200 and 400 ppm either way, each with a bench case")
    assert sorted(search_crossing.SHIFTS_PPM) == [-400, -200, -100, 0, 100, 200, 400]
    assert all(logic.crossing_name(shift) in logic.CASES for shift in search_crossing.SHIFTS_PPM)


def test_missing_scalars_fail(tmp_path):
    print("a crossing table from a missing set")
    with pytest.raises(OSError):
        search_crossing.crossing_table(tmp_path / "model_params_slow.txt")
