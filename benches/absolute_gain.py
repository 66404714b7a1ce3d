# Absolute gain post-processing

from zebline import bench, measure


def main():
    data = bench.load("absolute_gain.dat", ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=1)
    t, out = data["time"], data["v(out)"]

    # measure the code-15 row
    measure.check_swing(t, out, falls[0], bench.nominal_swing(15))
    slope = measure.slope(t, out, falls[0])
    bench.report("slope_mv_per_us", -slope * 1e-3)
    bench.report("start_level_mv", bench.value_at(t, out, falls[0]) * 1e3)


bench.run(main)
