# READY detector figures

import os
import sys

import numpy as np

import measure
from measure import MeasureError

SEGMENT_FAST = 1
SEGMENT_UP = 2
SEGMENT_HOLD = 5
SEGMENT_SLOW_DOWN = 6
HIGH_VOUT_V = 0.99
LOW_LIMIT_V = 0.5
READ_FLOOR_V = 0.2
COLLAPSE_FROM_V = 0.8


def segment_window(time, segment, number):
    """First and last time at which the segment marker holds one number."""
    inside = np.nonzero(np.abs(segment - number) < 0.25)[0]
    if inside.size < 2:
        raise MeasureError(f"the waveform has no segment {number}")
    return float(time[inside[0]]), float(time[inside[-1]])


def ready_margin(vout, ready):
    """READY less half of VOUT, positive while READY reads high."""
    return ready - vout / 2


def threshold(time, vout, ready, start, stop, direction):
    """VOUT at the first READY edge between start and stop, read at half of VOUT."""
    margin = ready_margin(vout, ready)
    inside = (time >= start) & (time <= stop) & (vout > READ_FLOOR_V)
    when = measure.first_crossing(time[inside], margin[inside], 0.0, direction)
    if when is None:
        kind = "rise" if direction > 0 else "fall"
        raise MeasureError(f"READY does not {kind} between {start:g} and {stop:g} s")
    return measure.value_at(time, vout, when), when


def last_peak(time, vout, start, stop):
    """Last time between start and stop at which VOUT is within 1 mV of its highest value there."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if inside.size == 0:
        raise MeasureError(f"the run has no samples between {start:g} and {stop:g} s")
    top = np.max(vout[inside])
    return float(time[inside[vout[inside] >= top - 1e-3][-1]])


def highest_while_low(time, vout, ready, stop, start=-np.inf, limit=LOW_LIMIT_V):
    """Highest READY between start and stop at the samples where VOUT lies below limit."""
    chosen = (time >= start) & (time <= stop) & (vout < limit)
    if not np.any(chosen):
        raise MeasureError(f"VOUT never lies below {limit} V between {start:g} and {stop:g} s")
    return float(np.max(ready[chosen]))


def ready_drops(time, vout, ready, start, stop):
    """READY falls between start and stop at the samples where VOUT lies at or above 1.0 V."""
    inside = (time >= start) & (time <= stop) & (vout >= HIGH_VOUT_V)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"VOUT never reaches {HIGH_VOUT_V} V between {start:g} and {stop:g} s")
    return measure.count_edges(time[inside], ready[inside] / vout[inside], 0.3, 0.7, falling_only=True)


def ready_edges(time, vout, ready, start, stop):
    """READY transitions between start and stop, read as a share of VOUT."""
    inside = (time >= start) & (time <= stop) & (vout > READ_FLOOR_V)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"VOUT stays below {READ_FLOOR_V} V between {start:g} and {stop:g} s")
    return measure.count_edges(time[inside], ready[inside] / vout[inside], 0.3, 0.7)


def collapse_figures(table):
    """Time from the start of VOUT's collapse until READY falls below half of VOUT."""
    time = table["time"]
    vout = measure.column(table, "v(vout)")
    ready = measure.column(table, "v(ready)")
    top = measure.first_crossing(time, vout, COLLAPSE_FROM_V - 0.01, 1)
    if top is None:
        raise MeasureError(f"VOUT never reaches {COLLAPSE_FROM_V} V before the collapse")
    start = measure.first_crossing(time, vout, COLLAPSE_FROM_V - 0.01, -1, after=top)
    if start is None:
        raise MeasureError("VOUT never collapses")
    if measure.value_at(time, ready_margin(vout, ready), start) <= 0:
        print("detector_figures: READY is not high when VOUT starts to collapse, so it has no fall time",
              file=sys.stderr)
        return {"ready_fall_us": float("nan")}
    fall = measure.first_crossing(time, ready_margin(vout, ready), 0.0, -1, after=start)
    return {"ready_fall_us": (fall - start) * 1e6 if fall is not None else float("nan")}


def figures(table, rippled):
    time = table["time"]
    vout = measure.column(table, "v(vout)")
    ready = measure.column(table, "v(ready)")
    segment = measure.column(table, "v(segment)")
    supply = measure.column(table, "i(vsupply)")

    fast_start, _ = segment_window(time, segment, SEGMENT_FAST)
    up_start, up_stop = segment_window(time, segment, SEGMENT_UP)
    slow_start, slow_stop = segment_window(time, segment, SEGMENT_SLOW_DOWN)
    hold_start, hold_stop = segment_window(time, segment, SEGMENT_HOLD)

    rise_v, rise_time = threshold(time, vout, ready, up_start, up_stop, 1)
    fall_v, _ = threshold(time, vout, ready, slow_start, slow_stop, -1)
    reach = measure.first_crossing(time, vout, LOW_LIMIT_V, 1, after=up_start)
    if reach is None:
        raise MeasureError("VOUT never reaches 0.5 V on the slow ramp")
    fast_top = last_peak(time, vout, fast_start, up_start)
    return {
        "rise_v": rise_v,
        "fall_v": fall_v,
        "hyst_mv": (rise_v - fall_v) * 1e3,
        "iq_na": measure.mean_over(time, supply, hold_start, hold_stop) * 1e9,
        "ready_low_v": max(highest_while_low(time, vout, ready, fast_top),
                           highest_while_low(time, vout, ready, reach, start=up_start)),
        "ready_drops_high": ready_drops(time, vout, ready, rise_time, slow_start),
        "ready_edges": ready_edges(rippled["time"], measure.column(rippled, "v(vout)"),
                                   measure.column(rippled, "v(ready)"), -np.inf, np.inf),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, name) for name in ("detector.txt", "ripple.txt", "collapse.txt")]
    print(f"reading {', '.join(paths)}", file=sys.stderr)
    try:
        tables = [measure.read_table(path) for path in paths]
        values = figures(*tables[:2])
        values.update(collapse_figures(tables[2]))
    except MeasureError as error:
        print(f"detector_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
