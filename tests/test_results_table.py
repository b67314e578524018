# ------------------------------------------------------------------------
# test_results_table.py    datasheet results table
# ------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "doc"))
import results_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "results")


def rows_and_values():
    rows = results_table.read_rows(os.path.join(CASES, "rows.toml"))
    values = results_table.read_values(os.path.join(CASES, "values.csv"))
    return rows, values


def test_known_table():
    rows, values = rows_and_values()
    gain = results_table.summary(rows["gain"], values["gain"])
    assert gain == {"least": 110.0, "typical": 119.0, "greatest": 125.0, "sample": None}
    settling = results_table.summary(rows["settling"], values["settling"])
    assert settling["typical"] == 0.5 and settling["greatest"] == 0.7
    exit_dip = results_table.summary(rows["exit"], values["exit"])
    assert exit_dip["sample"] == 15.0 and exit_dip["least"] is None


def test_worst_in_both_orders():
    low_bound = {"name": "gain", "min": 100}
    high_bound = {"name": "settling", "max": 1.5}
    assert results_table.worst(low_bound, [119.0, 121.0]) == 119.0
    assert results_table.worst(low_bound, [121.0, 119.0]) == 119.0
    assert results_table.worst(high_bound, [0.5, 0.7]) == 0.7
    assert results_table.worst(high_bound, [0.7, 0.5]) == 0.7


def test_typical_picks_worst_input():
    spec = {"name": "gain", "min": 100}
    first = [("tt", None, 121.0), ("tt", None, 119.0)]
    assert results_table.summary(spec, first)["typical"] == 119.0
    assert results_table.summary(spec, first[::-1])["typical"] == 119.0


def test_table_lines():
    rows, values = rows_and_values()
    lines = results_table.table(rows, values).splitlines()
    assert lines[2] == "| gain | at least 100 | dB | 110 | 119 | 125 |  |"
    assert lines[4] == "| exit | at most 20 | mV |  |  |  | 15 |"


def test_table_of_chosen_rows():
    rows, values = rows_and_values()
    lines = results_table.table(rows, values, ["exit"]).splitlines()
    assert lines[2:] == ["| exit | at most 20 | mV |  |  |  | 15 |"]
    with pytest.raises(results_table.TableError):
        results_table.table(rows, values, ["no_such_row"])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(results_table.TableError):
        results_table.read_rows(str(tmp_path / "none.toml"))


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\ngain,tt,abc\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(garbled))
    headless = tmp_path / "headless.csv"
    headless.write_text("gain;tt;1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(headless))
    cornerless = tmp_path / "cornerless.csv"
    cornerless.write_text("row,where,value\ngain,,1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(cornerless))


def test_row_without_limit_fails():
    with pytest.raises(results_table.TableError):
        results_table.worst({"name": "bare"}, [1.0, 2.0])
