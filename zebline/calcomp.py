# Calibration comparator records

import numpy as np

from zebline import bench

# The first crossing lies a quarter of the 350 mV calibration span below out's level at the auto-zero.
FIRST_CROSSING = 87.5e-3

# A trip counts only this far below the auto-zero level, so that a toggle of the balanced
# comparator right after the auto-zero is never read as a crossing.
MIN_DEPTH = 40e-3

# cal_trip must be low from this long after a select edge until its trip.
SETTLE = 50e-9


def logic_high(data, vector):
    """Half the high level of a control, which must swing above 1 V."""
    high = float(np.max(data[vector]))
    if high < 1.0:
        raise ValueError(f"{vector} never rises above {high:.3g} V")
    return 0.5 * high


def edges(data, vector, rising, count=None):
    """Times of the rising or falling edges of a control."""
    found = bench.crossings(data["time"], data[vector], logic_high(data, vector), falling=not rising)
    if count is not None and len(found) != count:
        kind = "rising" if rising else "falling"
        raise ValueError(f"expected {count} {kind} edges of {vector}, found {len(found)}")
    return found


def trip(data, after, before, level, min_depth=MIN_DEPTH):
    """Time of the first rise of cal_trip between two times with out at least min_depth below level.

    cal_trip must stay low from shortly after the last edge of either select line until the rise,
    so that an inverted output or a trip that never cleared is refused.
    """
    t, out = data["time"], data["v(out)"]
    for time in edges(data, "v(cal_trip)", rising=True):
        if after < time < before and bench.value_at(t, out, time) < level - min_depth:
            break
    else:
        raise ValueError(f"cal_trip does not rise between {after * 1e6:.4g} and {before * 1e6:.4g} us "
                         f"with out {min_depth * 1e3:.3g} mV below {level:.4g} V")

    # find the select edge that starts the row
    selects = [edge for vector in ("v(cal_sel0)", "v(cal_sel1)") for rising in (True, False)
               for edge in edges(data, vector, rising) if after - SETTLE < edge < time]
    if not selects:
        raise ValueError(f"no select edge between {after * 1e6:.4g} us and the trip at {time * 1e6:.4g} us")
    quiet = (t > max(selects) + SETTLE) & (t < time - SETTLE)
    if np.count_nonzero(quiet) < 2:
        raise ValueError(f"the trip at {time * 1e6:.4g} us comes too soon after its select edge")
    if np.max(data["v(cal_trip)"][quiet]) > logic_high(data, "v(cal_trip)"):
        raise ValueError(f"cal_trip is high before the trip at {time * 1e6:.4g} us")
    return time


def mean_between(t, v, start, stop):
    """Time average of v from start to stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10 or stop - start <= 0:
        raise ValueError(f"too few samples between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def falling_slope(t, v, start, stop):
    """Least-squares fall rate of v from start to stop, in V/s, positive for a falling ramp."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few samples to fit a slope between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    rate = -float(np.polyfit(t[inside], v[inside], 1)[0])
    if rate <= 0:
        raise ValueError(f"out does not fall between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    return rate
