# Gain switching post-processing

from zebline import bench, measure


def main():
    data = bench.load("gain_switching.dat", ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=3)
    t, out = data["time"], data["v(out)"]

    # slopes of the A, B and A rows
    slopes = []
    for start, range_b in zip(falls, (False, True, False)):
        measure.check_swing(t, out, start, bench.nominal_swing(15, range_b))
        slopes.append(measure.slope(t, out, start))

    # report the ratio farther from a quarter
    ratios = [slopes[1] / slopes[0], slopes[1] / slopes[2]]
    errors = [ratio - 0.25 for ratio in ratios]
    bench.report("ratio", 0.25 + measure.worst(errors))


bench.run(main)
