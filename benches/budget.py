# Power budget post-processing

import numpy as np

from zebline import bench

BENCH_CURRENT = 1.56e-6
ROW = 5e-6


def main():
    data = bench.load("budget.dat", ["v(rst)", "v(vdd)", "supply_current"])
    falls, _ = bench.reset_edges(data, count=1)
    t = data["time"]
    power = data["v(vdd)"] * data["supply_current"]

    # average over one row, ramp and reset
    first, last = falls[0], falls[0] + ROW
    if t[-1] < last:
        raise ValueError(f"record ends at {t[-1]:.6g} s, before the row ends at {last:.6g} s")
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    samples = np.interp(grid, t, power)
    average = np.trapezoid(samples, grid) / ROW
    vdd = float(np.median(data["v(vdd)"]))
    bench.report("power_mw", (average + vdd * BENCH_CURRENT) * 1e3)


bench.run(main)
