# Model parameter and deck tests

import math
import os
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

PARAMETERS = {"iunit_a": 390e-9, "iunit_b": 97.5e-9, "c_int": 51.3e-12, "c_code": 0.0,
              "c_volt": 0.0, "c_volt_code": 0.0, "gain": 0.994, "offset": -0.571,
              "r_reset": 700.0}


# line fit

def test_fit_line_recovers_gain_and_offset():
    x = np.linspace(1.25, 1.8, 111)
    gain, offset = model.fit_line(x, 0.994 * x - 0.571)
    assert gain == pytest.approx(0.994, rel=1e-9)
    assert offset == pytest.approx(-0.571, rel=1e-9)


def test_fit_line_keeps_a_negative_gain():
    x = np.linspace(1.25, 1.8, 111)
    gain, offset = model.fit_line(x, -0.5 * x + 2.0)
    assert gain == pytest.approx(-0.5, rel=1e-9)
    assert offset == pytest.approx(2.0, rel=1e-9)


def test_fit_line_takes_a_falling_sweep():
    x = np.linspace(1.8, 1.25, 111)
    gain, offset = model.fit_line(x, 0.994 * x - 0.571)
    assert gain == pytest.approx(0.994, rel=1e-9)
    assert offset == pytest.approx(-0.571, rel=1e-9)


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


# capacitance

def test_capacitance_of_a_known_admittance():
    frequency = 1e4
    admittance = complex(2e-9, 2 * math.pi * frequency * 51.29e-12)
    assert model.capacitance(frequency, admittance) == pytest.approx(51.29e-12, rel=1e-12)


def test_capacitance_scales_with_frequency():
    admittance = complex(0, 2 * math.pi * 1e4 * 50e-12)
    assert model.capacitance(2e4, admittance) == pytest.approx(25e-12, rel=1e-12)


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
    assert model.read_capacitance(CASES / "model_capacitance.txt") == pytest.approx(
        51.29e-12, rel=1e-8)


@pytest.mark.parametrize("name", ["wrdata_token.txt", "wrdata_empty.txt", "wrdata_pairs.txt",
                                  "no_such_file.txt"])
def test_read_capacitance_refuses_garbled_or_missing_files(name):
    with pytest.raises(ValueError):
        model.read_capacitance(CASES / name)


LEVELS = len(model.CAPACITANCE_DROPS)


def test_capacitance_parameters_keep_the_sign_of_the_code_term():
    rising = model.capacitance_parameters({0: [51.2e-12] * LEVELS, 7: [51.3e-12] * LEVELS,
                                           15: [51.35e-12] * LEVELS})
    falling = model.capacitance_parameters({0: [51.35e-12] * LEVELS, 7: [51.3e-12] * LEVELS,
                                            15: [51.2e-12] * LEVELS})
    assert rising["c_int"] == pytest.approx(51.3e-12)
    assert rising["c_code"] == pytest.approx(10e-15)
    assert falling["c_code"] == pytest.approx(-10e-15)
    assert rising["c_volt"] == pytest.approx(0, abs=1e-18)
    assert rising["c_volt_code"] == pytest.approx(0, abs=1e-18)


def test_capacitance_parameters_fit_the_level_slope():
    drops = np.array(model.CAPACITANCE_DROPS)
    values = {code: list(51.3e-12 + code * 1e-14 - (0.28e-12 - code * 2e-14) * drops)
              for code in model.CAPACITANCE_CODES}
    terms = model.capacitance_parameters(values)
    assert terms["c_volt"] == pytest.approx(-0.28e-12 + 7 * 2e-14, rel=1e-9)
    assert terms["c_volt_code"] == pytest.approx(2e-14, rel=1e-9)
    reference = model.CAPACITANCE_REFERENCE
    assert terms["c_int"] == pytest.approx(51.3e-12 + 7e-14 - (0.28e-12 - 14e-14) * reference,
                                           rel=1e-12)
    assert terms["c_code"] == pytest.approx(1e-14, rel=1e-9)


def test_capacitance_parameters_refuse_a_missing_level():
    with pytest.raises(ValueError):
        model.capacitance_parameters({0: [51e-12] * LEVELS, 7: [51e-12] * (LEVELS - 1),
                                      15: [51e-12] * LEVELS})


# unit current and printed records

UNIT_NAMES = [f"array_{name}_{code}" for name in model.RANGES for code in model.UNIT_CODES]


