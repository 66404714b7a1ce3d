# Bench post-processing tests

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import bench  # noqa: E402
from helpers import refuses, run_bench, write_rows  # noqa: E402

POSTS = {
    "ramp": "ramp.dat",
    "row_conversion": "row_conversion.dat",
    "dark_frame": "dark_frame_op.dat",
    "code_consistency": "code_consistency_a.dat",
    "code_ends": "code_ends_0.dat",
    "absolute_gain": "absolute_gain.dat",
    "gain_switching": "gain_switching.dat",
    "back_to_back": "back_to_back.dat",
    "supply": "supply_op.dat",
    "budget": "budget.dat",
    "core_array": "run.log",
    "calcomp_span": "calcomp_span.dat",
    "calcomp_droop": "calcomp_droop.dat",
}


def run_post(bench, folder):
    result, figures = run_bench(f"benches.{bench}", dict(os.environ, SIGNOFF_DIR=str(folder)),
                                timeout=60)
    return result.returncode, figures


def post_refuses(bench, folder):
    return refuses(f"benches.{bench}", dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)


def values_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def write_table(path, names, columns):
    """Write a wrdata file with a header line, one column for each name."""
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


@pytest.mark.parametrize("bench", sorted(POSTS))
def test_missing_waveform_prints_no_figure(bench, tmp_path):
    post_refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", sorted(POSTS))
def test_garbled_waveform_prints_no_figure(bench, tmp_path):
    garbled = (CASES / "wrdata_token.txt").read_text()
    (tmp_path / POSTS[bench]).write_text(garbled)
    post_refuses(bench, tmp_path)


def test_row_conversion_prints_inl_of_good_rows(tmp_path):
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [31.25e-3, 500e-3])
    code, figures = run_post("row_conversion", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["inl_code0_uv", "inl_code15_uv"]
    assert values["inl_code0_uv"] == pytest.approx(0, abs=1e-3)
    assert values["inl_code15_uv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bow_0, bow_15", [(120e-6, -300e-6), (-300e-6, 120e-6)])
def test_row_conversion_prints_the_bow_of_each_row(tmp_path, bow_0, bow_15):
    # a parabola through both window edges lies its full height off the endpoint line
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [31.25e-3, 500e-3], bows=[bow_0, bow_15])
    code, figures = run_post("row_conversion", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["inl_code0_uv"] == pytest.approx(abs(bow_0) * 1e6, rel=1e-4)
    assert values["inl_code15_uv"] == pytest.approx(abs(bow_15) * 1e6, rel=1e-4)


def test_row_conversion_refuses_a_half_swing_row(tmp_path):
    half = 0.5 * bench.nominal_swing(15)
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [31.25e-3, half])
    post_refuses("row_conversion", tmp_path)


def test_row_conversion_refuses_a_flat_row(tmp_path):
    write_rows(tmp_path / "row_conversion.dat", [0, 15], [0.0, 500e-3])
    post_refuses("row_conversion", tmp_path)


