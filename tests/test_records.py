# Model record tests

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import model, records  # noqa: E402

NEEDS_TOOLS = pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                                 reason="needs openvaf and ngspice")


def rows_of(slopes, corner="tt", range_name="A", row=0):
    return [records.Row(corner, range_name, code, row, slope=slope)
            for code, slope in enumerate(slopes)]


# figures of the model bench

def test_parameters_from_printed_figures():
    figures = records.read_figures((CASES / "model_figures.log").read_text())
    parameters = records.parameters_from(figures)
    assert parameters["iunit_a"] == pytest.approx(390.303e-9, rel=1e-12)
    assert parameters["c_int"] == pytest.approx(51.29e-12, rel=1e-12)
    assert parameters["c_volt"] == pytest.approx(-280.463e-15, rel=1e-12)
    assert parameters["offset"] == pytest.approx(-0.570931, rel=1e-12)
    assert sorted(parameters) == sorted(model.PARAMETERS)
    assert figures["code7_error_pct"] == pytest.approx(0.0313912)


def test_parameters_refuse_a_missing_figure():
    figures = records.read_figures((CASES / "model_figures_missing.log").read_text())
    with pytest.raises(ValueError):
        records.parameters_from(figures)


def test_read_figures_refuses_a_garbled_or_repeated_figure():
    text = (CASES / "model_figures.log").read_text()
    with pytest.raises(ValueError):
        records.read_figures(text.replace("gain = 0.994127", "gain = 0.99x"))
    with pytest.raises(ValueError):
        records.read_figures(text + "gain = 0.99\n")


def test_read_run_takes_figures_and_supply(tmp_path):
    shutil.copy(CASES / "model_figures.log", tmp_path / "command.log")
    (tmp_path / "header.spice").write_text("* ss\n.temp -40\n.param vdd=1.62\n")
    corner = records.read_run(records.Corner("ss_1v62_m40c"), tmp_path)
    assert corner.reason is None
    assert corner.vdd == pytest.approx(1.62)
    assert corner.parameters["gain"] == pytest.approx(0.994127)
    assert corner.shares["unit_b_code0_pct"] == pytest.approx(-0.00745674)


@pytest.mark.parametrize("log", ["model_figures_missing.log", None])
def test_read_run_fails_the_corner_on_a_missing_figure_or_log(tmp_path, log):
    if log:
        shutil.copy(CASES / log, tmp_path / "command.log")
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    corner = records.read_run(records.Corner("tt"), tmp_path)
    assert corner.reason is not None
    assert corner.parameters is None


# code errors and worst rows

def test_code_errors_of_exact_slopes_are_zero():
    rows = rows_of([-7.8e3 * (code + 1) for code in range(16)])
    records.add_code_errors(rows)
    assert all(row.error == pytest.approx(0, abs=1e-9) for row in rows)


def test_code_errors_find_a_fast_code_0():
    slopes = [-7.8e3 * (code + 1) for code in range(16)]
    slopes[0] *= 1.01
    rows = rows_of(slopes)
    records.add_code_errors(rows)
    assert rows[0].error == pytest.approx(1.0, rel=1e-9)
    assert rows[15].error == pytest.approx(0, abs=1e-9)


def test_code_errors_need_every_code_of_the_row():
    rows = rows_of([-7.8e3 * (code + 1) for code in range(16)])
    rows[3].slope = None
    rows[3].reason = "ngspice failed"
    records.add_code_errors(rows)
    assert all(row.error is None for row in rows)
    assert "code 3" in rows[0].error_reason


@pytest.mark.parametrize("values", [[1e-6, -3e-6], [-3e-6, 1e-6]])
def test_worst_row_takes_the_largest_magnitude_in_either_order(values):
    rows = [records.Row("tt", "A", code, 0, inl=value) for code, value in enumerate(values)]
    assert records.worst_row(rows, "inl").inl == -3e-6


def test_worst_row_of_failed_rows_is_none():
    assert records.worst_row([records.Row("tt", "A", 0, 0, reason="failed")], "inl") is None


def test_row_spread_of_one_code():
    rows = [records.Row("tt", "A", 3, row, slope=slope)
            for row, slope in enumerate([-31.0e3, -31.2e3, -30.8e3])]
    rows += [records.Row("tt", "A", 4, row, slope=-39e3) for row in range(3)]
    assert records.row_spread(rows) == pytest.approx(100 * 0.4 / 31.0)
    assert records.row_spread(rows[3:]) == pytest.approx(0)
    assert records.row_spread(rows[:1]) is None


# rows on the model

PARAMETERS = {"iunit_a": 390e-9, "iunit_b": 97.5e-9, "c_int": 51.3e-12, "c_code": 0.0,
              "c_volt": 0.0, "c_volt_code": 0.0, "gain": 0.994, "offset": -0.571,
              "r_reset": 700.0}


@NEEDS_TOOLS
def test_run_code_gives_equal_rows(tmp_path):
    osdi = model.compile_model(tmp_path / "zebline.osdi")
    rows = records.run_code(tmp_path, "tt", PARAMETERS, 1.8, "B", 15, 3, osdi)
    assert [row.failed for row in rows] == [False] * 3
    expected = -PARAMETERS["gain"] * 16 * PARAMETERS["iunit_b"] / PARAMETERS["c_int"]
    for row in rows:
        assert row.slope == pytest.approx(expected, rel=1e-4)
        assert row.inl < 5e-6


@NEEDS_TOOLS
def test_run_code_fails_every_row_without_the_model(tmp_path):
    rows = records.run_code(tmp_path, "tt", PARAMETERS, 1.8, "A", 7, 2, tmp_path / "none.osdi")
    assert all(row.failed and row.slope is None for row in rows)


def test_records_refuse_to_run_without_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "OSDI", tmp_path / "zebline.osdi")
    with pytest.raises(SystemExit) as stop:
        records.main(["--corners", "tt", "--rows", "1", "--out", str(tmp_path)])
    assert stop.value.code not in (0, None)
