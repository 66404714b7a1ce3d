# Ramp measurement tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

# import from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zebline import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

STEP = 1e-9
START = 0.5e-6
LEVEL = 1.5
SLOPE = -1.25e5


def grid(stop=6e-6, step=STEP):
    return np.arange(int(round(stop / step)) + 1) * step


def ramp(t, start=START, slope=SLOPE, level=LEVEL, duration=measure.RAMP_DURATION):
    elapsed = np.clip(t - start, 0.0, duration)
    return level + slope * elapsed


def bump(t, center, height, width=0.2e-6):
    return height * np.clip(1 - np.abs(t - center) / (width / 2), 0.0, None)


# slope

def test_slope_of_falling_ramp():
    t = grid()
    assert measure.slope(t, ramp(t), START) == pytest.approx(SLOPE, rel=1e-9)


def test_slope_of_rising_ramp_keeps_sign():
    t = grid()
    assert measure.slope(t, ramp(t, slope=-SLOPE), START) == pytest.approx(-SLOPE, rel=1e-9)


def test_slope_range_b_code_0():
    t = grid()
    code_0 = SLOPE / 16 / 4
    assert measure.slope(t, ramp(t, slope=code_0), START) == pytest.approx(code_0, rel=1e-9)


def test_slope_ignores_samples_outside_window():
    t = grid()
    v = ramp(t)

    # steeper before 0.4 us and flat after 3.6 us
    early = (t >= START) & (t < START + measure.RAMP_BEGIN)
    v[early] += 0.2 * (START + measure.RAMP_BEGIN - t[early]) / measure.RAMP_BEGIN
    late = t > START + measure.RAMP_END
    v[late] = LEVEL + SLOPE * measure.RAMP_END
    assert measure.slope(t, v, START) == pytest.approx(SLOPE, rel=1e-9)


def test_slope_follows_t_start():
    t = grid(8e-6)
    start = 2.0e-6
    v = ramp(t, start=start)
    assert measure.slope(t, v, start) == pytest.approx(SLOPE, rel=1e-9)
    assert measure.slope(t, v, START) != pytest.approx(SLOPE, rel=1e-2)


# inl

def test_inl_of_straight_ramp_is_zero():
    t = grid()
    assert measure.inl(t, ramp(t), START) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sagitta", [200e-6, -200e-6])
def test_inl_of_parabola_bow(sagitta):
    t = grid()
    middle = START + 0.5 * (measure.RAMP_BEGIN + measure.RAMP_END)
    half = 0.5 * (measure.RAMP_END - measure.RAMP_BEGIN)
    v = ramp(t) + sagitta * (1 - ((t - middle) / half) ** 2)
    assert measure.inl(t, v, START) == pytest.approx(abs(sagitta), rel=1e-6)


def test_inl_of_quadratic_against_hand_value():
    # v = 1.5 - 0.125 x - 1e-4 x^2 with x in us, chord from x = 0.4 to 3.6,
    # largest gap at x = 2: 1e-4 * (2 - 0.4) * (3.6 - 2) = 256 uV
    t = grid()
    x = (t - START) * 1e6
    v = LEVEL - 0.125 * x - 1e-4 * x ** 2
    assert measure.inl(t, v, START) == pytest.approx(256e-6, rel=1e-6)


@pytest.mark.parametrize("place", ["start", "end"])
def test_inl_finds_single_bump(place):
    t = grid()
    center = START + (0.6e-6 if place == "start" else 3.4e-6)
    v = ramp(t) + bump(t, center, -300e-6)
    assert measure.inl(t, v, START) == pytest.approx(300e-6, rel=1e-6)


