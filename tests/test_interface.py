# Interface bench post-processing tests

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

RECORDS = {
    "pins": "pins_reset_high_ones_rst.dat",
    "peak_current": "peak_current.dat",
    "code_timing": "code_timing.dat",
    "reset_width": "reset_width.dat",
    "late_current": "late_current.dat",
}


def run_post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"benches.{name}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"{name}: exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result.returncode, figures


def values_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def write_table(path, names, columns):
    """Write a wrdata file with a header line, one column for each name."""
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


def pulses(t, edges, high=1.8):
    """A level that starts high and toggles at each edge, crossing half of high exactly there."""
    times, levels, level = [0.0], [high], high
    for edge in edges:
        times += [edge - 1e-9, edge + 1e-9]
        levels += [level, high - level]
        level = high - level
    times.append(max(t[-1], times[-1] + 1e-9))
    levels.append(level)
    return np.interp(t, times, levels)


def grid(stop, step, fine=()):
    """Times from 0 to stop at step, with finer steps inside each (begin, end, step) of fine."""
    parts = [np.arange(0.0, stop + 0.5 * step, step)]
    parts += [np.arange(begin, end, fine_step) for begin, end, fine_step in fine]
    return np.unique(np.round(np.concatenate(parts), 15))


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_missing_record_prints_no_figure(name, tmp_path):
    code, figures = run_post(name, tmp_path)
    assert code != 0
    assert figures == []


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_garbled_record_prints_no_figure(name, tmp_path):
    if name == "pins":
        write_pins(tmp_path)
    (tmp_path / RECORDS[name]).write_text((CASES / "wrdata_token.txt").read_text())
    code, figures = run_post(name, tmp_path)
    assert code != 0
    assert figures == []


# Pins

PINS = ["rst", "b0", "b1", "b2", "b3", "rng"]
STATES = ["reset_high_ones", "reset_high_zeros", "reset_low_ones", "reset_low_zeros"]


def pin_capacitance(pin, state):
    """A distinct capacitance for each pin and state, with the larger of each pair either way."""
    base = {"rst": 11e-15, "b0": 3e-15, "b1": 4e-15, "b2": 5e-15, "b3": 6e-15, "rng": 1e-15}[pin]
    extra = {"reset_high_ones": 0.2e-15, "reset_high_zeros": 0.5e-15,
             "reset_low_ones": 5.4e-15, "reset_low_zeros": 5.1e-15}[state]
    return base + extra


def write_pins(folder, levels=(0.82, 0.67, 0.83, 0.68), capacitance=pin_capacitance, stop=100e6,
               slope=0.0):
    """Write the records of the pin bench. Each capacitance rises by slope for each decade."""
    frequency = 10 ** np.arange(5.0, np.log10(stop) + 0.05, 0.1)
    for state, level in zip(STATES, levels):
        write_table(folder / f"pins_{state}_op.dat", ["vss", "iref_level"], [[0.0], [level]])
        for pin in PINS:
            values = capacitance(pin, state) * (1 + slope * (np.log10(frequency) - 6))
            write_table(folder / f"pins_{state}_{pin}.dat", ["frequency", "capacitance"],
                        [frequency, values])


