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
    "supply": "supply_op.dat",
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
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["slope_mv_per_us", "start_level_mv"]
    assert values["slope_mv_per_us"] == pytest.approx(100, rel=1e-4)
    assert values["start_level_mv"] == pytest.approx(1200, rel=1e-6)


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


def write_power_up(path, release=10e-6, fall=50e-6, swing=0.5):
    """Write a ramp bench record: supply ramp, sequencer release, hold, one row."""
    t = np.arange(0, 54.8e-6, 10e-9)
    vdd = 1.8 * np.minimum(t / 10e-6, 1.0)
    por = (t >= release).astype(float)
    rst = np.where((t >= fall) & (t < fall + 4e-6), 0.0, vdd)
    out = 1.2 - swing * np.clip((t - fall) / 4e-6, 0, 1)
    settle = 1 - np.exp(-t / 1e-6)
    columns = [t, vdd, por, rst, out, 0.7 * settle, 0.7 * settle, 0.6 * settle]
    names = "time v(vdd) v(por) v(rst) v(out) v(iref) v(xdut.xcore.gate) v(xdut.xbuf.nbias)"
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(f" {names}\n{rows}\n")


def test_ramp_prints_hold_and_swing(tmp_path):
    write_power_up(tmp_path / "ramp.dat", release=10e-6, fall=50e-6, swing=0.5)
    code, figures = run_post("ramp", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["power_hold_us", "startup_us", "swing_mv"]
    assert values["power_hold_us"] == pytest.approx(40, abs=0.02)
    assert values["swing_mv"] == pytest.approx(500, abs=1.0)


def test_ramp_refuses_a_row_before_the_release(tmp_path):
    write_power_up(tmp_path / "ramp.dat", release=51e-6, fall=50e-6)
    code, figures = run_post("ramp", tmp_path)
    assert code != 0
    assert figures == []


def write_range_rows(path, tau=2e-6, step=50e-3):
    """Write a gain switching record: rows A, B, A with bias lines that settle after each change."""
    t = np.arange(0, 74.5e-6, 10e-9)
    starts, swings = [1e-6, 35.5e-6, 70e-6], [0.5, 0.125, 0.5]
    changes = [5.5e-6, 40e-6]
    rst = np.full(t.size, 1.8)
    out = np.full(t.size, 1.2)
    for start, swing in zip(starts, swings):
        rst[(t >= start) & (t < start + 4e-6)] = 0.0
        ramp = (t >= start) & (t <= start + 4e-6 + 5e-9)
        out[ramp] = 1.2 - swing * np.minimum(t[ramp] - start, 4e-6) / 4e-6
    rng = np.where((t >= changes[0]) & (t < changes[1]), 1.8, 0.0)
    line = np.full(t.size, 0.7)
    for change, sign in zip(changes, (1, -1)):
        after = t >= change
        line[after] += sign * step * np.exp(-(t[after] - change) / tau)
    columns = [t, rst, rng, out, line, line, line - 0.1]
    names = "time v(rst) v(rng) v(out) v(iref) v(xdut.xcore.gate) v(xdut.xbuf.nbias)"
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(f" {names}\n{rows}\n")


def test_gain_switching_prints_ratio_and_settling(tmp_path):
    write_range_rows(tmp_path / "gain_switching.dat", tau=2e-6, step=50e-3)
    code, figures = run_post("gain_switching", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["range_settle_us", "ratio"]
    assert values["ratio"] == pytest.approx(0.25, abs=1e-4)
    # the 0.25 mV band of the gate lines is left 2 us * ln(200) after each change
    assert values["range_settle_us"] == pytest.approx(2 * np.log(200), abs=0.02)


def test_gain_switching_refuses_an_unsettled_line(tmp_path):
    write_range_rows(tmp_path / "gain_switching.dat", tau=12e-6, step=50e-3)
    code, figures = run_post("gain_switching", tmp_path)
    assert code != 0
    assert figures == []
