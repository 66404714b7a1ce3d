# Model parameter and deck tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import bench, measure, model  # noqa: E402
from helpers import refuses  # noqa: E402

GROUPS_A = {"u": 390e-9, "0": 390e-9, "1": 780e-9, "2": 1560e-9, "3": 3120e-9}


def neutral():
    """Model parameters with every second-order term off."""
    parameters = {model.group_parameter(group, "a"): value for group, value in GROUPS_A.items()}
    parameters.update({model.group_parameter(group, "b"): value / 4
                       for group, value in GROUPS_A.items()})
    parameters.update({name: 0.0 for name in model.PARAMETERS if name not in parameters})
    parameters.update({
        "i_bench": 1.56e-6, "v_gate_a": 0.82, "v_gate_b": 0.67, "v_slope": 0.14,
        "bench_exponent": 1.0, "tau_gate_a": 2.8e-6, "tau_gate_b": 1.9e-6, "tau_sink": 2.8e-6,
        "v_center": 1.55, "c_int": 51.3e-12, "r_reset": 700.0,
        "gain": 0.994, "offset": -0.571, "r_out": 250.0, "v_supply": 1.8, "i_supply": 200e-6,
        "bench_measured": 1.0, "reset_knee": 1e3, "follower_q": 200e-6, "follower_on": 0.1,
        "follower_knee": 0.08, "trim_low": 0.7, "trim_high": 1.45,
        "comparator_span_gain": 1.0, "comparator_delay": 45e-9})
    parameters["follower_scale"] = model.follower_scale(parameters, 250.0, 25e-6)
    parameters.update(noisy(0.0, 0.0))
    for index, tau in enumerate(model.SLOW_TIMES, 1):
        parameters[f"tau_slow{index}"] = tau
    return parameters


def noisy(current, voltage, base=None):
    """Noise densities equal at every anchor, over base when given."""
    densities = {name: current if "current" in name else voltage
                 for name in model.NOISE_PARAMETERS}
    return dict(base, **densities) if base else densities


PARAMETERS = neutral()

