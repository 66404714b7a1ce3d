# Sequencer flow bench tests

import json
import os
import re
import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402
from helpers import refuses  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# synthetic KLayout report and activity record, written here because the project commits no
# report or waveform files

RULES = (("li.3", "min. li spacing : 0.17um"), ("m3.1", "min. m3 width : 0.3um"),
         ("m3.6", "min. m3 area : 0.24um2"))


def drc_report(markers):
    """A KLayout report database of zebline_seq with (rule, multiplicity, value) markers."""
    categories = "".join(
        f"  <category>\n   <name>{name}</name>\n   <description>{name} : {text}</description>\n"
        f"   <categories>\n   </categories>\n  </category>\n" for name, text in RULES)
    items = "".join(
        f"  <item>\n   <tags/>\n   <category>'{rule}'</category>\n   <cell>zebline_seq</cell>\n"
        f"   <visited>false</visited>\n   <multiplicity>{count}</multiplicity>\n   <comment/>\n"
        f"   <image/>\n   <values>\n    <value>{value}</value>\n   </values>\n  </item>\n"
        for rule, count, value in markers)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>SKY130 DRC runset</description>\n <original-file/>\n"
            " <generator>drc: script='sky130A_mr.drc'</generator>\n"
            " <top-cell>zebline_seq</top-cell>\n <tags>\n </tags>\n"
            f" <categories>\n{categories} </categories>\n"
            " <cells>\n  <cell>\n   <name>zebline_seq</name>\n   <variant/>\n   <layout-name/>\n"
            "   <references>\n   </references>\n  </cell>\n </cells>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


FOUR_MARKERS = [("m3.1", 1, "edge-pair: (20,20;20,20.1)|(20.1,20.1;20.1,20)"),
                ("m3.6", 1, "polygon: (20,20;20,20.1;20.1,20.1;20.1,20)"),
                ("li.3", 2, "edge-pair: (3.1,1.2;3.1,1.5)|(3.2,1.5;3.2,1.2)")]


def activity_record():
    """A VCD of clk and rst from 40.031 us to 90.031 us, in picoseconds."""
    return ("$date\n\t<date>\n$end\n$version\n\tIcarus Verilog\n$end\n$timescale\n\t1ps\n$end\n"
            "$scope module zebline_seq_activity_tb $end\n$scope module dut $end\n"
            "$var wire 1 ! clk $end\n$var wire 1 ' rst $end\n$upscope $end\n$upscope $end\n"
            "$enddefinitions $end\n#40031000\n$dumpvars\n0!\n0'\n$end\n#40040000\n1!\n"
            "#40050000\n0!\n#65040000\n1'\n#90030000\n0!\n#90031000\n")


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
    values = flow.read_printed(case("flow_printed.txt"), ["RESULTS_DIR", "ZEBLINE_CELL_MODELS"])
    assert values["RESULTS_DIR"].endswith("results/sky130hd/zebline_seq/base")
    assert [Path(path).name for path in values["ZEBLINE_CELL_MODELS"].split()] == [
        "primitives.v", "sky130_fd_sc_hd.v"]
    for name in ["FAST_LIB_FILES", "LOG_DIR"]:
        with pytest.raises(flow.FlowError, match=name):
            flow.read_printed(case("flow_printed.txt"), [name])


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "6_final.odb")


# KLayout DRC of the final GDS

def test_gds_report_counts_each_marker_by_its_multiplicity():
    # m3.1 once, m3.6 once, li.3 twice
    assert flow.gds_drc_count(drc_report(FOUR_MARKERS), "zebline_seq") == 4


def test_clean_gds_report():
    assert flow.gds_drc_count(drc_report([]), "zebline_seq") == 0


def test_garbled_gds_report_fails():
    # cut the four-marker report inside its last item
    text = drc_report(FOUR_MARKERS)
    garbled = text[:text.rindex("<category>'li.3'")]
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.gds_drc_count(garbled, "zebline_seq")


def test_missing_gds_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "6_final.lyrdb")


@pytest.mark.parametrize("old, new, message", [
    ("<top-cell>zebline_seq</top-cell>", "<top-cell>other</top-cell>", "not zebline_seq"),
    ("<category>'li.3'</category>", "<category>'li.9'</category>", "no rule"),
    ("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>", "multiplicity"),
    ("<multiplicity>2</multiplicity>", "<multiplicity>0</multiplicity>", "multiplicity"),
    ("report-database>", "report>", "not a report database"),
])
def test_wrong_gds_report_fails(old, new, message):
    text = drc_report(FOUR_MARKERS).replace(old, new)
    with pytest.raises(flow.FlowError, match=message):
        flow.gds_drc_count(text, "zebline_seq")


def test_gds_report_without_rules_fails():
    text = re.sub(r"<categories>.*</categories>\n <cells>", "<categories>\n </categories>\n <cells>",
                  drc_report([]), flags=re.DOTALL)
    with pytest.raises(flow.FlowError, match="no rules"):
        flow.gds_drc_count(text, "zebline_seq")


