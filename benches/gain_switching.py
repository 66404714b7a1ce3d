# Gain switching post-processing

from zebline import bench, measure

# Bands on the bias lines after a range change: 0.25 % of the unit current on the mirror gate
# line, because it sets the slope, and 1 % of the sink current, which only shifts the output
BIAS_LINES = {
    "v(iref)": ("mirror gate line", 0.25e-3),
    "v(xdut.xcore.gate)": ("array gate line", 0.25e-3),
    "v(xdut.xbuf.nbias)": ("sink bias line", 1e-3),
}


def check_settled(data, start):
    """Raise unless every bias line has settled by the end of the hold before start."""
    for vector, (name, band) in BIAS_LINES.items():
        bench.check_still(data["time"], data[vector], start, band, name)


def main():
    data = bench.load("gain_switching.dat", ["v(rst)", "v(out)", *BIAS_LINES])
    falls, _ = bench.reset_edges(data, count=3)
    t, out = data["time"], data["v(out)"]

    # rows after a range change need settled bias
    for start in falls[1:]:
        check_settled(data, start)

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
