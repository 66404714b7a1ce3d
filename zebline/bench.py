# Bench post-processing helpers

import os
import sys
from pathlib import Path

import numpy as np

from zebline import measure

UNIT_CURRENT = 390e-9
CAPACITANCE = 50e-12
RAMP_DURATION = 4e-6

# Bias lines with their settling bands. 0.25 mV on a gate line stays under 0.25 % of the unit
# current at every corner, as the datasheet derives under Operation. The sink current only shifts
# the output, so its line is held to 1 mV, 1 % of that current.
GATE_LINES = {
    "v(xdut.iref_t)": ("mirror gate line", 0.25e-3),
    "v(xdut.xcore.gate)": ("array gate line", 0.25e-3),
}
SINK_LINE = {"v(xdut.xbuf.nbias)": ("sink bias line", 1e-3)}
BIAS_LINES = GATE_LINES | SINK_LINE


def nominal_swing(code, range_b=False):
    """Swing in volts of a row at a code, from the nominal unit current and capacitance."""
    current = (code + 1) * UNIT_CURRENT / (4 if range_b else 1)
    return current * RAMP_DURATION / CAPACITANCE


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def load(name, vectors):
    """Read vectors from a wrdata file in the run folder."""
    return measure.read_wrdata(run_folder() / name, vectors)


def crossings(t, v, level, falling):
    """Interpolated times at which v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if falling:
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return [float(t[i] + (t[i + 1] - t[i]) * v[i] / (v[i] - v[i + 1])) for i in index]


def reset_edges(data, count=None):
    """Times at which rst falls and rises, at half its high level."""
    rst = data["v(rst)"]
    level = 0.5 * float(np.max(rst))
    if level < 0.5:
        raise ValueError(f"rst never rises above {2 * level:.3g} V")
    falls = crossings(data["time"], rst, level, falling=True)
    rises = crossings(data["time"], rst, level, falling=False)
    if count is not None and len(falls) != count:
        raise ValueError(f"expected {count} rows, found {len(falls)} falling edges of rst")
    return falls, rises


def value_at(t, v, time):
    t = np.asarray(t, dtype=float)
    if time < t[0] or time > t[-1]:
        raise ValueError(f"time {time:.6g} s lies outside the record")
    return float(np.interp(time, t, v))


def check_still(t, v, at, band, name, window=5e-6):
    """Raise unless v moved by less than half of band over the window before at.

    The bias filters settle with time constants near 5 us, so a line that moves by less than
    half its band in the last 5 us of a hold lies within the band of its final value.
    """
    drift = abs(value_at(t, v, at) - value_at(t, v, at - window))
    if drift > 0.5 * band:
        raise ValueError(f"{name} still drifts {drift * 1e3:.3g} mV in the last "
                         f"{window * 1e6:.3g} us of the hold")


def settled_at(t, v, t_first, t_last, band, name):
    """Time after t_first at which v last leaves band around its value at t_last."""
    check_still(t, v, t_last, band, name)
    final = value_at(t, v, t_last)
    inside = (t >= t_first) & (t <= t_last)
    outside = np.flatnonzero(np.abs(v[inside] - final) > band)
    if outside.size == 0:
        return 0.0
    return float(t[inside][outside[-1]] - t_first)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(main):
    """Run a post script, printing no figure on any measurement error."""
    try:
        main()
    except ValueError as error:
        print(f"no figure: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