def test_unit_parameters_from_a_log():
    printed = model.read_printed((CASES / "model_unit.log").read_text(),
                                 UNIT_NAMES + ["reset_current"])
    units = model.unit_parameters(printed)
    assert units["iunit_a"] == pytest.approx(390e-9, rel=1e-12)
    assert units["iunit_b"] == pytest.approx(97.5e-9, rel=1e-12)
    assert units["unit_a_code0_pct"] == pytest.approx(100 * (390.4 / 390 - 1), rel=1e-9)
    assert units["unit_a_code7_pct"] == pytest.approx(0, abs=1e-9)
    assert units["r_reset"] == pytest.approx(800, rel=1e-9)


def test_unit_parameters_refuse_a_reversed_current():
    printed = model.read_printed((CASES / "model_unit.log").read_text(),
                                 UNIT_NAMES + ["reset_current"])
    printed["array_a_15"] = -printed["array_a_15"]
    with pytest.raises(ValueError):
        model.unit_parameters(printed)


def test_read_printed_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        model.read_printed((CASES / "model_unit_garbled.log").read_text(), UNIT_NAMES)


def test_read_printed_refuses_a_missing_record():
    with pytest.raises(ValueError):
        model.read_printed((CASES / "model_unit.log").read_text(), UNIT_NAMES + ["array_a_3"])


def test_read_printed_refuses_a_repeated_record():
    text = (CASES / "model_unit.log").read_text()
    with pytest.raises(ValueError):
        model.read_printed(text + "array_a_0 = 3.9e-07\n", UNIT_NAMES)


@pytest.mark.parametrize("line", ["Error: no such vector vhold#branch",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "run simulation(s) aborted"])
def test_simulator_error_finds_a_failed_run(line):
    log = (CASES / "model_unit.log").read_text() + line + "\n"
    assert model.simulator_error(log) == line


def test_simulator_error_passes_a_clean_log():
    assert model.simulator_error((CASES / "model_unit.log").read_text()) is None


# netlists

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
    harness = model.HARNESS.read_text() + ".include ../cells/zebline.spice\n"
    with pytest.raises(ValueError):
        model.harness_with(".subckt zebline\n.ends zebline\n", harness)


def test_header_vdd():
    assert model.header_vdd("* ss\n.temp -40\n.param vdd=1.62\n") == pytest.approx(1.62)
    with pytest.raises(ValueError):
        model.header_vdd("* ss\n.temp -40\n")


def test_model_subckt_refuses_a_missing_or_garbled_parameter():
    with pytest.raises(ValueError):
        model.model_subckt({key: value for key, value in PARAMETERS.items() if key != "gain"})
    with pytest.raises(ValueError):
        model.model_subckt(dict(PARAMETERS, c_int=float("nan")))


def test_steering_of_code_7():
    levels = model.steering(7)
    assert [levels[f"ion_n_{group}"] for group in model.GROUPS] == [0, 0, 0, 0, 1]
    assert [levels[f"dmp_n_{group}"] for group in model.GROUPS] == [1, 1, 1, 1, 0]
    reset = model.steering(7, reset=True)
    assert all(reset[f"ion_n_{group}"] == 1 for group in model.GROUPS)


def test_drive_fault_applies_to_a_copy(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    patch = ROOT / "tests" / "faults" / "drive_swap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    drive = (tmp_path / "cells" / "zebline_drive.spice").read_text()
    assert "XM22p ia2 b3 vdd" in drive and "XM32p ia3 b2 vdd" in drive
    assert "XM2ip bb2 b3 vdd" in drive and "XM3ip bb3 b2 vdd" in drive
    assert (ROOT / "cells" / "zebline_drive.spice").read_text() != drive


# row slopes

def write_row(path, swing, high=1.8, level=1.2):
    t = np.arange(0, 5.5e-6 + 0.5e-9, 2e-9)
    rst = np.where((t >= 1e-6) & (t < 5e-6), 0.0, high)
    out = level - swing * np.clip(t - 1e-6, 0, 4e-6) / 4e-6
    rows = "\n".join(f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, rst, out))
    path.write_text(" time v(rst) v(out)\n" + rows + "\n")


def test_row_slope_of_a_code_7_row(tmp_path):
    write_row(tmp_path / "row.dat", bench.nominal_swing(7))
    expected = -bench.nominal_swing(7) / 4e-6
    assert model.row_slope(tmp_path / "row.dat", 7) == pytest.approx(expected, rel=1e-6)


