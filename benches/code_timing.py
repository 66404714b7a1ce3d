# Code timing post-processing

import numpy as np
from scipy import stats

from zebline import bench, measure

# codes before and after the b3 edge
CODE_BEFORE = 7
CODE_AFTER = 15

# Fit vint on each side of a change inside a row, clear of the edge, and keep this much of the
# row on each side.
NEAR = 0.1e-6
FAR = 1.0e-6
BAND = 1e-3


def fit_line(t, v, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < measure.MIN_SAMPLES:
        raise ValueError(f"fewer than {measure.MIN_SAMPLES} samples from {begin:.6g} to {end:.6g} s")
    fit = stats.linregress(t[inside], v[inside])
    return float(fit.slope), float(fit.intercept)


def change_in_row(t, out, vint, edge, fall, rise):
    """Figures of a code change while rst is low."""
    if not fall + NEAR + FAR <= edge <= rise - NEAR - FAR:
        raise ValueError(f"the code changes {(edge - fall) * 1e6:.4g} us into the row, too near "
                         f"an edge of rst to fit both sides")

    # slopes of out on both sides of the change
    before, _ = fit_line(t, out, fall + measure.RAMP_BEGIN, edge - NEAR)
    after, _ = fit_line(t, out, edge + 2 * NEAR, rise - NEAR)

    expected = (CODE_AFTER + 1) / (CODE_BEFORE + 1)
    if not 0.5 * expected < after / before < 1.5 * expected:
        raise ValueError(f"slope moved by {after / before:.4g} times, not near {expected:.4g}")

    # step of vint at the edge, between lines fitted on either side
    slope_1, intercept_1 = fit_line(t, vint, edge - FAR, edge - NEAR)
    slope_2, intercept_2 = fit_line(t, vint, edge + NEAR, edge + FAR)
    step = (slope_2 - slope_1) * edge + intercept_2 - intercept_1

    # time from the edge until vint stays on its new line
    around = (t >= edge - FAR) & (t <= edge + FAR)
    residual = vint[around] - (slope_2 * t[around] + intercept_2)
    settle = measure.settle_time(t[around], residual, edge, 0.0, band=BAND)

    bench.report("change_into_row_us", (edge - fall) * 1e6)
    bench.report("slope_before_mv_per_us", -before * 1e-3)
    bench.report("slope_after_mv_per_us", -after * 1e-3)
    bench.report("step_mv", step * 1e3)
    bench.report("settle_ns", settle * 1e9)


def change_in_reset(t, out, vint, edge, falls, rises):
    """Figures of a code change while rst is high between the two rows."""
    first = measure.check_swing(t, out, falls[0], bench.nominal_swing(CODE_BEFORE))
    second = measure.check_swing(t, out, falls[1], bench.nominal_swing(CODE_AFTER))
    end = bench.value_at(t, vint, falls[0]) - bench.value_at(t, vint, rises[0])
    bench.report("after_rise_ns", (edge - rises[0]) * 1e9)
    bench.report("setup_ns", (falls[1] - edge) * 1e9)
    bench.report("first_vint_swing_mv", end * 1e3)
    bench.report("first_swing_mv", first * 1e3)
    bench.report("second_swing_mv", second * 1e3)
    bench.report("second_slope_mv_per_us", -measure.slope(t, out, falls[1]) * 1e-3)
    bench.report("second_inl_uv", measure.inl(t, out, falls[1]) * 1e6)


def main():
    data = bench.load("code_timing.dat", ["v(rst)", "v(b3)", "v(out)", "v(vint)"])
    falls, rises = bench.reset_edges(data, count=2)
    if len(rises) != 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise ValueError("expected two rows, each ended by a rise of rst")
    t, out, vint = data["time"], data["v(out)"], data["v(vint)"]

    # find the code edge at half of b3's high level
    edges = bench.crossings(t, data["v(b3)"], 0.5 * float(np.max(data["v(b3)"])), falling=False)
    if len(edges) != 1:
        raise ValueError(f"expected one rising edge of b3, found {len(edges)}")
    edge = edges[0]

    # An edge within NEAR of an edge of rst counts as a change in the reset, at once with it.
    if falls[0] < edge < rises[0] - NEAR:
        change_in_row(t, out, vint, edge, falls[0], rises[0])
    elif rises[0] - NEAR <= edge <= falls[1] + NEAR:
        change_in_reset(t, out, vint, edge, falls, rises)
    else:
        raise ValueError(f"the code changes at {edge:.6g} s, outside the first row and the reset")


bench.run(main)