def write_gds(path, pins, tops=("zebline_seq",)):
    """A top cell with a child cell, with pin shapes as (layer, cell, box) on datatype 16."""
    library = gdstk.Library()
    child = library.new_cell("child")
    child.add(gdstk.rectangle((0, 0), (2, 2), layer=67, datatype=20))
    for name in tops:
        top = library.new_cell(name)
        top.add(gdstk.Reference(child, (10, 10)))
    cells = {cell.name: cell for cell in library.cells}
    for layer, name, corner, size in pins:
        cells[name].add(gdstk.rectangle(corner, (corner[0] + size, corner[1] + size), layer=layer,
                                        datatype=16))
    library.write_gds(str(path))


def shapes(path, layer, datatype):
    library = gdstk.read_gds(str(path))
    return sorted((cell.name, tuple(map(tuple, shape.bounding_box())))
                  for cell in library.cells for shape in cell.polygons
                  if shape.layer == layer and shape.datatype == datatype)


def test_pins_are_copied_to_drawing(tmp_path):
    write_gds(tmp_path / "in.gds", [(70, "zebline_seq", (0, 5), 0.5), (67, "child", (1, 1), 0.2),
                                    (64, "child", (0, 0), 1.0)])
    top, copied = flow.copy_pins(tmp_path / "in.gds", tmp_path / "out.gds")
    assert (top, copied) == ("zebline_seq", 2)
    assert shapes(tmp_path / "out.gds", 70, 20) == shapes(tmp_path / "in.gds", 70, 16)
    assert len(shapes(tmp_path / "out.gds", 70, 20)) == 1
    assert shapes(tmp_path / "out.gds", 67, 20) == sorted(
        shapes(tmp_path / "in.gds", 67, 20) + shapes(tmp_path / "in.gds", 67, 16))

    # n-well pins are not metal, so they stay as they were
    assert shapes(tmp_path / "out.gds", 64, 20) == []


def test_gds_without_pins_fails(tmp_path):
    write_gds(tmp_path / "in.gds", [])
    with pytest.raises(flow.FlowError, match="no pin shapes"):
        flow.copy_pins(tmp_path / "in.gds", tmp_path / "out.gds")


def test_gds_with_two_tops_fails(tmp_path):
    write_gds(tmp_path / "in.gds", [(70, "zebline_seq", (0, 5), 0.5)], tops=("zebline_seq", "other"))
    with pytest.raises(flow.FlowError, match="2 top cells"):
        flow.copy_pins(tmp_path / "in.gds", tmp_path / "out.gds")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "in.gds").write_text("not a GDS\n")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.copy_pins(tmp_path / "in.gds", tmp_path / "out.gds")


def kit_deck():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


@pytest.mark.parametrize("size, errors", [(1.0, 0), (0.1, 3)])
def test_kit_deck_sees_pins_only_after_the_copy(tmp_path, size, errors):
    # A met3 pin of 0.1 um is too narrow on both sides (m3.1) and too small (m3.6).
    write_gds(tmp_path / "6_final.gds", [(70, "zebline_seq", (0, 5), size)])
    assert flow.check_gds(tmp_path / "6_final.gds", kit_deck(), tmp_path / "drc") == errors


def test_gds_check_of_another_top_fails(tmp_path):
    write_gds(tmp_path / "6_final.gds", [(70, "other", (0, 5), 1.0)], tops=("other",))
    with pytest.raises(flow.FlowError, match="top cell is other"):
        flow.check_gds(tmp_path / "6_final.gds", kit_deck(), tmp_path / "drc")


def test_gds_check_without_the_deck_fails(tmp_path):
    write_gds(tmp_path / "6_final.gds", [(70, "zebline_seq", (0, 5), 1.0)])
    with pytest.raises(flow.FlowError, match="missing"):
        flow.check_gds(tmp_path / "6_final.gds", tmp_path / "nokit.drc", tmp_path / "drc")


# gate-level activity

def test_activity_counts():
    assert flow.read_counts(case("flow_activity_tb.log"), ["ramps", "row_ends"]) == {
        "ramps": 10, "row_ends": 10}


@pytest.mark.parametrize("old, new", [("ramps = 10\n", ""), ("ramps = 10", "ramps = ten"),
                                      ("row_ends = 10", "row_ends = -1")])
def test_broken_activity_counts_fail(old, new):
    with pytest.raises(flow.FlowError):
        flow.read_counts(case("flow_activity_tb.log").replace(old, new), ["ramps", "row_ends"])


def test_vcd_span():
    assert flow.vcd_span(activity_record()) == pytest.approx(50e-6, rel=1e-12)
    scaled = activity_record().replace("\t1ps", "\t10ps")
    assert flow.vcd_span(scaled) == pytest.approx(500e-6, rel=1e-12)


