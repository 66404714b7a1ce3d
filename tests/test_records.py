# Model record tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import model, records  # noqa: E402
from test_model import PARAMETERS, approx, noisy, require_tools  # noqa: E402


def rows_of(slopes, corner="tt", range_name="A"):
    return [records.Row(corner, range_name, code, slope=slope) for code, slope in enumerate(slopes)]


# figures of the model bench

def test_parameters_from_printed_figures():
    figures = records.read_figures((CASES / "model_figures.log").read_text())
    parameters = records.parameters_from(figures)
    assert parameters["i_u_a"] == approx(390.063e-9, rel=1e-12)
    assert parameters["c_int"] == approx(51.2579e-12, rel=1e-12)
    assert parameters["offset"] == approx(-0.570908, rel=1e-12)
    assert parameters["trim_high"] == approx(1.44817, rel=1e-12)
    assert parameters["comparator_delay"] == approx(45.5e-9, rel=1e-12)
    assert sorted(parameters) == sorted(model.PARAMETERS + model.NOISE_PARAMETERS)
    assert figures["code7_error_pct"] == approx(0.006039)
    assert figures["noise_error_pct"] == approx(-4.2547)


def test_parameters_refuse_a_missing_figure():
    figures = records.read_figures((CASES / "model_figures_missing.log").read_text())
    with pytest.raises(ValueError):
        records.parameters_from(figures)


def test_read_figures_refuses_a_garbled_or_repeated_figure():
    text = (CASES / "model_figures.log").read_text()
    with pytest.raises(ValueError):
        records.read_figures(text.replace("gain = 0.994123", "gain = 0.99x"))
    with pytest.raises(ValueError):
        records.read_figures(text + "gain = 0.99\n")


def test_read_run_takes_figures_and_supply(tmp_path):
    shutil.copy(CASES / "model_figures.log", tmp_path / "command.log")
    (tmp_path / "header.spice").write_text("* ss\n.temp -40\n.param vdd=1.62\n")
    corner = records.read_run(records.Corner("ss_1v62_m40c"), tmp_path)
    assert corner.reason is None
    assert corner.vdd == approx(1.62)
    assert corner.parameters["gain"] == approx(0.994123)


@pytest.mark.parametrize("log", ["model_figures_missing.log", None])
def test_read_run_fails_the_corner_on_a_missing_figure_or_log(tmp_path, log):
    if log:
        shutil.copy(CASES / log, tmp_path / "command.log")
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    corner = records.read_run(records.Corner("tt"), tmp_path)
    assert corner.reason is not None
    assert corner.parameters is None


def test_failed_rows_keep_only_missed_or_unmeasured_rows():
    lines = ["row model_agreement, missed on the schematic: 33.3 % (at most 2) at tt",
             "row model_inl, met on the schematic: 3.2 uV (at least -10, at most 10) at tt",
             "row model_noise, not measured: 1 of 1 runs gave no value",
             "Not a sign-off. Schematic of zebline_drive; runs in build/records/tt/spec"]
    assert records.failed_rows(lines) == [lines[0], lines[2]]
    assert records.failed_rows(lines[1:2]) == []


# code errors, worst rows and spreads

def test_code_errors_of_exact_slopes_are_zero():
    rows = rows_of([-7.8e3 * (code + 1) for code in range(16)])
    records.add_code_errors(rows)
    assert all(row.error == pytest.approx(0, abs=1e-9) for row in rows)


@pytest.mark.parametrize("code, factor", [(0, 1.01), (3, 0.98)])
def test_code_errors_find_a_wrong_code(code, factor):
    slopes = [-7.8e3 * (index + 1) for index in range(16)]
    slopes[code] *= factor
    rows = rows_of(slopes)
    records.add_code_errors(rows)
    assert rows[code].error == pytest.approx(100 * (factor - 1), rel=1e-9)
    assert rows[15].error == pytest.approx(0, abs=1e-9)


def test_code_errors_show_a_swapped_group():
    units = [1 + (code & 1) + 2 * (code >> 1 & 1) + 8 * (code >> 2 & 1) + 4 * (code >> 3 & 1)
             for code in range(16)]
    rows = rows_of([-7.8e3 * count for count in units])
    records.add_code_errors(rows)
    assert rows[4].error == pytest.approx(100 * (9 / 5 - 1), rel=1e-9)
    assert rows[8].error == pytest.approx(100 * (5 / 9 - 1), rel=1e-9)


