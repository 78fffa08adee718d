# Start-up bench figures

import sys

import numpy as np

from measure import MeasureError, column, crossings, delivered, extremes, first_crossing, mean_over, report, transition_times, value_at

PERIOD = 500e-9
WINDOW = 20 * PERIOD
RIPPLE_WINDOW = 2 * PERIOD
EDGE_WINDOW = 4 * PERIOD
READ_FLOOR_V = 0.5


def enable_edges(time, enable, supply):
    """Times at which EN crosses half of VIN, rising and falling."""
    half = np.median(supply) / 2
    rising = crossings(time, enable, half, 1)
    falling = crossings(time, enable, half, -1)
    if not rising:
        raise MeasureError("EN never rises")
    return rising, falling


def ready_rise(time, vout, ready, after):
    """First time after a moment at which READY exceeds half of VOUT with VOUT at 0.5 V or more.

    Below 0.5 V, the lowest threshold that READY may have, a READY that leaks up
    with VOUT would read as high, so those samples are not read.
    """
    inside = (time > after) & (vout >= READ_FLOOR_V)
    if not np.any(inside):
        return None
    margin = ready[inside] - vout[inside] / 2
    if margin[0] > 0:
        return float(time[inside][0])
    return first_crossing(time[inside], margin, 0.0, 1)


def early_ready(time, vout, ready, start):
    """Highest READY from start until VOUT first reaches 0.5 V."""
    reach = first_crossing(time, vout, 0.5, 1, after=start)
    stop = reach if reach is not None else time[-1]
    if vout[np.searchsorted(time, start)] >= 0.5 or stop <= start:
        return float("nan")
    return extremes(time, ready, start, stop)[1]


def forward_bias(table, start, stop):
    """Largest forward bias of the stage-3 n+ nodes against their island, which follows VAUX."""
    time = table["time"]
    well = column(table, "v(xdut.pw3)")
    nodes = np.minimum.reduce([column(table, name) for name in ("v(xdut.a3)", "v(xdut.b3)", "v(xdut.v2)")])
    return extremes(time, well - nodes, start, stop)[1]


def phase_edge(table, stop):
    """Worst 10 to 90% edge of PH1 and PH2 in the last cycles before stop."""
    time = table["time"]
    swing = mean_over(time, column(table, "v(vin)"), stop - EDGE_WINDOW, stop)
    worst = []
    for name in ("v(xdut.ph1)", "v(xdut.ph2)"):
        rising, falling = transition_times(time, column(table, name), 0.1 * swing, 0.9 * swing, stop - EDGE_WINDOW, stop)
        if not rising or not falling:
            raise MeasureError(f"{name} makes no whole transition in the last {EDGE_WINDOW * 1e6:g} us")
        worst += rising + falling
    return max(worst)


def figures(table):
    time = table["time"]
    vout, ready, supply = column(table, "v(vout)"), column(table, "v(ready)"), column(table, "v(vin)")
    rising, falling = enable_edges(time, column(table, "v(en)"), supply)
    start = rising[0]
    settled = falling[0] if falling else time[-1]
    if settled - start < 2 * WINDOW:
        raise MeasureError("the run is too short to judge settling")
    found = {}
    found["vout_v"] = mean_over(time, vout, settled - WINDOW, settled)
    found["settle_mv"] = 1e3 * abs(found["vout_v"] - mean_over(time, vout, settled - 2 * WINDOW, settled - WINDOW))
    found["vout_peak_v"] = extremes(time, vout, time[0], settled)[1]
    low, high = extremes(time, vout, settled - RIPPLE_WINDOW, settled)
    found["ripple_mv"] = 1e3 * (high - low)
    found["iin_ua"] = 1e6 * mean_over(time, -column(table, "i(vsupply)"), settled - WINDOW, settled)
    found["ready_v"] = mean_over(time, ready, settled - WINDOW, settled)
    found["clk_in_ua"] = 1e6 * mean_over(time, delivered(column(table, "i(vclock)")), settled - WINDOW, settled)
    found["en_in_ua"] = 1e6 * mean_over(time, delivered(column(table, "i(venable)")), settled - WINDOW, settled)
    rise = ready_rise(time, vout, ready, start)
    found["ready_us"] = (rise - start) * 1e6 if rise is not None and rise < settled else float("nan")
    found["ready_early_v"] = early_ready(time, vout, ready, time[0])
    found["ph_edge_ns"] = phase_edge(table, settled) * 1e9
    found["vaux_fwd_v"] = forward_bias(table, time[0], settled)
    if falling:
        if len(rising) < 2:
            raise MeasureError("EN falls but never rises again")
        again = rising[1]
        found["vout_off_v"] = value_at(time, vout, again)
        found["ready_off_v"] = value_at(time, ready, again)
        found["v2_off_v"] = value_at(time, column(table, "v(xdut.v2)"), again)
        found["ready_early_restart_v"] = early_ready(time, vout, ready, again)
        found["vaux_fwd_restart_v"] = forward_bias(table, again, time[-1])
        rise = ready_rise(time, vout, ready, again)
        found["ready_restart_us"] = (rise - again) * 1e6 if rise is not None else float("nan")
    return found


if __name__ == "__main__":
    sys.exit(report("startup.txt", figures))
