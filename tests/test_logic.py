# Sequencer logic bench tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAKE_ICARUS = CASES / "fake_icarus"
sys.path.insert(0, str(ROOT))

from benches.logic import RTL, TESTBENCHES, parse_count, run_testbench  # noqa: E402
from zebline import holds  # noqa: E402
from zebline.bench import crossings  # noqa: E402
from zebline.measure import read_wrdata  # noqa: E402
from helpers import refuses, run_bench  # noqa: E402

# The macro model's bias lines settle in 25 us after a range change, 20 us after power-up and
# 30 us after a trim change. A run with short holds must settle them sooner, or every row after
# a change fails on slope.
SHORT_SETTLE = {"RangeSettle": "1.5e-6", "PowerSettle": "1.5e-6", "TrimSettle": "1.5e-6"}

ROW = re.compile(r"row \d+ at .*: code (\d+) range ([AB]), trim (\d+), untrimmed ([0-9.]+) mV/us, "
                 r"([0-9.]+) mV/us, swing ([0-9.]+) mV")
CALIBRATED = re.compile(r"calibrated row \d+: untrimmed ([0-9.]+) mV/us, trim (\d+), "
                        r"([0-9.]+) mV/us, ([-+][0-9.]+) %")

LOG = """step 1 at   0.080 us: rst_n released
row 1 at  46.090 us: code 9 range A, 76.44 mV/us, swing 305.76 mV
FAIL at  51.072 us, rule 2: reset of 49 cycles
67503 edges checked, 179 rows measured, 28 steps
failures = 17
unknown_outputs = 0
"""


def logic_environment(folder, path, **settings):
    return dict(os.environ, SIGNOFF_DIR=str(folder), PATH=path, **settings)


def run_logic(folder, path, **settings):
    result, figures = run_bench("benches.logic", logic_environment(folder, path, **settings),
                                timeout=None)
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

def test_good_runs_print_every_figure(tmp_path):
    code, figures = run_logic(tmp_path, fake_path())
    assert code == 0
    assert figures == ["failures = 2", "unknown_outputs = 0", "unknown_state = 3"]


