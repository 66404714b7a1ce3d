# Bench post-processing tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import bench  # noqa: E402

POSTS = {
    "ramp": "ramp.dat",
    "row_conversion": "row_conversion.dat",
    "dark_frame": "dark_frame_op.dat",
    "code_consistency": "code_consistency_a.dat",
    "absolute_gain": "absolute_gain.dat",
    "gain_switching": "gain_switching.dat",
    "back_to_back": "back_to_back.dat",
    "budget": "budget.dat",
    "core_array": "run.log",
}


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"{bench}: exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result.returncode, figures


def write_rows(path, codes, swings, high=1.8, level=1.2):
    """Write a wrdata file of rst and out for rows at the given codes and swings."""
    t = np.arange(0, 1e-6 + 5e-6 * len(codes) + 0.5e-9, 2e-9)
    rst = np.full(t.size, high)
    out = np.full(t.size, level)
    for row, swing in enumerate(swings):
        start = 1e-6 + 5e-6 * row
        rst[(t >= start) & (t < start + 4e-6)] = 0.0
        ramp = (t >= start) & (t <= start + 4e-6 + 5e-9)
        out[ramp] = level - swing * np.minimum(t[ramp] - start, 4e-6) / 4e-6
    rows = "\n".join(f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, rst, out))
    path.write_text(" time v(rst) v(out)\n" + rows + "\n")


@pytest.mark.parametrize("bench", sorted(POSTS))
def test_missing_waveform_prints_no_figure(bench, tmp_path):
    code, figures = run_post(bench, tmp_path)
    assert code != 0
    assert figures == []


@pytest.mark.parametrize("bench", sorted(POSTS))
def test_garbled_waveform_prints_no_figure(bench, tmp_path):
    garbled = (CASES / "wrdata_token.txt").read_text()
    (tmp_path / POSTS[bench]).write_text(garbled)
    code, figures = run_post(bench, tmp_path)
    assert code != 0
    assert figures == []


def test_row_conversion_prints_inl_of_good_rows(tmp_path):
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [31.25e-3, 500e-3])
    code, figures = run_post("row_conversion", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["inl_code0_uv", "inl_code15_uv"]
    assert values["inl_code0_uv"] == pytest.approx(0, abs=1e-3)
    assert values["inl_code15_uv"] == pytest.approx(0, abs=1e-3)


def test_row_conversion_refuses_a_half_swing_row(tmp_path):
    half = 0.5 * bench.nominal_swing(15)
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [31.25e-3, half])
    code, figures = run_post("row_conversion", tmp_path)
    assert code != 0
    assert figures == []


def test_row_conversion_refuses_a_flat_row(tmp_path):
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [0.0, 500e-3])
    code, figures = run_post("row_conversion", tmp_path)
    assert code != 0
    assert figures == []


def test_absolute_gain_reports_slope_magnitude(tmp_path):
    write_rows(tmp_path / "absolute_gain.dat", [15], [400e-3])
    code, figures = run_post("absolute_gain", tmp_path)
    assert code == 0
    assert len(figures) == 1 and figures[0].startswith("slope_mv_per_us = ")
    assert float(figures[0].split(" = ")[1]) == pytest.approx(100, rel=1e-4)


def write_currents(path, scale=None, drop=None):
    """Write the core array bench's echo lines for exact currents, with one value changed."""
    lines = ["Note: the simulator's own lines come first"]
    for range_b in (0, 1):
        unit = 390e-9 / (4 if range_b else 1)
        for code in range(16):
            if (range_b, code) == drop:
                continue
            current = (code + 1) * unit
            if scale and scale[0] == (range_b, code):
                current *= scale[1]
            lines.append(f"array_current {range_b} {code} {current:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_core_array_prints_zero_for_an_exact_array(tmp_path):
    write_currents(tmp_path / "run.log")
    code, figures = run_post("core_array", tmp_path)
    assert code == 0
    assert len(figures) == 1 and figures[0].startswith("worst_error_pct = ")
    assert float(figures[0].split(" = ")[1]) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("key", [(0, 0), (1, 0), (1, 7)])
def test_core_array_finds_one_low_code(tmp_path, key):
    write_currents(tmp_path / "run.log", scale=(key, 0.975))
    code, figures = run_post("core_array", tmp_path)
    assert code == 0
    assert float(figures[0].split(" = ")[1]) == pytest.approx(2.5, rel=1e-4)


def test_core_array_refuses_a_missing_code(tmp_path):
    write_currents(tmp_path / "run.log", drop=(1, 15))
    code, figures = run_post("core_array", tmp_path)
    assert code != 0
    assert figures == []


def test_core_array_refuses_a_dead_group(tmp_path):
    write_currents(tmp_path / "run.log", scale=((0, 8), 0.4))
    code, figures = run_post("core_array", tmp_path)
    assert code != 0
    assert figures == []
