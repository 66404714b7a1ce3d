# Sequencer logic bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE_ICARUS = Path(__file__).resolve().parent / "cases" / "fake_icarus"
sys.path.insert(0, str(ROOT))

from benches.logic import RTL, TESTBENCHES, parse_count  # noqa: E402

ROW = re.compile(r"row \d+ at .*: code (\d+) range ([AB]), ([0-9.]+) mV/us, swing ([0-9.]+) mV")

LOG = """step 1 at   0.080 us: rst_n released
row 1 at  46.090 us: code 9 range A, 76.44 mV/us, swing 305.76 mV
FAIL at  51.072 us, rule 2: reset of 49 cycles
67503 edges checked, 179 rows measured, 28 steps
failures = 17
unknown_outputs = 0
"""


def run_bench(folder, path, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PATH=path, **settings)
    result = subprocess.run([sys.executable, "-m", "benches.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result.returncode, figures


def fake_path():
    return f"{FAKE_ICARUS}{os.pathsep}{os.environ['PATH']}"


# Parsing

def test_reads_each_count():
    assert parse_count(LOG, "failures") == 17
    assert parse_count(LOG, "unknown_outputs") == 0


def test_reads_a_line_with_spaces_around_it():
    assert parse_count("  failures = 3  \n", "failures") == 3


def test_missing_line_fails():
    with pytest.raises(ValueError, match="no 'failures = N' line"):
        parse_count(LOG.replace("failures = 17\n", ""), "failures")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        parse_count("", "unknown_outputs")


def test_longer_name_is_not_the_line():
    with pytest.raises(ValueError, match="no 'failures = N' line"):
        parse_count("failures_shown = 4\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 1.5",
                                  "failures = -1", "failures = 3 of 4", "failures == 2",
                                  "failures = 0x10"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError, match="cannot read"):
        parse_count(f"step 1 at 0.080 us: started\n{line}\n", "failures")


def test_two_lines_fail():
    with pytest.raises(ValueError, match="2 'failures' lines"):
        parse_count("failures = 0\nfailures = 0\n", "failures")


# Runner with stand-in tools

def test_good_runs_print_both_figures(tmp_path):
    code, figures = run_bench(tmp_path, fake_path())
    assert code == 0
    assert figures == ["failures = 2", "unknown_outputs = 0"]


def test_missing_tools_print_no_figure(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, figures = run_bench(tmp_path, str(empty))
    assert code != 0
    assert figures == []


def test_compile_error_prints_no_figure(tmp_path):
    code, figures = run_bench(tmp_path, fake_path(), FAKE_IVERILOG="fail")
    assert code != 0
    assert figures == []


@pytest.mark.parametrize("mode", ["crash", "silent", "garbled"])
def test_failed_run_prints_no_figure(tmp_path, mode):
    code, figures = run_bench(tmp_path, fake_path(), FAKE_VVP=mode)
    assert code != 0
    assert figures == []


def test_one_failed_run_keeps_the_other_figure(tmp_path):
    code, figures = run_bench(tmp_path, fake_path(), FAKE_VVP="crash:zebline_seq_reset_tb")
    assert code != 0
    assert figures == ["failures = 2"]


# Icarus on the real sequencer

def expected_slope(code, range_name):
    """Output slope in mV/us of a row, from 390 nA units on 50 pF and a follower gain of 0.98."""
    unit = 390e-9 / (4 if range_name == "B" else 1)
    return 0.98 * (code + 1) * unit / 50e-12 * 1e-3


def test_known_slopes():
    assert expected_slope(15, "A") == pytest.approx(122.304)
    assert expected_slope(0, "B") == pytest.approx(1.911)


def test_sequencer_passes_both_testbenches(tmp_path):
    code, figures = run_bench(tmp_path, os.environ["PATH"])
    assert code == 0
    assert figures == ["failures = 0", "unknown_outputs = 0"]

    # every complete row has the slope and swing of its code and range
    rows = ROW.findall((tmp_path / "zebline_seq_tb.log").read_text())
    assert len(rows) >= 100
    assert {name for _, name, _, _ in rows} == {"A", "B"}
    for row_code, name, slope, swing in rows:
        expected = expected_slope(int(row_code), name)
        assert float(slope) == pytest.approx(expected, rel=2e-3, abs=0.01)
        assert float(swing) == pytest.approx(4 * expected, rel=2e-3, abs=0.01)


def test_short_range_hold_fails_on_slope(tmp_path):
    name, top, sources = TESTBENCHES[0]
    program = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Itests/cases/holds_short", "-Irtl", "-s", top, "-o",
                    str(program), *RTL, *sources], cwd=ROOT, check=True)
    log = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    print("\n".join(failed))
    assert parse_count(log, name) > 0
    assert any(re.search(r"macro: row \d+ slope", line) for line in failed)
    assert not any("scoreboard" in line for line in failed)