@pytest.mark.parametrize("early, late", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_inl_picks_larger_bump_in_either_order(early, late):
    t = grid()
    v = ramp(t) + bump(t, START + 0.6e-6, early) + bump(t, START + 3.4e-6, -late)
    assert measure.inl(t, v, START) == pytest.approx(300e-6, rel=1e-6)


def test_inl_ignores_bump_outside_window():
    t = grid()
    v = ramp(t) + bump(t, START + 0.2e-6, 5e-3) + bump(t, START + 3.8e-6, 5e-3)
    assert measure.inl(t, v, START) == pytest.approx(0.0, abs=1e-12)


# swing

def test_swing_of_full_ramp():
    t = grid()
    assert measure.swing(t, ramp(t), START) == pytest.approx(0.5, rel=1e-9)


def test_swing_of_rising_ramp_is_negative():
    t = grid()
    assert measure.swing(t, ramp(t, slope=-SLOPE), START) == pytest.approx(-0.5, rel=1e-9)


def test_check_swing_passes_full_ramp():
    t = grid()
    assert measure.check_swing(t, ramp(t), START, 0.5) == pytest.approx(0.5, rel=1e-9)


def test_check_swing_rejects_flat_trace():
    t = grid()
    with pytest.raises(ValueError):
        measure.check_swing(t, np.full(t.size, LEVEL), START, 0.5)


def test_check_swing_rejects_rising_ramp():
    t = grid()
    with pytest.raises(ValueError):
        measure.check_swing(t, ramp(t, slope=-SLOPE), START, 0.5)


def sampled_swing(amount):
    # flat around both edges, so the interpolated swing is exact
    t = grid()
    begin = START + 0.1e-6
    end = START + measure.RAMP_DURATION - 0.1e-6
    v = LEVEL - amount * np.clip((t - begin) / (end - begin), 0.0, 1.0)
    return t, v


@pytest.mark.parametrize("amount", [0.25, 0.75])
def test_check_swing_rejects_exactly_half_off(amount):
    t, v = sampled_swing(amount)
    assert measure.swing(t, v, START) == amount
    with pytest.raises(ValueError):
        measure.check_swing(t, v, START, 0.5)


@pytest.mark.parametrize("amount", [0.2501, 0.7499])
def test_check_swing_passes_just_inside(amount):
    t, v = sampled_swing(amount)
    assert measure.check_swing(t, v, START, 0.5) == pytest.approx(amount, rel=1e-9)


@pytest.mark.parametrize("nominal", [0.0, -0.5, None, math.nan])
def test_check_swing_rejects_bad_nominal(nominal):
    t = grid()
    with pytest.raises(ValueError):
        measure.check_swing(t, ramp(t), START, nominal)


# settle_time

TAU = 80e-9
RESET = 1.0e-6


def exponential(amplitude, tau=TAU, stop=4e-6, step=0.1e-9):
    t = grid(stop, step)
    v = np.full(t.size, LEVEL + amplitude)
    after = t >= RESET
    v[after] = LEVEL + amplitude * np.exp(-(t[after] - RESET) / tau)
    return t, v


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_settle_time_of_exponential(amplitude):
    t, v = exponential(amplitude)
    expected = TAU * math.log(abs(amplitude) / 1e-3)
    assert measure.settle_time(t, v, RESET, LEVEL) == pytest.approx(expected, rel=1e-4)


def test_settle_time_with_wider_band():
    t, v = exponential(0.5)
    expected = TAU * math.log(0.5 / 5e-3)
    assert measure.settle_time(t, v, RESET, LEVEL, band=5e-3) == pytest.approx(expected, rel=1e-4)


def test_settle_time_counts_from_reset():
    t, v = exponential(0.5)
    v[t < RESET] = LEVEL - 0.5
    expected = TAU * math.log(0.5 / 1e-3)
    assert measure.settle_time(t, v, RESET, LEVEL) == pytest.approx(expected, rel=1e-4)


def test_settle_time_takes_last_exit():
    t, v = exponential(0.5)
    v = v + bump(t, RESET + 1.5e-6, 3e-3)
    # the bump rises through +1 mV and falls back through it at 1/3 of its half width
    expected = 1.5e-6 + 0.1e-6 * (1 - 1 / 3)
    assert measure.settle_time(t, v, RESET, LEVEL) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("first, second", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_settle_time_last_exit_in_either_order(first, second):
    t, v = exponential(0.5)
    v = v + bump(t, RESET + 1.2e-6, first) + bump(t, RESET + 2.0e-6, second)
    fraction = 1 - 1e-3 / abs(second)
    assert measure.settle_time(t, v, RESET, LEVEL) == pytest.approx(
        2.0e-6 + 0.1e-6 * fraction, rel=1e-4)


def test_settle_time_of_flat_trace_at_level_is_zero():
    t = grid()
    assert measure.settle_time(t, np.full(t.size, LEVEL), RESET, LEVEL) == 0.0


def test_settle_time_rejects_flat_trace_off_level():
    t = grid()
    with pytest.raises(ValueError):
        measure.settle_time(t, np.full(t.size, LEVEL - 0.5), RESET, LEVEL)


def test_settle_time_rejects_never_settling_trace():
    t, v = exponential(0.5, tau=1e-6)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, RESET, LEVEL)


def test_settle_time_rejects_reset_outside_record():
    t, v = exponential(0.5)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, t[-1] + 1e-6, LEVEL)
    with pytest.raises(ValueError):
        measure.settle_time(t[t > RESET], v[t > RESET], RESET, LEVEL)


