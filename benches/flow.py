# Sequencer flow bench

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "zebline_seq.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
ACTIVITY_BENCH = ROOT / "flow" / "zebline_seq_activity_tb.sv"
WORK = ROOT / "build" / "flow"
CORES = 2
DESIGN = "zebline_seq"

# Record ten steady rows of the routed netlist, and a calibration, for the power figures.
ACTIVITY_TOP = "zebline_seq_activity_tb"
ACTIVITY_ROWS = 10
ACTIVITY_MODES = ["rows", "calibration"]
ROW_CYCLES = 250
CLOCK_PERIOD = 20e-9
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}

# li1 and met1 to met5, whose pins the flow writes on datatype 16 only
PIN_LAYERS = range(67, 73)
PIN_DATATYPE = 16
DRAWING_DATATYPE = 20

# OpenSTA gives 1e30 as the slack of a design with no constrained path.
UNBOUNDED = 1e29

FLOW_FOLDERS = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR"]
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "ZEBLINE_POWER_LIB"}
KIT_FILES = ["ZEBLINE_CELL_MODELS", "ZEBLINE_DRC_DECK"]
SESSION_COUNTS = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]
SIZE_KEYS = {
    "cells": "finish__design__instance__count__stdcell",
    "area": "finish__design__instance__area__stdcell",
    "tap_cells": "finish__design__instance__count__class:tap_cell",
    "tap_area": "finish__design__instance__area__class:tap_cell",
    "die_area": "finish__design__die__area",
}

started = time.monotonic()


class FlowError(Exception):
    pass


def progress(text):
    print(f"[{time.monotonic() - started:6.1f} s] {text}", flush=True)


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is {text}")
    return value


def count(text, name):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{name} is '{text}', not a count")
    return int(text)


def read_printed(text, names):
    """Values of make's print-NAME lines."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow printed no single value of {name}")
        values[name] = found[0].strip()
    return values


def route_drc_count(report):
    """Violations listed in a DRC report of the detailed router, which is empty when clean."""
    entries = len(re.findall(r"^violation type: \S", report, re.MULTILINE))
    boxes = len(re.findall(r"^\s+bbox = \(.*\) on Layer \S+$", report, re.MULTILINE))
    if entries != boxes:
        raise FlowError(f"the DRC report has {entries} violation types and {boxes} boxes")
    if report.strip() and not entries:
        raise FlowError("the DRC report has text but no violation in the router's format")
    return entries


def route_log_count(log):
    """Violations left after the router's last iteration, from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the routing log does not show detailed routing complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    return int(counts[-1])


def route_violations(report, log):
    listed = route_drc_count(report)
    logged = route_log_count(log)
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the routing log {logged}")
    return listed


def check_annotation(text):
    """Unannotated drivers before and after the SPEF is read, and whether few are left.

    A few drivers with no load (a half adder's spare sum, the tree's dummy load) have no
    parasitics, so up to a twentieth of the drivers may stay unannotated.
    """
    found = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.MULTILINE)
    if len(found) != 2:
        raise FlowError(f"the session printed {len(found)} annotation counts, not 2")
    before, after = (int(value) for value in found)
    if before == 0 or after > before / 20:
        raise FlowError(f"the SPEF left {after} of {before} drivers unannotated")
    return before, after


def read_session(text, drc_report):
    """Slacks and violation counts of one timing session and its DRC report."""
    values = {}
    for name in ["setup_slack", "hold_slack"] + SESSION_COUNTS:
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing session printed {len(found)} values of {name}")
        values[name] = found[0]
    for name in ["setup_slack", "hold_slack"]:
        values[name] = number(values[name], name)
        if abs(values[name]) >= UNBOUNDED:
            raise FlowError(f"{name} is {values[name]:g}, so no path was timed")
    for name in SESSION_COUNTS:
        values[name] = count(values[name], name)

    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, re.MULTILINE)
    if len(antenna) != 1:
        raise FlowError(f"the timing session printed {len(antenna)} antenna net counts")
    values["antenna_nets"] = count(antenna[0], "antenna_nets")
    values["drc_violations"] = route_drc_count(drc_report)
    return values


