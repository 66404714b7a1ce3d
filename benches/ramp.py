# Ramp post-processing

import numpy as np

from zebline import bench, measure

# Bands on the bias lines that stand for 1 % of their current (gm/ID at most 10 /V)
GATE_BAND = 1e-3
SINK_BAND = 1e-3


def settled_at(t, v, t_first, t_last, band, name):
    """Time after t_first at which v last leaves band around its value at t_last."""
    bench.check_still(t, v, t_last, band, name)
    final = bench.value_at(t, v, t_last)
    inside = (t >= t_first) & (t <= t_last)
    outside = np.flatnonzero(np.abs(v[inside] - final) > band)
    if outside.size == 0:
        return 0.0
    return float(t[inside][outside[-1]] - t_first)


def main():
    names = ["v(vdd)", "v(rst)", "v(out)", "v(iref)", "v(xdut.xcore.gate)", "v(xdut.xbuf.nbias)"]
    data = bench.load("ramp.dat", names)
    t = data["time"]
    falls, _ = bench.reset_edges(data, count=1)
    start = falls[0]

    # time the bias lines from the start of the supply ramp
    supply_start = float(t[0])
    if data["v(vdd)"][0] > 0.01:
        raise ValueError(f"record starts with vdd at {data['v(vdd)'][0]:.3g} V, not from zero")

    # bias lines must settle inside the hold
    gate = settled_at(t, data["v(iref)"], supply_start, start, GATE_BAND, "mirror gate line")
    array = settled_at(t, data["v(xdut.xcore.gate)"], supply_start, start, GATE_BAND,
                       "array gate line")
    sink = settled_at(t, data["v(xdut.xbuf.nbias)"], supply_start, start, SINK_BAND,
                      "sink bias line")
    print(f"mirror gate line settled {gate * 1e6:.3g} us, array gate line {array * 1e6:.3g} us "
          f"and sink bias line {sink * 1e6:.3g} us after the supply started", flush=True)
    bench.report("startup_us", max(gate, array) * 1e6)

    # swing of the row
    swing = measure.swing(t, data["v(out)"], start)
    bench.report("swing_mv", swing * 1e3)


bench.run(main)
