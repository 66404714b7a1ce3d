# Code ends post-processing: code 0 against a sixteenth of code 15 in range B

from zebline import bench, measure

CODES = (0, 15)


def row_slope(code):
    """Slope of the one row of range B that the run at this code wrote."""
    data = bench.load(f"code_ends_{code}.dat", ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=1)
    t, out = data["time"], data["v(out)"]
    measure.check_swing(t, out, falls[0], bench.nominal_swing(code, True))
    return measure.slope(t, out, falls[0])


def main():
    low, full = (row_slope(code) for code in CODES)
    if full == 0:
        raise ValueError("the code-15 slope is zero")
    print(f"range B slopes (V/s): code 0 {low:.6g}, code 15 {full:.6g}", flush=True)
    bench.report("error_b0_pct", (low * 16 / full - 1) * 100)


bench.run(main)
