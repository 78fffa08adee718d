# Start-up and leakage figure tests

import numpy as np
import pytest

from conftest import bench_module

measure = bench_module("measure")
startup = bench_module("startup_figures")
leakage = bench_module("leakage_figures")

STEP = 2e-9


def phase(time, rise, fall, vin, shift=0.0):
    """A 2 MHz phase whose linear edges take rise and fall seconds from rail to rail."""
    where = np.mod(time - shift, 500e-9)
    up = np.clip(where / rise, 0, 1)
    down = np.clip((where - 250e-9) / fall, 0, 1)
    return vin * (up - down)


def source_current(time, delivering, taking):
    """A 2 MHz branch current that delivers for the first half of each period and takes current in the second."""
    return np.where(np.mod(time, 500e-9) < 250e-9, delivering, taking)


def waveform(stop=40e-6, ready_at=20e-6, rise1=30e-9, fall1=50e-9, rise2=40e-9, fall2=20e-9, restart=False):
    time = np.arange(0, stop + STEP / 2, STEP)
    vin = np.full_like(time, 0.35)
    if restart:
        enable = np.interp(time, [0, 5e-6, 6e-6, 26e-6, 27e-6, 32e-6, 33e-6, stop], [0, 0, 0.35, 0.35, 0, 0, 0.35, 0.35])
    else:
        enable = np.interp(time, [0, 5e-6, 6e-6, stop], [0, 0, 0.35, 0.35])
    vout = np.interp(time, [0, 5.5e-6, 12e-6, stop], [0, 0, 1.0, 1.0])
    vout = vout + 0.01 * np.sin(2 * np.pi * 2e6 * time)
    ready = np.where(time > ready_at, vout, 0.0)
    ready = ready + np.interp(time, [0, 7e-6, 7.5e-6, 8e-6, stop], [0, 0, 0.08, 0, 0])
    if restart:
        vout = np.where((time > 26.5e-6) & (time <= 32.7e-6), 0.05, vout)
        ready = np.where((time > 26.5e-6) & (time <= 32.7e-6), 0.0, ready)
        ready = np.where((time > 32.7e-6) & (time < 34e-6), 0.03, ready)
        vout = np.where((time > 32.7e-6) & (time < 34e-6), 0.05 + (time - 32.7e-6) * 4e5, vout)
    table = {
        "v(vin)": vin, "v(en)": enable, "v(vout)": vout, "v(ready)": ready,
        "i(vsupply)": np.full_like(time, -10e-6),
        "i(vclock)": source_current(time, -0.3e-6, 0.5e-6),
        "i(venable)": np.full_like(time, 0.04e-6),
        "v(xdut.ph1)": phase(time, rise1, fall1, 0.35),
        "v(xdut.ph2)": phase(time, rise2, fall2, 0.35, shift=250e-9),
        "v(xdut.v2)": 0.8 * np.ones_like(time),
        "v(xdut.pw3)": np.interp(time, [0, 10e-6, 11e-6, stop], [0, 0, 1.0, 1.0]),
        "v(xdut.a3)": 0.9 * np.ones_like(time),
        "v(xdut.b3)": np.interp(time, [0, 15e-6, 15.5e-6, 16e-6, stop], [0.9, 0.9, 0.45, 0.9, 0.9]),
    }
    table["time"] = time
    return table


def test_settled_figures():
    print("settled VOUT, ripple, current and READY of a known start-up")
    found = startup.figures(waveform())
    assert found["vout_v"] == pytest.approx(1.0, abs=1e-3)
    assert found["ripple_mv"] == pytest.approx(20, abs=0.5)
    assert found["settle_mv"] < 0.5
    assert found["vout_peak_v"] == pytest.approx(1.01, abs=1e-3)
    assert found["iin_ua"] == pytest.approx(10)
    assert found["ready_v"] == pytest.approx(1.0, abs=1e-3)
    assert found["ready_early_v"] == pytest.approx(0.08, abs=1e-3)
    assert found["vaux_fwd_v"] == pytest.approx(0.55, abs=1e-3)
    assert found["clk_in_ua"] == pytest.approx(0.15, abs=0.01)
    assert found["en_in_ua"] == pytest.approx(0.0, abs=1e-6)