# The harness's bench source adds (vref - iref) / 1 GOhm, about 1 nA, to its 1.56 uA.
BENCH_FACTOR = 1 + (1.8 - 0.82) / 1e9 / 1.56e-6


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, because these figures are in pF and nA."""
    return pytest.approx(expected, rel=rel, abs=abs)


def require_tools():
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the model cannot be checked"


# line and cubic fits

def test_fit_line_recovers_gain_and_offset():
    x = np.linspace(1.25, 1.8, 111)
    gain, offset = model.fit_line(x, 0.994 * x - 0.571)
    assert gain == approx(0.994, rel=1e-9)
    assert offset == approx(-0.571, rel=1e-9)


def test_fit_line_keeps_a_negative_gain():
    x = np.linspace(1.25, 1.8, 111)
    gain, offset = model.fit_line(x, -0.5 * x + 2.0)
    assert gain == approx(-0.5, rel=1e-9)
    assert offset == approx(2.0, rel=1e-9)


@pytest.mark.parametrize("x, y", [
    ([1.0, 1.1], [0.4, 0.5]),
    ([1.0, 1.0, 1.0], [0.4, 0.5, 0.6]),
    ([1.0, 1.1, 1.2], [0.4, float("nan"), 0.6]),
    ([1.0, 1.1, 1.2], [0.4, 0.5]),
    (None, [0.4, 0.5, 0.6]),
])
def test_fit_line_refuses_bad_input(x, y):
    with pytest.raises(ValueError):
        model.fit_line(x, y)


def test_fit_cubic_recovers_each_order():
    x = np.linspace(-0.25, 0.3, 12)
    coefficients = [0.97, 0.994, -7e-4, 6e-4]
    y = sum(value * x ** order for order, value in enumerate(coefficients))
    assert model.fit_cubic(x, y) == approx(coefficients, rel=1e-7)


def test_fit_cubic_refuses_too_few_levels():
    with pytest.raises(ValueError):
        model.fit_cubic([0.0, 0.1, 0.2, 0.3], [1.0, 1.1, 1.2, 1.3])


def test_follower_terms_give_the_local_gain_at_the_center():
    vint = np.linspace(1.25, 1.8, 12)
    level = vint - 1.55
    out = 0.97 + 0.994 * level - 7.5e-4 * level ** 2 - 6.8e-4 * level ** 3
    terms = model.follower_terms(vint, out, 1.55)
    assert terms["gain"] == approx(0.994, rel=1e-9)
    assert terms["offset"] == approx(0.97 - 0.994 * 1.55, rel=1e-9)
    assert terms["follower_square"] == approx(-7.5e-4, rel=1e-6)
    assert terms["follower_cube"] == approx(-6.8e-4, rel=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_current_terms_keep_the_sign_of_each_slope(rising):
    vint = np.linspace(1.25, 1.8, 12)
    level = vint - 1.55
    slope = 3e-4 if rising else -3e-4
    groups = 6.24e-6 * (1 + slope * level)
    leak = -5e-12 + (2e-11 if rising else -2e-11) * level
    terms = model.current_terms(vint, groups + leak, leak, 1.55)
    assert terms["lambda"] == approx(slope, rel=1e-6)
    assert terms["g_leak"] == approx(2e-11 if rising else -2e-11, rel=1e-6)


def test_current_terms_refuse_dead_groups_and_short_sweeps():
    vint = np.linspace(1.25, 1.8, 12)
    with pytest.raises(ValueError):
        model.current_terms(vint, np.full(12, -1e-9), np.zeros(12), 1.55)
    with pytest.raises(ValueError):
        model.current_terms(vint, np.full(11, 6e-6), np.zeros(12), 1.55)


def test_resistance_terms_give_the_secant_and_its_slope():
    vint = np.linspace(1.25, 1.8, 12)
    rest = 0.994 * vint - 0.571
    loaded = rest + 24e-6 * 250 * (1 - 0.018 * (vint - 1.55))
    terms = model.resistance_terms(vint, rest, loaded, 24e-6, 1.55)
    assert terms["r_out"] == approx(250, rel=1e-9)
    assert terms["r_out_slope"] == approx(-0.018, rel=1e-6)


@pytest.mark.parametrize("current, shift", [(0.0, 6e-3), (-24e-6, 6e-3), (24e-6, -6e-3)])
def test_resistance_terms_refuse_no_current_or_a_falling_out(current, shift):
    vint = np.linspace(1.25, 1.8, 12)
    rest = 0.994 * vint - 0.571
    with pytest.raises(ValueError):
        model.resistance_terms(vint, rest, rest + shift, current, 1.55)


# capacitance

def test_capacitance_of_a_known_admittance():
    frequency = 1e4
    admittance = complex(2e-9, 2 * math.pi * frequency * 51.29e-12)
    assert model.capacitance(frequency, admittance) == approx(51.29e-12, rel=1e-12)


def test_capacitance_scales_with_frequency():
    admittance = complex(0, 2 * math.pi * 1e4 * 50e-12)
    assert model.capacitance(2e4, admittance) == approx(25e-12, rel=1e-12)


@pytest.mark.parametrize("frequency, admittance", [
    (1e4, complex(0, -3e-6)),
    (0, complex(0, 3e-6)),
    (1e4, complex(float("nan"), 3e-6)),
    (1e4, None),
    ("garbled", complex(0, 3e-6)),
])
def test_capacitance_refuses_bad_input(frequency, admittance):
    with pytest.raises(ValueError):
        model.capacitance(frequency, admittance)


def test_read_capacitance_takes_the_source_sign():
    assert model.read_capacitance(CASES / "model_capacitance.txt") == approx(
        51.29e-12, rel=1e-8)


@pytest.mark.parametrize("name", ["wrdata_token.txt", "wrdata_empty.txt", "wrdata_pairs.txt",
                                  "no_such_file.txt"])
def test_read_capacitance_refuses_garbled_or_missing_files(name):
    with pytest.raises(ValueError):
        model.read_capacitance(CASES / name)


def test_read_coupling_takes_the_supply_current_into_vint():
    assert model.read_coupling(CASES / "model_coupling.txt") == approx(0.62e-12, rel=1e-7)


def test_read_probe_splits_the_gate_from_out():
    gate, whole = model.read_probe(CASES / "model_probe.txt")
    assert gate == approx(3.9e-12, rel=1e-6)
    assert whole == approx(205.4e-12, rel=1e-6)


def test_read_supply_gain_takes_the_real_part():
    assert model.read_supply_gain(CASES / "model_supply_gain.txt") == approx(3.2e-3,
                                                                                     rel=1e-7)


@pytest.mark.parametrize("reader", [model.read_probe, model.read_supply_gain, model.read_coupling])
@pytest.mark.parametrize("name", ["wrdata_token.txt", "wrdata_truncated.txt", "no_such_file.txt"])
def test_ac_readers_refuse_garbled_or_missing_files(reader, name):
    with pytest.raises(ValueError):
        reader(CASES / name)


LEVELS = len(model.CAPACITANCE_DROPS)
DROPS = np.array(model.CAPACITANCE_DROPS) - model.CENTER_DROP


def cubic_levels(code):
    terms = [51.26e-12 + 8e-15 * (code - 7), -250e-15 + 0.2e-15 * (code - 7),
             -140e-15 + 23e-15 * (code - 7), -920e-15 + 54e-15 * (code - 7)]
    return list(sum(value * DROPS ** order for order, value in enumerate(terms)))


def test_capacitance_parameters_fit_each_term_and_its_code_step():
    terms = model.capacitance_parameters({code: cubic_levels(code)
                                          for code in model.CAPACITANCE_CODES})
    assert terms["c_int"] == approx(51.26e-12, rel=1e-9)
    assert terms["c_code"] == approx(8e-15, rel=1e-6)
    assert terms["c_volt"] == approx(-250e-15, rel=1e-6)
    assert terms["c_volt_code"] == approx(0.2e-15, rel=1e-4)
    assert terms["c_volt2"] == approx(-140e-15, rel=1e-6)
    assert terms["c_volt2_code"] == approx(23e-15, rel=1e-6)
    assert terms["c_volt3"] == approx(-920e-15, rel=1e-6)
    assert terms["c_volt3_code"] == approx(54e-15, rel=1e-6)


def test_capacitance_parameters_keep_the_sign_of_the_code_term():
    rising = model.capacitance_parameters({0: [51.2e-12] * LEVELS, 7: [51.3e-12] * LEVELS,
                                           15: [51.35e-12] * LEVELS})
    falling = model.capacitance_parameters({0: [51.35e-12] * LEVELS, 7: [51.3e-12] * LEVELS,
                                            15: [51.2e-12] * LEVELS})
    assert rising["c_code"] == approx(10e-15)
    assert falling["c_code"] == approx(-10e-15)


def test_capacitance_parameters_fit_only_the_masked_levels():
    levels = {code: cubic_levels(code) for code in model.CAPACITANCE_CODES}
    for code in levels:
        levels[code][-1] += 50e-15
    mask = np.arange(LEVELS) < LEVELS - 1
    assert model.capacitance_parameters(levels, mask)["c_volt"] == approx(-250e-15,
                                                                                  rel=1e-6)
    assert model.capacitance_parameters(levels)["c_volt"] != approx(-250e-15, rel=1e-3)


def test_capacitance_parameters_refuse_a_missing_level():
    with pytest.raises(ValueError):
        model.capacitance_parameters({0: [51e-12] * LEVELS, 7: [51e-12] * (LEVELS - 1),
                                      15: [51e-12] * LEVELS})


def test_swing_levels_reach_one_level_past_the_swing():
    mask = model.swing_levels(0.43)
    assert list(np.array(model.CAPACITANCE_DROPS)[mask]) == approx(
        [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45])
    assert np.count_nonzero(model.swing_levels(5.0)) == LEVELS


@pytest.mark.parametrize("swing", [0.1, 0.0, -0.4, "garbled"])
def test_swing_levels_refuse_a_short_or_bad_swing(swing):
    with pytest.raises(ValueError):
        model.swing_levels(swing)


def test_row_swing_uses_the_center_capacitance():
    levels = [50e-12] * LEVELS
    assert model.row_swing(6.25e-6, levels) == approx(0.5, rel=1e-12)
    assert model.row_swing(3.125e-6, [100e-12] * LEVELS) == approx(0.125, rel=1e-12)
    with pytest.raises(ValueError):
        model.row_swing(6.25e-6, levels[:-1])


# slow branches and drag

SPECTRUM = np.logspace(3, math.log10(2e6), 34)


def lorentz(frequency, tau):
    return 1 / (1 + (2 * math.pi * frequency * tau) ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_branches_recover_each_branch_and_its_sign(sign):
    branches = [3e-15, -4e-15, sign * 21e-15, 3.5e-15]
    full = 51.32e-12 + sum(value * lorentz(SPECTRUM, tau)
                           for value, tau in zip(branches, model.SLOW_TIMES))
    empty = 51.20e-12 + sum(value / 256 * lorentz(SPECTRUM, tau)
                            for value, tau in zip(branches, model.SLOW_TIMES))
    assert model.slow_branches(SPECTRUM, full, empty) == approx(branches, rel=1e-6)


def test_slow_branches_refuse_short_or_unequal_spectra():
    with pytest.raises(ValueError):
        model.slow_branches(SPECTRUM[:6], np.ones(6), np.ones(6))
    with pytest.raises(ValueError):
        model.slow_branches(SPECTRUM, np.ones(34), np.ones(33))
    with pytest.raises(ValueError):
        model.slow_branches(SPECTRUM[::-1], np.ones(34), np.ones(34))


def write_transfer(path, gains, floor=0.994):
    frequency = np.logspace(3, 6, 31)
    omega = 2 * math.pi * frequency
    transfer = floor * (1 - 1j * omega * 0.3e-9)
    transfer = transfer + sum(1j * omega * gain / (1 + 1j * omega * tau)
                              for gain, tau in zip(gains, model.SLOW_TIMES))
    rows = "\n".join(f" {f:.9e} {h.real:.12e} {h.imag:.12e}" for f, h in zip(frequency, transfer))
    path.write_text(" frequency v(out) v(out)\n" + rows + "\n")


@pytest.mark.parametrize("gains", [[0.01e-9, -0.04e-9, 0.55e-9, -0.11e-9],
                                   [0.0, 0.16e-9, -0.48e-9, -0.47e-9]])
def test_drag_terms_recover_each_gain(tmp_path, gains):
    write_transfer(tmp_path / "drag.dat", gains)
    assert model.drag_terms(tmp_path / "drag.dat") == approx(gains, abs=2e-12)


def test_drag_terms_refuse_an_out_that_does_not_follow(tmp_path):
    write_transfer(tmp_path / "drag.dat", [0, 0, 0, 0], floor=0.1)
    with pytest.raises(ValueError):
        model.drag_terms(tmp_path / "drag.dat")


@pytest.mark.parametrize("name", ["wrdata_token.txt", "wrdata_pairs.txt", "no_such_file.txt"])
def test_drag_terms_refuse_garbled_or_missing_files(name):
    with pytest.raises(ValueError):
        model.drag_terms(CASES / name)


# group currents and printed records

def unit_printed():
    return model.read_printed((CASES / "model_unit.log").read_text(), model.unit_names())


def test_unit_parameters_scale_each_group_to_the_nominal_bench_current():
    units = model.unit_parameters(unit_printed(), 1.8)
    nominal = 1.56e-6 + (1.8 - 0.82) / 1e9
    assert units["i_u_a"] == approx(390.4e-9 * 1.56e-6 / nominal, rel=1e-9)
    assert units["i_b3_a"] == approx(3120e-9 * 1.56e-6 / nominal, rel=1e-9)
    nominal_b = 1.56e-6 + (1.8 - 0.67) / 1e9
    assert units["i_u_b"] == approx(97.6e-9 * 1.56e-6 / nominal_b, rel=1e-9)
    assert units["sum_error_a_pct"] == approx(0, abs=1e-9)
    assert units["i_leak"] == approx(-5e-12, rel=1e-9)


def test_unit_parameters_take_the_bench_current_law():
    units = model.unit_parameters(unit_printed(), 1.8)
    low = 1.56e-6 * 0.9 + (1.8 - 0.80) / 1e9
    high = 1.56e-6 * 1.1 + (1.8 - 0.84) / 1e9
    slope = 0.04 / math.log(high / low)
    assert units["bench_exponent"] == approx(1.0, rel=1e-9)
    assert units["v_slope"] == approx(slope, rel=1e-9)
    nominal = 1.56e-6 + (1.8 - 0.82) / 1e9
    assert units["v_gate_a"] == approx(0.82 - slope * math.log(nominal / 1.56e-6), rel=1e-9)
    assert units["bench_measured"] == approx(nominal / 1.56e-6, rel=1e-12)
    assert units["i_supply"] == approx(204e-6, rel=1e-12)
    assert units["r_reset"] == approx(800, rel=1e-9)


def test_unit_parameters_show_a_doubled_group():
    printed = unit_printed()
    printed["group_2_a"] += 1560e-9
    units = model.unit_parameters(printed, 1.8)
    assert units["i_b2_a"] == approx(2 * 1560e-9 * 1.56e-6 / (1.56e-6 + 0.98e-9),
                                            rel=1e-9)
    assert units["sum_error_a_pct"] == approx(100 * 1560 / 6240.4, rel=1e-6)


@pytest.mark.parametrize("name", ["group_1_b", "all_a", "reset_current", "supply_current"])
def test_unit_parameters_refuse_a_reversed_current(name):
    printed = unit_printed()
    printed[name] = -abs(printed[name]) - 1e-6
    with pytest.raises(ValueError):
        model.unit_parameters(printed, 1.8)


def test_unit_parameters_refuse_a_missing_record():
    printed = unit_printed()
    del printed["bench_110"]
    with pytest.raises(ValueError):
        model.unit_parameters(printed, 1.8)


def test_bench_current_adds_the_parallel_resistance():
    assert model.bench_current(0.9, 1.8, 0.8) == approx(1.404e-6 + 1e-9, rel=1e-12)


def test_read_printed_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        model.read_printed((CASES / "model_unit_garbled.log").read_text(), model.unit_names())


def test_read_printed_refuses_a_missing_record():
    with pytest.raises(ValueError):
        model.read_printed((CASES / "model_unit.log").read_text(),
                           model.unit_names() + ["group_4_a"])


def test_read_printed_refuses_a_repeated_record():
    text = (CASES / "model_unit.log").read_text()
    with pytest.raises(ValueError):
        model.read_printed(text + "none_a = 3.9e-07\n", model.unit_names())


def test_level_values_put_the_levels_in_order():
    printed = {f"level_{index}_{key}": index * 1e-9 + offset
               for index in range(LEVELS)
               for key, offset in zip(model.LEVEL_KEYS, (0.0, 6e-6, 1.5e-6))}
    values = model.level_values(printed, 1.8)
    assert values["vint"] == approx(1.8 - np.array(model.CAPACITANCE_DROPS))
    assert values["all_a"][3] == approx(6e-6 + 3e-9)
    del printed["level_5_all_b"]
    with pytest.raises(ValueError):
        model.level_values(printed, 1.8)


def test_follower_values_refuse_a_missing_level():
    printed = {name: 1.0 for name in model.follower_names()}
    assert model.follower_values(printed, 1.8)["loaded"].size == LEVELS
    del printed["follower_0_loaded"]
    with pytest.raises(ValueError):
        model.follower_values(printed, 1.8)


@pytest.mark.parametrize("line", ["Error: no such vector vhold#branch",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "run simulation(s) aborted"])
def test_simulator_error_finds_a_failed_run(line):
    log = (CASES / "model_unit.log").read_text() + line + "\n"
    assert model.simulator_error(log) == line


def test_simulator_error_passes_a_clean_log():
    assert model.simulator_error((CASES / "model_unit.log").read_text()) is None


# responses after a range change

def exponential(tau, start=1e-6, stop=31e-6, before=6.24e-6, after=1.56e-6):
    t = np.linspace(0, stop, 30001)
    y = np.where(t < start, before, after + (before - after) * np.exp(-(t - start) / tau))
    return t, y


def test_response_times_of_a_first_order_step():
    t, y = exponential(2.8e-6)
    area, mean = model.response_times(t, y, 1e-6, 31e-6)
    assert area == approx(2.8e-6, rel=2e-3)
    assert mean == approx(2.8e-6, rel=2e-3)


def test_response_times_add_the_lags_of_a_cascade():
    t = np.linspace(0, 60e-6, 60001)
    first, second = 1.9e-6, 2.8e-6
    decay = (first * np.exp(-t / first) - second * np.exp(-t / second)) / (first - second)
    y = 200e-6 + 60e-6 * (np.exp(-t / first) - decay)
    _, mean = model.response_times(t, y, 0.0, 60e-6)
    assert mean == approx(first + second, rel=2e-3)


def test_response_times_refuse_a_window_outside_or_a_flat_record():
    t, y = exponential(2e-6)
    with pytest.raises(ValueError):
        model.response_times(t, y, 1e-6, 40e-6)
    with pytest.raises(ValueError):
        model.response_times(t, np.full(t.size, 1e-6), 1e-6, 31e-6)


@pytest.mark.parametrize("before, after", [(6.24e-6, 1.56e-6), (1.56e-6, 6.24e-6)])
def test_settling_lag_of_a_first_order_step_either_way(before, after):
    t, y = exponential(1.9e-6, before=before, after=after)
    assert model.settling_lag(t, y, 1e-6, 31e-6, 0.0025) == approx(1.9e-6, rel=5e-3)


def test_settling_lag_refuses_a_step_inside_its_band():
    t, y = exponential(1.9e-6, before=1.5601e-6, after=1.56e-6)
    with pytest.raises(ValueError):
        model.settling_lag(t, y, 1e-6, 31e-6, 0.0025)


def write_injection(path, charge, steady=6.24e-6, delay=2e-9):
    t = np.arange(0.9e-6, 1.4e-6, 0.02e-9)
    fall = 1e-6
    rst = np.where(t < fall, 1.8, 1.8 * np.clip(1 - (t - fall) / 1e-9, 0, 1))
    drawn = steady * (t > fall + delay)
    pulse = (t > fall) & (t <= fall + 5e-9)
    drawn = drawn - charge / 5e-9 * pulse
    rows = "\n".join(f" {a:.12e} {b:.9e} {-c:.12e}" for a, b, c in zip(t, rst, drawn))
    path.write_text(" time v(rst) i(vhold)\n" + rows + "\n")


@pytest.mark.parametrize("charge", [33e-15, -20e-15])
def test_injected_charge_counts_the_late_current_too(tmp_path, charge):
    write_injection(tmp_path / "injection.dat", charge)

    # rst crosses half its level 0.5 ns into its edge, and the array starts 1.5 ns later
    expected = charge + 6.24e-6 * 1.5e-9
    assert model.injected_charge(tmp_path / "injection.dat") == approx(expected, rel=0.01)


def test_injected_charge_refuses_a_short_record(tmp_path):
    write_injection(tmp_path / "injection.dat", 33e-15)
    lines = (tmp_path / "injection.dat").read_text().splitlines()
    (tmp_path / "injection.dat").write_text("\n".join(lines[:10000]) + "\n")
    with pytest.raises(ValueError):
        model.injected_charge(tmp_path / "injection.dat")


# noise

def shaped(frequency, a, b, pole):
    return np.sqrt((a / frequency ** 2 + b) / (1 + (frequency / pole) ** 2))


def test_noise_shape_recovers_its_terms():
    frequency = np.logspace(5, math.log10(2e9), 241)
    density = shaped(frequency, 2.8e-5, 1.15e-17, 3.2e6)
    shape = model.noise_shape(frequency, density)
    assert shape["a"] == approx(2.8e-5, rel=0.03)
    assert shape["b"] == approx(1.15e-17, rel=0.05)
    assert shape["pole"] == approx(3.2e6, rel=0.03)


def test_noise_shape_refuses_a_dead_or_short_density():
    frequency = np.logspace(5, math.log10(2e9), 241)
    with pytest.raises(ValueError):
        model.noise_shape(frequency, np.zeros(241))
    with pytest.raises(ValueError):
        model.noise_shape(frequency[:5], shaped(frequency[:5], 2.8e-5, 1e-17, 3e6))


def test_noise_sources_of_a_known_shape():
    current, voltage = model.noise_sources({"a": 2.8e-5, "b": 1.15e-17, "pole": 3.2e6},
                                           51.3e-12, 0.994)
    assert current == approx(2 * math.pi * 51.3e-12 * math.sqrt(2.8e-5) / 0.994, rel=1e-12)
    assert voltage == approx(math.sqrt(1.15e-17), rel=1e-12)
    with pytest.raises(ValueError):
        model.noise_sources({"a": 1e-5, "b": 1e-17}, -51e-12, 0.994)


def test_noise_parameters_keep_each_anchor_apart():
    shapes = {(name, code): {"a": (code + 1) * (4 if name == "b" else 1) * 1e-6,
                             "b": (code + 2) * 1e-18, "pole": 3e6}
              for name in model.RANGES for code in model.NOISE_CODES}
    capacitances = {code: 50e-12 + code * 1e-14 for code in model.NOISE_CODES}
    result = model.noise_parameters(shapes, capacitances, 1.0)
    assert set(result) == set(model.NOISE_PARAMETERS)
    assert result["noise_current_b7"] == approx(
        2 * math.pi * capacitances[7] * math.sqrt(32e-6), rel=1e-12)
    assert result["noise_voltage_a15"] == approx(math.sqrt(17e-18), rel=1e-12)
    assert result["noise_voltage_b0"] == approx(math.sqrt(2e-18), rel=1e-12)
    del shapes[("b", 7)]
    with pytest.raises(ValueError):
        model.noise_parameters(shapes, capacitances, 1.0)


def test_check_hold_refuses_a_dead_or_misplaced_hold():
    model.check_hold(6.2e-6, -1.2e-3, 6.24e-6)
    with pytest.raises(ValueError):
        model.check_hold(1e-9, 0, 6.24e-6)
    with pytest.raises(ValueError):
        model.check_hold(6.2e-6, 25e-3, 6.24e-6)


# decks and netlists

def test_blocks_subckt_drops_only_the_drive():
    top = model.TOP.read_text()
    text, ports = model.blocks_subckt(top)
    assert not [line for line in text.splitlines() if line.split()[-1:] == [model.DRIVE_NAME]]
    assert "zebline_core" in text and "zebline_buffer" in text
    assert "Cw_vint vint vss" in text
    for net in ("ion_n_u", "ion_n_3", "dmp_n_2", "rst_n", "rng_q", "rng_qn"):
        assert net in ports
    assert ports[:11] == model.subckt_text(top, "zebline").split()[2:13]


def test_blocks_subckt_refuses_a_top_without_its_drive():
    top = model.subckt_text(model.TOP.read_text(), "zebline")
    without = "\n".join(line for line in top.splitlines() if not line.startswith("Xdrive"))
    with pytest.raises(ValueError):
        model.blocks_subckt(without)


def test_subckt_text_refuses_a_missing_subckt():
    with pytest.raises(ValueError):
        model.subckt_text(model.TOP.read_text(), "zebline_missing")


def test_harness_refuses_a_second_include():
    harness = model.harness_text() + ".include ../cells/zebline.spice\n"
    with pytest.raises(ValueError):
        model.harness_with(".subckt zebline\n.ends zebline\n", harness)


def test_dark_frame_deck_replaces_its_harness():
    deck = model.dark_frame_deck("* harness\n", [".include header.spice"],
                                 model.DARK_FRAME.read_text())
    assert ".include harness.spice" not in deck
    assert "* harness" in deck and "set num_threads=1" in deck
    with pytest.raises(ValueError):
        model.dark_frame_deck("* harness\n", [], "Title\n.control\n.endc\n.end\n")


def test_injection_deck_holds_vint_at_the_reset_level():
    deck = model.injection_deck("Title", "* harness\n", [], 15, "injection_15.dat")
    assert "Vhold vint 0 dc {vdd}" in deck
    assert "wrdata injection_15.dat v(rst) i(vhold)" in deck
    assert re.search(r"(?m)^tran 0\.1n \S+ 0 1n$", deck)


def test_header_vdd():
    assert model.header_vdd("* ss\n.temp -40\n.param vdd=1.62\n") == approx(1.62)
    with pytest.raises(ValueError):
        model.header_vdd("* ss\n.temp -40\n")


def test_model_subckt_refuses_a_missing_or_garbled_parameter():
    with pytest.raises(ValueError):
        model.model_subckt({key: value for key, value in PARAMETERS.items() if key != "gain"})
    with pytest.raises(ValueError):
        model.model_subckt(dict(PARAMETERS, c_int=float("nan")))
    with pytest.raises(ValueError):
        model.model_subckt(dict(PARAMETERS, noise_voltage_a7=-1e-9))


def test_model_subckt_adds_its_seeded_noise_only_when_asked():
    text = model.model_subckt(noisy(1.7e-12, 3.4e-9, PARAMETERS))
    assert f"trrandom(2 {model.NOISE_STEP:g} {model.NOISE_DELAY:g} 1 0)" in text
    assert f"out vint t0 t1 t2 t3 t4 t5 t6 t7 noise {model.MODEL_NAME}" in text
    assert "noise_current_b7=1.7e-12" in text and "noise_voltage_a0=3.4e-09" in text
    quiet = model.model_subckt(PARAMETERS, noise=False, name="zebline_quiet")
    assert "trrandom" not in quiet and f"t7 vss {model.MODEL_NAME}" in quiet
    assert quiet.splitlines()[0].split()[1] == "zebline_quiet"
    plain = {key: value for key, value in PARAMETERS.items()
             if key not in model.NOISE_PARAMETERS}
    model.model_subckt(plain, noise=False)
    with pytest.raises(ValueError):
        model.model_subckt(plain)


def test_steering_of_code_7():
    levels = model.steering(7)
    assert [levels[f"ion_n_{group}"] for group in model.GROUPS] == [0, 0, 0, 0, 1]
    assert [levels[f"dmp_n_{group}"] for group in model.GROUPS] == [1, 1, 1, 1, 0]
    reset = model.steering(7, reset=True)
    assert all(reset[f"ion_n_{group}"] == 1 for group in model.GROUPS)


def test_steer_groups_takes_one_group_alone():
    levels = model.steer_groups(["2"])
    assert [levels[f"ion_n_{group}"] for group in model.GROUPS] == [1, 1, 1, 0, 1]
    with pytest.raises(ValueError):
        model.steer_groups(["4"])


def test_drive_fault_applies_to_a_copy(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    patch = ROOT / "tests" / "faults" / "drive_swap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    drive = (tmp_path / "cells" / "zebline_drive.spice").read_text()
    assert "XM22p ia2 b3 vdd" in drive and "XM32p ia3 b2 vdd" in drive
    assert "XM2ip bb2 b3 vdd" in drive and "XM3ip bb3 b2 vdd" in drive
    assert (ROOT / "cells" / "zebline_drive.spice").read_text() != drive


# row records

def write_row(path, swing, high=1.8, level=1.2, bow=0.0, repeat=False):
    t = np.arange(0, 5.5e-6 + 0.5e-9, 2e-9)
    rst = np.where((t >= 1e-6) & (t < 5e-6), 0.0, high)
    ramp = np.clip(t - 1e-6, 0, 4e-6) / 4e-6
    out = level - swing * ramp + bow * 4 * ramp * (1 - ramp)
    supply = np.where(t < 1e-6, 211e-6, 180e-6)
    rows = [f" {a:.12e} {b:.9e} {c:.12e} {-d:.9e}" for a, b, c, d in zip(t, rst, out, supply)]
    if repeat:
        rows.insert(1000, rows[1000])
    path.write_text(" time v(rst) v(out) i(vdd)\n" + "\n".join(rows) + "\n")


def test_row_slope_of_a_code_7_row(tmp_path):
    write_row(tmp_path / "row.dat", bench.nominal_swing(7))
    expected = -bench.nominal_swing(7) / 4e-6
    assert model.row_slope(tmp_path / "row.dat", 7) == approx(expected, rel=1e-6)


def test_row_slope_of_a_row_with_more_units(tmp_path):
    write_row(tmp_path / "row.dat", 1.6 * bench.nominal_swing(7))
    with pytest.raises(ValueError):
        model.row_slope(tmp_path / "row.dat", 7)
    expected = -1.6 * bench.nominal_swing(7) / 4e-6
    assert model.row_slope(tmp_path / "row.dat", 7, bounded=False) == approx(expected,
                                                                                     rel=1e-6)


@pytest.mark.parametrize("bounded", [True, False])
@pytest.mark.parametrize("share", [0.0, 0.4])
def test_row_slope_refuses_a_dead_row(tmp_path, bounded, share):
    write_row(tmp_path / "row.dat", share * bench.nominal_swing(7))
    with pytest.raises(ValueError):
        model.row_slope(tmp_path / "row.dat", 7, bounded=bounded)


@pytest.mark.parametrize("name", ["wrdata_token.txt", "wrdata_truncated.txt", "no_such_file.txt"])
def test_row_slope_refuses_a_garbled_or_missing_record(name):
    with pytest.raises(ValueError):
        model.row_slope(CASES / name, 7)


def test_read_record_drops_a_repeated_time_but_not_a_backward_one(tmp_path):
    write_row(tmp_path / "row.dat", 0.5, repeat=True)
    data = model.read_record(tmp_path / "row.dat", ["v(rst)", "v(out)"])
    assert np.all(np.diff(data["time"]) > 0)
    lines = (tmp_path / "row.dat").read_text().splitlines()
    lines[500], lines[501] = lines[501], lines[500]
    (tmp_path / "row.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.read_record(tmp_path / "row.dat", ["v(rst)", "v(out)"])


@pytest.mark.parametrize("bow", [60e-6, -60e-6])
def test_row_figures_of_a_bowed_row(tmp_path, bow):
    write_row(tmp_path / "row.dat", 0.5, bow=bow)
    figures = model.row_figures(tmp_path / "row.dat", 15)

    # the bow peaks mid-ramp, and rst crosses half its level 1 ns before the ramp starts
    ramp = (0.4e-6 - 1e-9) / 4e-6
    assert figures["inl"] == approx(abs(bow) * (1 - 4 * 0.1 * 0.9), rel=2e-3)
    assert figures["early"] == approx(1.2 - 0.5 * ramp + bow * 4 * ramp * (1 - ramp), abs=1e-7)
    assert figures["start"] == approx(1.2, abs=1e-9)
    assert figures["supply"] == approx(180e-6, rel=1e-9)


def test_row_figures_refuse_a_half_swing(tmp_path):
    write_row(tmp_path / "row.dat", 0.2)
    with pytest.raises(ValueError):
        model.row_figures(tmp_path / "row.dat", 15)


@pytest.mark.parametrize("shift", [0.16e-3, -0.16e-3])
def test_step_response_keeps_its_sign(tmp_path, shift):
    write_row(tmp_path / "flat.dat", 0.5)
    write_row(tmp_path / "step.dat", 0.5, level=1.2 + shift)
    assert model.step_response(tmp_path / "flat.dat", tmp_path / "step.dat") == approx(
        shift, rel=1e-6)


# the model itself

def run_model(folder, parameters, code=15, range_b=False, edit=None, rows=1, noise=False,
              file=model.ROW_FILE):
    require_tools()
    osdi = model.compile_model(folder / "zebline.osdi")
    harness = model.harness_with(model.model_dut(parameters, noise=noise),
                                 model.harness_text())
    deck = model.row_deck("Zebline model test row", harness, [".param vdd=1.8"], code=code,
                          range_b=range_b, osdi=osdi, rows=rows, file=file,
                          seed=model.NOISE_SEED if noise else None)
    if edit:
        deck = edit(deck)
    model.run_ngspice(folder, "row.spice", deck)
    return model.read_record(folder / file, ["v(rst)", "v(out)", "i(vdd)"])


def slope_and_fall(data, index=0):
    falls, _ = bench.reset_edges(data)
    return measure.slope(data["time"], data["v(out)"], falls[index]), falls[index]


def group_sum(parameters, code, name="a"):
    groups = ["u"] + [str(bit) for bit in range(4) if code >> bit & 1]
    return sum(parameters[model.group_parameter(group, name)] for group in groups)


@pytest.mark.parametrize("code, range_b", [(7, False), (0, True), (15, False)])
def test_model_row_follows_its_equation(tmp_path, code, range_b):
    data = run_model(tmp_path, PARAMETERS, code, range_b)
    slope, fall = slope_and_fall(data)
    current = group_sum(PARAMETERS, code, "b" if range_b else "a") * BENCH_FACTOR
    expected = -PARAMETERS["gain"] * current / PARAMETERS["c_int"]
    assert slope == approx(expected, rel=2e-4)

    # reset holds vint at vdd, so out sits at the follower line, less the extra sink current
    before = bench.value_at(data["time"], data["v(out)"], fall - 20e-9)
    factor = 1 + (1.8 - (0.67 if range_b else 0.82)) / 1e9 / 1.56e-6
    sink = PARAMETERS["r_out"] * PARAMETERS["i_supply"] * (factor - 1)
    assert before == approx(PARAMETERS["gain"] * 1.8 + PARAMETERS["offset"] - sink, abs=1e-6)


def test_model_sums_the_measured_groups(tmp_path):
    swapped = dict(PARAMETERS, i_b2_a=PARAMETERS["i_b3_a"], i_b3_a=PARAMETERS["i_b2_a"])
    slope, _ = slope_and_fall(run_model(tmp_path, swapped, code=4))
    expected = -PARAMETERS["gain"] * (390e-9 + 3120e-9) * BENCH_FACTOR / PARAMETERS["c_int"]
    assert slope == approx(expected, rel=2e-4)


def test_model_scales_with_the_bench_current(tmp_path):
    def low(deck):
        return deck.replace(".param bench_current=1.56u", ".param bench_current=1.404u")

    slope, _ = slope_and_fall(run_model(tmp_path, PARAMETERS, code=15, edit=low))
    factor = 1 + (1.8 - 0.82) / 1e9 / 1.404e-6
    expected = -PARAMETERS["gain"] * 6240e-9 * 0.9 * factor / PARAMETERS["c_int"]
    assert slope == approx(expected, rel=2e-3)


def test_model_code_term_slows_the_higher_codes(tmp_path):
    loaded = dict(PARAMETERS, c_code=50e-15)
    slope, _ = slope_and_fall(run_model(tmp_path, loaded, 15))
    expected = -loaded["gain"] * 6240e-9 * BENCH_FACTOR / (loaded["c_int"] + 8 * 50e-15)
    assert slope == approx(expected, rel=2e-4)


@pytest.mark.parametrize("terms", [{"c_volt": -0.28e-12}, {"c_volt_code": -0.035e-12}])
def test_model_voltage_term_bends_the_ramp(tmp_path, terms):
    c_volt = -0.28e-12
    data = run_model(tmp_path, dict(PARAMETERS, **terms), 15)
    _, fall = slope_and_fall(data)
    inl = measure.inl(data["time"], data["v(out)"], fall)

    # integrate dv/dt = I / C(v) for the same row
    current = 6240e-9 * BENCH_FACTOR
    t = np.linspace(0, 4e-6, 40001)
    drop = np.zeros_like(t)
    for index in range(1, t.size):
        capacitance = PARAMETERS["c_int"] + c_volt * (drop[index - 1] - model.CENTER_DROP)
        drop[index] = drop[index - 1] + current / capacitance * (t[index] - t[index - 1])
    out = PARAMETERS["gain"] * (1.8 - drop)
    expected = measure.inl(t, out, 0.0)
    assert expected > 50e-6
    assert inl == approx(expected, rel=0.05)

    # the bow must point the same way
    def bow(times, values, start):
        ends = [np.interp(start + edge, times, values) for edge in (0.4e-6, 3.6e-6)]
        return np.interp(start + 2e-6, times, values) - 0.5 * sum(ends)

    assert np.sign(bow(data["time"], data["v(out)"], fall)) == np.sign(bow(t, out, 0.0))


@pytest.mark.parametrize("sign", [1, -1])
def test_model_slow_branch_changes_the_start_of_the_ramp(tmp_path, sign):
    branch = sign * 40e-15
    plain = run_model(tmp_path, PARAMETERS, 15, file="plain.dat")
    slowed = run_model(tmp_path, dict(PARAMETERS, c_slow3_a=branch), 15, file="slowed.dat")

    # the branch lets the ramp run faster at first by its capacitance, then catches up
    tau = model.SLOW_TIMES[2]
    slope = 6240e-9 * BENCH_FACTOR / PARAMETERS["c_int"]
    for time in (1e-6, 3e-6):
        difference = (bench.value_at(slowed["time"], slowed["v(out)"], 1e-6 + time)
                      - bench.value_at(plain["time"], plain["v(out)"], 1e-6 + time))
        expected = -PARAMETERS["gain"] * branch / PARAMETERS["c_int"] * slope * tau * (
            1 - math.exp(-time / tau))
        assert difference == approx(expected, rel=0.05)


def test_model_drag_moves_out_with_the_slope(tmp_path):
    gain = 1e-9
    plain = run_model(tmp_path, PARAMETERS, 15, file="plain.dat")
    dragged = run_model(tmp_path, dict(PARAMETERS, k_slow3_a0=gain, k_slow3_a15=gain), 15,
                        file="dragged.dat")
    tau = model.SLOW_TIMES[2]
    slope = 6240e-9 * BENCH_FACTOR / PARAMETERS["c_int"]
    for time in (1e-6, 3e-6):
        difference = (bench.value_at(dragged["time"], dragged["v(out)"], 1e-6 + time)
                      - bench.value_at(plain["time"], plain["v(out)"], 1e-6 + time))
        assert difference == approx(-gain * slope * (1 - math.exp(-time / tau)),
                                           rel=0.05)


def test_model_output_resistance_lags_the_ramp(tmp_path):
    plain = run_model(tmp_path, dict(PARAMETERS, r_out=1.0), 15, file="plain.dat")
    lagging = run_model(tmp_path, PARAMETERS, 15, file="lagging.dat")
    slope = PARAMETERS["gain"] * 6240e-9 * BENCH_FACTOR / PARAMETERS["c_int"]
    difference = (bench.value_at(lagging["time"], lagging["v(out)"], 1.4e-6)
                  - bench.value_at(plain["time"], plain["v(out)"], 1.4e-6))
    assert difference == approx((250 - 1) * 200e-12 * slope, rel=0.01)


def test_model_injection_lifts_the_ramp(tmp_path):
    plain = run_model(tmp_path, PARAMETERS, 15, file="plain.dat")
    lifted = run_model(tmp_path, dict(PARAMETERS, q_inject_0=20e-15, q_inject_15=50e-15), 15,
                       file="lifted.dat")
    difference = (bench.value_at(lifted["time"], lifted["v(out)"], 1.5e-6)
                  - bench.value_at(plain["time"], plain["v(out)"], 1.5e-6))
    assert difference == approx(PARAMETERS["gain"] * 50e-15 / PARAMETERS["c_int"],
                                       rel=0.02)


def test_model_couples_a_supply_step(tmp_path):
    coupled = dict(PARAMETERS, c_supply=0.62e-12, k_supply=3e-3)

    def step(deck):
        return deck.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 PWL(0 {vdd} 3u {vdd} 3.001u {vdd+0.01})")

    flat = run_model(tmp_path, coupled, 15, file="flat.dat")
    stepped = run_model(tmp_path, coupled, 15, edit=step, file="step.dat")
    difference = (bench.value_at(stepped["time"], stepped["v(out)"], 4e-6)
                  - bench.value_at(flat["time"], flat["v(out)"], 4e-6))
    expected = 0.01 * (PARAMETERS["gain"] * 0.62e-12 / PARAMETERS["c_int"] + 3e-3)
    assert difference == approx(expected, rel=0.02)


def test_model_draws_the_sink_and_the_dumped_groups_from_the_supply(tmp_path):
    data = run_model(tmp_path, PARAMETERS, 7)
    _, fall = slope_and_fall(data)
    supply = -data["i(vdd)"]

    # in reset every group is dumped, and during the ramp the load discharges into out
    in_reset = bench.value_at(data["time"], supply, fall - 0.1e-6)
    assert in_reset == approx((200e-6 + 6240e-9) * BENCH_FACTOR, rel=2e-5)
    during = bench.value_at(data["time"], supply, fall + 2e-6)
    dumped = (6240e-9 - group_sum(PARAMETERS, 7)) * BENCH_FACTOR
    load = 200e-12 * PARAMETERS["gain"] * group_sum(PARAMETERS, 7) * BENCH_FACTOR / PARAMETERS[
        "c_int"]
    assert during == approx(200e-6 * BENCH_FACTOR + dumped - load, rel=2e-5)


def range_change(deck):
    deck = deck.replace("Vrng rng_source 0 {0}", "Vrng rng_source 0 PWL(0 0 6u 0 6.001u {vdd})")
    deck = deck.replace("PULSE({vdd} 0 1u 1n 1n 4u 5u)",
                        "PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0 "
                        "12u 0 12.001u {vdd} 40u {vdd} 40.001u 0 44u 0 44.001u {vdd})")
    return re.sub(r"(?m)^tran 2n \S+ 0 10n$", "tran 2n 45e-6 0 10n", deck)


def test_model_takes_a_range_change_over_its_gate_line(tmp_path):
    data = run_model(tmp_path, PARAMETERS, 15, edit=range_change)
    slopes = [slope_and_fall(data, index)[0] for index in range(3)]
    range_a = -PARAMETERS["gain"] * 6240e-9 * BENCH_FACTOR / PARAMETERS["c_int"]
    assert slopes[0] == approx(range_a, rel=2e-4)
    assert slopes[2] == approx(range_a / 4, rel=2e-4)

    # The row 2 us after the change fits the integral of a current that moves from range A's
    # to range B's with the gate line's time constant.
    t = np.linspace(8e-6, 12e-6, 40001)
    share = np.exp(-(t - 6e-6) / PARAMETERS["tau_gate_b"])
    slope = range_a / 4 + (range_a - range_a / 4) * share
    out = np.concatenate(([0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(t))))
    assert slopes[1] == approx(measure.slope(t, out, 8e-6), rel=0.01)


def test_model_starts_its_bias_lines_from_the_supply_ramp(tmp_path):
    def power_up(deck):
        deck = deck.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 PWL(0 0 10u {vdd})")
        deck = deck.replace("Vref vref 0 {vdd}", "Vref vref 0 PWL(0 0 10u {vdd})")
        deck = deck.replace("PULSE({vdd} 0 1u 1n 1n 4u 5u)",
                            "PWL(0 0 1u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} "
                            "45u {vdd} 45.001u 0 49u 0 49.001u {vdd})")
        return re.sub(r"(?m)^tran 2n \S+ 0 10n$", "tran 2n 50e-6 0 10n", deck)

    data = run_model(tmp_path, PARAMETERS, 15, edit=power_up)
    early, late = (slope_and_fall(data, index)[0] for index in range(2))
    settled = -PARAMETERS["gain"] * 6240e-9 * BENCH_FACTOR / PARAMETERS["c_int"]
    assert late == approx(settled, rel=2e-4)
    assert abs(early) < abs(settled) * 0.999


def test_model_noise_matches_its_densities(tmp_path):
    require_tools()
    osdi = model.compile_model(tmp_path / "zebline.osdi")
    harness = model.harness_with(model.model_dut(noisy(1.7e-12, 3.4e-9, PARAMETERS)),
                                 model.harness_text())
    model.run_ngspice(tmp_path, "hold.spice", model.hold_deck("Zebline model test hold", harness,
                                                              [".param vdd=1.8"], osdi))
    data = model.read_record(tmp_path / model.HOLD_FILE, ["v(out)"])
    rms = measure.band_rms(data["time"], data["v(out)"], *model.NOISE_BAND, model.NOISE_STEP,
                           model.NOISE_SEGMENT)

    # integrate both parts through the follower's pole on the 200 pF load
    pole = 1 / (2 * math.pi * 250 * 200e-12)
    frequency = np.logspace(math.log10(2e5), 9, 20001)
    current = (1.7e-12 * 0.994 / (2 * math.pi * PARAMETERS["c_int"])) ** 2 / frequency ** 2
    density = (current + 3.4e-9 ** 2) / (1 + (frequency / pole) ** 2)
    expected = math.sqrt(np.trapezoid(density, frequency))
    assert rms == approx(expected, rel=0.12)


def test_model_noise_repeats_with_its_seed(tmp_path):
    noisier = noisy(1.7e-12, 3.4e-9, PARAMETERS)
    first = run_model(tmp_path, noisier, 15, noise=True, file="first.dat")
    second = run_model(tmp_path, noisier, 15, noise=True, file="second.dat")
    plain = run_model(tmp_path, PARAMETERS, 15, file="plain.dat")
    time = 3e-6
    values = [bench.value_at(data["time"], data["v(out)"], time) for data in (first, second, plain)]
    assert values[0] == values[1]
    assert values[0] != approx(values[2], abs=1e-7)


# the bench

def test_bench_prints_no_figure_without_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "cells.spice")
    environment["SIGNOFF_CORNER"] = "tt"
    environment["SIGNOFF_VDD"] = "1.8"
    refuses("benches.model", environment, timeout=None)


def test_bench_refuses_a_header_of_another_supply(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=1.62\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8")
    result = refuses("benches.model", environment, timeout=None)
    assert "1.62" in result.stderr


# model against transistors

TRANSISTORS = {"slope": -60.0e3, "inl": 100e-6, "early": 1.1770, "start": 1.2180,
               "step": 0.16e-3, "noise": 14e-6}


def test_comparisons_take_model_less_transistors():
    modelled = {"slope": -60.6e3, "inl": 110e-6, "early": 1.1768, "start": 1.21805,
                "step": 0.12e-3, "noise": 16.8e-6}
    figures = model.comparisons(TRANSISTORS, modelled)
    assert figures["code7_error_pct"] == approx(1.0, rel=1e-9)
    assert figures["inl_code15_error_uv"] == approx(10.0, rel=1e-9)
    assert figures["early_error_mv"] == approx(-0.2, rel=1e-6)
    assert figures["start_error_mv"] == approx(0.05, rel=1e-6)
    assert figures["supply_step_error_pct"] == approx(-25.0, rel=1e-9)
    assert figures["noise_error_pct"] == approx(20.0, rel=1e-9)


def test_comparisons_keep_their_signs_both_ways():
    modelled = {"slope": -59.4e3, "inl": 90e-6, "early": 1.1772, "start": 1.21795,
                "step": 0.20e-3, "noise": 11.2e-6}
    figures = model.comparisons(TRANSISTORS, modelled)
    assert figures["code7_error_pct"] == approx(1.0, rel=1e-9)
    assert figures["inl_code15_error_uv"] == approx(-10.0, rel=1e-9)
    assert figures["early_error_mv"] == approx(0.2, rel=1e-6)
    assert figures["start_error_mv"] == approx(-0.05, rel=1e-6)
    assert figures["supply_step_error_pct"] == approx(25.0, rel=1e-9)
    assert figures["noise_error_pct"] == approx(-20.0, rel=1e-9)


def test_comparisons_refuse_a_missing_figure_or_a_dead_step():
    with pytest.raises(ValueError, match="lack noise"):
        model.comparisons(TRANSISTORS, {key: 1.0 for key in TRANSISTORS if key != "noise"})
    with pytest.raises(ValueError, match="step is zero"):
        model.comparisons(dict(TRANSISTORS, step=0.0), TRANSISTORS)


# large-signal drive, reset switch, reset recovery and kicks

def test_follower_drive_recovers_a_known_curve():
    out = np.arange(0.8, 1.4001, 0.01)
    rest = 1.2037
    current = model.follower_current(rest - out, 190e-6, -0.01, 0.075)
    terms = model.follower_drive(out, current)
    assert terms["follower_q"] == approx(190e-6, rel=0.02)
    assert terms["follower_on"] == approx(-0.01, abs=1e-3)
    assert terms["follower_knee"] == approx(0.075, rel=0.02)
    assert terms["drive_rest"] == approx(rest, abs=5e-4)
    assert terms["drive_fit_error"] < 1e-2


def test_follower_drive_refuses_a_reversed_or_one_sided_curve():
    out = np.arange(0.8, 1.4001, 0.01)
    current = model.follower_current(1.2 - out, 190e-6, -0.01, 0.075)
    with pytest.raises(ValueError):
        model.follower_drive(out, -current)
    with pytest.raises(ValueError):
        model.follower_drive(out, current + 1e-3)
    with pytest.raises(ValueError):
        model.follower_drive(out[:3], current[:3])


def test_follower_scale_of_a_square_law_curve():
    terms = {"follower_q": 200e-6, "follower_on": 0.1, "follower_knee": 1e-4}
    expected = 2 * 200e-6 * (1 - math.sqrt(1 - 36e-6 / 200e-6)) / 36e-6
    assert model.follower_scale(terms, 250.0, 36e-6) == approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        model.follower_scale(terms, 250.0, 250e-6)
    with pytest.raises(ValueError):
        model.follower_scale(terms, -250.0, 36e-6)


def test_reset_knee_recovers_a_known_switch():
    vint = np.arange(1.0, 1.795, 0.01)
    drop = 1.8 - vint
    knee, error = model.reset_knee(vint, drop / (600 * (1 + drop / 1.3)), 1.8, 600)
    assert knee == approx(1.3, rel=1e-4)
    assert error < 1e-6
    with pytest.raises(ValueError):
        model.reset_knee(vint, -drop / 600, 1.8, 600)


def write_reset_row(path, tau=50e-9, peak=2.2e-3, swing=0.5, rise=True):
    t = np.arange(0, 7e-6 + 0.5e-9, 1e-9)
    end = 5e-6 if rise else 8e-6
    rst = np.where((t >= 1e-6) & (t < end), 0.0, 1.8)
    ramp = np.clip(t - 1e-6, 0, 4e-6) / 4e-6
    out = 1.2 - swing * ramp
    after = t >= 5e-6
    out[after] = 1.2 - swing * np.exp(-(t[after] - 5e-6) / tau)
    supply = np.full_like(t, 200e-6)
    supply[np.argmin(np.abs(t - 5.05e-6))] = peak
    rows = [f" {a:.12e} {b:.9e} {c:.12e} {-d:.9e}" for a, b, c, d in zip(t, rst, out, supply)]
    path.write_text(" time v(rst) v(out) i(vdd)\n" + "\n".join(rows) + "\n")


def test_reset_figures_of_a_known_recovery(tmp_path):
    write_reset_row(tmp_path / "row.dat")
    figures = model.reset_figures(tmp_path / "row.dat")
    assert figures["settle"] == approx(50e-9 * math.log(0.5 / 1e-3), rel=0.01)
    assert figures["peak"] == approx(2.2e-3, rel=1e-9)
    write_reset_row(tmp_path / "slow.dat", tau=100e-9)
    assert model.reset_figures(tmp_path / "slow.dat")["settle"] == approx(
        2 * figures["settle"], rel=0.01)


@pytest.mark.parametrize("change", [{"rise": False}, {"swing": 0.2}])
def test_reset_figures_refuse_a_row_without_its_reset_or_swing(tmp_path, change):
    write_reset_row(tmp_path / "row.dat", **change)
    with pytest.raises(ValueError):
        model.reset_figures(tmp_path / "row.dat")


def write_kicked(path, amplitude, tau=60e-9, stop=3.4e-6):
    t = np.arange(0, stop + 0.5e-9, 1e-9)
    rst = np.where(t >= 1e-6, 0.0, 1.8)
    out = 1.2 - 0.125e6 * np.clip(t - 1e-6, 0, None)
    end = model.kick_start() + model.KICK_LENGTH + model.KICK_EDGE
    after = t >= end
    out[after] += amplitude * np.exp(-(t[after] - end) / tau)
    supply = np.full_like(t, 200e-6)
    rows = [f" {a:.12e} {b:.9e} {c:.12e} {-d:.9e}" for a, b, c, d in zip(t, rst, out, supply)]
    path.write_text(" time v(rst) v(out) i(vdd)\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("amplitude", [5e-3, -5e-3])
def test_kick_errors_read_each_delay_with_its_sign(tmp_path, amplitude):
    write_kicked(tmp_path / "plain.dat", 0.0)
    write_kicked(tmp_path / "kicked.dat", amplitude)
    errors = model.kick_errors(tmp_path / "plain.dat", tmp_path / "kicked.dat")
    expected = [amplitude * math.exp(-read / 60e-9) for read in model.KICK_READS]
    assert errors == [approx(value, rel=1e-3) for value in expected]


def test_kick_errors_refuse_a_short_record(tmp_path):
    write_kicked(tmp_path / "plain.dat", 0.0)
    write_kicked(tmp_path / "short.dat", 5e-3, stop=model.kick_start() + 50e-9)
    with pytest.raises(ValueError):
        model.kick_errors(tmp_path / "plain.dat", tmp_path / "short.dat")


def test_kick_names_and_comparisons():
    assert model.kick_name(1e-12) == "kick_p1pc"
    assert model.kick_name(-10e-12) == "kick_m10pc"
    with pytest.raises(ValueError):
        model.kick_name(1.5e-12)
    kicks = {(view, charge): [0.0, 0.0, 0.0] for view in ("transistors", "model")
             for charge in model.KICK_CHARGES}
    kicks[("model", -1e-12)] = [0.0, -0.2e-3, 0.0]
    kicks[("model", 1e-12)] = [0.1e-3, 0.0, 0.0]
    kicks[("transistors", 10e-12)] = [0.0, 0.0, 0.4e-3]
    result = model.kick_comparisons(kicks)
    assert result["kick_1pc_error_mv"] == approx(-0.2, rel=1e-9)
    assert result["kick_10pc_error_mv"] == approx(-0.4, rel=1e-9)
    del kicks[("model", -10e-12)]
    with pytest.raises(ValueError):
        model.kick_comparisons(kicks)


def test_reset_comparisons_of_known_figures():
    result = model.reset_comparisons({"settle": 0.312e-6, "peak": 2.27e-3},
                                     {"settle": 0.334e-6, "peak": 2.12e-3})
    assert result["settle_error_us"] == approx(0.022, rel=1e-6)
    assert result["peak_supply_error_pct"] == approx(100 * (2.12 / 2.27 - 1), rel=1e-9)
    with pytest.raises(ValueError):
        model.reset_comparisons({"settle": 0.3e-6, "peak": 0.0}, {"settle": 0.3e-6, "peak": 1e-3})
    with pytest.raises(ValueError):
        model.reset_comparisons({"settle": 0.3e-6}, {"settle": 0.3e-6, "peak": 1e-3})


def test_drive_and_noise_decks():
    ports = model.blocks_subckt(model.TOP.read_text())[1]
    deck = model.drive_deck("header.spice", "cells.spice", "blocks.spice", ports, 1.8, 1.21)
    assert "Vforce out 0 dc 1.210000" in deck
    assert re.search(r"(?m)^dc Vforce 0\.810000 1\.410000 0\.01$", deck)
    assert re.search(r"(?m)^dc Vhold 1\.000000 1\.790000 0\.01$", deck)
    noise = model.anchor_noise_deck("header.spice", "cells.spice", "blocks.spice", ports, 1.8,
                                    code=8, range_b=True)
    assert not re.search(r"(?m)^Vhold ", noise)
    assert "alter Vion_n_3 dc = 0.000000" in noise and "alter Vion_n_2 dc = 1.800000" in noise
    assert "alter Vrng_q dc = 1.800000" in noise
    assert "noise v(out) ihold dec 50 100k 2G 1" in noise


def test_dark_frame_deck_sets_its_code_and_range():
    deck = model.dark_frame_deck("* harness\n", [], model.DARK_FRAME.read_text(), code=4,
                                 range_b=True)
    assert re.search(r"(?m)^Vb2 b2_source 0 \{vdd\}$", deck)
    assert re.search(r"(?m)^Vb3 b3_source 0 \{0\}$", deck)
    assert "* reset open at code 4, range B" in deck
    assert re.search(r"(?m)^Vrng rng_source 0 \{vdd\}$", deck)
    with pytest.raises(ValueError):
        model.dark_frame_deck("* harness\n", [], model.DARK_FRAME.read_text().replace(
            "Vb1 b1_source 0 {vdd}\n", ""))


def test_row_deck_drives_its_kick_and_step():
    deck = model.row_deck("Title", "* harness\n", [], code=15, kick=-10e-12, step=1e-9,
                          stop=3.4e-6)
    points = re.search(r"(?m)^Ikick 0 out PWL\((.*)\)$", deck)[1].split()
    currents = [float(value) for value in points[1::2]]
    assert max(currents, key=abs) == approx(-1e-3, rel=1e-9)
    assert float(points[4]) == approx(model.kick_start() + model.KICK_EDGE, rel=1e-9)
    assert re.search(r"(?m)^tran 1n 3\.4e-06 0 1n$", deck)
    assert "Ikick" not in model.row_deck("Title", "* harness\n", [])


def test_noise_comparisons_keep_each_hold_apart():
    transistors = {("a", 15): 13.8e-6, ("a", 0): 10.0e-6, ("b", 15): 12.0e-6}
    modelled = {("a", 15): 13.0e-6, ("a", 0): 11.0e-6, ("b", 15): 6.0e-6}
    result = model.noise_comparisons(transistors, modelled)
    assert set(result) == {"noise_a0_error_pct", "noise_b15_error_pct"}
    assert result["noise_a0_error_pct"] == approx(10.0, rel=1e-9)
    assert result["noise_b15_error_pct"] == approx(-50.0, rel=1e-9)
    with pytest.raises(ValueError):
        model.noise_comparisons(transistors, {("a", 15): 13.0e-6, ("a", 0): 11.0e-6})
    with pytest.raises(ValueError):
        model.noise_comparisons({**transistors, ("a", 0): 0.0}, modelled)
