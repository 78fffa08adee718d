# Tests of the datasheet's results table (doc/results.py)

import importlib
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
results = importlib.import_module("results")

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path, HEADER + "vout_1ua,tt iload=1e-06 vdd=0.35,1.19,V,schematic\n"
                 "vout_1ua,ss_cold iload=1e-06 vdd=0.35,0.038,V,schematic\nready_rise_mc,tt sample 3,0.51,V,schematic\n"
                 "ready_rise_mc,tt sample 4,0.58,V,schematic\n")
    found = results.values_of(path)
    assert found["vout_1ua"] == {"tt": [1.19], "ss_cold": [0.038]}
    assert found["ready_rise_mc"] == {"tt": [0.51, 0.58]}


@pytest.mark.parametrize("text", ["", "row,where,value\nvout_1ua,tt,1.0\n", HEADER + "vout_1ua,tt,high,V,schematic\n",
                                  HEADER + "vout_1ua,nokit,1.0,V,schematic\n", HEADER + "vout_1ua,tt,1.0\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(results.ResultsError):
        results.values_of(write(tmp_path, text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values_of(tmp_path / "values.csv")
    with pytest.raises(results.ResultsError):
        results.report_of(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    with pytest.raises(results.ResultsError):
        results.report_of(tmp_path / "report.json")


@pytest.mark.parametrize("values", [[1.19, 0.038, 1.08], [1.08, 0.038, 1.19]])
def test_worst_of_a_lower_limit_is_the_least(values):
    assert results.worst({"min": 0.75}, values) == 0.038


@pytest.mark.parametrize("values", [[8.4, 7.0], [7.0, 8.4]])
def test_worst_of_an_upper_limit_is_the_greatest(values):
    assert results.worst({"max": 0.2}, values) == 8.4


@pytest.mark.parametrize("values", [[0.51, 0.69], [0.69, 0.51]])
def test_worst_of_a_window_is_nearest_its_bound(values):
    assert results.worst({"min": 0.5, "max": 0.7}, values) == 0.69
    assert results.worst({"min": 0.5, "max": 0.7}, [0.505, 0.6]) == 0.505


def test_status_and_limits():
    row = {"name": "ripple", "max": 25, "unit": "mV", "stretch": True}
    assert results.status(row, None, {"tt": [23.1]}) == "stretch, met"
    assert results.status(row, None, {"tt": [26.0]}) == "stretch, missed"
    gated = {"name": "vout_1ua", "min": 0.75}
    assert results.status(gated, {"status": "pass"}, {}) == "met"
    assert results.status(gated, {"status": "fail", "pending": "why"}, {}) == "missed, open in signoff/pending"
    with pytest.raises(results.ResultsError):
        results.status(gated, None, {})
    assert results.limit_text({"min": 0.5, "max": 0.7, "unit": "V"}) == "0.5 to 0.7 V"
    assert results.limit_text({"min": 2, "max": 2}) == "2"
    assert results.limit_text({"max": 30, "unit": "mV"}) == "at most 30 mV"
