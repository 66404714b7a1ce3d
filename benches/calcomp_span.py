# Calibration comparator span post-processing

from zebline import bench, calcomp

VECTORS = ["v(out)", "v(cal_trip)", "v(cal_az)", "v(cal_sel0)", "v(cal_sel1)", "v(cal_en)",
           "supply_current"]


def main():
    data = bench.load("calcomp_span.dat", VECTORS)
    t, out, supply = data["time"], data["v(out)"], data["supply_current"]

    # find the pair, then the slow row
    enable = calcomp.edges(data, "v(cal_en)", rising=True, count=1)[0]
    zeroed = calcomp.edges(data, "v(cal_az)", rising=False, count=2)
    first_rows = calcomp.edges(data, "v(cal_sel0)", rising=True, count=2)
    second_row = calcomp.edges(data, "v(cal_sel1)", rising=True, count=1)[0]
    if not enable < zeroed[0] < first_rows[0] < second_row < zeroed[1] < first_rows[1]:
        raise ValueError("controls out of order: expected enable, auto-zero, one quarter, "
                         "all four, auto-zero, one quarter")
    level = bench.value_at(t, out, zeroed[0])
    slow_level = bench.value_at(t, out, zeroed[1])

    # trip levels of both rows and of the slow row
    first = calcomp.trip(data, first_rows[0], second_row, level)
    second = calcomp.trip(data, second_row, zeroed[1], level, min_depth=0.2)
    slow = calcomp.trip(data, first_rows[1], t[-1], slow_level)
    first_out = bench.value_at(t, out, first)
    second_out = bench.value_at(t, out, second)
    slow_out = bench.value_at(t, out, slow)
    print(f"trips {first * 1e6:.4f} and {second * 1e6:.4f} us, slow row {slow * 1e6:.4f} us", flush=True)

    # delay from the slow row's threshold, at the pair's own slope
    slope = calcomp.falling_slope(t, out, first_rows[0] + 0.2e-6, first)
    depth = level - first_out
    slow_depth = slow_level - slow_out
    delay = (depth - slow_depth) / slope

    # supply current enabled, in the second row before its trip, and disabled before enable
    window = (second_row + 1.0e-6, second_row + 1.8e-6)
    if window[1] > second - 0.2e-6:
        raise ValueError("the second row trips before its supply current window ends")
    if enable < 1.0e-6:
        raise ValueError("cal_en rises before 1 us, which leaves no disabled stretch")
    supply_on = calcomp.mean_between(t, supply, *window)
    supply_off = calcomp.mean_between(t, supply, 0.5e-6, enable - 0.1e-6)

    bench.report("span_mv", (first_out - second_out) * 1e3)
    bench.report("offset_mv", (slow_out - (slow_level - calcomp.FIRST_CROSSING)) * 1e3)
    bench.report("slope_mv_us", slope * 1e-3)
    bench.report("delay_ns", delay * 1e9)
    bench.report("supply_on_ua", supply_on * 1e6)
    bench.report("supply_off_na", supply_off * 1e9)


bench.run(main)
