# Reset width post-processing

import numpy as np

from zebline import bench, measure

# compare the rows on this grid of times into each row
STEP = 2e-9


def main():
    data = bench.load("reset_width.dat", ["v(rst)", "v(out)", "v(vint)"])
    falls, rises = bench.reset_edges(data, count=2)
    if len(rises) != 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise ValueError("expected two rows, each ended by a rise of rst")
    t, out, vint = data["time"], data["v(out)"], data["v(vint)"]
    for fall in falls:
        measure.check_swing(t, out, fall, bench.nominal_swing(15))

    # start levels as rst falls
    start_error = bench.value_at(t, out, falls[1]) - bench.value_at(t, out, falls[0])
    vint_error = bench.value_at(t, vint, falls[1]) - bench.value_at(t, vint, falls[0])

    # second row against the first over the whole ramp
    into = np.arange(0.0, measure.RAMP_DURATION + 0.5 * STEP, STEP)
    difference = np.interp(falls[1] + into, t, out) - np.interp(falls[0] + into, t, out)
    worst = int(np.argmax(np.abs(difference)))

    bench.report("reset_ns", (falls[1] - rises[0]) * 1e9)
    bench.report("start_error_mv", start_error * 1e3)
    bench.report("vint_start_error_mv", vint_error * 1e3)
    bench.report("row_error_mv", difference[worst] * 1e3)


bench.run(main)