def test_source_counts_only_what_it_delivers():
    print("a source that delivers 0.3 uA half the time and takes 0.5 uA the other half delivers 0.15 uA")
    table = waveform()
    assert startup.figures(table)["clk_in_ua"] == pytest.approx(0.15, abs=0.01)
    table["i(vclock)"] = -table["i(vclock)"]
    assert startup.figures(table)["clk_in_ua"] == pytest.approx(0.25, abs=0.01)
    table["i(venable)"] = -table["i(venable)"]
    assert startup.figures(table)["en_in_ua"] == pytest.approx(0.04, abs=1e-3)
    del table["i(vclock)"]
    with pytest.raises(measure.MeasureError):
        startup.figures(table)


def test_ready_time_counts_from_enable():
    print("READY time is taken from EN crossing half of VIN")
    assert startup.figures(waveform(ready_at=20e-6))["ready_us"] == pytest.approx(14.5, abs=0.01)
    assert startup.figures(waveform(ready_at=30e-6))["ready_us"] == pytest.approx(24.5, abs=0.01)


def test_ready_that_follows_a_low_vout_is_not_a_rise():
    print("READY leaking up with VOUT below 0.5 V does not count as a rise")
    table = waveform(ready_at=20e-6)
    vout, time = table["v(vout)"], table["time"]
    table["v(ready)"] = np.where(time > 20e-6, vout, np.where(vout < 0.4, 0.6 * vout, 0.0))
    assert startup.figures(table)["ready_us"] == pytest.approx(14.5, abs=0.01)


def test_ready_high_when_vout_reaches_the_floor():
    print("READY already high when VOUT reaches 0.5 V rises there")
    table = waveform(ready_at=6e-6)
    reach = measure.first_crossing(table["time"], table["v(vout)"], 0.5, 1)
    assert startup.figures(table)["ready_us"] == pytest.approx((reach - 5.5e-6) * 1e6, abs=0.01)


def test_ready_that_never_rises_is_not_a_number():
    print("READY that never rises gives no time")
    assert np.isnan(startup.figures(waveform(ready_at=1.0))["ready_us"])


def test_phase_edge_is_the_worst_in_both_orders():
    print("the slowest phase edge is found wherever it is")
    assert startup.figures(waveform())["ph_edge_ns"] == pytest.approx(40, abs=1)
    assert startup.figures(waveform(rise1=20e-9, fall1=40e-9, rise2=50e-9, fall2=30e-9))["ph_edge_ns"] == pytest.approx(40, abs=1)
    assert startup.figures(waveform(rise1=100e-9))["ph_edge_ns"] == pytest.approx(80, abs=1)


def test_restart_figures():
    print("figures of EN lowered and raised again")
    found = startup.figures(waveform(restart=True))
    assert found["vout_v"] == pytest.approx(1.0, abs=2e-3)
    assert found["vout_off_v"] == pytest.approx(0.05, abs=1e-3)
    assert found["ready_off_v"] == pytest.approx(0.0, abs=1e-3)
    assert found["ready_early_restart_v"] == pytest.approx(0.03, abs=1e-3)
    assert found["v2_off_v"] == pytest.approx(0.8, abs=1e-3)
    assert "ready_off_v" not in startup.figures(waveform())


def test_broken_runs_fail():
    print("a missing node, an EN that never rises and a short run fail")
    table = waveform()
    del table["v(xdut.pw3)"]
    with pytest.raises(measure.MeasureError):
        startup.figures(table)
    table = waveform()
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        startup.figures(table)
    with pytest.raises(measure.MeasureError):
        startup.figures(waveform(stop=20e-6))


def test_missing_file_fails(tmp_path, monkeypatch):
    print("a run folder without its waveform gives a non-zero exit")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.report("startup.txt", startup.figures) == 1


def test_leakage_figures():
    print("leakage current and drift of a known run")
    time = np.arange(0, 60e-6 + 5e-9, 10e-9)
    supply = -(0.5e-6 + 0.1e-6 * (time > 50e-6) + 1e-6 * np.sin(2 * np.pi * 2e6 * time))
    table = {"time": time, "v(vin)": np.full_like(time, 0.5), "i(vsupply)": supply, "i(vbuffer)": np.full_like(time, -0.2e-6),
             "i(vclock)": source_current(time, -0.3e-6, 0.5e-6), "i(venable)": np.full_like(time, -0.05e-6)}
    found = leakage.figures(table)
    assert found["clk_off_ua"] == pytest.approx(0.15, abs=0.01)
    assert found["en_off_ua"] == pytest.approx(0.05, abs=1e-3)
    assert found["iin_ua"] == pytest.approx(0.6, abs=2e-3)
    assert found["drift_na"] == pytest.approx(100, abs=2)
    assert found["buffer_ua"] == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        leakage.figures({name: values[time < 30e-6] for name, values in table.items()})
