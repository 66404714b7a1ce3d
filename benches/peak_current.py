# Peak supply current post-processing

import numpy as np

from zebline import bench

BENCH_CURRENT = 1.56e-6
ROW = 5e-6
RESET = 1e-6


def main():
    data = bench.load("peak_current.dat", ["v(rst)", "v(vdd)", "supply_current"])
    falls, rises = bench.reset_edges(data, count=1)
    if len(rises) != 1 or rises[0] <= falls[0]:
        raise ValueError("expected one rising edge of rst after the row")
    t, current = data["time"], data["supply_current"]
    first, last = falls[0], falls[0] + ROW
    if t[-1] < last:
        raise ValueError(f"record ends at {t[-1]:.6g} s, before the row ends at {last:.6g} s")

    # peak in the reset that follows the row
    reset = (t >= rises[0]) & (t <= rises[0] + RESET)
    peak_index = int(np.argmax(np.where(reset, current, -np.inf)))
    peak = float(current[peak_index])

    # peak over the ramp, for comparison
    ramp = (t > first) & (t < rises[0])
    ramp_peak = float(np.max(current[ramp]))

    # average power over one row, ramp and reset, with the bench current
    power = data["v(vdd)"] * current
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    average = np.trapezoid(np.interp(grid, t, power), grid) / ROW
    vdd = float(np.median(data["v(vdd)"]))

    bench.report("peak_current_ma", peak * 1e3)
    bench.report("peak_after_rise_ns", (t[peak_index] - rises[0]) * 1e9)
    bench.report("ramp_peak_current_ma", ramp_peak * 1e3)
    bench.report("power_mw", (average + vdd * BENCH_CURRENT) * 1e3)


bench.run(main)