@pytest.mark.parametrize("old, new", [("\t1ps", "\tsoon"), ("#90031000", "#30000000"),
                                      ("#", "@")])
def test_broken_vcd_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.vcd_span(activity_record().replace(old, new))


def test_activity_session():
    text = case("flow_activity_session.txt")
    assert flow.check_activity(text) == 628
    assert flow.total_power_uw(text) == pytest.approx(79.81252, rel=1e-6)


@pytest.mark.parametrize("name", ["flow_activity_unannotated.txt", "flow_activity_period.txt",
                                  "flow_activity_partial.txt", "flow_power_typical.txt"])
def test_broken_activity_session_fails(name):
    with pytest.raises(flow.FlowError):
        flow.check_activity(case(name))


RTL = [ROOT / "rtl" / "zebline_seq.sv", ROOT / "rtl" / "zebline_gate_model.sv"]


def clock_edges(text, name="clk"):
    """Values that a VCD records for one signal of the sequencer."""
    code = re.search(rf"^\$var \w+ 1 (\S+) {name} \$end$", text, re.MULTILINE).group(1)
    return re.findall(rf"^([01]){re.escape(code)}$", text, re.MULTILINE)


def test_activity_record_of_the_rtl(tmp_path):
    record = flow.record_activity(RTL, tmp_path, includes=[ROOT / "rtl"])
    text = record.read_text()
    assert flow.vcd_span(text) == pytest.approx(50e-6, rel=1e-9)

    # 2500 clock cycles, each with two edges, in the record, with the calibration idle
    assert len(clock_edges(text)) == 1 + 2 * 2500
    assert clock_edges(text, "cal_en") == ["0"]

    # the calibration registers' clock stays off
    assert clock_edges(text, "gated_clk") == ["0"]


def test_activity_record_of_a_calibration(tmp_path):
    record = flow.record_activity(RTL, tmp_path, includes=[ROOT / "rtl"], mode="calibration")
    log = (tmp_path / "vvp_calibration.log").read_text()
    cycles = flow.calibration_cycles(log)
    text = record.read_text()
    assert flow.vcd_span(text) == pytest.approx(cycles * 20e-9, rel=1e-9)
    assert len(clock_edges(text)) == 1 + 2 * cycles

    # eight steps, each with a trim hold of 1250 cycles and two rows
    assert 8 * 1250 < cycles < 8 * (1250 + 500)
    assert clock_edges(text, "cal_en") == ["1", "0"]
    assert len(clock_edges(text, "gated_clk")) == 1 + 2 * cycles
    assert clock_edges(text, "cal_done") == ["0", "1"]
    assert re.search(r"^trim = (\d+)$", log, re.MULTILINE).group(1) in {"111", "112", "113"}


def test_activity_record_with_other_rows_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ACTIVITY_ROWS", 9)
    with pytest.raises(flow.FlowError, match="10 ramps"):
        flow.record_activity(RTL, tmp_path, includes=[ROOT / "rtl"])


def test_activity_record_of_another_mode_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no activity record"):
        flow.record_activity(RTL, tmp_path, includes=[ROOT / "rtl"], mode="frames")


def test_calibration_counts():
    assert flow.calibration_cycles(case("flow_activity_calibration.log")) == 17889


@pytest.mark.parametrize("old, new", [("calibration_cycles = 17889\n", ""),
                                      ("cal_done = 1", "cal_done = 0"),
                                      ("cal_err = 0", "cal_err = 1"),
                                      ("calibration_cycles = 17889", "calibration_cycles = 0"),
                                      ("calibration_cycles = 17889", "calibration_cycles = 1e4")])
def test_broken_calibration_counts_fail(old, new):
    with pytest.raises(flow.FlowError):
        flow.calibration_cycles(case("flow_activity_calibration.log").replace(old, new))


# whole bench

def test_bench_without_openroad_prints_no_figure(tmp_path):
    for tool in ["yosys", "make"]:
        found = shutil.which(tool)
        if found:
            (tmp_path / tool).symlink_to(found)
    result = refuses("benches.flow", dict(os.environ, PATH=str(tmp_path)), timeout=60)
    assert "openroad" in result.stderr


def test_bench_without_flow_home_prints_no_figure(tmp_path):
    result = refuses("benches.flow", dict(os.environ, FLOW_HOME=str(tmp_path / "missing")),
                     timeout=60)
    assert "FLOW_HOME" in result.stderr


def test_stopped_flow_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\t@echo Running synth.tcl, stage 1_synth\n\t@false\n")
    flow.WORK.mkdir(parents=True, exist_ok=True)
    with pytest.raises(flow.FlowError, match="stopped"):
        flow.run_flow(tmp_path, tmp_path / "make.log")
    assert "1_synth" in (tmp_path / "make.log").read_text()