@pytest.mark.parametrize("band", [0.0, -1e-3, None, math.inf])
def test_settle_time_rejects_bad_band(band):
    t, v = exponential(0.5)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, RESET, LEVEL, band=band)


# integrate_noise

FLAT_EXPECTED = 1e-9 * math.sqrt(1e9 - 2e5)


def test_flat_noise_density():
    f = np.logspace(5, 9.5, 451)
    density = np.full(f.size, 1e-9)
    assert measure.integrate_noise(f, density) == pytest.approx(FLAT_EXPECTED, rel=1e-9)


def test_noise_outside_band_is_left_out():
    f = np.concatenate(([1.9e5], np.geomspace(2e5, 1e9, 200), [1.1e9]))
    density = np.full(f.size, 1e-9)
    density[[0, -1]] = 1e-3
    assert measure.integrate_noise(f, density) == pytest.approx(FLAT_EXPECTED, rel=1e-9)


def test_flicker_noise_density():
    # density^2 = k/f integrates to k ln(f_high/f_low)
    f = np.logspace(5, 10, 1001)
    k = 1e-10
    density = np.sqrt(k / f)
    expected = math.sqrt(k * math.log(1e9 / 2e5))
    assert measure.integrate_noise(f, density) == pytest.approx(expected, rel=1e-4)


def test_noise_band_limits():
    f = np.logspace(3, 10, 701)
    density = np.full(f.size, 2e-9)
    expected = 2e-9 * math.sqrt(1e7 - 1e4)
    assert measure.integrate_noise(f, density, 1e4, 1e7) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e6, 1e9), (2e5, 1e8)])
def test_noise_record_must_cover_band(low, high):
    f = np.logspace(math.log10(low), math.log10(high), 300)
    with pytest.raises(ValueError):
        measure.integrate_noise(f, np.full(f.size, 1e-9))


def test_noise_rejects_negative_density():
    f = np.logspace(5, 10, 101)
    density = np.full(f.size, 1e-9)
    density[50] = -1e-9
    with pytest.raises(ValueError):
        measure.integrate_noise(f, density)


def test_noise_rejects_zero_frequency():
    f = np.concatenate(([0.0], np.logspace(5, 10, 100)))
    with pytest.raises(ValueError):
        measure.integrate_noise(f, np.full(f.size, 1e-9))


def test_noise_rejects_sparse_record():
    f = np.array([1e5, 1e6, 1e7, 1e8, 1e9, 1e10])
    with pytest.raises(ValueError):
        measure.integrate_noise(f, np.full(f.size, 1e-9))


@pytest.mark.parametrize("low, high", [(0.0, 1e9), (1e9, 2e5), (-2e5, 1e9), (2e5, math.nan)])
def test_noise_rejects_bad_band(low, high):
    f = np.logspace(5, 10, 101)
    with pytest.raises(ValueError):
        measure.integrate_noise(f, np.full(f.size, 1e-9), low, high)


# code errors

def test_code_errors_of_an_exact_array_are_zero():
    values = [(code + 1) * 0.39 for code in range(16)]
    assert measure.code_errors(values) == pytest.approx([0.0] * 16, abs=1e-9)


def test_code_errors_find_a_low_code_zero():
    values = [(code + 1) * 0.39 for code in range(16)]
    values[0] *= 0.97
    errors = measure.code_errors(values)
    assert errors[0] == pytest.approx(-3.0)
    assert errors[1:] == pytest.approx([0.0] * 15, abs=1e-9)


def test_code_errors_take_code_15_as_the_reference():
    values = [(code + 1) * 0.39 for code in range(16)]
    values[15] *= 2
    errors = measure.code_errors(values)
    assert errors[0] == pytest.approx(-50.0)
    assert errors[15] == pytest.approx(0.0)


def test_code_errors_keep_the_sign_of_falling_slopes():
    values = [-(code + 1) * 7.8 for code in range(16)]
    values[3] *= 1.02
    assert measure.code_errors(values)[3] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [None, [1.0] * 15, [1.0] * 17, [1.0] * 15 + [0.0],
                                    [1.0] * 15 + [math.nan], ["one"] * 16])
