# Waveform measurement tests

import math

import numpy as np
import pytest

from conftest import bench_module

measure = bench_module("measure")


def square(period=500e-9, edge=20e-9, low=0.0, high=0.35, cycles=4, points=4001):
    time = np.linspace(0, cycles * period, points)
    phase = np.mod(time, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return time, low + (high - low) * (up - down)


def test_mean_of_ramp():
    print("mean of a ramp and of a sine")
    time = np.linspace(0, 1e-6, 11)
    assert measure.mean_over(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    assert measure.mean_over(time, 2 * time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)
    time = np.linspace(0, 2e-6, 2001)
    assert measure.mean_over(time, 0.3 + np.sin(2 * math.pi * time / 1e-6), 0, 2e-6) == pytest.approx(0.3, abs=1e-6)


def test_window_outside_fails():
    print("a window outside the run fails")
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0.5e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, -1e-9)


def test_extremes_include_window_ends():
    print("extremes of a ramp inside a window")
    time = np.array([0, 1e-6])
    low, high = measure.extremes(time, np.array([0.0, 1.0]), 0.25e-6, 0.75e-6)
    assert (low, high) == (pytest.approx(0.25), pytest.approx(0.75))


def test_crossings_direction_and_time():
    print("rising and falling crossings of a triangle")
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 1, 0, 1, 0.0])
    assert measure.crossings(time, values, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert measure.first_crossing(time, values, 0.25, 1, after=1.0) == pytest.approx(2.25)
    assert measure.first_crossing(time, values, 2.0, 1) is None
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, values, 0.5, 0)


def test_transition_times_of_known_edges():
    print("10 to 90% edges of a square wave with 20 ns and 40 ns edges")
    time, values = square(edge=20e-9)
    rising, falling = measure.transition_times(time, values, 0.035, 0.315)
    assert len(rising) == 4 and len(falling) == 4
    assert np.allclose(rising, 16e-9, rtol=0.02) and np.allclose(falling, 16e-9, rtol=0.02)
    time, values = square(edge=40e-9)
    rising, falling = measure.transition_times(time, values, 0.035, 0.315)
    assert np.allclose(rising, 32e-9, rtol=0.02)


def test_transition_times_unequal_edges_both_orders():
    print("a slow rise and a fast fall are told apart, in both orders")
    time = np.linspace(0, 1e-6, 10001)
    slow_rise = np.interp(time, [0, 100e-9, 200e-9, 500e-9, 510e-9, 1e-6], [0, 0, 1, 1, 0, 0])
    rising, falling = measure.transition_times(time, slow_rise, 0.1, 0.9)
    assert rising == pytest.approx([80e-9], rel=0.01) and falling == pytest.approx([8e-9], rel=0.01)
    fast_rise = np.interp(time, [0, 100e-9, 110e-9, 500e-9, 600e-9, 1e-6], [0, 0, 1, 1, 0, 0])
    rising, falling = measure.transition_times(time, fast_rise, 0.1, 0.9)
    assert rising == pytest.approx([8e-9], rel=0.01) and falling == pytest.approx([80e-9], rel=0.01)


def test_incomplete_transition_is_not_counted():
    print("a pulse that never reaches 90% gives no edge")
    time = np.linspace(0, 1e-6, 1001)
    values = np.interp(time, [0, 100e-9, 200e-9, 300e-9, 1e-6], [0, 0, 0.5, 0, 0])
    assert measure.transition_times(time, values, 0.1, 0.9) == ([], [])


def test_count_edges_with_hysteresis():
    print("edge counts of a clean pulse and of a noisy one")
    time = np.linspace(0, 1, 1001)
    clean = np.where((time > 0.3) & (time < 0.7), 1.0, 0.0)
    assert measure.count_edges(time, clean, 0.3, 0.7) == 2
    noisy = clean + 0.1 * np.sin(2 * math.pi * 200 * time)
    assert measure.count_edges(time, noisy, 0.3, 0.7) == 2
    chatter = np.where(np.sin(2 * math.pi * 5 * time) > 0, 1.0, 0.0)
    assert measure.count_edges(time, chatter, 0.3, 0.7) == 10


def test_count_falling_edges_only():
    print("falling edges of a pulse that starts low and of one that starts high")
    time = np.linspace(0, 1, 1001)
    pulse = np.where((time > 0.3) & (time < 0.7), 1.0, 0.0)
    assert measure.count_edges(time, pulse, 0.3, 0.7, falling_only=True) == 1
    assert measure.count_edges(time, 1.0 - pulse, 0.3, 0.7, falling_only=True) == 1
    starts_high = np.where(time < 0.5, 1.0, 0.0)
    assert measure.count_edges(time, starts_high, 0.3, 0.7, falling_only=True) == 1
    assert measure.count_edges(time, 1.0 - starts_high, 0.3, 0.7, falling_only=True) == 0


def test_read_table(tmp_path):
    print("a wrdata file is read by its column names")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout) v(ready)\n 0 0.1 0\n 1e-6 0.2 0.3\n 2e-6 0.4 0.5\n")
    table = measure.read_table(path)
    assert list(measure.column(table, "V(VOUT)")) == [0.1, 0.2, 0.4]
    assert measure.column(table, "time")[-1] == 2e-6
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(missing)")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-6 x\n 2e-6 3\n",
    " time v(a)\n 0 1\n 1e-6 2 5\n 2e-6 3\n",
    " time v(a)\n 0 1\n 2e-6 2\n 1e-6 3\n",
    " time v(a)\n 0 1\n 1e-6 nan\n 2e-6 3\n",
])
def test_garbled_table_fails(tmp_path, text):
    print("a garbled wrdata file fails")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_table_fails(tmp_path):
    print("a missing wrdata file fails")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
