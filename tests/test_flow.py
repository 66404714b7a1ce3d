# Sequencer flow bench tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def session(name, drc="flow_drc_clean.rpt"):
    values = flow.read_session(case(name), case(drc))
    print(f"{name}: {values}")
    return values


# routing DRC

def test_route_report_counts_each_violation():
    assert flow.route_drc_count(case("flow_drc_two.rpt")) == 2


def test_empty_route_report_is_clean():
    assert flow.route_drc_count(case("flow_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_drc_truncated.rpt", "flow_drc_garbled.rpt"])
def test_broken_route_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(case(name))


def test_route_log_takes_the_last_iteration():
    assert flow.route_log_count(case("flow_route_log_two.txt")) == 2
    assert flow.route_log_count(case("flow_route_log_clean.txt")) == 0


def test_stopped_route_log_fails():
    with pytest.raises(flow.FlowError, match="complete"):
        flow.route_log_count(case("flow_route_log_stopped.txt"))


def test_route_report_and_log_must_agree():
    assert flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_log_two.txt")) == 2
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_log_two.txt"))
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_log_clean.txt"))


# timing sessions

def test_session_values():
    values = session("flow_session_slow.txt")
    assert values["setup_slack"] == pytest.approx(11.19088586807064, abs=1e-9)
    assert values["hold_slack"] == pytest.approx(0.5676975716868252, abs=1e-9)
    assert values["max_slew_violations"] == 1
    assert values["antenna_nets"] == 1


def test_negative_slack_keeps_its_sign():
    assert session("flow_session_fast.txt")["hold_slack"] == pytest.approx(-0.0312, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_session_crash.txt", "flow_session_unbounded.txt",
                                  "flow_session_garbled.txt"])
def test_broken_session_fails(name):
    with pytest.raises(flow.FlowError):
        session(name)


def test_session_without_antenna_check_fails():
    text = "\n".join(line for line in case("flow_session_slow.txt").splitlines()
                     if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.read_session(text, "")


def test_session_counts_final_drc():
    assert session("flow_session_slow.txt", "flow_drc_two.rpt")["drc_violations"] == 2
    with pytest.raises(flow.FlowError):
        session("flow_session_slow.txt", "flow_drc_truncated.rpt")


def test_annotation_counts():
    assert flow.check_annotation(case("flow_session_slow.txt")) == (183, 3)


@pytest.mark.parametrize("text", [case("flow_session_unannotated.txt"),
                                  "Found 183 unannotated drivers.\n"])
def test_unannotated_session_fails(text):
    with pytest.raises(flow.FlowError):
        flow.check_annotation(text)


# figures over both corners

@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_summary_takes_the_worst_corner(order):
    parsed = {"slow": session("flow_session_slow.txt"), "fast": session("flow_session_fast.txt")}
    figures = flow.summarize(2, {corner: parsed[corner] for corner in order})
    assert figures["setup_slack_ns"] == pytest.approx(11.19088586807064, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-9)

    # route 2, antenna nets once 1, slew 1 at slow, capacitance 2 at fast
    assert figures["violations"] == 6


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_summary_counts_drc_once(order):
    parsed = {"slow": session("flow_session_slow.txt", "flow_drc_two.rpt"),
              "fast": session("flow_session_fast.txt")}
    ordered = {corner: parsed[corner] for corner in order}

    # final check 2 against a router count of 0 and of 3, then antenna 1, slew 1, capacitance 2
    assert flow.summarize(0, ordered)["violations"] == 6
    assert flow.summarize(3, ordered)["violations"] == 7


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_summary_worst_slack_from_either_corner(order):
    base = {"max_slew_violations": 0, "max_capacitance_violations": 0,
            "max_fanout_violations": 0, "antenna_nets": 0, "drc_violations": 0}
    corners = {"slow": dict(base, setup_slack=-0.5, hold_slack=0.3),
               "fast": dict(base, setup_slack=2.0, hold_slack=0.1)}
    figures = flow.summarize(0, {corner: corners[corner] for corner in order})
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == 0.1
    assert figures["violations"] == 0


# power and size

def test_power_in_microwatts():
    assert flow.total_power_uw(case("flow_power_typical.txt")) == pytest.approx(161.2534, rel=1e-6)


@pytest.mark.parametrize("name", ["flow_power_garbled.txt", "flow_power_milliwatts.txt",
                                  "flow_session_slow.txt"])
def test_broken_power_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.total_power_uw(case(name))


def test_design_size_without_taps():
    cells, area, die = flow.design_size(json.loads(case("flow_metrics_final.json")))
    assert cells == 167
    assert area == pytest.approx(1606.5376, abs=1e-3)
    assert die == pytest.approx(4918.22)


def test_design_size_missing_fails():
    with pytest.raises(flow.FlowError, match="die__area"):
        flow.design_size(json.loads(case("flow_metrics_missing.json")))


def test_printed_settings():
    values = flow.read_printed(case("flow_printed.txt"), ["RESULTS_DIR"])
    assert values["RESULTS_DIR"].endswith("results/sky130hd/zebline_seq/base")
    for name in ["FAST_LIB_FILES", "LOG_DIR"]:
        with pytest.raises(flow.FlowError, match=name):
            flow.read_printed(case("flow_printed.txt"), [name])


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "6_final.odb")


# whole bench

def run_bench(environment):
    result = subprocess.run([sys.executable, "-m", "benches.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result, figures


def test_bench_without_openroad_prints_no_figure(tmp_path):
    for tool in ["yosys", "make"]:
        found = shutil.which(tool)
        if found:
            (tmp_path / tool).symlink_to(found)
    result, figures = run_bench(dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode != 0
    assert figures == []
    assert "openroad" in result.stderr


def test_bench_without_flow_home_prints_no_figure(tmp_path):
    result, figures = run_bench(dict(os.environ, FLOW_HOME=str(tmp_path / "missing")))
    assert result.returncode != 0
    assert figures == []
    assert "FLOW_HOME" in result.stderr


def test_stopped_flow_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\t@echo Running synth.tcl, stage 1_synth\n\t@false\n")
    flow.WORK.mkdir(parents=True, exist_ok=True)
    with pytest.raises(flow.FlowError, match="stopped"):
        flow.run_flow(tmp_path, tmp_path / "make.log")
    assert "1_synth" in (tmp_path / "make.log").read_text()
