# Calibration comparator post-processing tests

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from helpers import refuses, run_bench  # noqa: E402

VDD = 1.8
START = 1.22
STEP = 1e-9
EDGE = 4e-9
SPAN_VECTORS = ["v(out)", "v(cal_trip)", "v(cal_az)", "v(cal_sel0)", "v(cal_sel1)", "v(cal_en)",
                "supply_current"]
DROOP_VECTORS = ["v(out)", "v(cal_trip)", "v(cal_az)", "v(cal_sel0)", "v(cal_sel1)"]


def pulse(times):
    """Breakpoints of a logic signal that is high between each pair of times, with 1 ns edges."""
    points, levels = [0.0], [0.0]
    for rise, fall in times:
        points += [rise, rise + 1e-9, fall, fall + 1e-9]
        levels += [0.0, VDD, VDD, 0.0]
    return points, levels


def trip_signal(trips, resets):
    """cal_trip rising through half its level exactly at each trip and falling at each reset."""
    points, levels = [0.0], [0.0]
    for rise, fall in zip(trips, resets):
        points += [rise - EDGE / 2, rise + EDGE / 2, fall, fall + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    return points, levels


def write_record(path, end, signals):
    """Sample piecewise-linear signals on a 1 ns grid and write them as a wrdata file."""
    t = np.arange(0, end, STEP)
    columns = [t] + [np.interp(t, *signals[name]) for name in signals]
    header = " time " + " ".join(signals)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")


def span_record(path, span=262.5e-3, delay=50e-9, second_delay=None, offset=0.0, slope=125e3,
                supply_on=7e-6, supply_off=0.2e-9, second_trip=True, slow_trip=True, falling=False):
    """A pair at one slope and a slow row, with the trips where a comparator of these figures puts them."""
    second_delay = delay if second_delay is None else second_delay
    threshold = START - 87.5e-3 + offset
    first_ramp, first_end = 4.12e-6, 4.12e-6 + 0.2 / slope
    second_ramp = first_end + 1e-6
    second_end = second_ramp + 0.42 / slope
    zero_again = second_end + 0.5e-6
    slow_ramp = zero_again + 1.12e-6
    slow_end = slow_ramp + 0.1e-6 + 13e-6
    end = slow_end + 0.5e-6

    out_points = [0, first_ramp, first_end, first_end + 0.1e-6, second_ramp, second_end,
                  second_end + 0.1e-6, slow_ramp, slow_ramp + 0.1e-6, slow_end, slow_end + 0.1e-6]
    out_levels = [START, START, START - 0.2, START, START, START - 0.42, START, START, START - 0.06,
                  START - 0.099, START]

    # trips after each static crossing, the slow one without delay
    trips, resets = [], []
    trips.append(first_ramp + (START - threshold) / slope + delay)
    resets.append(first_end + 0.05e-6)
    if second_trip:
        trips.append(second_ramp + (START - threshold + span) / slope + second_delay)
        resets.append(second_end + 0.05e-6)
    if slow_trip:
        trips.append(slow_ramp + 0.1e-6 + (START - 0.06 - threshold) / 3e3)
        resets.append(slow_end + 0.05e-6)
    trip_points, trip_levels = trip_signal(trips, resets)
    if falling:
        trip_levels = [VDD - level for level in trip_levels]

    supply_points = [0, 2e-6, 2e-6 + 1e-9]
    supply_levels = [supply_off, supply_off, supply_on]
    signals = {
        "v(out)": (out_points, out_levels),
        "v(cal_trip)": (trip_points, trip_levels),
        "v(cal_az)": pulse([(3e-6, 4e-6), (zero_again, zero_again + 1e-6)]),
        "v(cal_sel0)": pulse([(4.06e-6, second_end + 0.2e-6), (slow_ramp - 0.06e-6, slow_end + 0.2e-6)]),
        "v(cal_sel1)": pulse([(first_end + 0.2e-6, second_end + 0.2e-6)]),
        "v(cal_en)": pulse([(2e-6, end + 1e-6)]),
        "supply_current": (supply_points, supply_levels),
    }
    write_record(path / "calcomp_span.dat", end, signals)


def droop_record(path, depths=(93.9e-3, 93.8e-3, 94.0e-3), hold=10e-6):
    """Three first crossings, at once and after two holds, each at its own depth below START."""
    slope = 125e3
    signals_az, out_points, out_levels, trips, resets, selects = [], [0.0], [START], [], [], []
    zero = 3e-6
    for index, depth in enumerate(depths):
        waited = 0 if index == 0 else hold
        ramp = zero + 1e-6 + waited + 0.12e-6
        signals_az.append((zero, zero + 1e-6))
        selects.append((ramp - 0.06e-6, ramp + 0.14 / slope + 0.2e-6))
        out_points += [ramp, ramp + 0.14 / slope, ramp + 0.14 / slope + 0.1e-6]
        out_levels += [START, START - 0.14, START]
        trips.append(ramp + depth / slope)
        resets.append(ramp + 0.14 / slope + 0.05e-6)
        zero = ramp + 0.14 / slope + 0.5e-6
    signals = {
        "v(out)": (out_points, out_levels),
        "v(cal_trip)": trip_signal(trips, resets),
        "v(cal_az)": pulse(signals_az),
        "v(cal_sel0)": pulse(selects),
        "v(cal_sel1)": pulse([(selects[2][0] - 9e-6, selects[2][0] - 1e-6)]),
    }
    write_record(path / "calcomp_droop.dat", zero + 0.5e-6, signals)


def figures(bench, folder):
    result, printed = run_bench(f"benches.{bench}", dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed}


def test_span_of_equal_quarters(tmp_path):
    span_record(tmp_path)
    values = figures("calcomp_span", tmp_path)
    assert sorted(values) == ["delay_ns", "offset_mv", "slope_mv_us", "span_mv", "supply_off_na",
                              "supply_on_ua"]
    assert values["span_mv"] == pytest.approx(262.5, abs=0.005)
    assert values["offset_mv"] == pytest.approx(0, abs=0.005)
    assert values["slope_mv_us"] == pytest.approx(125, rel=1e-4)
    assert values["delay_ns"] == pytest.approx(50, abs=0.1)
    assert values["supply_on_ua"] == pytest.approx(7, rel=1e-3)
    assert values["supply_off_na"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("span", [210e-3, 280e-3])
def test_span_of_a_doubled_quarter(tmp_path, span):
    span_record(tmp_path, span=span)
    assert figures("calcomp_span", tmp_path)["span_mv"] == pytest.approx(span * 1e3, abs=0.005)


@pytest.mark.parametrize("first, second", [(40e-9, 60e-9), (60e-9, 40e-9)])
def test_span_carries_a_change_of_delay(tmp_path, first, second):
    # a later second trip lies lower on the ramp, so it widens the span
    span_record(tmp_path, delay=first, second_delay=second)
    values = figures("calcomp_span", tmp_path)
    assert values["span_mv"] == pytest.approx(262.5 + 125e3 * (second - first) * 1e3, abs=0.005)
    assert values["delay_ns"] == pytest.approx(first * 1e9, abs=0.1)


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_offset_keeps_its_sign(tmp_path, offset):
    span_record(tmp_path, offset=offset)
    values = figures("calcomp_span", tmp_path)
    assert values["offset_mv"] == pytest.approx(offset * 1e3, abs=0.005)
    assert values["span_mv"] == pytest.approx(262.5, abs=0.005)


@pytest.mark.parametrize("slope, delay", [(100e3, 100e-9), (160e3, 25e-9)])
def test_delay_at_other_slopes(tmp_path, slope, delay):
    span_record(tmp_path, slope=slope, delay=delay)
    values = figures("calcomp_span", tmp_path)
    assert values["slope_mv_us"] == pytest.approx(slope * 1e-3, rel=1e-4)
    assert values["delay_ns"] == pytest.approx(delay * 1e9, abs=0.1)


def test_currents_are_not_swapped(tmp_path):
    span_record(tmp_path, supply_on=12e-6, supply_off=0.5e-9)
    values = figures("calcomp_span", tmp_path)
    assert values["supply_on_ua"] == pytest.approx(12, rel=1e-3)
    assert values["supply_off_na"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("case", [{"second_trip": False}, {"slow_trip": False}, {"falling": True}])
def test_span_refuses_a_missing_or_inverted_trip(tmp_path, case):
    span_record(tmp_path, **case)
    refuses("benches.calcomp_span", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)


def test_span_refuses_a_truncated_record(tmp_path):
    span_record(tmp_path)
    path = tmp_path / "calcomp_span.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    refuses("benches.calcomp_span", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)


@pytest.mark.parametrize("depths", [(93.9e-3, 93.8e-3, 94.0e-3), (93.8e-3, 94.0e-3, 93.9e-3)])
def test_droop_of_each_hold(tmp_path, depths):
    droop_record(tmp_path, depths=depths)
    values = figures("calcomp_droop", tmp_path)
    assert sorted(values) == ["droop_apart_mv", "droop_mv"]
    assert values["droop_mv"] == pytest.approx((depths[0] - depths[1]) * 1e3, abs=1e-4)
    assert values["droop_apart_mv"] == pytest.approx((depths[0] - depths[2]) * 1e3, abs=1e-4)


def test_droop_refuses_a_short_hold(tmp_path):
    droop_record(tmp_path, hold=5e-6)
    refuses("benches.calcomp_droop", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)


def test_droop_refuses_a_missing_crossing(tmp_path):
    # a crossing deeper than the ramp never trips
    droop_record(tmp_path, depths=(93.9e-3, 150e-3, 94.0e-3))
    refuses("benches.calcomp_droop", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