def test_row_slope_of_a_row_with_more_units(tmp_path):
    write_row(tmp_path / "row.dat", 1.6 * bench.nominal_swing(7))
    with pytest.raises(ValueError):
        model.row_slope(tmp_path / "row.dat", 7)
    expected = -1.6 * bench.nominal_swing(7) / 4e-6
    assert model.row_slope(tmp_path / "row.dat", 7, bounded=False) == pytest.approx(expected,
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


# the model itself

def run_model_row(folder, parameters, code, range_b, vdd=1.8):
    osdi = model.compile_model(folder / "zebline.osdi")
    harness = model.harness_with(model.model_subckt(parameters), model.HARNESS.read_text())
    deck = model.row_deck("Zebline model test row", harness, [f".param vdd={vdd}"], code=code,
                          range_b=range_b, osdi=osdi)
    model.run_ngspice(folder, "row.spice", deck)
    data = measure.read_wrdata(folder / model.ROW_FILE, ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=1)
    return data, falls[0]


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="needs openvaf and ngspice")
@pytest.mark.parametrize("code, range_b", [(7, False), (0, True), (15, False)])
def test_model_row_follows_its_equation(tmp_path, code, range_b):
    data, fall = run_model_row(tmp_path, PARAMETERS, code, range_b)
    unit = PARAMETERS["iunit_b" if range_b else "iunit_a"]
    expected = -PARAMETERS["gain"] * (code + 1) * unit / PARAMETERS["c_int"]
    assert measure.slope(data["time"], data["v(out)"], fall) == pytest.approx(expected, rel=1e-4)

    # reset holds vint at vdd, so out sits at the follower line
    before = data["v(out)"][data["time"] < fall - 10e-9][-1]
    assert before == pytest.approx(PARAMETERS["gain"] * 1.8 + PARAMETERS["offset"], abs=1e-5)


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="needs openvaf and ngspice")
def test_model_code_term_slows_the_higher_codes(tmp_path):
    loaded = dict(PARAMETERS, c_code=50e-15)
    data, fall = run_model_row(tmp_path, loaded, 15, False)
    expected = -loaded["gain"] * 16 * loaded["iunit_a"] / (loaded["c_int"] + 8 * 50e-15)
    assert measure.slope(data["time"], data["v(out)"], fall) == pytest.approx(expected, rel=1e-4)


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="needs openvaf and ngspice")
@pytest.mark.parametrize("terms", [{"c_volt": -0.28e-12}, {"c_volt_code": -0.035e-12}])
def test_model_voltage_term_bends_the_ramp(tmp_path, terms):
    c_volt = -0.28e-12
    data, fall = run_model_row(tmp_path, dict(PARAMETERS, **terms), 15, False)
    inl = measure.inl(data["time"], data["v(out)"], fall)

    # integrate dv/dt = I / C(v) for the same row
    current = 16 * PARAMETERS["iunit_a"]
    t = np.linspace(0, 4e-6, 40001)
    drop = np.zeros_like(t)
    for index in range(1, t.size):
        capacitance = PARAMETERS["c_int"] + c_volt * (drop[index - 1] - model.CAPACITANCE_REFERENCE)
        drop[index] = drop[index - 1] + current / capacitance * (t[index] - t[index - 1])
    out = PARAMETERS["gain"] * (1.8 - drop)
    expected = measure.inl(t, out, 0.0)
    assert expected > 50e-6
    assert inl == pytest.approx(expected, rel=0.05)

    # the bow must point the same way
    def bow(times, values, start):
        ends = [np.interp(start + edge, times, values) for edge in (0.4e-6, 3.6e-6)]
        return np.interp(start + 2e-6, times, values) - 0.5 * sum(ends)

    assert np.sign(bow(data["time"], data["v(out)"], fall)) == np.sign(bow(t, out, 0.0))


# the bench

def test_bench_prints_no_figure_without_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "cells.spice")
    environment["SIGNOFF_CORNER"] = "tt"
    environment["SIGNOFF_VDD"] = "1.8"
    result = subprocess.run([sys.executable, "-m", "benches.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert [line for line in result.stdout.splitlines() if " = " in line] == []


def test_bench_refuses_a_header_of_another_supply(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=1.62\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "benches.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "1.62" in result.stderr
    assert [line for line in result.stdout.splitlines() if " = " in line] == []
