# Crossing record tests

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebline import crossings  # noqa: E402

LAST = "Not a sign-off. Schematic of zebline_integrator; runs in build/crossings/x/spec"


def write_logs(folder, run="", post=None):
    point = folder / "spec" / "integrator" / "ff_1v62_85c"
    point.mkdir(parents=True)
    (point / "run.log").write_text(run)
    if post is not None:
        (point / "post.log").write_text(post)


def test_printed_lines_parse():
    found = crossings.figures("tau_ns = 4.0334600e+01\nunit_final          =  3.902841e-07 from=  3.9e-05 to=  4e-05\n"
                              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    print(f"parsed: {found}")
    assert found == [("figure", "tau_ns", "4.0334600e+01"), ("figure", "unit_final", "3.902841e-07")]


def test_figure_printed_again_is_kept():
    # the block testbenches print some measures a second time
    found = crossings.figures("startup_1pct_s = 3.970229e-06\nstartup_1pct_s = 3.9702290e-06\n")
    assert found == [("figure", "startup_1pct_s", "3.970229e-06"),
                     ("figure", "startup_1pct_s", "3.9702290e-06")]


def test_garbled_lines_fail():
    found = crossings.figures("settle_us = 0.33x\nsettle_us = nan\nmeas tran t_1mv when error=1m fall=1 failed!\n")
    print(f"parsed: {found}")
    assert [kind for kind, _, _ in found] == ["failure"] * 3


def test_missing_figure_is_kept_as_failure(tmp_path):
    write_logs(tmp_path, post="no figure: expected one rising edge of rst after the row\n")
    stdout = "integrator ff_1v62_85c: the post of bench integrator exited with 1\n" + LAST
    entries, netlist = crossings.outcome("integrator", "ff_1v62_85c", 1, stdout, tmp_path)
    print(f"entries: {entries}")
    failures = [value for kind, _, value in entries if kind == "failure"]
    assert netlist == "Schematic of zebline_integrator"
    assert "the post of bench integrator exited with 1" in failures
    assert "no figure: expected one rising edge of rst after the row" in failures


def test_stopped_run_fails_and_reads_no_old_log(tmp_path):
    write_logs(tmp_path, run="tau_ns = 40.3346\n")
    entries, _ = crossings.outcome("integrator", "ff_1v62_85c", 2, "SIGNOFF ERROR: no such bench", tmp_path)
    print(f"entries: {entries}")
    assert entries and all(kind == "failure" for kind, _, _ in entries)


def test_missing_log_fails(tmp_path):
    entries, _ = crossings.outcome("integrator", "ff_1v62_85c", 0, LAST, tmp_path)
    print(f"entries: {entries}")
    assert [kind for kind, _, _ in entries] == ["failure"] * 2


def test_complete_run_has_no_failure(tmp_path):
    write_logs(tmp_path, run="leakage_pa = 3.46179\ntau_ns = 40.3346\n")
    stdout = "integrator ff_1v62_85c: leakage_pa=3.4618, tau_ns=40.335\n" + LAST
    entries, _ = crossings.outcome("integrator", "ff_1v62_85c", 0, stdout, tmp_path)
    print(f"entries: {entries}")
    assert entries == [("figure", "leakage_pa", "3.46179"), ("figure", "tau_ns", "40.3346")]
