# Gain switching post-processing

from zebline import bench, measure


def check_settled(data, start):
    """Raise unless every bias line has settled by the end of the hold before start."""
    for vector, (name, band) in bench.BIAS_LINES.items():
        bench.check_still(data["time"], data[vector], start, band, name)


def range_changes(data):
    """Times at which rng rises and then falls, at half its high level."""
    rng = data["v(rng)"]
    level = 0.5 * float(max(rng))
    changes = sorted(bench.crossings(data["time"], rng, level, falling=False)
                     + bench.crossings(data["time"], rng, level, falling=True))
    if len(changes) != 2:
        raise ValueError(f"expected two range changes, found {len(changes)}")
    return changes


def main():
    data = bench.load("gain_switching.dat", ["v(rst)", "v(rng)", "v(out)", *bench.BIAS_LINES])
    falls, _ = bench.reset_edges(data, count=3)
    t, out = data["time"], data["v(out)"]
    changes = range_changes(data)
    if not (falls[0] < changes[0] < falls[1] < changes[1] < falls[2]):
        raise ValueError("the range changes do not fall between the rows")

    # rows after a range change need settled bias
    for start in falls[1:]:
        check_settled(data, start)

    # time the slowest bias line after each change
    settle = 0.0
    for change, start in zip(changes, falls[1:]):
        for vector, (name, band) in bench.BIAS_LINES.items():
            settle = max(settle, bench.settled_at(t, data[vector], change, start, band, name))

    # slopes of the A, B and A rows
    slopes = []
    for start, range_b in zip(falls, (False, True, False)):
        measure.check_swing(t, out, start, bench.nominal_swing(15, range_b))
        slopes.append(measure.slope(t, out, start))

    # report the ratio farther from a quarter
    ratios = [slopes[1] / slopes[0], slopes[1] / slopes[2]]
    errors = [ratio - 0.25 for ratio in ratios]
    bench.report("ratio", 0.25 + measure.worst(errors))
    bench.report("range_settle_us", settle * 1e6)


bench.run(main)
