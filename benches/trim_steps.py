# Trim steps post-processing

import math

import numpy as np

from zebline import bench

CODES = 256
NOMINAL_CODE = 119
BENCH_WINDOW = (1.40e-6, 1.72e-6)
COLUMNS = 8


def read_codes(path):
    """Code, trimmed current, bench current and buffer bias of each code, in code order.

    Each line is one point of the code sweep: four pairs of the swept value and a value.
    """
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != COLUMNS:
            raise ValueError(f"line {number} of {path.name} has {len(words)} values, not {COLUMNS}")
        try:
            values = [float(word) for word in words[1::2]]
        except ValueError:
            raise ValueError(f"line {number} of {path.name} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number} of {path.name} holds a non-finite value")
        rows.append(values)
    if len(rows) != CODES:
        raise ValueError(f"{path.name} holds {len(rows)} codes, not {CODES}")
    data = np.array(rows)
    if not np.array_equal(data[:, 0], np.arange(CODES)):
        raise ValueError(f"{path.name} does not hold codes 0 to {CODES - 1} once each, in order")
    return data[:, 1], data[:, 2], data[:, 3]


def figures(current, bench_current, bias):
    """Steps in % of the current at the nominal code, the gain at both ends, and the bias."""
    if np.any(current <= 0):
        raise ValueError(f"the trim sources no current at code {int(np.argmax(current <= 0))}")
    low, high = BENCH_WINDOW
    if np.any((bench_current < low) | (bench_current > high)):
        raise ValueError("the bench current lies outside its window, so the pin is not biased")
    steps = 100 * np.diff(current) / current[NOMINAL_CODE]
    return {
        "worst_step_pct": float(steps.max()),
        "least_step_pct": float(steps.min()),
        "worst_step_code": int(np.argmax(steps)) + 1,
        "least_step_code": int(np.argmin(steps)) + 1,
        "gain_low": float(current[0] / bench_current[0]),
        "gain_nominal": float(current[NOMINAL_CODE] / bench_current[NOMINAL_CODE]),
        "gain_high": float(current[-1] / bench_current[-1]),
        "bias_na": float(bias[NOMINAL_CODE] * 1e9),
        "bias_spread_pct": float(100 * (bias.max() - bias.min()) / bias[NOMINAL_CODE]),
    }


def main():
    current, bench_current, bias = read_codes(bench.run_folder() / "trim_steps.dat")
    result = figures(current, bench_current, bias)
    print(f"largest step into code {result['worst_step_code']}, "
          f"smallest into code {result['least_step_code']}", flush=True)
    for name in ("worst_step_pct", "least_step_pct", "gain_low", "gain_nominal", "gain_high",
                 "bias_na", "bias_spread_pct"):
        bench.report(name, result[name])


bench.run(main)