def test_code_errors_reject_bad_input(values):
    with pytest.raises(ValueError):
        measure.code_errors(values)


# worst

@pytest.mark.parametrize("values, expected", [
    ([1, -3], -3),
    ([-3, 1], -3),
    ([3, -1], 3),
    ([-1, 3], 3),
    ([0.5, 2.9, -2.8], 2.9),
    ([-2.8, 2.9, 0.5], 2.9),
    ([2, -2], 2),
    ([-2, 2], -2),
    ([7], 7),
])
def test_worst(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [None, [], [1.0, math.nan], [math.inf, 1.0], [[1.0, 2.0]], ["one"]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# missing and bad records

def bad_records(t, v, short):
    unsorted = t.copy()
    unsorted[[100, 101]] = unsorted[[101, 100]]
    repeated = t.copy()
    repeated[200] = repeated[199]
    with_nan = v.copy()
    with_nan[1000] = math.nan
    with_inf = v.copy()
    with_inf[2000] = -math.inf
    sparse = np.linspace(t[0], t[-1], 12)
    return {
        "t none": (None, v),
        "v none": (t, None),
        "t empty": ([], v),
        "both empty": ([], []),
        "v nan": (t, with_nan),
        "t nan": (np.where(np.arange(t.size) == 5, math.nan, t), v),
        "v inf": (t, with_inf),
        "unsorted": (unsorted, v),
        "repeated time": (repeated, v),
        "length mismatch": (t, v[:-1]),
        "one sample": (t[:1], v[:1]),
        "two dimensional": (np.vstack([t, t]), np.vstack([v, v])),
        "text": (t, ["x"] * t.size),
        "too short": short,
        "sparse": (sparse, np.interp(sparse, t, v)),
    }


def ramp_records():
    t = grid()
    v = ramp(t)
    return bad_records(t, v, (t[:2500], v[:2500]))


def settle_records():
    # a settled trace, so only the fault in the record can raise
    t, v = exponential(0.5)
    short = t[t <= RESET + 10 * 0.1e-9]
    return bad_records(t, v, (short, np.full(short.size, LEVEL)))


RAMP_RECORDS = ramp_records()
SETTLE_RECORDS = settle_records()


def test_good_records_pass():
    t, v = exponential(0.5)
    assert measure.settle_time(t, v, RESET, LEVEL) > 0
    t = grid()
    assert measure.check_swing(t, ramp(t), START, 0.5) > 0


@pytest.mark.parametrize("name", RAMP_RECORDS)
def test_slope_rejects(name):
    t, v = RAMP_RECORDS[name]
    with pytest.raises(ValueError):
        measure.slope(t, v, START)


@pytest.mark.parametrize("name", RAMP_RECORDS)
def test_inl_rejects(name):
    t, v = RAMP_RECORDS[name]
    with pytest.raises(ValueError):
        measure.inl(t, v, START)


@pytest.mark.parametrize("name", [name for name in RAMP_RECORDS if name != "sparse"])
def test_swing_rejects(name):
    t, v = RAMP_RECORDS[name]
    with pytest.raises(ValueError):
        measure.check_swing(t, v, START, 0.5)


@pytest.mark.parametrize("name", SETTLE_RECORDS)
def test_settle_time_rejects(name):
    t, v = SETTLE_RECORDS[name]
    with pytest.raises(ValueError):
        measure.settle_time(t, v, RESET, LEVEL)


@pytest.mark.parametrize("start", [None, math.nan, "late", 5e-6, -1e-6])
def test_window_rejects_bad_start(start):
    t = grid()
    v = ramp(t)
    with pytest.raises(ValueError):
        measure.slope(t, v, start)
    with pytest.raises(ValueError):
        measure.inl(t, v, start)


def test_window_selects_edges():
    t = grid()
    v = ramp(t)
    t_window, v_window = measure.window(t, v, START)
    assert t_window[0] == pytest.approx(START + measure.RAMP_BEGIN, abs=1e-15)
    assert t_window[-1] == pytest.approx(START + measure.RAMP_END, abs=1e-15)
    assert t_window.size == 3201


# read_wrdata

@pytest.mark.parametrize("name", ["wrdata_single.txt", "wrdata_pairs.txt"])
def test_read_wrdata_layouts(name):
    data = measure.read_wrdata(CASES / name, ["v(out)", "v(vint)"])
    assert data["time"] == pytest.approx([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert data["v(out)"] == pytest.approx([1.2, 1.075, 0.95, 0.825, 0.7])
    assert data["v(vint)"] == pytest.approx([1.8, 1.675, 1.55, 1.425, 1.3])


def test_read_wrdata_names_in_any_case():
    data = measure.read_wrdata(CASES / "wrdata_single.txt", "V(OUT)")
    assert data["V(OUT)"] == pytest.approx([1.2, 1.075, 0.95, 0.825, 0.7])


def test_read_wrdata_complex():
    data = measure.read_wrdata(CASES / "wrdata_complex.txt", "v(out)", scale="frequency")
    assert data["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert data["v(out)"][2] == pytest.approx(9.99999605e-01 - 6.28318283e-04j)


def test_read_wrdata_feeds_slope():
    data = measure.read_wrdata(CASES / "wrdata_single.txt", "v(out)")
    t = np.linspace(0, 4e-6, 401)
    v = np.interp(t, data["time"], data["v(out)"])
    assert measure.slope(t, v, 0.0) == pytest.approx(SLOPE, rel=1e-9)


# Rows at a printed repeat, typed in from the records that showed one: the rising edge of rst
# at 20.002 us in a code consistency record, and an edge of rst in a model record
REPEAT = (
    " time              v(rst)            v(out)\n"
    " 2.0001966317e-05  1.7149696662e+00  1.0998476209e+00\n"
    " 2.0001980680e-05  1.7409085013e+00  1.0998470118e+00\n"
    " 2.0002000000e-05  1.7759013124e+00  1.0998462224e+00\n"
    " 2.0002000000e-05  1.7759018667e+00  1.0998462224e+00\n"
    " 2.0002000001e-05  1.7759029805e+00  1.0998462224e+00\n"
    " 2.0002000002e-05  1.7759052158e+00  1.0998462223e+00\n"
    " 2.0002000004e-05  1.7759097190e+00  1.0998462222e+00\n"
)
REPEAT_EDGE = (
    " time            v(rst)          v(out)          i(vdd)\n"
    " 1.20003646e-05  6.56280383e-01  1.04604430e+00 -1.93303949e-04\n"
    " 1.20003649e-05  6.56780947e-01  1.04604429e+00 -1.93306525e-04\n"
    " 1.20003654e-05  6.57782076e-01  1.04604428e+00 -1.93309230e-04\n"
    " 1.20003656e-05  6.58032358e-01  1.04604427e+00 -1.93308946e-04\n"
    " 1.20003656e-05  6.58094928e-01  1.04604427e+00 -1.93310796e-04\n"
    " 1.20003657e-05  6.58220069e-01  1.04604427e+00 -1.93311282e-04\n"
    " 1.20003658e-05  6.58470351e-01  1.04604426e+00 -1.93312300e-04\n"
    " 1.20003661e-05  6.58970915e-01  1.04604425e+00 -1.93314396e-04\n"
)


def write_record(folder, text, name="record.txt"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_read_wrdata_keeps_one_row_of_a_printed_repeat(tmp_path):
    # two solver points 0.3 fs apart print the same time; rst moved 0.55 uV between them
    data = measure.read_wrdata(write_record(tmp_path, REPEAT), ["v(rst)", "v(out)"])
    print(f"read {data['time'].size} rows of 7")
    assert data["time"].size == 6
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][2] == 2.0002e-05
    assert data["v(rst)"][2] == 1.7759013124
    assert data["v(rst)"][3] == 1.7759029805


def test_read_wrdata_refuses_a_repeat_with_another_value(tmp_path):
    # out 1 mV off at the repeated time
    text = REPEAT.replace("1.7759018667e+00  1.0998462224e+00", "1.7759018667e+00  1.0988462224e+00")
    assert text != REPEAT
    with pytest.raises(ValueError, match="line 5 repeats time .* beyond the solver's tolerance"):
        measure.read_wrdata(write_record(tmp_path, text), ["v(rst)", "v(out)"])


def test_read_wrdata_refuses_a_time_that_goes_back(tmp_path):
    # the second row at 20.002 us printed 10 fs early
    text = REPEAT.replace(" 2.0002000000e-05  1.7759018667e+00", " 2.0001999990e-05  1.7759018667e+00")
    assert text != REPEAT
    with pytest.raises(ValueError, match="line 5: time goes back"):
        measure.read_wrdata(write_record(tmp_path, text), ["v(rst)", "v(out)"])


def write_repeats(path, rows, header=True):
    text = "".join(" " + " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    path.write_text((" time v(rst) v(out)\n" if header else "") + text)


@pytest.mark.parametrize("header", [True, False])
def test_read_wrdata_merges_a_run_of_repeats(tmp_path, header):
    rows = [(1e-6, 1.8, 1.2), (2e-6, 1.8, 1.1), (2e-6, 1.8 + 1e-5, 1.1), (2e-6, 1.8 - 1e-5, 1.1),
            (3e-6, 0.0, 1.0)]
    write_repeats(tmp_path / "run.txt", rows, header)
    data = measure.read_wrdata(tmp_path / "run.txt", ["v(rst)", "v(out)"])
    assert list(data["time"]) == [1e-6, 2e-6, 3e-6]
    assert list(data["v(rst)"]) == [1.8, 1.8, 0.0]


@pytest.mark.parametrize("shift, accepted", [(0.9e-5, True), (1.1e-5, False)])
def test_read_wrdata_repeat_tolerance_is_reltol_of_full_scale(tmp_path, shift, accepted):
    # out sits at 1.1 V on both sides of the repeat, so the repeat may differ by 11 uV
    rows = [(1e-6, 1.8, 1.1), (2e-6, 1.8, 1.1), (2e-6, 1.8, 1.1 + 1.1 * shift), (3e-6, 0.0, 1.1)]
    write_repeats(tmp_path / "run.txt", rows)
    if accepted:
        assert measure.read_wrdata(tmp_path / "run.txt", "v(out)")["time"].size == 3
    else:
        with pytest.raises(ValueError, match="v\\(out\\)"):
            measure.read_wrdata(tmp_path / "run.txt", "v(out)")


@pytest.mark.parametrize("value, accepted", [(1.15, True), (1.25, False), (0.95, False)])
def test_read_wrdata_repeat_must_lie_between_its_neighbours(tmp_path, value, accepted):
    rows = [(1e-6, 1.8, 1.2), (2e-6, 1.8, 1.1), (2e-6, 1.8, value), (3e-6, 0.0, 1.0)]
    write_repeats(tmp_path / "run.txt", rows)
    if accepted:
        assert list(measure.read_wrdata(tmp_path / "run.txt", "v(out)")["v(out)"]) == [1.2, 1.1, 1.0]
    else:
        with pytest.raises(ValueError, match="line 4 repeats time"):
            measure.read_wrdata(tmp_path / "run.txt", "v(out)")


def test_read_wrdata_repeat_leaves_the_measures_strict():
    # a repeated time handed to a measure directly is still refused
    t = grid()
    t[200] = t[199]
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.slope(t, ramp(t), START)


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_truncated.txt",
    "wrdata_token.txt",
    "wrdata_nan.txt",
    "wrdata_scales.txt",
    "no_such_file.txt",
])
def test_read_wrdata_rejects_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, ["v(out)", "v(vint)"])


def test_read_wrdata_rejects_missing_vector():
    with pytest.raises(ValueError, match="v\\(missing\\)"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "v(missing)"])


@pytest.mark.parametrize("names", [["v(out)"], ["v(a)", "v(b)", "v(c)", "v(d)"]])
def test_read_wrdata_rejects_column_count(names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", names)


@pytest.mark.parametrize("names", [None, [], ()])
def test_read_wrdata_rejects_missing_names(names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_single.txt", names)


def test_read_wrdata_rejects_folder():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES, "v(out)")


def test_read_wrdata_rejects_missing_path():
    with pytest.raises(ValueError):
        measure.read_wrdata(None, "v(out)")


# band rms of a transient record

def noise_grid(stop=600e-6, step=5e-9):
    return np.arange(int(round(stop / step))) * step


@pytest.mark.parametrize("amplitude", [1e-5, 2e-5])
def test_band_rms_of_a_sine_inside_the_band(amplitude):
    t = noise_grid()
    v = 1.2 + amplitude * np.sin(2 * math.pi * 1e6 * t)
    rms = measure.band_rms(t, v, 200e3, 1e9, 10e-9, 100e-6)
    assert rms == pytest.approx(amplitude / math.sqrt(2), rel=1e-3, abs=0)


def test_band_rms_leaves_out_a_sine_below_the_band_and_a_drift():
    t = noise_grid()
    v = 1.2 - 1e2 * t + 1e-3 * np.sin(2 * math.pi * 50e3 * t)
    assert measure.band_rms(t, v, 200e3, 1e9, 10e-9, 100e-6) < 1e-6


def test_band_rms_of_white_noise():
    t = noise_grid(step=10e-9)
    v = np.random.default_rng(7).normal(0, 1e-5, t.size)
    expected = 1e-5 * math.sqrt((50e6 - 200e3) / 50e6)
    assert measure.band_rms(t, v, 200e3, 1e9, 10e-9, 100e-6) == pytest.approx(expected, rel=0.02,
                                                                              abs=0)


def test_band_rms_accepts_a_repeated_time_but_not_a_backward_one():
    t = noise_grid()
    v = 1e-5 * np.sin(2 * math.pi * 1e6 * t)
    repeated_t, repeated_v = np.insert(t, 500, t[500]), np.insert(v, 500, v[500])
    assert measure.band_rms(repeated_t, repeated_v, 200e3, 1e9, 10e-9, 100e-6) == pytest.approx(
        1e-5 / math.sqrt(2), rel=1e-3, abs=0)
    backward = t.copy()
    backward[500], backward[501] = backward[501], backward[500]
    with pytest.raises(ValueError):
        measure.band_rms(backward, v, 200e3, 1e9, 10e-9, 100e-6)


@pytest.mark.parametrize("stop, low, high, segment", [
    (150e-6, 200e3, 1e9, 100e-6),
    (600e-6, 10e3, 1e9, 100e-6),
    (600e-6, 1e6, 1e5, 100e-6),
    (600e-6, 200e3, 1e9, 50e-9),
])
def test_band_rms_refuses_a_short_record_or_a_bad_band(stop, low, high, segment):
    t = noise_grid(stop)
    with pytest.raises(ValueError):
        measure.band_rms(t, np.sin(2 * math.pi * 1e6 * t), low, high, 10e-9, segment)


def test_band_rms_refuses_a_garbled_record():
    t = noise_grid()
    v = np.sin(2 * math.pi * 1e6 * t)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.band_rms(t, v, 200e3, 1e9, 10e-9, 100e-6)
    with pytest.raises(ValueError):
        measure.band_rms(t, v[:-1], 200e3, 1e9, 10e-9, 100e-6)


def test_read_wrdata_keeps_a_repeat_on_a_steep_edge(tmp_path):
    # rst moves 62 uV between two points that print as one time, between the values of the
    # rows around them
    data = measure.read_wrdata(write_record(tmp_path, REPEAT_EDGE), ["v(rst)", "v(out)"])
    assert data["time"].size == 7
    assert data["v(rst)"][3] == pytest.approx(0.658032358, abs=1e-12)


def test_read_wrdata_refuses_a_repeat_beyond_the_edge_slope(tmp_path):
    text = REPEAT_EDGE.replace("6.58094928e-01", "6.59094928e-01")
    assert text != REPEAT_EDGE
    with pytest.raises(ValueError, match="line 6 repeats time"):
        measure.read_wrdata(write_record(tmp_path, text), ["v(rst)", "v(out)"])


# printed lines

PRINTED_LINE = re.compile(r"^(\w+) = (\S+)$")


def test_printed_reads_every_line_in_order():
    text = "Doing analysis at TEMP = 27\n  slope_mv = -121.0  \nnote: none\ngain = 0.994\n"
    assert measure.printed(text, PRINTED_LINE) == [("slope_mv", "-121.0"), ("gain", "0.994")]
    assert measure.printed(text, PRINTED_LINE, names=["gain"]) == [("gain", "0.994")]


def test_printed_refuses_a_repeat_unless_told():
    text = "gain = 0.994\nslope_mv = -121.0\ngain = 0.995\n"
    with pytest.raises(ValueError, match="gain is printed twice"):
        measure.printed(text, PRINTED_LINE)
    assert measure.printed(text, PRINTED_LINE, names=["slope_mv"]) == [("slope_mv", "-121.0")]
    assert measure.printed(text, PRINTED_LINE, once=False) == [
        ("gain", "0.994"), ("slope_mv", "-121.0"), ("gain", "0.995")]
