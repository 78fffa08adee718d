# Tests of the datasheet's results table (doc/results.py)

import importlib
import json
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


def test_comparison_gives_the_model_less_the_transistors(tmp_path):
    runs = {"tt": [{"vin_v": 0.35, "vout_v": 1.1913, "model_v": 1.1963, "ripple_mv": 23.1, "model_ripple_mv": 24.6}],
            "ss_cold": [{"vin_v": 0.38, "vout_v": 1.2245, "model_v": 1.2112, "ripple_mv": 9.3, "model_ripple_mv": 8.0}],
            "ff_hot": []}
    for corner, found in runs.items():
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_parameters.json").write_text(json.dumps({"macro": found}))
    lines = results.comparison(tmp_path)
    assert lines[0] == ["tt", "0.35", "1.1913", "1.1963", "+5.0", "23.1", "24.6"]
    assert lines[1][4] == "-13.3"


@pytest.mark.parametrize("text", [None, "not json", "{}", '{"macro": [{"vin_v": 0.35}]}'])
def test_comparison_fails_on_a_missing_or_damaged_run(tmp_path, text):
    for corner in results.CORNERS:
        (tmp_path / corner).mkdir()
        if text is not None:
            (tmp_path / corner / "model_parameters.json").write_text(text)
    with pytest.raises(results.ResultsError):
        results.comparison(tmp_path)


def test_run_commit_needs_its_stamp(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "STAMP", tmp_path / "commit.txt")
    with pytest.raises(results.ResultsError):
        results.run_commit()
    results.stamp()
    assert results.run_commit() == results.commit()


def test_run_values_read_each_runs_printed_figure(tmp_path):
    row = {"name": "ready_time", "figure": "startup.ready_us", "max": 100, "at": {"vdd": 0.35, "iload": 1e-6}}
    for corner, value in (("tt", "23.7481"), ("ss_cold", "nan"), ("ff_hot", "13.2")):
        run = tmp_path / "spec" / "startup" / f"{corner}_iload_1e-06_vdd_0.35"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"vout_v = 1.19\nready_us = {value}\n")
    found = results.run_values(tmp_path, row)
    assert found["tt"] == [23.7481] and found["ff_hot"] == [13.2]
    assert results.shown(found["ss_cold"]) == "none"
    (tmp_path / "spec" / "startup" / "tt_iload_1e-06_vdd_0.35" / "post.log").write_text("ready_us = soon\n")
    with pytest.raises(results.ResultsError):
        results.run_values(tmp_path, row)


def test_model_corners_fail_on_a_missing_run(tmp_path):
    with pytest.raises(results.ResultsError):
        results.model_corners(tmp_path)
    with pytest.raises(results.ResultsError):
        results.headroom(tmp_path)
