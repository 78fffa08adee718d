# Tests of the READY detector figures

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import detector_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

RISE_V = 0.60
FALL_V = 0.48
RIPPLE_TOGGLES = 3


def ramp(start, stop, count):
    return np.linspace(start, stop, count)[:-1]


def comparator(vout, rise_v, fall_v, low_v=0.0):
    """READY of an ideal comparator with known thresholds, starting low."""
    ready = np.zeros_like(vout)
    high = False
    for index, level in enumerate(vout):
        if level >= rise_v:
            high = True
        elif level <= fall_v:
            high = False
        ready[index] = level if high else low_v * min(level / 0.5, 1.0)
    return ready


def synthetic_run(rise_v=RISE_V, fall_v=FALL_V, early_v=0.02, supply_na=40.0):
    """The slow run of the bench with an ideal comparator in place of the detector."""
    pieces = [
        (1, np.concatenate((ramp(0, 0.5, 20), ramp(0.5, 0, 20),
                            ramp(0, 0.35, 50), ramp(0.35, 0.5, 50), ramp(0.5, 0, 50)))),
        (2, ramp(0, 1.95, 2000)),
        (3, ramp(1.95, 1.0, 500)),
        (4, np.full(50, 1.0)),
        (5, np.full(50, 1.0)),
        (6, ramp(1.0, 0, 1001)),
    ]
    segment = np.concatenate([np.full(len(values), number, dtype=float) for number, values in pieces])
    vout = np.concatenate([values for _, values in pieces])
    time = np.arange(len(vout)) * 1e-6
    ready = comparator(vout, rise_v, fall_v, early_v)
    supply = np.where((segment == 4) | (segment == 5), supply_na * 1e-9, 1e-9)
    return {"time": time, "v(vout)": vout, "v(ready)": ready, "v(segment)": segment, "i(vsupply)": supply}


def synthetic_ripple(toggles=0):
    """The rippled run, up through the thresholds and back, with READY toggled on the ripple."""
    ramp_v = np.concatenate((ramp(0.25, 0.85, 1200), np.full(400, 0.85), ramp(0.85, 0.25, 1200), np.full(401, 0.25)))
    vout = ramp_v + 0.0325 * (1 + np.sin(np.arange(len(ramp_v)) * 2 * np.pi / 20))
    time = np.arange(len(vout)) * 25e-9
    ready = comparator(vout, RISE_V, FALL_V)
    between = np.nonzero((vout > FALL_V + 0.02) & (vout < RISE_V - 0.02) & (ready > 0))[0]
    for start in between[:40 * toggles:40]:
        ready[start:start + 10] = 0.0
    return {"time": time, "v(vout)": vout, "v(ready)": ready}