def test_absolute_gain_reports_slope_magnitude(tmp_path):
    write_rows(tmp_path / "absolute_gain.dat", [15], [400e-3])
    code, figures = run_post("absolute_gain", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["slope_mv_per_us", "start_level_mv"]
    assert values["slope_mv_per_us"] == pytest.approx(100, rel=1e-4)
    assert values["start_level_mv"] == pytest.approx(1200, rel=1e-6)


def test_absolute_gain_fits_inside_the_window_only(tmp_path):
    # 500 mV over 4 us is 125 mV/us; a 20 mV dip in the first 0.3 us and a flat last
    # 0.3 us lie outside the fit
    write_rows(tmp_path / "absolute_gain.dat", [15], [500e-3])
    path = tmp_path / "absolute_gain.dat"
    lines = path.read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    for row in rows:
        elapsed = row[0] - 1e-6
        if 0 <= elapsed < 0.3e-6:
            row[2] -= 20e-3 * np.sin(np.pi * elapsed / 0.3e-6)
        if 3.7e-6 < elapsed <= 4e-6:
            row[2] = 1.2 - 125e3 * 3.7e-6
    write_table(path, ["time", "v(rst)", "v(out)"], list(zip(*rows)))
    code, figures = run_post("absolute_gain", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["slope_mv_per_us"] == pytest.approx(125, rel=1e-4)
    assert values["start_level_mv"] == pytest.approx(1200, abs=1e-3)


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


@pytest.mark.parametrize("low, high, expected", [
    (((0, 3), 0.985), ((1, 0), 1.025), 2.5),
    (((0, 0), 1.025), ((1, 3), 0.985), 2.5),
    (((0, 5), 0.968), ((1, 9), 1.02), 3.2),
    (((0, 9), 1.02), ((1, 5), 0.968), 3.2),
])
def test_core_array_takes_the_worse_range(tmp_path, low, high, expected):
    log = tmp_path / "run.log"
    write_currents(log, scale=low)
    text = log.read_text()
    key, factor = high
    unit = 390e-9 / (4 if key[0] else 1)
    exact = f"array_current {key[0]} {key[1]} {(key[1] + 1) * unit:.9e}"
    assert exact in text
    log.write_text(text.replace(exact, f"array_current {key[0]} {key[1]} "
                                       f"{(key[1] + 1) * unit * factor:.9e}"))
    code, figures = run_post("core_array", tmp_path)
    assert code == 0
    assert values_of(figures)["worst_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_core_array_refuses_a_missing_code(tmp_path):
    write_currents(tmp_path / "run.log", drop=(1, 15))
    post_refuses("core_array", tmp_path)


def test_core_array_refuses_a_dead_group(tmp_path):
    write_currents(tmp_path / "run.log", scale=((0, 8), 0.4))
    post_refuses("core_array", tmp_path)


def write_power_up(path, release=10e-6, fall=50e-6, swing=0.5, taus=(1e-6, 1e-6, 1e-6),
                   drifts=(0.0, 0.0, 0.0)):
    """Write a ramp bench record: supply ramp, sequencer release, hold, one row.

    The mirror gate, array gate and sink bias lines rise as 1 - exp(-t/tau) with taus, and each
    also moves at its drift in V/s from the start.
    """
    t = np.arange(0, 54.8e-6, 10e-9)
    vdd = 1.8 * np.minimum(t / 10e-6, 1.0)
    # por rises at 0.18 V/ns and passes the post's 0.5 V threshold exactly at release
    por = np.clip((t - release) * 0.18e9 + 0.5, 0.0, 1.8)
    rst = vdd * np.interp(t, [0, fall - 5e-9, fall + 5e-9, fall + 4e-6 - 5e-9, fall + 4e-6 + 5e-9],
                          [1, 1, 0, 0, 1])
    out = 1.2 - swing * np.clip((t - fall) / 4e-6, 0, 1)
    iref, gate, sink = (1 - np.exp(-t / tau) for tau in taus)
    lines = [level * rise + drift * t
             for level, rise, drift in zip((0.7, 0.7, 0.6), (iref, gate, sink), drifts)]
    columns = [t, vdd, por, rst, out, *lines]
    names = "time v(vdd) v(por) v(rst) v(out) v(xdut.iref_t) v(xdut.xcore.gate) v(xdut.xbuf.nbias)"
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
    post_refuses("ramp", tmp_path)


def write_range_rows(path, swings=(0.5, 0.125, 0.5), taus=(2e-6, 2e-6), step=50e-3):
    """Write a gain switching record: rows A, B, A with bias lines that settle after each change."""
    t = np.arange(0, 74.5e-6, 10e-9)
    starts, changes = [1e-6, 35.5e-6, 70e-6], [5.5e-6, 40e-6]
    times, levels = [0.0], [1.8]
    for start in starts:
        times += [start - 1e-9, start + 1e-9, start + 4e-6 - 1e-9, start + 4e-6 + 1e-9]
        levels += [1.8, 0.0, 0.0, 1.8]
    rst = np.interp(t, times, levels)
    out = np.full(t.size, 1.2)
    for start, swing in zip(starts, swings):
        ramp = (t >= start) & (t <= start + 4e-6 + 5e-9)
        out[ramp] = 1.2 - swing * np.minimum(t[ramp] - start, 4e-6) / 4e-6
    rng = np.where((t >= changes[0]) & (t < changes[1]), 1.8, 0.0)
    line = np.full(t.size, 0.7)
    for change, sign, tau in zip(changes, (1, -1), taus):
        after = t >= change
        line[after] += sign * step * np.exp(-(t[after] - change) / tau)
    write_table(path, ["time", "v(rst)", "v(rng)", "v(out)", "v(xdut.iref_t)", "v(xdut.xcore.gate)",
                       "v(xdut.xbuf.nbias)"], [t, rst, rng, out, line, line, line - 0.1])


def test_gain_switching_prints_ratio_and_settling(tmp_path):
    write_range_rows(tmp_path / "gain_switching.dat", taus=(2e-6, 2e-6), step=50e-3)
    code, figures = run_post("gain_switching", tmp_path)
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    assert sorted(values) == ["range_settle_us", "ratio"]
    assert values["ratio"] == pytest.approx(0.25, abs=1e-4)
    # the 0.25 mV band of the gate lines is left 2 us * ln(200) after each change
    assert values["range_settle_us"] == pytest.approx(2 * np.log(200), abs=0.02)


def test_gain_switching_refuses_an_unsettled_line(tmp_path):
    write_range_rows(tmp_path / "gain_switching.dat", taus=(12e-6, 12e-6), step=50e-3)
    post_refuses("gain_switching", tmp_path)


def test_ramp_times_the_slower_gate_line_in_either_order(tmp_path):
    # a line 0.7 V (1 - exp(-t/tau)) leaves the 0.25 mV band of its end value at tau ln 2800
    expected = 2e-6 * np.log(2800) * 1e6
    for iref_tau, gate_tau in ((1e-6, 2e-6), (2e-6, 1e-6)):
        write_power_up(tmp_path / "ramp.dat", release=20e-6, fall=50e-6, swing=0.25,
                       taus=(iref_tau, gate_tau, 4e-6))
        code, figures = run_post("ramp", tmp_path)
        assert code == 0
        values = values_of(figures)
        assert values["startup_us"] == pytest.approx(expected, abs=0.011)
        assert values["power_hold_us"] == pytest.approx(30, abs=1e-3)
        assert values["swing_mv"] == pytest.approx(250, rel=1e-6)


@pytest.mark.parametrize("line", [0, 1])
def test_ramp_refuses_a_gate_line_that_drifts_a_fifth_of_a_millivolt(tmp_path, line):
    # 0.2 mV in the last 5 us of the hold is more than half the 0.25 mV band
    drifts = [0.0, 0.0, 0.0]
    drifts[line] = 0.2e-3 / 5e-6
    write_power_up(tmp_path / "ramp.dat", release=20e-6, fall=50e-6, drifts=drifts)
    post_refuses("ramp", tmp_path)


def test_ramp_keeps_the_sink_line_to_its_own_band(tmp_path):
    # the sink line moves 0.3 mV in the last 5 us, under half its 1 mV band, and leaves that
    # band 50 us - 1 mV / 60 V/s = 33.3 us after the start; start-up counts the gate lines only
    write_power_up(tmp_path / "ramp.dat", release=20e-6, fall=50e-6,
                   drifts=(0.0, 0.0, 0.3e-3 / 5e-6))
    result, figures = run_bench("benches.ramp", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert "sink bias line inside 1 mV of its final level 33.3 us" in result.stdout
    assert values_of(figures)["startup_us"] == pytest.approx(np.log(2800), abs=0.011)


@pytest.mark.parametrize("swings, expected", [
    # B over the first A row is 0.26 and over the last 0.2475
    ((0.5, 0.13, 0.13 / 0.2475), 0.26),
    ((0.13 / 0.2475, 0.13, 0.5), 0.26),
    # 0.24 against 0.2525
    ((0.5, 0.12, 0.12 / 0.2525), 0.24),
    ((0.12 / 0.2525, 0.12, 0.5), 0.24),
])
def test_gain_switching_prints_the_ratio_farther_from_a_quarter(tmp_path, swings, expected):
    write_range_rows(tmp_path / "gain_switching.dat", swings=swings)
    code, figures = run_post("gain_switching", tmp_path)
    assert code == 0
    assert values_of(figures)["ratio"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("taus", [(2e-6, 1.5e-6), (1.5e-6, 2e-6)])
def test_gain_switching_times_the_slower_range_change(tmp_path, taus):
    # a 50 mV step leaves the 0.25 mV band of the gate lines at tau ln 200
    write_range_rows(tmp_path / "gain_switching.dat", taus=taus)
    code, figures = run_post("gain_switching", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["range_settle_us"] == pytest.approx(2 * np.log(200), abs=0.011)
    assert values["ratio"] == pytest.approx(0.25, rel=1e-6)


def error_rows(path, errors, range_b):
    """Write sixteen rows whose slopes are (k+1)/16 of code 15's times 1 + error."""
    unit = 31.25e-3 / (4 if range_b else 1)
    swings = [(code + 1) * unit * (1 + error) for code, error in enumerate(errors)]
    write_rows(path, list(range(16)), swings)


def printed_errors(stdout):
    """Errors of each range from the post's own lines."""
    found = {}
    for line in stdout.splitlines():
        if line.startswith("range ") and " errors (%): " in line:
            found[line[6]] = [float(word) for word in line.split(": ")[1].split()]
    return found


def run_code_consistency(folder):
    result, _ = run_bench("benches.code_consistency", dict(os.environ, SIGNOFF_DIR=str(folder)),
                          timeout=60)
    print(result.stdout)
    return result


def code_errors(changes):
    errors = [0.0] * 16
    for code, error in changes.items():
        errors[code] = error
    return errors


@pytest.mark.parametrize("range_a, range_b, expected", [
    ({3: -0.015}, {0: 0.025}, 2.5),
    ({0: 0.025}, {3: -0.015}, 2.5),
    ({1: 0.011, 7: -0.032}, {0: 0.02}, 3.2),
    ({0: 0.02}, {1: 0.011, 7: -0.032}, 3.2),
])
def test_code_consistency_prints_the_worse_range(tmp_path, range_a, range_b, expected):
    errors_a, errors_b = code_errors(range_a), code_errors(range_b)
    error_rows(tmp_path / "code_consistency_a.dat", errors_a, False)
    error_rows(tmp_path / "code_consistency_b.dat", errors_b, True)
    result = run_code_consistency(tmp_path)
    assert result.returncode == 0
    printed = printed_errors(result.stdout)
    assert sorted(printed) == ["A", "B"]
    assert printed["A"] == pytest.approx([100 * error for error in errors_a], abs=2e-3)
    assert printed["B"] == pytest.approx([100 * error for error in errors_b], abs=2e-3)
    assert values_of(result.stdout.splitlines())["worst_error_pct"] == pytest.approx(expected,
                                                                                     rel=1e-4)


def test_code_consistency_refuses_range_b_at_range_a_swing(tmp_path):
    errors = code_errors({})
    error_rows(tmp_path / "code_consistency_a.dat", errors, False)
    error_rows(tmp_path / "code_consistency_b.dat", errors, False)
    result = run_code_consistency(tmp_path)
    assert result.returncode != 0
    assert "worst_error_pct" not in result.stdout


def code_end_rows(folder, error_0):
    """Write the two runs of range B, code 0 at a sixteenth of code 15 times 1 + error_0."""
    unit = 31.25e-3 / 4
    write_rows(folder / "code_ends_0.dat", [0], [unit * (1 + error_0)])
    write_rows(folder / "code_ends_15.dat", [15], [16 * unit])


@pytest.mark.parametrize("error_0", [0.025, -0.025, 0.0])
def test_code_ends_prints_the_error_of_code_0(tmp_path, error_0):
    code_end_rows(tmp_path, error_0)
    code, figures = run_post("code_ends", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert sorted(values) == ["error_b0_pct"]
    assert values["error_b0_pct"] == pytest.approx(100 * error_0, abs=2e-3)


def test_code_ends_refuses_a_missing_code_15_run(tmp_path):
    code_end_rows(tmp_path, 0.0)
    (tmp_path / "code_ends_15.dat").unlink()
    post_refuses("code_ends", tmp_path)


def test_code_ends_refuses_swapped_runs(tmp_path):
    code_end_rows(tmp_path, 0.0)
    (tmp_path / "code_ends_0.dat").rename(tmp_path / "swap.dat")
    (tmp_path / "code_ends_15.dat").rename(tmp_path / "code_ends_0.dat")
    (tmp_path / "swap.dat").rename(tmp_path / "code_ends_15.dat")
    post_refuses("code_ends", tmp_path)


def test_code_ends_refuses_a_range_a_row(tmp_path):
    code_end_rows(tmp_path, 0.0)
    write_rows(tmp_path / "code_ends_0.dat", [0], [31.25e-3])
    post_refuses("code_ends", tmp_path)


def repeat_row(path, time, shift):
    """Print the row at time twice, the second with rst moved by shift."""
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines[1:], 1)
                 if abs(float(line.split()[0]) - time) < 1e-12)
    words = lines[index].split()
    words[1] = f"{float(words[1]) + shift:.9e}"
    lines.insert(index + 1, " " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


def test_code_consistency_measures_a_record_with_a_repeated_time(tmp_path):
    # the held sample printed the end of an rst edge twice, rst 0.55 uV apart
    errors_a, errors_b = code_errors({3: -0.015}), code_errors({0: 0.025})
    error_rows(tmp_path / "code_consistency_a.dat", errors_a, False)
    error_rows(tmp_path / "code_consistency_b.dat", errors_b, True)
    repeat_row(tmp_path / "code_consistency_a.dat", 20.002e-6, 0.55e-6)
    result = run_code_consistency(tmp_path)
    assert result.returncode == 0
    assert values_of(result.stdout.splitlines())["worst_error_pct"] == pytest.approx(2.5, rel=1e-4)


def test_code_consistency_refuses_a_repeated_time_with_another_value(tmp_path):
    errors = code_errors({})
    error_rows(tmp_path / "code_consistency_a.dat", errors, False)
    error_rows(tmp_path / "code_consistency_b.dat", errors, True)
    repeat_row(tmp_path / "code_consistency_b.dat", 20.002e-6, 0.1)
    result = run_code_consistency(tmp_path)
    assert result.returncode != 0
    assert "beyond the solver's tolerance" in result.stderr
    assert "worst_error_pct" not in result.stdout


def write_settling(path, tau, amplitude=0.5, stop=9e-6, level=1.2):
    """Write a back-to-back record: one row from 1 us, reset from 5 us, recovery with tau."""
    t = np.arange(0, stop + 0.5e-9, 1e-9)
    rst = np.interp(t, [0, 1e-6 - 1e-9, 1e-6 + 1e-9, 5e-6 - 1e-9, 5e-6 + 1e-9, stop],
                    [1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    out = np.full(t.size, level)
    ramp = (t >= 1e-6) & (t < 5e-6)
    out[ramp] = level - amplitude * (t[ramp] - 1e-6) / 4e-6
    after = t >= 5e-6
    out[after] = level - amplitude * np.exp(-(t[after] - 5e-6) / tau)
    write_table(path, ["time", "v(rst)", "v(out)"], [t, rst, out])


@pytest.mark.parametrize("tau", [80e-9, 150e-9])
def test_back_to_back_times_settling_from_the_rise_of_rst(tmp_path, tau):
    # 500 mV decaying with tau enters the 1 mV band at tau ln 500 after rst rises
    write_settling(tmp_path / "back_to_back.dat", tau)
    code, figures = run_post("back_to_back", tmp_path)
    assert code == 0
    assert values_of(figures)["settle_us"] == pytest.approx(tau * np.log(500) * 1e6, abs=1e-4)


def test_back_to_back_refuses_an_output_that_never_settles(tmp_path):
    write_settling(tmp_path / "back_to_back.dat", 1e-6)
    post_refuses("back_to_back", tmp_path)


def write_supply_current(path, ramp_current, reset_current, outside=5e-3, stop=6.1e-6):
    """Write a budget record: rst falls at 1 us and rises at 5 us, vdd at 1.8 V.

    The current steps from ramp_current to reset_current over 4.999 to 5.001 us. Before
    0.95 us and after 6.05 us, well clear of the row from 1 to 6 us, it is outside.
    """
    t = np.arange(0, stop + 0.5e-9, 1e-9)
    rst = np.interp(t, [0, 1e-6 - 1e-9, 1e-6 + 1e-9, 5e-6 - 1e-9, 5e-6 + 1e-9, stop],
                    [1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    current = np.interp(t, [0, 0.95e-6, 0.951e-6, 4.999e-6, 5.001e-6, 6.05e-6, 6.051e-6, stop],
                        [outside, outside, ramp_current, ramp_current, reset_current,
                         reset_current, outside, outside])
    write_table(path, ["time", "v(rst)", "v(vdd)", "supply_current"],
                [t, rst, np.full(t.size, 1.8), current])


@pytest.mark.parametrize("ramp_current, reset_current, expected_mw", [
    # (4 us x 200 uA + 1 us x 400 uA) / 5 us = 240 uA, 0.432 mW, and 1.8 V x 1.56 uA
    (200e-6, 400e-6, 0.432 + 0.002808),
    # (4 us x 300 uA + 1 us x 100 uA) / 5 us = 260 uA, 0.468 mW
    (300e-6, 100e-6, 0.468 + 0.002808),
])
def test_budget_averages_one_row(tmp_path, ramp_current, reset_current, expected_mw):
    write_supply_current(tmp_path / "budget.dat", ramp_current, reset_current)
    code, figures = run_post("budget", tmp_path)
    assert code == 0
    assert values_of(figures)["power_mw"] == pytest.approx(expected_mw, rel=1e-5)


def test_budget_refuses_a_record_that_ends_inside_the_row(tmp_path):
    write_supply_current(tmp_path / "budget.dat", 200e-6, 400e-6, stop=5.9e-6)
    post_refuses("budget", tmp_path)


def noise_frequencies(start, stop, per_decade):
    count = int(round((np.log10(stop) - np.log10(start)) * per_decade))
    return 10 ** (np.log10(start) + np.arange(count + 1) / per_decade)


def write_dark_frame(folder, current=6.245e-6, error=-1.25e-3, inside=1e-9, outside=3e-8):
    """Write the three files of the dark frame bench with a flat density in the band."""
    write_table(folder / "dark_frame_op.dat", ["vss", "hold_current", "level_error"],
                [[0.0], [current], [error]])
    names = ["onoise_total", "onoise_total.m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8",
             "onoise_total.m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8.rd",
             "onoise_total_r.xdut.xcore.x1.x0.rbody"]
    (folder / "dark_frame_contributions.dat").write_text(
        " " + " ".join(names) + "\n 1.4e-05 6.8e-06 1.0e-07 6.7e-06\n")

    # the band is 200 kHz to 1 GHz; the record runs from 100 kHz to 2 GHz at 50 points a decade
    frequency = noise_frequencies(1e5, 2e9, 50)
    density = np.where((frequency >= 1.9e5) & (frequency <= 1e9), inside, outside)
    write_table(folder / "dark_frame_noise.dat", ["frequency", "onoise_spectrum"],
                [frequency, density])


@pytest.mark.parametrize("inside", [1e-9, 0.4e-9])
def test_dark_frame_integrates_the_band_only(tmp_path, inside):
    # a flat density d over 200 kHz to 1 GHz gives d sqrt(1e9 - 2e5)
    write_dark_frame(tmp_path, inside=inside)
    code, figures = run_post("dark_frame", tmp_path)
    assert code == 0
    assert values_of(figures)["noise_uvrms"] == pytest.approx(
        inside * np.sqrt(1e9 - 2e5) * 1e6, rel=1e-5)


@pytest.mark.parametrize("current, error", [(2.5e-6, 0.0), (10e-6, 0.0), (6.2e-6, 25e-3),
                                            (6.2e-6, -25e-3)])
def test_dark_frame_refuses_a_misbiased_hold(tmp_path, current, error):
    write_dark_frame(tmp_path, current=current, error=error)
    post_refuses("dark_frame", tmp_path)


def test_dark_frame_refuses_missing_contributions(tmp_path):
    write_dark_frame(tmp_path)
    (tmp_path / "dark_frame_contributions.dat").unlink()
    post_refuses("dark_frame", tmp_path)


def write_supply(folder, start=1.2184, gain_1k=0.95, noise=2e-9):
    """Write the three files of the supply bench."""
    write_table(folder / "supply_op.dat", ["vss", "start_level"], [[0.0], [start]])

    # out follows the supply by gain_1k up to 1 kHz and by 0.5 from 10 kHz; vint by 1
    frequency = noise_frequencies(100, 100e6, 10)
    out_gain = np.where(frequency <= 1e3 * (1 + 1e-9), gain_1k, 0.5)
    write_table(folder / "supply_ac.dat", ["frequency", "out_gain", "vint_gain"],
                [frequency, out_gain, np.ones(frequency.size)])

    frequency = noise_frequencies(1, 10e9, 20)
    write_table(folder / "supply_noise.dat", ["frequency", "onoise_spectrum"],
                [frequency, np.full(frequency.size, noise)])


@pytest.mark.parametrize("start, gain_1k, noise", [(1.2184, 0.95, 2e-9), (1.1, 0.4, 0.9e-9)])
def test_supply_prints_level_gain_and_sampled_noise(tmp_path, start, gain_1k, noise):
    # a flat density d from 1 Hz to 10 GHz gives d sqrt(1e10 - 1)
    write_supply(tmp_path, start, gain_1k, noise)
    code, figures = run_post("supply", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["start_level_mv"] == pytest.approx(start * 1e3, rel=1e-5)
    assert values["start_per_supply_mv_per_v"] == pytest.approx(gain_1k * 1e3, rel=1e-5)
    assert values["reset_noise_uvrms"] == pytest.approx(noise * np.sqrt(1e10 - 1) * 1e6, rel=1e-5)


def test_supply_refuses_an_ac_record_short_of_1_khz(tmp_path):
    write_supply(tmp_path)
    path = tmp_path / "supply_ac.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[12:]) + "\n")
    post_refuses("supply", tmp_path)


def write_good_records(bench_name, folder):
    if bench_name == "code_consistency":
        error_rows(folder / "code_consistency_a.dat", code_errors({}), False)
        error_rows(folder / "code_consistency_b.dat", code_errors({}), True)
    elif bench_name == "dark_frame":
        write_dark_frame(folder)
    else:
        write_supply(folder)


@pytest.mark.parametrize("bench_name, name", [
    ("code_consistency", "code_consistency_b.dat"),
    ("dark_frame", "dark_frame_noise.dat"),
    ("dark_frame", "dark_frame_contributions.dat"),
    ("supply", "supply_ac.dat"),
    ("supply", "supply_noise.dat"),
])
def test_garbled_later_record_prints_no_figure(tmp_path, bench_name, name):
    write_good_records(bench_name, tmp_path)
    code, figures = run_post(bench_name, tmp_path)
    assert code == 0 and figures

    # the same records with one later file garbled
    (tmp_path / name).write_text((CASES / "wrdata_token.txt").read_text())
    post_refuses(bench_name, tmp_path)