def test_missing_tools_print_no_figure(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    refuses("benches.logic", logic_environment(tmp_path, str(empty)), timeout=None)


def test_compile_error_prints_no_figure(tmp_path):
    environment = logic_environment(tmp_path, fake_path(), FAKE_IVERILOG="fail")
    refuses("benches.logic", environment, timeout=None)


@pytest.mark.parametrize("mode", ["crash", "silent", "garbled", "short"])
def test_failed_run_prints_no_figure(tmp_path, mode):
    refuses("benches.logic", logic_environment(tmp_path, fake_path(), FAKE_VVP=mode), timeout=None)


def test_one_failed_run_keeps_the_other_figure(tmp_path):
    code, figures = run_logic(tmp_path, fake_path(), FAKE_VVP="crash:zebline_seq_reset_tb")
    assert code != 0
    assert figures == ["failures = 2"]


def test_one_garbled_count_drops_both_reset_figures(tmp_path):
    code, figures = run_logic(tmp_path, fake_path(), FAKE_VVP="garbled:zebline_seq_reset_tb")
    assert code != 0
    assert figures == ["failures = 2"]


# Icarus on the real sequencer

def expected_slope(code, range_name, trim=102, untrimmed=122.304):
    """Output slope in mV/us of a row, from the untrimmed code-15 slope of range A scaled by
    0.70 + trim x 0.75/255."""
    gain = 0.70 + trim * 0.75 / 255
    return untrimmed * gain * (code + 1) / 16 / (4 if range_name == "B" else 1)


def test_known_slopes():
    assert expected_slope(15, "A") == pytest.approx(122.304)
    assert expected_slope(0, "B") == pytest.approx(1.911)
    assert expected_slope(15, "A", trim=0, untrimmed=100.0) == pytest.approx(70.0)
    assert expected_slope(7, "B", trim=255, untrimmed=100.0) == pytest.approx(18.125)


def check_rows(log, least):
    """Every complete row has the slope and swing of its code, range and trim."""
    rows = ROW.findall(log)
    assert len(rows) >= least
    assert {name for _, name, *_ in rows} == {"A", "B"}
    for row_code, name, trim, untrimmed, slope, swing in rows:
        expected = expected_slope(int(row_code), name, int(trim), float(untrimmed))
        assert float(slope) == pytest.approx(expected, rel=2e-3, abs=0.01)
        assert float(swing) == pytest.approx(4 * expected, rel=2e-3, abs=0.01)
    return rows


def test_sequencer_passes_both_testbenches(tmp_path):
    code, figures = run_logic(tmp_path, os.environ["PATH"])
    assert code == 0
    assert figures == ["failures = 0", "unknown_outputs = 0", "unknown_state = 0"]

    log = (tmp_path / "zebline_seq_tb.log").read_text()
    rows = check_rows(log, 100)
    trims = {int(trim) for _, _, trim, *_ in rows}
    assert 119 in trims and len(trims) >= 7

    # every calibration that converged lands within a count and a trim step of 125 mV/us
    calibrated = CALIBRATED.findall(log)
    assert {round(float(untrimmed), 2) for untrimmed, *_ in calibrated} >= {
        97.2, 108.0, 121.0, 133.1, 136.0, 149.6}
    for untrimmed, trim, slope, error in calibrated:
        assert float(slope) == pytest.approx(expected_slope(15, "A", int(trim), float(untrimmed)),
                                             rel=2e-3)
        step = 0.75 / 255 / (0.70 + int(trim) * 0.75 / 255)
        assert -(1 / 209 + step) * 100 < float(error) < 100 / 209


def failed_checks(folder, top):
    failed = [line for line in (folder / f"{top}.log").read_text().splitlines()
              if line.startswith("FAIL")]
    print("\n".join(failed))
    return failed


def test_short_range_hold_fails_on_slope(tmp_path):
    names, top, sources = TESTBENCHES[0]
    counts = run_testbench(names, top, sources, tmp_path, includes=[CASES / "holds_short"])
    failed = failed_checks(tmp_path, top)
    assert counts["failures"] > 0
    assert any(re.search(r"macro: row \d+ slope", line) for line in failed)
    assert not any("scoreboard" in line for line in failed)


# Holds shorter than a ramp

def short_holds(folder):
    """The hold include of 2 us and 2.4 us holds, from a SPICE file as make holds writes it."""
    (folder / "zebline_holds.svh").write_text(
        holds.render(holds.read_holds(CASES / "holds_2u_2u4.spice"), "holds_2u_2u4.spice"))
    return folder


def test_short_holds_are_under_a_ramp(tmp_path):
    text = (short_holds(tmp_path) / "zebline_holds.svh").read_text()
    assert "RangeHoldCycles = 100;" in text
    assert "PowerHoldCycles = 120;" in text


def test_sequencer_passes_with_short_holds(tmp_path):
    names, top, sources = TESTBENCHES[0]
    counts = run_testbench(names, top, sources, tmp_path, includes=[short_holds(tmp_path)],
                           parameters=SHORT_SETTLE)
    assert counts == {"failures": 0}

    # complete rows of 200 cycles in both ranges
    check_rows((tmp_path / f"{top}.log").read_text(), 100)


def test_reset_test_passes_with_short_holds(tmp_path):
    names, top, sources = TESTBENCHES[1]
    counts = run_testbench(names, top, sources, tmp_path, includes=[short_holds(tmp_path)])
    assert counts == {"unknown_outputs": 0, "unknown_state": 0}


def patched_rtl(folder, patch):
    """A copy of rtl with a deliberate test bug applied, named in tests/cases or given by path."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=folder, check=True)
    assert (folder / "rtl" / "zebline_seq.sv").read_text() != (ROOT / RTL[0]).read_text()
    return folder / "rtl"


def rtl_sources(folder):
    """The sequencer's sources in a copy of rtl."""
    return [folder / Path(path).name for path in RTL]


def test_counter_sized_from_the_holds_alone_fails_with_short_holds(tmp_path):
    rtl = patched_rtl(tmp_path, "seq_count_from_holds.patch")
    names, top, sources = TESTBENCHES[0]
    counts = run_testbench(names, top, sources, tmp_path, includes=[short_holds(tmp_path), rtl],
                           parameters=SHORT_SETTLE, rtl=rtl_sources(rtl))
    failed = failed_checks(tmp_path, top)
    assert counts["failures"] > 1000
    assert any("ramp of 72 cycles with enable high" in line for line in failed)


# Reset test against sequencers with a register left out of the reset

def test_reset_test_catches_an_unreset_pending_range(tmp_path):
    rtl = patched_rtl(tmp_path, "seq_range_next_unreset.patch")
    names, top, sources = TESTBENCHES[1]
    counts = run_testbench(names, top, sources, tmp_path, includes=[rtl],
                           rtl=rtl_sources(rtl))
    log = (tmp_path / f"{top}.log").read_text()

    # every output stays known, so only the state check sees it
    assert counts["unknown_outputs"] == 0
    assert counts["unknown_state"] > 0
    assert "UNKNOWN STATE" in log and "with rst_n asserted: range_next 1111" in log


def test_reset_test_catches_an_unreset_counter(tmp_path):
    rtl = patched_rtl(tmp_path, "seq_count_unreset.patch")
    names, top, sources = TESTBENCHES[1]
    with pytest.raises(ValueError, match="vvp exited with 1"):
        run_testbench(names, top, sources, tmp_path, includes=[rtl], rtl=rtl_sources(rtl))
    log = (tmp_path / f"{top}.log").read_text()
    assert parse_count(log, "unknown_outputs") == 0
    assert parse_count(log, "unknown_state") > 0
    assert "start 0 began no ramp" in log


# Sequencer in the ramp bench's co-simulation

def cosimulate(folder, deck_text, stop="1.5u", outputs=("rst", "b3", "b0", "rng"), supply="10u"):
    """Run the clock, power-on reset and sequencer of a bench deck in ngspice, to stop, and
    read por, the clock and the named sequencer outputs. The reset is released just after the
    supply ramp."""
    program = folder / "zebline_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-Irtl", "-s", "zebline_seq", "-o", str(program), *RTL],
                   cwd=ROOT, check=True)
    inputs = deck_text.split("* output bridges and drivers")[0]
    assert "d_cosim" in inputs
    deck = "\n".join([
        "Sequencer co-simulation from power-on",
        f".param tsupply={supply}",
        ".param calibrate=0",
        "Vtrip cal_trip 0 0",
        inputs.replace("$ROOT/build/rtl/zebline_seq.vvp", str(program)),
        f"abridge [{' '.join('seq_' + name for name in outputs)}] [{' '.join(outputs)}] "
        "output_bridge",
        ".model output_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
        f".tran 1n {stop}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata sequencer.dat v(por) v(clock) {' '.join(f'v({name})' for name in outputs)}",
        ".endc",
        ".end",
        "",
    ])
    (folder / "sequencer.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sequencer.spice"], cwd=folder, capture_output=True,
                            text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert "time reversal" not in result.stdout + result.stderr
    return read_wrdata(folder / "sequencer.dat",
                       ["v(por)", "v(clock)", *[f"v({name})" for name in outputs]])