def test_code_errors_need_every_code_of_the_range():
    rows = rows_of([-7.8e3 * (code + 1) for code in range(16)])
    rows[3].slope = None
    rows[3].reason = "ngspice failed"
    records.add_code_errors(rows)
    assert all(row.error is None for row in rows)
    assert "code 3" in rows[0].error_reason


@pytest.mark.parametrize("values", [[1e-6, -3e-6], [-3e-6, 1e-6]])
def test_worst_row_takes_the_largest_magnitude_in_either_order(values):
    rows = [records.Row("tt", "A", code, inl=value) for code, value in enumerate(values)]
    assert records.worst_row(rows, "inl").inl == -3e-6


def test_worst_row_of_failed_rows_is_none():
    assert records.worst_row([records.Row("tt", "A", 0, reason="failed")], "inl") is None


def test_spread_is_the_sample_deviation_over_the_mean():
    assert records.spread([-120e3, -122e3, -121e3]) == pytest.approx(100 * 1e3 / 121e3, rel=1e-9)
    assert records.spread([2.0, 4.0]) == pytest.approx(100 * 2 ** 0.5 / 3, rel=1e-9)
    with pytest.raises(ValueError):
        records.spread([1.0])
    with pytest.raises(ValueError):
        records.spread([1.0, -1.0])


def test_failures_name_every_failed_corner_row_and_noise_run():
    corners = [records.Corner("tt"), records.Corner("ff_1v98_85c", reason="bench failed")]
    rows = rows_of([-7.8e3 * (code + 1) for code in range(16)])
    records.add_code_errors(rows)
    rows[5].reason = "row swung 10 mV"
    noises = [records.Noise("tt", "B", reason="ngspice failed")]
    listed = records.failures(corners, rows, noises)
    assert listed[0] == "- ff_1v98_85c: bench failed"
    assert any("codes 5: row swung 10 mV" in line for line in listed)
    assert listed[-1] == "- tt, range B, noise rows: ngspice failed"
    assert records.failures(corners[:1], rows_of([]), []) == []


# rows on the model

def test_run_code_gives_the_row_of_its_groups(tmp_path):
    require_tools()
    osdi = model.compile_model(tmp_path / "zebline.osdi")
    row = records.run_code(tmp_path, "tt", PARAMETERS, 1.8, "B", 15, osdi)
    assert row.reason is None
    expected = -PARAMETERS["gain"] * 1560e-9 * (1 + 1.13e-9 / 1.56e-6) / PARAMETERS["c_int"]
    assert row.slope == approx(expected, rel=1e-4)
    assert row.inl < 5e-6


def test_run_code_fails_its_row_without_the_model(tmp_path):
    require_tools()
    row = records.run_code(tmp_path, "tt", PARAMETERS, 1.8, "A", 7, tmp_path / "none.osdi")
    assert row.failed and row.slope is None


def test_run_noise_gives_rows_that_differ(tmp_path):
    require_tools()
    osdi = model.compile_model(tmp_path / "zebline.osdi")
    noise = records.run_noise(tmp_path, "tt", noisy(1.7e-12, 3.4e-9, PARAMETERS), 1.8, "A", 3,
                              osdi)
    assert noise.reason is None
    assert len(noise.slopes) == 3 and len(set(noise.slopes)) == 3
    assert 0 < records.spread(noise.slopes) < 1


def test_records_refuse_to_run_without_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "OSDI", tmp_path / "zebline.osdi")
    with pytest.raises(SystemExit) as stop:
        records.main(["--corners", "tt", "--out", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_records_fail_when_the_drive_swap_fails_the_model_bench(tmp_path):
    require_tools()
    assert shutil.which("signoff"), "signoff is not on PATH, so the records cannot run"

    # copy the tracked project and plant the fault
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    copy = tmp_path / "project"
    for name in files:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    patch = ROOT / "tests" / "faults" / "drive_swap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    # build the core's layout and the model, then run the records at one corner
    subprocess.run([sys.executable, "layout/core.py", "build/gds/zebline_core.gds"], cwd=copy,
                   check=True, capture_output=True)
    (copy / "build" / "model").mkdir(parents=True)
    model.compile_model(copy / "build" / "model" / "zebline.osdi", copy / "model" / "zebline.va")
    result = subprocess.run([sys.executable, "-m", "zebline.records", "--corners", "tt",
                             "--noise-rows", "2", "-j", "1"], cwd=copy, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "model_agreement, missed" in result.stderr
    page = (copy / records.PAGE).read_text()
    assert "the model bench failed under signoff" in page
    assert "No corner, row or noise run failed." not in page
