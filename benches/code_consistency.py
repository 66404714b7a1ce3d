# Code consistency post-processing

from zebline import bench, measure

CODES = 16


def range_errors(name, range_b):
    """Slope error of each code against (k+1)/16 of the code-15 slope, in percent."""
    data = bench.load(name, ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=CODES)
    t, out = data["time"], data["v(out)"]
    slopes = []
    for code, start in enumerate(falls):
        measure.check_swing(t, out, start, bench.nominal_swing(code, range_b))
        slopes.append(measure.slope(t, out, start))
    errors = measure.code_errors(slopes)
    print(f"range {'B' if range_b else 'A'} errors (%): "
          + " ".join(f"{error:+.3f}" for error in errors), flush=True)
    return errors


def main():
    errors = range_errors("code_consistency_a.dat", False)
    errors += range_errors("code_consistency_b.dat", True)
    bench.report("worst_error_pct", abs(measure.worst(errors)))


bench.run(main)