def test_power_on_reset_sets_the_outputs_before_the_clock(tmp_path):
    data = cosimulate(tmp_path, (ROOT / "benches" / "sequencer.spice").read_text())
    t = data["time"]
    falls = crossings(t, data["v(por)"], 0.5, falling=True)
    clock = crossings(t, data["v(clock)"], 0.5, falling=False)
    print(f"por falls at {falls} s, first clock edge at {clock[0]:.4g} s")
    assert len(falls) == 1 and falls[0] < 20e-9 < clock[0]

    # reset state within 5 ns of the fall, long before the first clock edge
    after = t >= falls[0] + 5e-9
    assert after.any()
    assert data["v(rst)"][after].min() > 0.99
    for name in ["v(b3)", "v(b0)", "v(rng)"]:
        assert data[name][after].max() < 0.01


TRIM_OUTPUTS = tuple(f"trim{bit}" for bit in range(7, -1, -1))


def test_bench_forces_the_nominal_trim(tmp_path):
    data = cosimulate(tmp_path, (ROOT / "benches" / "sequencer.spice").read_text(), stop="1.6u",
                      outputs=TRIM_OUTPUTS + ("cal_en", "cal_done"), supply="1.2u")
    late = data["time"] > 1.4e-6
    bits = "".join("1" if data[f"v({name})"][late].min() > 0.99 else "0" for name in TRIM_OUTPUTS)
    assert bits == f"{119:08b}"
    assert data["v(cal_en)"].max() < 0.01 and data["v(cal_done)"].max() < 0.01


def test_forced_trim_reaches_the_outputs_in_bit_order(tmp_path):
    # trim_in 0b10010011 instead of 102, so that a reversed or shifted port list shows
    text = (ROOT / "benches" / "sequencer.spice").read_text()
    for bit, level in zip(range(7, -1, -1), f"{0b10010011:08b}"):
        text, count = re.subn(rf"^atrim_in{bit} trim_in{bit} logic_\w+$",
                              f"atrim_in{bit} trim_in{bit} logic_{'high' if level == '1' else 'low'}",
                              text, flags=re.MULTILINE)
        assert count == 1
    data = cosimulate(tmp_path, text, stop="1.6u", outputs=TRIM_OUTPUTS, supply="1.2u")
    late = data["time"] > 1.4e-6
    bits = "".join("1" if data[f"v({name})"][late].min() > 0.99 else
                   "0" if data[f"v({name})"][late].max() < 0.01 else "x" for name in TRIM_OUTPUTS)
    assert bits == "10010011"