def test_pins_print_iref_in_each_range_and_the_larger_capacitance(tmp_path):
    write_pins(tmp_path)
    code, figures = run_post("pins", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert len(values) == 2 + 2 * len(PINS)

    # range A from the state with rng low, range B with rng high, both with rst high
    assert values["iref_range_a_mv"] == pytest.approx(820, rel=1e-9)
    assert values["iref_range_b_mv"] == pytest.approx(670, rel=1e-9)

    # zeros give the larger figure with rst high, ones with rst low
    assert values["cap_rst_reset_high_ff"] == pytest.approx(11.5, rel=1e-6)
    assert values["cap_rst_reset_low_ff"] == pytest.approx(16.4, rel=1e-6)
    assert values["cap_b2_reset_high_ff"] == pytest.approx(5.5, rel=1e-6)
    assert values["cap_rng_reset_low_ff"] == pytest.approx(6.4, rel=1e-6)


def test_pins_refuse_a_missing_pin_record(tmp_path):
    write_pins(tmp_path)
    (tmp_path / "pins_reset_low_zeros_b3.dat").unlink()
    code, figures = run_post("pins", tmp_path)
    assert code != 0
    assert figures == []


def test_pins_refuse_a_capacitance_that_moves_with_frequency(tmp_path):
    write_pins(tmp_path, slope=0.2)
    code, figures = run_post("pins", tmp_path)
    assert code != 0
    assert figures == []


def test_pins_refuse_a_record_short_of_10_mhz(tmp_path):
    write_pins(tmp_path, stop=5e6)
    code, figures = run_post("pins", tmp_path)
    assert code != 0
    assert figures == []


@pytest.mark.parametrize("levels", [(0.0, 0.67, 0.83, 0.68), (0.82, 2.5, 0.83, 0.68)])
def test_pins_refuse_an_iref_off_the_operating_point(tmp_path, levels):
    write_pins(tmp_path, levels=levels)
    code, figures = run_post("pins", tmp_path)
    assert code != 0
    assert figures == []


def test_pins_refuse_a_negative_capacitance(tmp_path):
    write_pins(tmp_path, capacitance=lambda pin, state: -1e-15 if pin == "rng" else 1e-15)
    code, figures = run_post("pins", tmp_path)
    assert code != 0
    assert figures == []


# Peak supply current

def write_supply_current(path, ramp_peak=0.7e-3, reset_peak=2e-3, stop=6.1e-6):
    """Write a record of one row: rst falls at 1 us and rises at 5 us, vdd at 1.8 V.

    The current is 200 uA on the ramp and 400 uA in the reset, with a triangle 20 ns wide at
    its base peaking ramp_peak above the baseline 10 ns after the fall, and one peaking
    reset_peak above it 25 ns after the rise.
    """
    t = grid(stop, 1e-9)
    rst = pulses(t, [1e-6, 5e-6])
    current = np.where((t > 1e-6) & (t < 5e-6), 200e-6, 400e-6)
    for centre, height in [(1.01e-6, ramp_peak), (5.025e-6, reset_peak)]:
        current += height * np.clip(1 - np.abs(t - centre) / 10e-9, 0, None)
    write_table(path, ["time", "v(rst)", "v(vdd)", "supply_current"],
                [t, rst, np.full(t.size, 1.8), current])


def test_peak_current_takes_the_peak_after_the_rise(tmp_path):
    write_supply_current(tmp_path / "peak_current.dat")
    code, figures = run_post("peak_current", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["peak_current_ma"] == pytest.approx(2.4, rel=1e-6)
    assert values["peak_after_rise_ns"] == pytest.approx(25, abs=1e-3)
    assert values["ramp_peak_current_ma"] == pytest.approx(0.9, rel=1e-6)

    # (4 us x 200 uA + 1 us x 400 uA + 10 ns x 2.7 mA) / 5 us, at 1.8 V, and the bench current,
    # within the 0.2 pC that the sampled steps of the baseline add
    average = (4e-6 * 200e-6 + 1e-6 * 400e-6 + 10e-9 * 2.7e-3) / 5e-6
    assert values["power_mw"] == pytest.approx((average + 1.56e-6) * 1.8 * 1e3, rel=2e-4)


def test_peak_current_ignores_a_larger_peak_on_the_ramp(tmp_path):
    write_supply_current(tmp_path / "peak_current.dat", ramp_peak=3e-3, reset_peak=1e-3)
    code, figures = run_post("peak_current", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["peak_current_ma"] == pytest.approx(1.4, rel=1e-6)
    assert values["ramp_peak_current_ma"] == pytest.approx(3.2, rel=1e-6)


def test_peak_current_refuses_a_record_that_ends_inside_the_row(tmp_path):
    write_supply_current(tmp_path / "peak_current.dat", stop=5.9e-6)
    code, figures = run_post("peak_current", tmp_path)
    assert code != 0
    assert figures == []


# Code timing

def write_code_change(path, edge, step=3e-3, tau=2e-9, slopes=(60e3, 120e3), second=120e3,
                      bow=0.0):
    """Write two rows, at 1 to 5 us and 6 to 10 us, with b3 rising at edge.

    vint falls at slopes[0] and at slopes[1] after an edge inside the first row, where it
    steps by step and then approaches its new line with tau from 5 mV below it. An edge in the
    reset makes the first row fall at slopes[0] throughout and the second at second, with a
    parabolic bow of its own. out is vint less 0.6 V.
    """
    t = grid(10.5e-6, 2e-9, [(edge - 20e-9, edge + 40e-9, 0.05e-9)])
    rst = pulses(t, [1e-6, 5e-6, 6e-6, 10e-6])
    b3 = 1.8 - pulses(t, [edge])
    vint = np.full(t.size, 1.8)

    # first row, with the change inside it or not
    row = (t >= 1e-6) & (t <= 5e-6)
    vint[row] = 1.8 - slopes[0] * (t[row] - 1e-6)
    if 1e-6 < edge < 5e-6:
        level = 1.8 - slopes[0] * (edge - 1e-6) + step
        after = (t > edge) & (t <= 5e-6)
        line = level - slopes[1] * (t[after] - edge)
        vint[after] = line - 5e-3 * np.exp(-(t[after] - edge) / tau)
    end = float(np.interp(5e-6, t, vint))
    reset = (t > 5e-6) & (t < 6e-6)
    vint[reset] = 1.8 - (1.8 - end) * np.exp(-(t[reset] - 5e-6) / 50e-9)

    # second row
    row = (t >= 6e-6) & (t <= 10e-6)
    elapsed = t[row] - 6e-6
    vint[row] = 1.8 - second * elapsed + bow * (1 - ((elapsed - 2e-6) / 1.6e-6) ** 2)
    write_table(path, ["time", "v(rst)", "v(b3)", "v(out)", "v(vint)"],
                [t, rst, b3, vint - 0.6, vint])


def test_code_change_mid_row_gives_both_slopes_the_step_and_the_settling(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=3e-6, step=3e-3, tau=2e-9)
    code, figures = run_post("code_timing", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert sorted(values) == ["change_into_row_us", "settle_ns", "slope_after_mv_per_us",
                              "slope_before_mv_per_us", "step_mv"]
    assert values["change_into_row_us"] == pytest.approx(2, abs=1e-6)
    assert values["slope_before_mv_per_us"] == pytest.approx(60, rel=1e-6)
    assert values["slope_after_mv_per_us"] == pytest.approx(120, rel=1e-6)
    assert values["step_mv"] == pytest.approx(3, abs=1e-3)
    # 5 mV decaying with 2 ns enters the 1 mV band after 2 ns ln 5
    assert values["settle_ns"] == pytest.approx(2 * np.log(5), abs=0.02)


def test_code_change_mid_row_keeps_the_sign_of_a_downward_step(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=2.5e-6, step=-2e-3, tau=4e-9)
    code, figures = run_post("code_timing", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["step_mv"] == pytest.approx(-2, abs=1e-3)
    assert values["settle_ns"] == pytest.approx(4 * np.log(5), abs=0.04)


def test_code_change_mid_row_refuses_a_slope_that_does_not_move(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=3e-6, slopes=(60e3, 60e3))
    code, figures = run_post("code_timing", tmp_path)
    assert code != 0
    assert figures == []


def test_code_change_too_near_the_fall_fails(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=1.5e-6)
    code, figures = run_post("code_timing", tmp_path)
    assert code != 0
    assert figures == []


@pytest.mark.parametrize("edge, after_rise, setup", [(5.98e-6, 980, 20), (5.02e-6, 20, 980)])
def test_code_change_in_the_reset_times_it_from_both_edges(tmp_path, edge, after_rise, setup):
    # code 7 then code 15 at the nominal 62.4 and 124.8 mV/us, with a 40 uV bow on the second
    write_code_change(tmp_path / "code_timing.dat", edge=edge, slopes=(62.4e3, 62.4e3),
                      second=124.8e3, bow=40e-6)
    code, figures = run_post("code_timing", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["after_rise_ns"] == pytest.approx(after_rise, abs=1e-3)
    assert values["setup_ns"] == pytest.approx(setup, abs=1e-3)
    assert values["first_vint_swing_mv"] == pytest.approx(249.6, abs=1e-3)
    assert values["first_swing_mv"] == pytest.approx(249.6, abs=1e-3)
    assert values["second_swing_mv"] == pytest.approx(499.2, abs=1e-3)
    assert values["second_inl_uv"] == pytest.approx(40, abs=0.01)


def test_code_change_in_the_second_row_fails(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=8e-6, slopes=(62.4e3, 62.4e3),
                      second=124.8e3)
    code, figures = run_post("code_timing", tmp_path)
    assert code != 0
    assert figures == []


def test_code_timing_refuses_a_record_without_a_code_edge(tmp_path):
    write_code_change(tmp_path / "code_timing.dat", edge=5.5e-6)
    path = tmp_path / "code_timing.dat"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:2] + ["0"] + line.split()[3:])
                         for line in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    code, figures = run_post("code_timing", tmp_path)
    assert code != 0
    assert figures == []


# Reset width

def write_reset_width(path, reset, tau=60e-9, vint_tau=40e-9, rows=2, swing=0.5):
    """Write a code-15 row, a reset of the given width and a second row.

    In the reset out returns to 1.2 V from swing below it with tau, and vint to 1.8 V with
    vint_tau. The second row starts from wherever they stand when rst falls.
    """
    second = 5e-6 + reset
    t = grid(second + 4.5e-6, 2e-9)
    edges = [1e-6, 5e-6, second, second + 4e-6][:2 * rows]
    rst = pulses(t, edges)
    slope = swing / 4e-6

    def trace(top, time_constant):
        level = np.full(t.size, top)
        row = (t >= 1e-6) & (t <= 5e-6)
        level[row] = top - slope * (t[row] - 1e-6)
        recovery = t > 5e-6
        level[recovery] = top - swing * np.exp(-(t[recovery] - 5e-6) / time_constant)
        if rows == 2:
            start = top - swing * np.exp(-reset / time_constant)
            row = t >= second
            level[row] = start - slope * np.minimum(t[row] - second, 4e-6)
        return level

    write_table(path, ["time", "v(rst)", "v(out)", "v(vint)"],
                [t, rst, trace(1.2, tau), trace(1.8, vint_tau)])


@pytest.mark.parametrize("reset, tau", [(400e-9, 60e-9), (300e-9, 40e-9)])
def test_reset_width_prints_the_start_error_of_the_second_row(tmp_path, reset, tau):
    write_reset_width(tmp_path / "reset_width.dat", reset, tau=tau)
    code, figures = run_post("reset_width", tmp_path)
    assert code == 0
    values = values_of(figures)
    expected = -0.5 * np.exp(-reset / tau) * 1e3
    assert values["reset_ns"] == pytest.approx(reset * 1e9, abs=1e-3)
    assert values["start_error_mv"] == pytest.approx(expected, rel=1e-3)
    assert values["vint_start_error_mv"] == pytest.approx(-0.5 * np.exp(-reset / 40e-9) * 1e3,
                                                          rel=1e-3, abs=1e-6)
    assert values["row_error_mv"] == pytest.approx(expected, rel=1e-3)


def test_reset_width_refuses_a_single_row(tmp_path):
    write_reset_width(tmp_path / "reset_width.dat", 400e-9, rows=1)
    code, figures = run_post("reset_width", tmp_path)
    assert code != 0
    assert figures == []


def test_reset_width_refuses_half_swing_rows(tmp_path):
    write_reset_width(tmp_path / "reset_width.dat", 400e-9, swing=0.5 * bench.nominal_swing(15))
    code, figures = run_post("reset_width", tmp_path)
    assert code != 0
    assert figures == []


# Late bench current

def write_late_current(path, delay=20e-6, release=10.005e-6, first=50.02e-6, slope_error=-0.01,
                       start_error=2e-3, rows=3, supply_start=0.0):
    """Write a power-up with the bench current's supply delay behind vdd and rows of code 15.

    The first row's slope is off by slope_error, a fraction, and its start by start_error.
    """
    t = grid(first + 5e-6 * rows + 1e-6, 10e-9)
    vdd = np.clip(supply_start + (1.8 - supply_start) * t / 10e-6, 0, 1.8)
    vref = np.clip(1.8 * (t - delay) / 10e-6, 0, 1.8)
    por = np.clip((t - release) * 0.18e9 + 0.5, 0.0, 1.0)
    por[t < 10e-9] = 1.0
    falls = [first + 5e-6 * row for row in range(rows)]
    rst = pulses(t, [edge for fall in falls for edge in (fall, fall + 4e-6)])
    out = np.full(t.size, 1.2)
    for row, fall in enumerate(falls):
        slope = 124.8e3 * (1 + (slope_error if row == 0 else 0.0))
        start = 1.2 + (start_error if row == 0 else 0.0)
        inside = (t >= fall) & (t <= fall + 4e-6)
        out[inside] = start - slope * (t[inside] - fall)
    write_table(path, ["time", "v(vdd)", "v(vref)", "v(por)", "v(rst)", "v(out)"],
                [t, vdd, vref, por, rst, out])


def test_late_current_compares_the_first_row_with_the_last(tmp_path):
    write_late_current(tmp_path / "late_current.dat")
    code, figures = run_post("late_current", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["current_delay_us"] == pytest.approx(20, abs=1e-4)
    assert values["release_us"] == pytest.approx(10.005, abs=1e-4)
    assert values["first_row_us"] == pytest.approx(50.02, abs=1e-4)
    assert values["first_swing_mv"] == pytest.approx(499.2 * 0.99, rel=1e-5)
    assert values["last_swing_mv"] == pytest.approx(499.2, rel=1e-5)
    assert values["slope_error_pct"] == pytest.approx(-1, abs=1e-4)
    assert values["start_error_mv"] == pytest.approx(2, abs=1e-4)
    assert values["first_inl_uv"] == pytest.approx(0, abs=0.01)


def test_late_current_keeps_the_sign_of_a_fast_first_row(tmp_path):
    write_late_current(tmp_path / "late_current.dat", slope_error=0.03, start_error=-1e-3)
    code, figures = run_post("late_current", tmp_path)
    assert code == 0
    values = values_of(figures)
    assert values["slope_error_pct"] == pytest.approx(3, abs=1e-4)
    assert values["start_error_mv"] == pytest.approx(-1, abs=1e-4)


@pytest.mark.parametrize("settings", [{"rows": 2}, {"release": 52e-6}, {"supply_start": 0.5}])
def test_late_current_refuses_a_broken_power_up(tmp_path, settings):
    write_late_current(tmp_path / "late_current.dat", **settings)
    code, figures = run_post("late_current", tmp_path)
    assert code != 0
    assert figures == []
