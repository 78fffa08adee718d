# Leakage bench figures

import sys

from measure import MeasureError, column, delivered, mean_over, report

WINDOW = 10e-6
SETTLE = 50e-6


def figures(table):
    time = table["time"]
    if time[-1] < SETTLE:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:g} us, before {SETTLE * 1e6:g} us")
    stop = time[-1]
    supply = -column(table, "i(vsupply)")
    last = mean_over(time, supply, stop - WINDOW, stop)
    before = mean_over(time, supply, stop - 2 * WINDOW, stop - WINDOW)
    return {
        "iin_ua": last * 1e6,
        "drift_na": (last - before) * 1e9,
        "clk_off_ua": mean_over(time, delivered(column(table, "i(vclock)")), stop - WINDOW, stop) * 1e6,
        "en_off_ua": mean_over(time, delivered(column(table, "i(venable)")), stop - WINDOW, stop) * 1e6,
        "buffer_ua": mean_over(time, -column(table, "i(vbuffer)"), stop - WINDOW, stop) * 1e6,
    }


if __name__ == "__main__":
    sys.exit(report("leakage.txt", figures))
