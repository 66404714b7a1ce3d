# Back-to-back settling post-processing

from zebline import bench, measure


def main():
    data = bench.load("back_to_back.dat", ["v(rst)", "v(out)"])
    falls, rises = bench.reset_edges(data, count=1)
    if len(rises) != 1 or rises[0] <= falls[0]:
        raise ValueError("expected one rising edge of rst after the row")
    t, out = data["time"], data["v(out)"]

    # take the start level just before the row
    measure.check_swing(t, out, falls[0], bench.nominal_swing(15))
    level = bench.value_at(t, out, falls[0] - 10e-9)
    settle = measure.settle_time(t, out, rises[0], level)
    bench.report("settle_us", settle * 1e6)


bench.run(main)