def write_table(path, table, names=("time", "v(vout)", "v(ready)", "v(segment)", "i(vsupply)")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def synthetic_collapse(fall_after_us=4.0, top_v=0.8, ready_high=True):
    """VOUT held at top_v, then stepped to 0.4 V in 1 us from 1 ms, with READY falling a known time later."""
    time = np.arange(0, 1.06e-3, 20e-9)
    vout = np.interp(time, [0, 10e-6, 1e-3, 1.001e-3, 1.06e-3], [0, top_v, top_v, 0.4, 0.4])
    high = (time > 20e-6) & (time < 1e-3 + fall_after_us * 1e-6) if ready_high else np.zeros_like(time, dtype=bool)
    return {"time": time, "v(vout)": vout, "v(ready)": np.where(high, vout, 0.0)}


def write_run(folder):
    write_table(folder / "detector.txt", synthetic_run())
    write_table(folder / "ripple.txt", synthetic_ripple(), ("time", "v(vout)", "v(ready)"))
    write_table(folder / "collapse.txt", synthetic_collapse(), ("time", "v(vout)", "v(ready)"))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "detector_figures.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_known_thresholds():
    print("reading thresholds of a comparator at 0.60 and 0.48 V")
    values = detector_figures.figures(synthetic_run(), synthetic_ripple())
    assert values["rise_v"] == pytest.approx(RISE_V, abs=2e-3)
    assert values["fall_v"] == pytest.approx(FALL_V, abs=2e-3)
    assert values["hyst_mv"] == pytest.approx((RISE_V - FALL_V) * 1e3, abs=3)


def test_hysteresis_is_rise_less_fall():
    print("hysteresis is the rising threshold less the falling one")
    values = detector_figures.figures(synthetic_run(rise_v=0.62, fall_v=0.58), synthetic_ripple())
    assert values["hyst_mv"] == pytest.approx(40, abs=3)
    assert values["rise_v"] > values["fall_v"]


def test_drop_at_high_vout_is_counted_and_leaves_the_fall():
    print("READY that drops near the top of the ramp is counted, and the fall is read on the slow ramp down")
    table = synthetic_run()
    vout, ready = table["v(vout)"], table["v(ready)"]
    assert detector_figures.figures(table, synthetic_ripple())["ready_drops_high"] == 0
    ready[(vout > 1.8) & (table["v(segment)"] == 2)] = 0.0
    values = detector_figures.figures(table, synthetic_ripple())
    assert values["ready_drops_high"] == 1
    assert values["fall_v"] == pytest.approx(FALL_V, abs=2e-3)
    ready[(vout > 1.5) & (vout < 1.6) & (table["v(segment)"] == 3)] = 0.0
    assert detector_figures.figures(table, synthetic_ripple())["ready_drops_high"] == 2


def test_supply_current_in_nanoamperes():
    print("supply current of 40 nA during the hold")
    values = detector_figures.figures(synthetic_run(supply_na=40.0), synthetic_ripple())
    assert values["iq_na"] == pytest.approx(40.0, rel=1e-3)


def test_ready_low_takes_highest():
    print("highest READY below 0.5 V, early levels in both orders")
    low = detector_figures.figures(synthetic_run(early_v=0.02), synthetic_ripple())["ready_low_v"]
    high = detector_figures.figures(synthetic_run(early_v=0.08), synthetic_ripple())["ready_low_v"]
    assert low == pytest.approx(0.02, abs=1e-3)
    assert high == pytest.approx(0.08, abs=1e-3)
    time = np.arange(6) * 1e-6
    for order in ([0.01, 0.07, 0.03], [0.07, 0.01, 0.03]):
        ready = np.array(order + [0.2, 0.9, 0.9])
        vout = np.array([0.2, 0.3, 0.4, 0.6, 0.9, 1.0])
        assert detector_figures.highest_while_low(time, vout, ready, time[-1]) == pytest.approx(0.07)


def test_ready_low_ignores_samples_above_limit():
    print("READY above 0.5 V of VOUT is not counted as early")
    time = np.arange(4) * 1e-6
    vout = np.array([0.3, 0.45, 0.55, 0.7])
    ready = np.array([0.01, 0.02, 0.5, 0.7])
    assert detector_figures.highest_while_low(time, vout, ready, time[-1]) == pytest.approx(0.02)


def test_ready_low_counts_the_way_up_only():
    print("READY high while VOUT falls back from the fast start is not counted")
    table = synthetic_run(early_v=0.02)
    falling = np.nonzero(table["v(segment)"] == 1)[0][-30:]
    table["v(ready)"][falling] = table["v(vout)"][falling]
    assert detector_figures.figures(table, synthetic_ripple())["ready_low_v"] == pytest.approx(0.02, abs=1e-3)


def test_ready_low_covers_the_first_start():
    print("a bump on the 1 V/us start counts, though a second start follows it")
    table = synthetic_run(early_v=0.02)
    rising = np.nonzero(table["v(segment)"] == 1)[0][5:15]
    table["v(ready)"][rising] = 0.09
    assert detector_figures.figures(table, synthetic_ripple())["ready_low_v"] == pytest.approx(0.09)


def test_ripple_edges_clean():
    print("a clean rippled ramp gives one rise and one fall")
    assert detector_figures.figures(synthetic_run(), synthetic_ripple())["ready_edges"] == 2


def test_ripple_edges_counts_toggles():
    print("each toggle on the ripple adds two edges")
    values = detector_figures.figures(synthetic_run(), synthetic_ripple(toggles=RIPPLE_TOGGLES))
    assert values["ready_edges"] == 2 + 2 * RIPPLE_TOGGLES


def test_missing_segment_fails():
    print("a run without its hold segment fails")
    table = synthetic_run()
    table["v(segment)"] = np.where(table["v(segment)"] == 5, 4.0, table["v(segment)"])
    with pytest.raises(MeasureError):
        detector_figures.figures(table, synthetic_ripple())


def test_no_rise_fails():
    print("READY that never rises fails")
    table = synthetic_run()
    table["v(ready)"] = np.zeros_like(table["v(ready)"])
    with pytest.raises(MeasureError):
        detector_figures.figures(table, synthetic_ripple())


def test_collapse_time_is_from_the_start_of_the_fall():
    print("READY falling 4 us and 9 us after VOUT starts to collapse")
    four = detector_figures.collapse_figures(synthetic_collapse(fall_after_us=4.0))["ready_fall_us"]
    nine = detector_figures.collapse_figures(synthetic_collapse(fall_after_us=9.0))["ready_fall_us"]
    assert four == pytest.approx(4.0, abs=0.05)
    assert nine == pytest.approx(9.0, abs=0.05)


def test_collapse_without_fall_is_not_a_number():
    print("READY that stays high after the collapse gives no time")
    assert np.isnan(detector_figures.collapse_figures(synthetic_collapse(fall_after_us=100.0))["ready_fall_us"])


def test_collapse_needs_ready_high_and_a_collapse():
    print("READY low before the collapse gives no time, and VOUT that never reaches 0.8 V fails")
    assert np.isnan(detector_figures.collapse_figures(synthetic_collapse(ready_high=False))["ready_fall_us"])
    with pytest.raises(MeasureError):
        detector_figures.collapse_figures(synthetic_collapse(top_v=0.7))


def test_script_prints_figures(tmp_path):
    print("the script prints eight figures from written waveforms")
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"rise_v", "fall_v", "hyst_mv", "iq_na", "ready_low_v", "ready_edges", "ready_fall_us",
                            "ready_drops_high"}
    assert float(printed["ready_fall_us"]) == pytest.approx(4.0, abs=0.05)
    assert float(printed["rise_v"]) == pytest.approx(RISE_V, abs=2e-3)


def test_script_fails_without_file(tmp_path):
    print("the script fails when the waveform is missing")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["ripple.txt", "collapse.txt"])
def test_script_fails_without_a_later_run(tmp_path, name):
    print(f"the script fails when {name} is missing")
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_garbled_file(tmp_path):
    print("the script fails on a waveform with a line that is not numbers")
    write_run(tmp_path)
    path = tmp_path / "detector.txt"
    lines = path.read_text().splitlines()
    lines[100] = "0.1 0.2 garbled 1 0"
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_missing_column(tmp_path):
    print("the script fails when the supply current column is missing")
    write_run(tmp_path)
    write_table(tmp_path / "detector.txt", synthetic_run(), ("time", "v(vout)", "v(ready)", "v(segment)"))
    result = run_script(tmp_path)
    assert result.returncode != 0