def total_power_uw(text):
    """Total power in microwatts from report_power, which reports watts."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$", text, re.MULTILINE):
        raise FlowError("the power report has no header in watts")
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} total rows")
    internal, switching, leakage, total = (number(value, "power") for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power report's total {total:g} W is not the sum of its parts")
    return total * 1e6


def gds_drc_count(text, top_cell):
    """Markers in a KLayout report database of the kit's deck, each counted as often as it
    occurs in the layout."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the GDS DRC report cannot be read: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"the GDS DRC report is a {root.tag}, not a report database")
    if root.findtext("top-cell") != top_cell:
        raise FlowError(f"the GDS DRC report checks {root.findtext('top-cell')}, not {top_cell}")
    names = {name.text for name in root.iterfind("categories/category/name")}
    items = root.find("items")
    if not names or items is None:
        raise FlowError("the GDS DRC report has no rules or no item list")

    violations = 0
    for item in items.iterfind("item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in names:
            raise FlowError(f"the GDS DRC report lists an item of no rule ({category})")
        multiplicity = item.findtext("multiplicity", "1")
        if not re.fullmatch(r"[1-9]\d*", multiplicity):
            raise FlowError(f"the GDS DRC report gives a multiplicity of '{multiplicity}'")
        violations += int(multiplicity)
    return violations


def copy_pins(source, target):
    """Write a copy of a GDS with every pin shape also on the drawing datatype, because the
    kit's deck checks drawing shapes only. Returns the top cell and the shapes copied."""
    try:
        library = gdstk.read_gds(str(source))
    except (OSError, RuntimeError) as error:
        raise FlowError(f"cannot read {source}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise FlowError(f"{source} has {len(tops)} top cells")
    copied = 0
    for cell in library.cells:
        pins = [shape for shape in cell.polygons
                if shape.layer in PIN_LAYERS and shape.datatype == PIN_DATATYPE]
        for shape in pins:
            drawing = shape.copy()
            drawing.datatype = DRAWING_DATATYPE
            cell.add(drawing)
        copied += len(pins)
    if copied == 0:
        raise FlowError(f"{source} has no pin shapes on datatype {PIN_DATATYPE}")
    library.write_gds(str(target))
    return tops[0].name, copied


def read_counts(text, names):
    """Counts printed as 'name = N', once each."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the activity record printed {len(found)} values of {name}")
        counts[name] = count(found[0].strip(), name)
    return counts


def vcd_span(text):
    """Seconds from the first to the last time of a VCD."""
    scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if scale is None:
        raise FlowError("the VCD has no timescale")
    times = [int(time) for time in re.findall(r"^#(\d+)\s*$", text, re.MULTILINE)]
    if len(times) < 2 or times != sorted(times):
        raise FlowError(f"the VCD has {len(times)} times, too few or out of order")
    return (times[-1] - times[0]) * int(scale.group(1)) * VCD_UNITS[scale.group(2)]


def calibration_cycles(text):
    """Clock cycles of a recorded calibration, which must end without an error."""
    counts = read_counts(text, ["calibration_cycles", "cal_done", "cal_err"])
    if counts["cal_done"] != 1 or counts["cal_err"] != 0:
        raise FlowError(f"the recorded calibration ends with cal_done {counts['cal_done']} and "
                        f"cal_err {counts['cal_err']}")
    if counts["calibration_cycles"] == 0:
        raise FlowError("the recorded calibration holds no cycle")
    return counts["calibration_cycles"]


def check_activity(text):
    """Pins annotated from the gate-level record, which must reach every pin."""
    warnings = re.findall(r"^\[WARNING STA-145\d\].*$", text, re.MULTILINE)
    if warnings:
        raise FlowError(f"reading the record warned: {warnings[0]}")
    annotated = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    from_record = re.findall(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    left = re.findall(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if len(annotated) != 1 or len(from_record) != 1 or len(left) != 1:
        raise FlowError("the session printed no single activity annotation")
    annotated, from_record, left = int(annotated[0]), int(from_record[0]), int(left[0])
    if annotated == 0 or from_record != annotated or left != 0:
        raise FlowError(f"the record annotated {from_record} pins and left {left}")
    return annotated


def design_size(metrics):
    """Logic cells, their area and the die area from the final metrics, without tap cells."""
    try:
        size = {name: float(metrics[key]) for name, key in SIZE_KEYS.items()}
    except KeyError as missing:
        raise FlowError(f"the final metrics have no {missing}") from None
    except (TypeError, ValueError):
        raise FlowError("the final metrics hold a size that is not a number") from None
    cells = size["cells"] - size["tap_cells"]
    area = size["area"] - size["tap_area"]
    if cells <= 0 or area <= 0 or size["die_area"] < area:
        raise FlowError(f"the final metrics give {cells:g} cells on {area:g} um2")
    return int(cells), area, size["die_area"]


def summarize(route_count, sessions):
    """Figures over both corners: worst slacks and one violation count.

    The count adds the DRC violations, the antenna nets and the slew, capacitance and fanout
    violations of each corner. Its DRC term is the larger of the router's last count and a
    fresh check of the final design, fill included. No corner changes the layout, so each
    layout check is taken once, as the larger of its two counts.
    """
    layout = {name: max(values[name] for values in sessions.values())
              for name in ["drc_violations", "antenna_nets"]}
    electrical = sum(values[name] for values in sessions.values() for name in SESSION_COUNTS)
    return {
        "violations": max(route_count, layout["drc_violations"]) + layout["antenna_nets"]
                      + electrical,
        "setup_slack_ns": min(values["setup_slack"] for values in sessions.values()),
        "hold_slack_ns": min(values["hold_slack"] for values in sessions.values()),
    }


def flow_home():
    tools = ["openroad", "yosys", "make", "klayout", "iverilog", "vvp"]
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no OpenROAD-flow-scripts Makefile")
    return Path(home)


def flow_command(home, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={CORES}", *targets]


def flow_environment():
    # Point TMPDIR at /tmp, because ABC hangs where TERM is unset and TMPDIR is long.
    return dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))


def flow_variables(home):
    names = FLOW_FOLDERS + list(LIBRARIES.values()) + KIT_FILES
    result = subprocess.run(flow_command(home, *[f"print-{name}" for name in names]) + ["-s"],
                            cwd=WORK, env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its settings: {result.stderr.strip()}")
    return read_printed(result.stdout, names)


def clear(folder):
    folder = Path(folder).resolve()
    if WORK.resolve() not in folder.parents:
        raise FlowError(f"{folder} lies outside {WORK}, so it is not cleared")
    shutil.rmtree(folder, ignore_errors=True)


def run_flow(home, log_path):
    progress(f"running the flow, log in {os.path.relpath(log_path, ROOT)}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(flow_command(home), cwd=WORK, env=flow_environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\S+), stage (\S+)$", line.strip())
            if step:
                progress(f"flow stage {step.group(2)}")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit {process.returncode}, see {log_path}")


def read_path(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read_file(path):
    return read_path(path).read_text(errors="replace")


def run_session(task, library, results, name, **settings):
    folder = WORK / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    drc_report = folder / f"{name}_drc.rpt"
    drc_report.unlink(missing_ok=True)
    environment = dict(os.environ, ZEBLINE_TASK=task, ZEBLINE_LIB=library,
                       ZEBLINE_ODB=str(results / "6_final.odb"),
                       ZEBLINE_SPEF=str(results / "6_final.spef"), ZEBLINE_SDC=str(SDC),
                       ZEBLINE_REPORT=str(folder / f"{name}.rpt"),
                       ZEBLINE_DRC_REPORT=str(drc_report), **settings)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA_SCRIPT)]
    result = subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {name} session stopped with exit {result.returncode}, "
                        f"see {folder / (name + '.log')}")
    before, after = check_annotation(result.stdout)
    progress(f"{name}: the SPEF annotated {before - after} of {before} drivers")
    return result.stdout


def run_logged(command, log_path, what, cwd=WORK):
    Path(cwd).mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{what} stopped with exit {result.returncode}, see {log_path}")
    return result.stdout


def check_gds(source, deck, folder):
    """Violations of the kit's KLayout deck in the final GDS, run on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "6_final.lyrdb"
    report.unlink(missing_ok=True)

    # put the pins on the drawing datatype
    gds = folder / "6_final_pins.gds"
    top, copied = copy_pins(read_path(source), gds)
    if top != DESIGN:
        raise FlowError(f"the final GDS's top cell is {top}, not {DESIGN}")
    progress(f"copied {copied} pin shapes onto datatype {DRAWING_DATATYPE}")

    # run every rule group but the seal ring and floating metal
    command = ["klayout", "-b", "-r", str(read_path(deck)), "-rd", f"input={gds}",
               "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "thr=1",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    run_logged(command, folder / "klayout.log", "KLayout's DRC")
    return gds_drc_count(read_file(report), top)


def record_activity(sources, folder, includes=(), mode="rows"):
    """Record ten steady rows, or the power-up calibration, of the sources as a VCD in Icarus,
    with zero cell delays."""
    if mode not in ACTIVITY_MODES:
        raise FlowError(f"no activity record of {mode}")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{ACTIVITY_TOP}.vvp"
    record = folder / f"{ACTIVITY_TOP}_{mode}.vcd"
    for path in [program, record]:
        path.unlink(missing_ok=True)

    # compile
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               *[f"-I{path}" for path in includes], "-s", ACTIVITY_TOP, "-o", str(program),
               *[str(read_path(path)) for path in sources], str(ACTIVITY_BENCH)]
    run_logged(command, folder / "iverilog.log", "iverilog")

    # run to ten rows after the power-up hold, or through the calibration that follows it
    text = run_logged(["vvp", "-n", str(program), f"+vcd={record}", f"+mode={mode}"],
                      folder / f"vvp_{mode}.log", "vvp")
    if mode == "rows":
        counts = read_counts(text, ["ramps", "row_ends"])
        if counts != {"ramps": ACTIVITY_ROWS, "row_ends": ACTIVITY_ROWS}:
            raise FlowError(f"the activity record holds {counts['ramps']} ramps and "
                            f"{counts['row_ends']} row ends, not {ACTIVITY_ROWS}")
        expected = ACTIVITY_ROWS * ROW_CYCLES * CLOCK_PERIOD
    else:
        expected = calibration_cycles(text) * CLOCK_PERIOD

    # the record must span its cycles exactly, because OpenSTA divides by its span
    span = vcd_span(read_file(record))
    if abs(span - expected) > 1e-6 * expected:
        raise FlowError(f"the activity record spans {span * 1e6:g} us, not {expected * 1e6:g} us")
    return record


def main():
    home = flow_home()
    WORK.mkdir(parents=True, exist_ok=True)
    settings = flow_variables(home)
    for name in FLOW_FOLDERS:
        clear(settings[name])
    for name in list(LIBRARIES.values()) + ["ZEBLINE_DRC_DECK"]:
        read_file(settings[name])
    for path in settings["ZEBLINE_CELL_MODELS"].split():
        read_path(path)
    for path in [CONFIG, SDC, STA_SCRIPT, ACTIVITY_BENCH]:
        read_file(path)

    # run RTL to the routed design
    run_flow(home, WORK / "make.log")
    results = Path(settings["RESULTS_DIR"])
    reports = Path(settings["REPORTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    for name in ["6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"]:
        read_path(results / name)

    # count what the router left
    route_count = route_violations(read_file(reports / "5_route_drc.rpt"),
                                   read_file(logs / "5_2_route.log"))
    progress(f"detailed routing left {route_count} DRC violations")
    try:
        metrics = json.loads(read_file(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics cannot be read: {error}") from None
    cells, area, die_area = design_size(metrics)
    progress(f"{cells} logic cells on {area:.1f} um2, die {die_area:.1f} um2")

    # check the final GDS with the kit's deck
    progress("running the kit's KLayout DRC on the final GDS")
    gds_errors = check_gds(results / "6_final.gds", settings["ZEBLINE_DRC_DECK"],
                           WORK / "gds_drc")
    progress(f"KLayout's DRC found {gds_errors} violations in the final GDS")

    # time each corner in its own session
    sessions = {}
    for corner in ["slow", "fast"]:
        progress(f"timing the routed design at the {corner} corner")
        text = run_session("timing", settings[LIBRARIES[corner]], results, corner)
        sessions[corner] = read_session(text, read_file(WORK / "sta" / f"{corner}_drc.rpt"))
        progress(f"{corner}: " + ", ".join(f"{key} {value:g}"
                                           for key, value in sessions[corner].items()))

    # estimate power at the typical library
    progress("power at the typical library, input activity 0.1 a cycle, duty 0.5")
    estimate = total_power_uw(run_session("power", settings[LIBRARIES["typical"]], results,
                                          "typical"))

    # take power from gate-level records of ten rows and of a calibration
    recorded = {}
    for mode, session_name in zip(ACTIVITY_MODES, ["activity", "calibrating"]):
        progress(f"recording the {mode} of the routed netlist in Icarus")
        record = record_activity([*settings["ZEBLINE_CELL_MODELS"].split(),
                                  results / "6_final.v"], WORK / "activity", mode=mode)
        progress(f"power at the typical library from the recorded {mode}")
        text = run_session("activity", settings[LIBRARIES["typical"]], results, session_name,
                           ZEBLINE_VCD=str(record), ZEBLINE_VCD_SCOPE=f"{ACTIVITY_TOP}/dut")
        progress(f"the record annotated {check_activity(text)} pins")
        recorded[mode] = total_power_uw(text)

    figures = summarize(route_count, sessions)
    figures["gds_drc_errors"] = gds_errors
    figures["power_estimate_uw"] = estimate
    figures["power_vcd_uw"] = recorded["rows"]
    figures["power_calibrating_uw"] = recorded["calibration"]
    progress("flow bench done")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"no figure: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
