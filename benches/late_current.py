# Late bench current post-processing

from zebline import bench, measure

ROWS = 3


def row_figures(t, out, fall):
    measure.check_swing(t, out, fall, bench.nominal_swing(15))
    return {"start": bench.value_at(t, out, fall),
            "slope": measure.slope(t, out, fall),
            "swing": measure.swing(t, out, fall),
            "inl": measure.inl(t, out, fall)}


def main():
    data = bench.load("late_current.dat", ["v(vdd)", "v(vref)", "v(por)", "v(rst)", "v(out)"])
    t, out = data["time"], data["v(out)"]
    falls, _ = bench.reset_edges(data, count=ROWS)
    if data["v(vdd)"][0] > 0.01:
        raise ValueError(f"record starts with vdd at {data['v(vdd)'][0]:.3g} V, not from zero")

    # delay of the bench current's supply behind vdd, both at half the final supply
    level = 0.5 * float(data["v(vdd)"][-1])
    supply = bench.crossings(t, data["v(vdd)"], level, falling=False)
    current = bench.crossings(t, data["v(vref)"], level, falling=False)
    if len(supply) != 1 or len(current) != 1:
        raise ValueError("expected one rise of vdd and one of the bench current's supply")

    # sequencer's reset release, ahead of the first row
    release = bench.crossings(t, data["v(por)"], 0.5, falling=False)
    if len(release) != 1 or release[0] > falls[0]:
        raise ValueError(f"expected one release of the sequencer reset before the rows, found "
                         f"{release}")

    # first row against the last, which the bias lines have long reached
    first = row_figures(t, out, falls[0])
    last = row_figures(t, out, falls[-1])
    bench.report("current_delay_us", (current[0] - supply[0]) * 1e6)
    bench.report("release_us", (release[0] - t[0]) * 1e6)
    bench.report("first_row_us", (falls[0] - t[0]) * 1e6)
    bench.report("first_swing_mv", first["swing"] * 1e3)
    bench.report("last_swing_mv", last["swing"] * 1e3)
    bench.report("slope_error_pct", (first["slope"] / last["slope"] - 1) * 100)
    bench.report("start_error_mv", (first["start"] - last["start"]) * 1e3)
    bench.report("first_inl_uv", first["inl"] * 1e6)
    bench.report("last_inl_uv", last["inl"] * 1e6)


bench.run(main)
