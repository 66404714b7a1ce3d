# Ramp post-processing

from zebline import bench, measure


def main():
    names = ["v(vdd)", "v(por)", "v(rst)", "v(out)", *bench.BIAS_LINES]
    data = bench.load("ramp.dat", names)
    t = data["time"]
    falls, _ = bench.reset_edges(data, count=1)
    start = falls[0]

    # time the bias lines from the start of the supply ramp
    supply_start = float(t[0])
    if data["v(vdd)"][0] > 0.01:
        raise ValueError(f"record starts with vdd at {data['v(vdd)'][0]:.3g} V, not from zero")

    # find the sequencer's reset release ahead of the row
    release = bench.crossings(t, data["v(por)"], 0.5, falling=False)
    if len(release) != 1 or release[0] > start:
        raise ValueError(f"expected one release of the sequencer reset before the row, found {release}")

    # bias lines must settle inside the hold
    settled = {}
    for vector, (name, band) in bench.BIAS_LINES.items():
        settled[vector] = bench.settled_at(t, data[vector], supply_start, start, band, name)
        print(f"{name} inside {band * 1e3:.3g} mV of its final level {settled[vector] * 1e6:.3g} us "
              f"after the supply started", flush=True)

    # swing of the row
    swing = measure.swing(t, data["v(out)"], start)
    bench.report("startup_us", max(settled[vector] for vector in bench.GATE_LINES) * 1e6)
    bench.report("power_hold_us", (start - release[0]) * 1e6)
    bench.report("swing_mv", swing * 1e3)


bench.run(main)
