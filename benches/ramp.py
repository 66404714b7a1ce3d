# Ramp post-processing

from zebline import bench, measure

# Bands on the bias lines that stand for 1 % of their current (gm/ID at most 10 /V)
GATE_BAND = 1e-3
SINK_BAND = 1e-3


def main():
    names = ["v(vdd)", "v(por)", "v(rst)", "v(out)", "v(iref)", "v(xdut.xcore.gate)",
             "v(xdut.xbuf.nbias)"]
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
    gate = bench.settled_at(t, data["v(iref)"], supply_start, start, GATE_BAND, "mirror gate line")
    array = bench.settled_at(t, data["v(xdut.xcore.gate)"], supply_start, start, GATE_BAND,
                       "array gate line")
    sink = bench.settled_at(t, data["v(xdut.xbuf.nbias)"], supply_start, start, SINK_BAND,
                      "sink bias line")
    print(f"mirror gate line settled {gate * 1e6:.3g} us, array gate line {array * 1e6:.3g} us "
          f"and sink bias line {sink * 1e6:.3g} us after the supply started", flush=True)

    # swing of the row
    swing = measure.swing(t, data["v(out)"], start)
    bench.report("startup_us", max(gate, array) * 1e6)
    bench.report("power_hold_us", (start - release[0]) * 1e6)
    bench.report("swing_mv", swing * 1e3)


bench.run(main)
