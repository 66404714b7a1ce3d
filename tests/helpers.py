# Shared test helpers

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def run_bench(module, environment, timeout=120):
    """Run python -m module from the project root, and return its result and printed figures."""
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"{module}: exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result, figures


def refuses(module, environment, timeout=120):
    """Run a bench that must fail, check that it exits non-zero with no figure, and return its result."""
    result, figures = run_bench(module, environment, timeout)
    assert result.returncode != 0, f"{module} exited 0"
    assert figures == [], f"{module} printed {figures}"
    return result


def write_rows(path, codes, swings, high=1.8, level=1.2, bows=None):
    """Write a wrdata file of rst and out for rows at the given codes and swings.

    Each row may carry a parabolic bow that is zero at 0.4 and 3.6 us into the row and
    peaks at 2 us, so its INL is the size of the bow.
    """
    t = np.arange(0, 1e-6 + 5e-6 * len(codes) + 0.5e-9, 2e-9)
    out = np.full(t.size, level)
    bows = bows or [0.0] * len(codes)

    # rst edges of 2 ns that cross half its level exactly at the row's start and end
    times, levels = [0.0], [high]
    for row in range(len(codes)):
        start = 1e-6 + 5e-6 * row
        times += [start - 1e-9, start + 1e-9, start + 4e-6 - 1e-9, start + 4e-6 + 1e-9]
        levels += [high, 0.0, 0.0, high]
    rst = np.interp(t, times, levels)

    for row, (swing, bow) in enumerate(zip(swings, bows)):
        start = 1e-6 + 5e-6 * row
        ramp = (t >= start) & (t <= start + 4e-6 + 5e-9)
        elapsed = t[ramp] - start
        out[ramp] = (level - swing * np.minimum(elapsed, 4e-6) / 4e-6
                     + bow * (1 - ((elapsed - 2e-6) / 1.6e-6) ** 2))
    rows = "\n".join(f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, rst, out))
    path.write_text(" time v(rst) v(out)\n" + rows + "\n")