def test_power_on_reset_low_from_the_start_leaves_the_outputs_unset(tmp_path):
    # A por that is low from 0 s never reaches the asynchronous reset.
    text = (ROOT / "benches" / "sequencer.spice").read_text()
    old = re.sub(r"^Vpor por 0 PWL\(.*\)$", "Vpor por 0 PWL(0 0 {tsupply+5n} 0 {tsupply+6n} 1)",
                 text, flags=re.MULTILINE)
    assert old != text
    data = cosimulate(tmp_path, old)
    t = data["time"]
    before_clock = (t > 20e-9) & (t < 0.9e-6)
    assert data["v(rst)"][before_clock].max() < 0.01


# Pin timing at the macro

def test_macro_model_flags_each_pin_timing_error(tmp_path):
    sources = ["benches/logic/zebline_macro_model.sv", str(CASES / "macro_timing_tb.sv")]
    counts = run_testbench(["timing_errors"], "macro_timing_tb", sources, tmp_path, rtl=[])
    failed = failed_checks(tmp_path, "macro_timing_tb")
    assert counts == {"timing_errors": 21}
    auto_zero = "first span selected after less than the comparator's auto-zero time"
    assert [line.split("pin timing: ")[1] for line in failed] == [
        "code changed while rst was low",
        "code changed 0.0 ns after rst rose",
        "code changed 10.0 ns after rst rose",
        "rst fell 10.0 ns after the code changed",
        "rng changed while rst was low",
        "rng changed 0.0 ns after rst rose",
        "code changed while rst was low",
        "trim changed while rst was low",
        auto_zero,
        "cal_sel changed while rst was low",
        "cal_az rose while rst was low",
        "cal_az rose with cal_sel set",
        "trim changed 10.0 ns after rst rose",
        "cal_sel changed while cal_az was high",
        auto_zero,
        "cal_sel changed while cal_az was high",
        "rst fell 10.0 ns after cal_sel changed",
        "rst fell with cal_az high",
        "cal_en fell with cal_az or cal_sel set",
        auto_zero,
    ]


def test_macro_model_trips_at_each_span(tmp_path):
    # 87.5 mV and 350 mV at 125 mV/us (trim 102) and at 87.5 mV/us (trim 0), none while off
    sources = ["benches/logic/zebline_macro_model.sv", str(CASES / "macro_trip_tb.sv")]
    counts = run_testbench(["trips", "timing_errors"], "macro_trip_tb", sources, tmp_path, rtl=[])
    assert counts == {"trips": 4, "timing_errors": 0}
    log = (tmp_path / "macro_trip_tb.log").read_text()
    trips = [float(value) for value in re.findall(r"^trip_ns = ([0-9.]+)$", log, re.MULTILINE)]
    assert trips == pytest.approx([700.0, 2800.0, 1000.0, 4000.0], abs=0.002)


@pytest.mark.parametrize("patch, pin", [("seq_code_at_rise.patch", "code"),
                                        ("seq_range_at_rise.patch", "rng")])
def test_change_on_the_edge_that_raises_rst_fails(tmp_path, patch, pin):
    rtl = patched_rtl(tmp_path, patch)
    names, top, sources = TESTBENCHES[0]
    counts = run_testbench(names, top, sources, tmp_path, includes=[rtl],
                           rtl=rtl_sources(rtl))
    failed = failed_checks(tmp_path, top)
    assert counts["failures"] > 0

    # both the rule monitor and the macro model see it
    assert any(f"pin timing: {pin} changed on an edge that raises rst" in line for line in failed)
    assert any(f"pin timing: {pin} changed 0.0 ns after rst rose" in line for line in failed)


def test_planted_reset_fault_fails_the_testbench(tmp_path):
    rtl = patched_rtl(tmp_path, ROOT / "tests" / "faults" / "seq_reset_short.patch")
    names, top, sources = TESTBENCHES[0]
    counts = run_testbench(names, top, sources, tmp_path, includes=[rtl],
                           rtl=rtl_sources(rtl))
    failed = failed_checks(tmp_path, top)
    assert counts["failures"] > 0
    assert any("row timing: reset of 49 cycles" in line for line in failed)
