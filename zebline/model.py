# Verilog-A model parameters and decks

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from zebline import bench, measure

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.spice"
DARK_FRAME = ROOT / "benches" / "dark_frame.spice"
TOP = ROOT / "cells" / "zebline.spice"
SOURCE = ROOT / "model" / "zebline.va"

TOP_NAME = "zebline"
DRIVE_NAME = "zebline_drive"
BLOCKS_NAME = "zebline_blocks"
MODEL_NAME = "zebline_model"

# Every block term is taken with vint at vdd - CENTER_DROP, the middle of a code-15 row in range A.
CENTER_DROP = 0.25
RESET_DROP = 0.01
CAPACITANCE_DROPS = tuple(round(0.05 * index, 2) for index in range(12))
CAPACITANCE_CODES = (0, 7, 15)
BENCH_CURRENT = 1.56e-6
BENCH_RESISTANCE = 1e9
BENCH_STEPS = (0.9, 1.1)
LOAD = 200e-12

# The admittance is read at 10 kHz, where it matches 1 kHz within 2e-5. The slow branch on vint
# is read from a spectrum that ends below the follower's pole.
CAPACITANCE_FREQUENCY = 10e3
SPECTRUM = (1e3, 2e6)
SPECTRUM_POINTS = 10
DRAG_TOP = 1e6

# The follower's supply gain is read at the frequency of a 1 us decay, above the bias lines' poles.
SUPPLY_FREQUENCY = 1 / (2 * math.pi * 1e-6)

# Range change with vint held: A to B, then B to A, each followed by a 30 us hold. Then the
# bench current steps up by a tenth for the sink line's lag, because the sink's bias comes from
# the untrimmed bench current and no longer follows the range.
RANGE_CHANGES = (1e-6, 31e-6)
RANGE_STOP = 61e-6
SINK_STEP = 0.1
SINK_STOP = 91e-6

# Each response ends this long before the next change, because the sample at a change already
# holds part of its edge.
RANGE_GUARD = 0.1e-6
GATE_BAND = 0.0025

MODEL_CODE = 7
RANGES = ("a", "b")

# The blocks are measured at the nominal trim, and the model scales the reference current by the
# trim along lines through the ends measured at codes 0 and 255.
TRIM_CODE = 119
TRIM_BITS = 8
TRIM_ENDS = (0, 255)
TRIM_PORTS = tuple(f"t{bit}" for bit in range(TRIM_BITS))
CALCOMP_PORTS = ("out", "vcal_hi", "vcal_lo", "cal_en", "cal_az", "cal_sel0", "cal_sel1",
                 "cal_trip")
MODEL_PORTS = ("vdd", "vss", "iref", "rst", "b0", "b1", "b2", "b3", "rng", "out", "vint",
               "vcal_hi", "vcal_lo", *TRIM_PORTS, "cal_en", "cal_az", "cal_sel0", "cal_sel1",
               "cal_trip")
CALCOMP_NAME = "zebline_calcomp_model"

# comparator parameters of the card, as the model's names with a prefix
CALCOMP_PARAMETERS = ("span_gain", "offset", "delay", "droop", "i_on")
GROUPS = ("u", "0", "1", "2", "3")

# Noise sources of the wrapper hold each value for NOISE_STEP, the ramp's largest time step.
NOISE_STEP = 10e-9

# The noise source's steps start off the round-number edges of a testbench, because a step that
# meets an edge within rounding error stalls the transient there.
NOISE_DELAY = 3.7e-9
NOISE_BAND = (200e3, 1e9)
NOISE_HOLD = 1e-3
NOISE_SEGMENT = 100e-6
NOISE_SEED = 1

# supply step of the comparison rows, from the fall of rst
STEP_AT = 2e-6
STEP_READ = 3e-6
STEP_SIZE = 10e-3
EARLY = 0.4e-6
START_BEFORE = 20e-9

# The slow branches on vint have fixed time constants, a factor of about 3 apart, and a fitted
# capacitance each, so a spectrum with a rise and a fall fits as well as one with a single step.
SLOW_TIMES = (0.2e-6, 0.6e-6, 2e-6, 6e-6)
SLOW_PARAMETERS = tuple(f"c_slow{index}_{name}" for name in RANGES
                        for index in range(1, len(SLOW_TIMES) + 1)) + tuple(
    f"tau_slow{index}" for index in range(1, len(SLOW_TIMES) + 1))

# The same lags carry a part of out that follows the slope of vint, at codes 0 and 15 of each
# range, because the ramp drags the sink's bias and, through the array, the ibias leg.
DRAG_CODES = (0, 15)
DRAG_PARAMETERS = tuple(f"k_slow{index}_{name}{code}" for name in RANGES for code in DRAG_CODES
                        for index in range(1, len(SLOW_TIMES) + 1))

# Each entry is a parameter of the Verilog-A module, so the model card and the figures agree.
GROUP_PARAMETERS = tuple(f"i_{'u' if group == 'u' else 'b' + group}_{name}"
                         for name in RANGES for group in GROUPS)
PARAMETERS = GROUP_PARAMETERS + (
    "lambda_a", "lambda_b", "i_leak", "g_leak",
    "i_bench", "v_gate_a", "v_gate_b", "v_slope", "bench_exponent",
    "tau_gate_a", "tau_gate_b", "tau_sink",
    "v_center", "c_int", "c_code", "c_volt", "c_volt2", "c_volt3", "c_volt_code",
    "c_volt2_code", "c_volt3_code", *SLOW_PARAMETERS, *DRAG_PARAMETERS, "c_supply", "r_reset",
    "reset_knee", "gain", "offset", "follower_square", "follower_cube", "r_out", "r_out_slope",
    "follower_q", "follower_on", "follower_knee", "follower_scale", "v_supply", "k_supply",
    "i_supply", "bench_measured", "q_inject_0", "q_inject_15", "c_gs", "c_out", "trim_low",
    "trim_high", "k_reference") + tuple(f"comparator_{name}" for name in CALCOMP_PARAMETERS)

# Noise densities are measured at these codes of both ranges, and the model takes the power
# between them along a parabola in the number of units.
NOISE_CODES = (0, 7, 15)
NOISE_PARAMETERS = tuple(f"noise_{kind}_{name}{code}" for kind in ("current", "voltage")
                         for name in RANGES for code in NOISE_CODES)

# printed figure of each parameter, with its scale from SI
FIGURES = tuple((f"{name}_na", name, 1e9) for name in GROUP_PARAMETERS) + (
    ("lambda_a_ppm_per_v", "lambda_a", 1e6),
    ("lambda_b_ppm_per_v", "lambda_b", 1e6),
    ("i_leak_pa", "i_leak", 1e12),
    ("g_leak_pa_per_v", "g_leak", 1e12),
    ("i_bench_ua", "i_bench", 1e6),
    ("v_gate_a_mv", "v_gate_a", 1e3),
    ("v_gate_b_mv", "v_gate_b", 1e3),
    ("v_slope_mv", "v_slope", 1e3),
    ("bench_exponent", "bench_exponent", 1),
    ("tau_gate_a_us", "tau_gate_a", 1e6),
    ("tau_gate_b_us", "tau_gate_b", 1e6),
    ("tau_sink_us", "tau_sink", 1e6),
    ("v_center_mv", "v_center", 1e3),
    ("c_int_pf", "c_int", 1e12),
    ("c_code_ff", "c_code", 1e15),
    ("c_volt_ff_per_v", "c_volt", 1e15),
    ("c_volt2_ff_per_v2", "c_volt2", 1e15),
    ("c_volt3_ff_per_v3", "c_volt3", 1e15),
    ("c_volt_code_ff_per_v", "c_volt_code", 1e15),
    ("c_volt2_code_ff_per_v2", "c_volt2_code", 1e15),
    ("c_volt3_code_ff_per_v3", "c_volt3_code", 1e15),
    *((f"{name}_ff", name, 1e15) for name in SLOW_PARAMETERS if name.startswith("c_")),
    *((f"{name}_us", name, 1e6) for name in SLOW_PARAMETERS if name.startswith("tau_")),
    *((f"{name}_ns", name, 1e9) for name in DRAG_PARAMETERS),
    ("c_supply_ff", "c_supply", 1e15),
    ("r_reset_ohm", "r_reset", 1),
    ("reset_knee_mv", "reset_knee", 1e3),
    ("gain", "gain", 1),
    ("offset_mv", "offset", 1e3),
    ("follower_square_per_v", "follower_square", 1),
    ("follower_cube_per_v2", "follower_cube", 1),
    ("r_out_ohm", "r_out", 1),
    ("r_out_slope_ppm_per_v", "r_out_slope", 1e6),
    ("follower_q_ua", "follower_q", 1e6),
    ("follower_on_mv", "follower_on", 1e3),
    ("follower_knee_mv", "follower_knee", 1e3),
    ("follower_scale", "follower_scale", 1),
    ("v_supply_mv", "v_supply", 1e3),
    ("k_supply_mv_per_v", "k_supply", 1e3),
    ("i_supply_ua", "i_supply", 1e6),
    ("bench_measured", "bench_measured", 1),
    ("q_inject_0_fc", "q_inject_0", 1e15),
    ("q_inject_15_fc", "q_inject_15", 1e15),
    ("c_gs_pf", "c_gs", 1e12),
    ("c_out_pf", "c_out", 1e12),
    ("trim_low", "trim_low", 1),
    ("trim_high", "trim_high", 1),
    ("k_reference_pct_per_v", "k_reference", 100),
    ("comparator_span_gain", "comparator_span_gain", 1),
    ("comparator_offset_mv", "comparator_offset", 1e3),
    ("comparator_delay_ns", "comparator_delay", 1e9),
    ("comparator_droop_mv_per_ms", "comparator_droop", 1),
    ("comparator_i_on_ua", "comparator_i_on", 1e6),
    *((f"{name}_fa", name, 1e15) for name in NOISE_PARAMETERS if "current" in name),
    *((f"{name}_nv", name, 1e9) for name in NOISE_PARAMETERS if "voltage" in name),
)

SIMULATOR_ERROR = re.compile(
    r"(?i)^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|"
    r"singular matrix.*aborted|no such vector|cannot open|could not find")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAM_VDD = re.compile(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$")


def group_parameter(group, name):
    return f"i_{'u' if group == 'u' else 'b' + group}_{name}"


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_text(text, name):
    """The .subckt NAME ... .ends text of one subcircuit, continuations joined."""
    found = []
    inside = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if inside is not None:
                raise ValueError(f"subcircuit {name} opens inside itself")
            inside = [line]
        elif inside is not None:
            inside.append(line)
            if keyword == ".ends":
                found.append("\n".join(inside) + "\n")
                inside = None
    if inside is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not found:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    if len(found) > 1:
        raise ValueError(f"subcircuit {name} is defined {len(found)} times")
    return found[0]


def blocks_subckt(top_text):
    """The top subcircuit less its drive, with the drive's own nets made ports.

    Returns the subcircuit text and its port list. The wire loads of the top stay in.
    """
    lines = subckt_text(top_text, TOP_NAME).splitlines()
    header = lines[0].split()
    ports = header[2:]
    drives = [line for line in lines[1:] if line.split() and line.split()[0][0] in "xX"
              and line.split()[-1] == DRIVE_NAME]
    if len(drives) != 1:
        raise ValueError(f"the top holds {len(drives)} instances of {DRIVE_NAME}, not one")
    drive_nets = [net for net in drives[0].split()[1:-1] if net not in ports]
    if not drive_nets:
        raise ValueError(f"{DRIVE_NAME} has no nets of its own in the top")
    block_ports = ports + drive_nets
    body = [line for line in lines[1:-1] if line is not drives[0]]
    text = "\n".join([f".subckt {BLOCKS_NAME} {' '.join(block_ports)}", *body,
                      f".ends {BLOCKS_NAME}"]) + "\n"
    return text, block_ports


def top_ports(top_text=None):
    """Ports of the top subcircuit, which must include every port of the model."""
    text = TOP.read_text() if top_text is None else top_text
    ports = subckt_text(text, TOP_NAME).splitlines()[0].split()[2:]
    missing = [port for port in MODEL_PORTS if port not in ports]
    if missing:
        raise ValueError(f"the top lacks the model's ports {' '.join(missing)}")
    return ports


def trim_levels(code=TRIM_CODE):
    """Supply node of each trim pin, t0 first, for a trim code."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} lies outside 0 to {2 ** TRIM_BITS - 1}")
    return {f"t{bit}": "vdd" if (code >> bit) & 1 else "vss" for bit in range(TRIM_BITS)}


def header_vdd(header_text):
    """The vdd parameter that a corner header sets."""
    values = PARAM_VDD.findall(header_text)
    if len(values) != 1:
        raise ValueError(f"the header sets vdd {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"the header's vdd is not a number: {values[0]!r}") from None


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} lies outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def steering(code, reset=False):
    """Gate levels (0 or 1 of vdd) of ion_n and dmp_n of every group."""
    return steer_groups([] if reset else
                        ["u"] + [str(bit) for bit, on in enumerate(code_bits(code)) if on])


def steer_groups(groups):
    """Gate levels of ion_n and dmp_n with exactly the given groups steered onto vint."""
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"unknown groups: {', '.join(unknown)}")
    levels = {}
    for group in GROUPS:
        on = group in groups
        levels[f"ion_n_{group}"] = 0 if on else 1
        levels[f"dmp_n_{group}"] = 1 if on else 0
    return levels


def blocks_bench(ports, vdd, hold, trim_sources=False):
    """Sources, bench current and load around the blocks, vint held by Vhold at hold volts.

    The bench current comes from its own supply vref, scaled by the voltage of Vscale, so the
    supply current of vdd is the macro's own.
    """
    drive = [port for port in ports if port.startswith(("ion_n", "dmp_n", "rst_n", "rng_q"))]
    lines = [
        "* supplies and bench current",
        "Vss vss 0 0",
        "Vdd vdd 0 dc {vdd} ac 0",
        "Vref vref 0 {vdd}",
        "Vscale scale 0 dc 1",
        f"Bref vref iref I = {BENCH_CURRENT:g} * v(scale) * (1 - exp(-max(v(vref, iref), 0) / 5m))",
        f"Riref vref iref {BENCH_RESISTANCE:g}",
        "",
        "* vint held, comparator inputs on out, an AC probe into out",
        f"Vhold vint 0 dc {hold:.6f} ac 1",
        f"Cload out vss {LOAD * 1e12:g}p",
        "Iprobe 0 out dc 0 ac 0",
        "",
        "* drive lines through 1 kOhm",
    ]
    for net in drive:
        lines.append(f"V{net} {net}_source 0 0")
        lines.append(f"R{net} {net}_source {net} 1k")
    trim = trim_levels()
    if trim_sources:
        lines += ["", "* trim pins at the nominal code"]
        lines += [f"V{port} {port} 0 {{{node}}}".replace("{vss}", "0") for port, node in trim.items()]
        trim = {port: port for port in trim}
    nodes = [port if port in ("vdd", "vss", "iref", "out", "vint") or port in drive
             else trim.get(port, "vss") for port in ports]
    lines += ["", "* blocks without the drive", f"Xblocks {' '.join(nodes)} {BLOCKS_NAME}", ""]
    return lines


def set_drive(levels, vdd):
    """alter lines for drive nets given as 0 or 1 of vdd."""
    return [f"alter V{net} dc = {level * vdd:.6f}" for net, level in levels.items()]


def ramp_state(range_b, groups, vdd):
    """alter lines for an open reset, a range and the steered groups."""
    levels = {"rst_n": 1, "rng_q": int(range_b), "rng_qn": 1 - int(range_b), **steer_groups(groups)}
    return set_drive(levels, vdd)


def deck_head(title, header, netlist, blocks):
    return [title, f".include {header}", f".include {netlist}", f".include {blocks}", ""]


def control_head(saves):
    return [".options reltol=1e-5", "", ".control", "set num_threads=1", "set numdgt=12",
            f"save {' '.join(saves)}"]


def print_op(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def unit_names():
    """Names that the unit deck prints."""
    names = []
    for name in RANGES:
        names += [f"none_{name}", f"all_{name}", f"iref_{name}"]
        names += [f"group_{group}_{name}" for group in GROUPS]
    for step in BENCH_STEPS:
        names += [f"bench_{step_name(step)}", f"bench_iref_{step_name(step)}"]
    return names + ["supply_current", "reset_current"]


def step_name(step):
    return f"{round(step * 100):d}"


# supply step of the reference current's supply gain
SUPPLY_STEP = 0.01


def trim_deck(header, netlist, blocks, ports, vdd):
    """Deck of the current of every group in range A, vint held, at the nominal trim and at the
    trim's ends, and at the nominal trim with the supply SUPPLY_STEP higher."""
    lines = deck_head("Zebline model trim", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, vdd - CENTER_DROP, trim_sources=True)
    lines += control_head(["vhold#branch"])
    lines += ramp_state(False, GROUPS, vdd)
    for code in (TRIM_CODE, *TRIM_ENDS):
        levels = trim_levels(code)
        lines += [f"alter V{port} dc = {vdd if node == 'vdd' else 0:.6f}"
                  for port, node in levels.items()]
        lines += ["op"] + print_op(f"trim_{code}", "-i(vhold)")

    # raise the supply by SUPPLY_STEP at the nominal code
    lines += [f"alter V{port} dc = {vdd if node == 'vdd' else 0:.6f}"
              for port, node in trim_levels(TRIM_CODE).items()]
    lines += [f"alter Vdd dc = {vdd + SUPPLY_STEP:.6f}", "op"]
    lines += print_op(f"trim_{TRIM_CODE}_supply", "-i(vhold)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_names():
    return [f"trim_{code}" for code in (TRIM_CODE, *TRIM_ENDS)] + [f"trim_{TRIM_CODE}_supply"]


def trim_parameters(values):
    """trim_low and trim_high, the array current at codes 0 and 255 over the nominal code's."""
    nominal = values[f"trim_{TRIM_CODE}"]
    if nominal <= 0:
        raise ValueError(f"the array carries {nominal:.4g} A at the nominal trim")
    low, high = (values[f"trim_{code}"] / nominal for code in TRIM_ENDS)
    if not 0 < low < 1 < high:
        raise ValueError(f"the trim's ends lie at {low:.4g} and {high:.4g} of its nominal current")
    supply = (values[f"trim_{TRIM_CODE}_supply"] / nominal - 1) / SUPPLY_STEP
    return {"trim_low": low, "trim_high": high, "k_reference": supply}


CALCOMP_BENCHES = ("calcomp_span", "calcomp_droop")
CALCOMP_HOLD = 10e-6
SPAN = 262.5e-3
FIRST_CROSSING = 87.5e-3


def calcomp_deck(deck_text, includes):
    """A comparator bench with its include of the cell replaced by includes."""
    lines = deck_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(r"(?i)^\s*\.include\s+\S*zebline_calcomp\.spice\s*$", line)]
    if len(hits) != 1:
        raise ValueError(f"the comparator bench includes the cell {len(hits)} times, not once")
    return "\n".join(lines[:hits[0]] + includes + lines[hits[0] + 1:]) + "\n"


def calcomp_parameters(figures):
    """Comparator parameters of the card from the span and droop benches' figures.

    The offset is the first trip's level less its ideal 87.5 mV below the auto-zero level, and the
    model puts its threshold at span_gain x 87.5 mV below that level, so the difference is added.
    """
    names = ("span_mv", "offset_mv", "delay_ns", "supply_on_ua", "droop_mv")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the comparator benches printed no {', '.join(missing)}")
    span_gain = figures["span_mv"] * 1e-3 / SPAN
    if not 0.5 < span_gain < 1.5:
        raise ValueError(f"the comparator's span is {figures['span_mv']:.4g} mV")
    if figures["delay_ns"] <= 0:
        raise ValueError(f"the comparator's delay is {figures['delay_ns']:.4g} ns")
    return {"comparator_span_gain": span_gain,
            "comparator_offset": figures["offset_mv"] * 1e-3 - FIRST_CROSSING * (1 - span_gain),
            "comparator_delay": figures["delay_ns"] * 1e-9,
            "comparator_droop": figures["droop_mv"] * 1e-3 / CALCOMP_HOLD,
            "comparator_i_on": figures["supply_on_ua"] * 1e-6}


def unit_deck(header, netlist, blocks, ports, vdd):
    """Deck of the group currents with vint held, both ranges, the bench current, the supply
    current and the reset switch."""
    center = vdd - CENTER_DROP
    lines = deck_head("Zebline model group currents", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, center)
    lines += control_head(["vhold#branch", "vdd#branch", "v(iref)"])
    for name in RANGES:
        range_b = name == "b"

        # every group dumped, then each group alone, then all
        lines += ["", f"* range {name.upper()}"]
        lines += ramp_state(range_b, [], vdd) + ["op"] + print_op(f"none_{name}", "-i(vhold)")
        for group in GROUPS:
            lines += ramp_state(range_b, [group], vdd) + ["op"]
            lines += print_op(f"group_{group}_{name}", "-i(vhold)")
        lines += ramp_state(range_b, GROUPS, vdd) + ["op"]
        lines += print_op(f"all_{name}", "-i(vhold)") + print_op(f"iref_{name}", "v(iref)")
        if not range_b:
            lines += print_op("supply_current", "-i(vdd)")

            # scale the bench current with every group on
            for step in BENCH_STEPS:
                lines += [f"alter Vscale dc = {step:g}", "op"]
                lines += print_op(f"bench_{step_name(step)}", "-i(vhold)")
                lines += print_op(f"bench_iref_{step_name(step)}", "v(iref)")
            lines += ["alter Vscale dc = 1"]

    # close the reset switch with every group dumped
    lines += ["", "* reset switch just below vdd"]
    levels = {"rst_n": 0, "rng_q": 0, "rng_qn": 1, **steer_groups([])}
    lines += set_drive(levels, vdd)
    lines += [f"alter Vhold dc = {vdd - RESET_DROP:.6f}", "op"]
    lines += print_op("reset_current", "i(vhold)") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_current(scale, vdd, iref):
    """Current of the bench source into iref: the scaled source and its parallel resistance."""
    return BENCH_CURRENT * scale + (vdd - iref) / BENCH_RESISTANCE


def unit_parameters(printed, vdd):
    """Group currents of both ranges, leakage, bench-current terms, supply current and reset
    switch from the printed values of the unit deck.

    The bench source's 1 GOhm adds about 1 nA to its current, so the group currents are scaled
    to exactly BENCH_CURRENT, and the gate voltages moved to it along the measured slope.
    """
    names = unit_names()
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError(f"unit records missing: {', '.join(missing)}")
    values = {name: measure._number(printed[name], name) for name in names}
    vdd = measure._number(vdd, "vdd")
    result = {"i_bench": BENCH_CURRENT, "i_leak": values["none_a"]}

    # bench current through the reference
    currents = [values[f"bench_{step_name(step)}"] - values["none_a"] for step in BENCH_STEPS]
    if min(currents) <= 0:
        raise ValueError("the array sinks no current at a scaled bench current")
    irefs = [values[f"bench_iref_{step_name(step)}"] for step in BENCH_STEPS]
    benches = [bench_current(step, vdd, iref) for step, iref in zip(BENCH_STEPS, irefs)]
    nepers = math.log(benches[1] / benches[0])
    exponent = math.log(currents[1] / currents[0]) / nepers
    slope = (irefs[1] - irefs[0]) / nepers
    if slope <= 0:
        raise ValueError(f"iref falls by {-slope:.4g} V a neper of bench current")
    result["bench_exponent"] = exponent
    result["v_slope"] = slope

    # groups of each range at exactly the nominal bench current
    for name in RANGES:
        iref = values[f"iref_{name}"]
        nepers = math.log(bench_current(1, vdd, iref) / BENCH_CURRENT)
        result[f"v_gate_{name}"] = iref - slope * nepers
        scale = math.exp(-exponent * nepers)
        none = values[f"none_{name}"]
        total = 0.0
        for group in GROUPS:
            current = values[f"group_{group}_{name}"] - none
            if current <= 0:
                raise ValueError(f"group {group} of range {name.upper()} sinks "
                                 f"{current:.4g} A from vint")
            result[group_parameter(group, name)] = current * scale
            total += current
        full = values[f"all_{name}"] - none
        if full <= 0:
            raise ValueError(f"range {name.upper()} sinks {full:.4g} A with every group on")
        result[f"sum_error_{name}_pct"] = 100 * (total / full - 1)
        result[f"iunit_{name}"] = full * scale / 16

    if values["supply_current"] <= 0:
        raise ValueError(f"the supply delivers {values['supply_current']:.4g} A")
    result["i_supply"] = values["supply_current"]
    result["bench_measured"] = bench_current(1, vdd, values["iref_a"]) / BENCH_CURRENT
    if values["reset_current"] <= 0:
        raise ValueError(f"the reset switch passes {values['reset_current']:.4g} A into vint")
    result["r_reset"] = RESET_DROP / values["reset_current"]
    return result


def capacitance_file(code, index):
    return f"capacitance_{code}_{index}.dat"


def spectrum_file(name, code):
    return f"spectrum_{name}_{code}.dat"


def drag_file(name, code):
    return f"drag_{name}_{code}.dat"


SUPPLY_FILE = "supply_coupling.dat"

# The supply coupling onto vint is read at 1 MHz, because the trim gives the array current a
# supply gain that reaches vint through the gate line's lag, and at 10 kHz its lagging part
# outweighs the coupling's charge at ss_1v62_m40c. The model takes that gain from the trim deck.
COUPLING_FREQUENCY = 1e6


def capacitance_deck(header, netlist, blocks, ports, vdd):
    """Deck of vint at every level: the admittance of codes 0, 7 and 15 of range A at 10 kHz,
    and the currents with no group and with every group of both ranges. Then spectra
    of codes 0 and 15 in both ranges and the current that the supply drives into held vint."""
    center = vdd - CENTER_DROP
    lines = deck_head("Zebline model capacitance and levels of vint", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, center)
    lines += control_head(["vhold#branch", "v(out)"])
    lines += ["set wr_singlescale", "set wr_vecnames"]
    frequency = f"{CAPACITANCE_FREQUENCY:g}"
    for index, drop in enumerate(CAPACITANCE_DROPS):
        lines += ["", f"* vdd - {drop:g} V", f"alter Vhold dc = {vdd - drop:.6f}"]
        for code in CAPACITANCE_CODES:
            lines += [*ramp_state(False, steering_groups(code), vdd),
                      f"ac lin 1 {frequency} {frequency}",
                      f"wrdata {capacitance_file(code, index)} i(vhold)"]
        for key, range_b, groups in (("none", False, []), ("all_a", False, GROUPS),
                                     ("all_b", True, GROUPS)):
            lines += [*ramp_state(range_b, groups, vdd), "op"]
            lines += print_op(f"level_{index}_{key}", "-i(vhold)")

    # spectra at the center level
    lines += ["", "* spectra", f"alter Vhold dc = {center:.6f}"]
    low, high = SPECTRUM
    for name in RANGES:
        for code in (0, 15):
            lines += ramp_state(name == "b", steering_groups(code), vdd)
            lines += [f"ac dec {SPECTRUM_POINTS} {low:g} {high:g}",
                      f"wrdata {spectrum_file(name, code)} i(vhold)"]

    # out against vint with a light load, so the follower's pole lies far above the spectrum
    lines += ["", "* drag of out", "alter Cload = 1e-15"]
    for name in RANGES:
        for code in DRAG_CODES:
            lines += ramp_state(name == "b", steering_groups(code), vdd)
            lines += [f"ac dec {SPECTRUM_POINTS} {low:g} {DRAG_TOP:g}",
                      f"wrdata {drag_file(name, code)} v(out)"]
    lines += [f"alter Cload = {LOAD:g}"]

    # supply into held vint, code 15 in range A
    lines += ["", "* supply coupling", *ramp_state(False, GROUPS, vdd),
              "alter Vhold ac = 0", "alter Vdd ac = 1",
              f"ac lin 1 {COUPLING_FREQUENCY:g} {COUPLING_FREQUENCY:g}",
              f"wrdata {SUPPLY_FILE} i(vhold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def steering_groups(code):
    return ["u"] + [str(bit) for bit, on in enumerate(code_bits(code)) if on]


LEVEL_KEYS = ("none", "all_a", "all_b")


def level_names():
    return [f"level_{index}_{key}" for index in range(len(CAPACITANCE_DROPS))
            for key in LEVEL_KEYS]


def level_arrays(printed, vdd, prefix, keys):
    """vint and the printed values PREFIX_INDEX_KEY at every level, as arrays in level order."""
    names = [f"{prefix}_{index}_{key}" for index in range(len(CAPACITANCE_DROPS)) for key in keys]
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError(f"{prefix} records missing: {', '.join(missing[:4])}")
    vdd = measure._number(vdd, "vdd")
    result = {"vint": np.array([vdd - drop for drop in CAPACITANCE_DROPS])}
    for key in keys:
        result[key] = np.array([measure._number(printed[f"{prefix}_{index}_{key}"], key)
                                for index in range(len(CAPACITANCE_DROPS))])
    return result


def level_values(printed, vdd):
    """vint and the printed currents and out at every level, as arrays in level order."""
    return level_arrays(printed, vdd, "level", LEVEL_KEYS)


OUTPUT_FILES = {"supply": "output_supply.dat", "probe": "output_probe.dat"}


def output_deck(header, netlist, blocks, ports, vdd, load_current):
    """Deck of the follower with every group on: out at every level of vint at rest and carrying
    load_current out of its load, then at the center its supply gain at SUPPLY_FREQUENCY and its
    admittance at 10 kHz with the current that reaches held vint."""
    center = vdd - CENTER_DROP
    load_current = measure._number(load_current, "load current")
    if load_current <= 0:
        raise ValueError(f"the load current must be positive, got {load_current}")
    lines = deck_head("Zebline model follower", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, center)
    lines += control_head(["v(out)", "vhold#branch"])
    lines += ["set wr_singlescale", "set wr_vecnames", *ramp_state(False, GROUPS, vdd)]
    for index, drop in enumerate(CAPACITANCE_DROPS):
        lines += ["", f"* vdd - {drop:g} V", f"alter Vhold dc = {vdd - drop:.6f}",
                  "alter Iprobe dc = 0", "op", *print_op(f"follower_{index}_rest", "v(out)"),
                  f"alter Iprobe dc = {load_current:.6g}", "op",
                  *print_op(f"follower_{index}_loaded", "v(out)")]

    # supply gain, then the probe into out
    supply = f"{SUPPLY_FREQUENCY:.6g}"
    frequency = f"{CAPACITANCE_FREQUENCY:g}"
    lines += ["", "* supply gain at the center", f"alter Vhold dc = {center:.6f}",
              "alter Iprobe dc = 0", "alter Vhold ac = 0", "alter Vdd ac = 1",
              f"ac lin 1 {supply} {supply}", f"wrdata {OUTPUT_FILES['supply']} v(out)", "",
              "* probe into out", "alter Vdd ac = 0", "alter Iprobe ac = 1",
              f"ac lin 1 {frequency} {frequency}",
              f"wrdata {OUTPUT_FILES['probe']} v(out) i(vhold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DRIVE_FILES = {"follower": "drive_follower.dat", "reset": "drive_reset.dat"}

# out is forced from DRIVE_BELOW under its rest level to DRIVE_ABOVE over it, which covers the
# reset step and a 10 pC kick either way, and the reset switch sees up to RESET_SPAN across it.
DRIVE_BELOW = 0.4
DRIVE_ABOVE = 0.2
DRIVE_STEP = 10e-3
RESET_SPAN = 0.8


def drive_deck(header, netlist, blocks, ports, vdd, rest):
    """Deck of the follower's large-signal drive, out forced about its rest level rest with vint
    held at the center and every group on, then of the reset switch's current against vint with
    every group dumped."""
    center = vdd - CENTER_DROP
    rest = measure._number(rest, "rest level")
    lines = deck_head("Zebline model follower drive and reset switch", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, center) + [f"Vforce out 0 dc {rest:.6f}", ""]
    lines += control_head(["vforce#branch", "vhold#branch"])
    lines += ["set wr_singlescale", "set wr_vecnames", *ramp_state(False, GROUPS, vdd),
              f"dc Vforce {rest - DRIVE_BELOW:.6f} {rest + DRIVE_ABOVE:.6f} {DRIVE_STEP:g}",
              f"wrdata {DRIVE_FILES['follower']} i(vforce)", "",
              "* reset switch with out at rest"]
    lines += set_drive({"rst_n": 0, "rng_q": 0, "rng_qn": 1, **steer_groups([])}, vdd)
    lines += [f"dc Vhold {vdd - RESET_SPAN:.6f} {vdd - DRIVE_STEP:.6f} {DRIVE_STEP:g}",
              f"wrdata {DRIVE_FILES['reset']} i(vhold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, name):
    """Swept value and one current from a DC wrdata file."""
    data = measure.read_wrdata(path, [name], scale="v-sweep")
    sweep, current = measure._trace(np.real(data["v-sweep"]), np.real(data[name]),
                                    "sweep", name)
    if sweep.size < 10:
        raise ValueError(f"{path} holds {sweep.size} points, fewer than 10")
    return sweep, current


def soft(x, knee):
    """knee ln(1 + exp(x / knee)), as the model's soft()."""
    return knee * np.logaddexp(0, np.asarray(x, dtype=float) / knee)


def follower_current(delta, q, on, knee):
    """The follower's current above rest at an overdrive delta, as in the model before its
    scaling to r_out."""
    return q * ((soft(delta + on, knee) / soft(on, knee)) ** 2 - 1)


def follower_drive(out, current):
    """Rest current, onset and knee of the follower's drive from out forced about its rest level
    and the current that the forcing source takes from out.

    The overdrive is the rest level, where the current crosses zero, less out. The fit weighs
    each point by its current plus the rest current, so the cut-off and the square-law sides
    count alike. Returns the terms and the worst error of the fit over that weight.
    """
    out, current = measure._trace(out, current, "out", "current")
    order = np.argsort(out)
    out, current = out[order], current[order]
    if not (current[0] > 0 > current[-1]):
        raise ValueError("the forced current does not change sign across the sweep")
    if np.any(np.diff(current) >= 0):
        raise ValueError("the follower's current does not fall as out rises")
    rest = float(np.interp(0.0, current[::-1], out[::-1]))
    delta = rest - out
    floor = -float(current[-1])

    def error(terms):
        return (follower_current(delta, *terms) - current) / (np.abs(current) + terms[0])

    fit = optimize.least_squares(error, [floor, 2 * floor * 250, 0.08],
                                 bounds=([0.5 * floor, -0.5, 0.005], [2 * floor, 1.0, 0.5]))
    if not fit.success:
        raise ValueError(f"the follower drive fit failed: {fit.message}")
    q, on, knee = (float(value) for value in fit.x)
    return {"follower_q": q, "follower_on": on, "follower_knee": knee,
            "drive_fit_error": float(np.max(np.abs(error(fit.x)))), "drive_rest": rest}


def follower_scale(terms, resistance, load_current):
    """Scale of the overdrive that puts load_current, drawn from the follower, on the fitted
    curve at resistance times that current, the measured secant of the output resistance.

    The model divides the overdrive by resistance and by the curve's slope at rest, so the
    scale is 1 where that slope alone would give the secant.
    """
    resistance = measure._number(resistance, "resistance")
    load_current = measure._number(load_current, "load current")
    q, on, knee = (measure._number(terms[key], key)
                   for key in ("follower_q", "follower_on", "follower_knee"))
    if not 0 < load_current < q:
        raise ValueError(f"the load current {load_current:.4g} A must lie between 0 and the "
                         f"rest current {q:.4g} A")
    if resistance <= 0:
        raise ValueError(f"the resistance must be positive, got {resistance}")
    low = -on - 60 * knee
    overdrive = optimize.brentq(lambda x: follower_current(x, q, on, knee) + load_current,
                                low, 0.0)
    slope = 2 * q / soft(on, knee) / (1 + math.exp(-on / knee))
    return overdrive * slope / -load_current


def reset_knee(vint, current, vdd, resistance):
    """Knee voltage of the reset switch, whose current is vds / (resistance (1 + vds / knee)),
    fitted by relative error to its current against vint."""
    vint, current = measure._trace(vint, current, "vint", "current")
    vdd = measure._number(vdd, "vdd")
    resistance = measure._number(resistance, "resistance")
    drop = vdd - vint
    if np.any(drop <= 0) or np.any(current <= 0):
        raise ValueError("the reset switch must pass current into vint below vdd")

    def error(terms):
        return drop / (resistance * (1 + drop / terms[0])) / current - 1

    fit = optimize.least_squares(error, [1.0], bounds=([0.01], [100.0]))
    if not fit.success:
        raise ValueError(f"the reset switch fit failed: {fit.message}")
    return float(fit.x[0]), float(np.max(np.abs(error(fit.x))))


def anchor_noise_deck(header, netlist, blocks, ports, vdd, code, range_b):
    """Deck of the dark-frame noise at one code and range with the drive removed, vint held at
    the center through 10 GOhm and a bench current equal to the array current, as the dark-frame
    bench holds it."""
    center = vdd - CENTER_DROP
    lines = deck_head(f"Zebline model noise at code {code} of range {'B' if range_b else 'A'}",
                      header, netlist, blocks)
    held = [line for line in blocks_bench(ports, vdd, center) if not line.startswith("Vhold ")]
    lines += held + [f"Vmid middle 0 dc {center:.6f}", "Rhold vint middle 1",
                     "Ihold vdd vint dc 0 ac 1", "", ".control", "set num_threads=1",
                     "set wr_singlescale", "set wr_vecnames",
                     *ramp_state(range_b, steering_groups(code), vdd),
                     "op", "let array_current = -i(vmid)",
                     'set array_current = "$&array_current"', "alter rhold 10G",
                     "alter ihold dc = $array_current", "option itl1=2000 gminsteps=200", "op",
                     "let hold_current = $array_current",
                     "let level_error = v(vint) - v(middle)",
                     "wrdata dark_frame_op.dat hold_current level_error",
                     "noise v(out) ihold dec 50 100k 2G 1", "setplot previous",
                     "wrdata dark_frame_noise.dat onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def follower_names():
    return [f"follower_{index}_{state}" for index in range(len(CAPACITANCE_DROPS))
            for state in ("rest", "loaded")]


def follower_values(printed, vdd):
    """vint and out at rest and loaded at every level, as arrays in level order."""
    return level_arrays(printed, vdd, "follower", ("rest", "loaded"))


def resistance_terms(vint, rest, loaded, current, center):
    """Secant output resistance at center and its relative slope against vint.

    At each level the resistance is the rise of out from rest to loaded over the load current,
    which flows into out as a falling ramp's load does.
    """
    current = measure._number(current, "load current")
    if current <= 0:
        raise ValueError(f"the load current must be positive, got {current}")
    vint = measure._array(vint, "vint")
    rest = measure._array(rest, "out at rest")
    loaded = measure._array(loaded, "out loaded")
    if not vint.size == rest.size == loaded.size:
        raise ValueError("the follower records have different lengths")
    resistance = (loaded - rest) / current
    if np.any(resistance <= 0):
        raise ValueError("out does not rise with the load current at every level")
    slope, intercept = fit_line(vint - measure._number(center, "center"), resistance)
    return {"r_out": intercept, "r_out_slope": slope / intercept}


def read_probe(path):
    """Capacitance from out to held vint (the follower's gate) and the whole capacitance on out,
    from a one-point AC record of out and of Vhold's current with 1 A driven into out."""
    data = measure.read_wrdata(path, ["v(out)", "i(vhold)"], scale="frequency")
    out, current = data["v(out)"], data["i(vhold)"]
    if not (np.iscomplexobj(out) and np.iscomplexobj(current)) or out.size != 1:
        raise ValueError(f"{path} holds no single complex v(out) and i(vhold)")
    frequency = float(np.real(data["frequency"][0]))
    if out[0] == 0:
        raise ValueError(f"{path} holds no voltage at out")

    # Vhold sinks what the gate capacitance passes from out, which flows into its positive node.
    return capacitance(frequency, current[0] / out[0]), capacitance(frequency, 1 / out[0])


INJECTION_FILES = {0: "injection_0.dat", 15: "injection_15.dat"}


def injection_deck(title, harness, includes, code, file):
    """Deck of one reset release at a code with vint held at vdd, in the testbench harness."""
    deck = row_deck(title, harness, includes, code=code, file=file)
    held = "* vint held at the reset level\nVhold vint 0 dc {vdd}\n\n* supplies"
    deck = deck.replace("* supplies", held)
    deck = deck.replace("save v(rst) v(out) i(vdd)", "save v(rst) i(vhold)")
    deck = deck.replace(f"wrdata {file} v(rst) v(out) i(vdd)", f"wrdata {file} v(rst) i(vhold)")
    stop = 1.05e-6 + INJECTION_STEADY[1]
    return re.sub(r"(?m)^tran .*$", f"tran 0.1n {stop:g} 0 1n", deck)


# window of the injected charge and of the steady current, from the fall of rst
INJECTION_WINDOW = 30e-9
INJECTION_STEADY = (150e-9, 300e-9)


def injected_charge(path):
    """Charge that a reset release puts into held vint, beyond the steady array current.

    The current drawn from vint over INJECTION_WINDOW after the fall of rst is integrated less
    the steady current of INJECTION_STEADY from the fall on, so a late array current counts too.
    """
    data = read_record(path, ["v(rst)", "i(vhold)"])
    falls, _ = bench.reset_edges(data, count=1)
    fall = falls[0]
    t, drawn = measure._trace(data["time"], -data["i(vhold)"], "t", "i(vhold)")
    first, last = INJECTION_STEADY
    if t[-1] < fall + last:
        raise ValueError(f"record ends {1e9 * (t[-1] - fall):.4g} ns after the fall of rst")
    steady_times = (t >= fall + first) & (t <= fall + last)
    if np.count_nonzero(steady_times) < measure.MIN_SAMPLES:
        raise ValueError("too few samples of the steady current")
    steady = float(np.trapezoid(drawn[steady_times], t[steady_times]) / (last - first))
    inside = (t >= fall - INJECTION_WINDOW) & (t <= fall + INJECTION_WINDOW)
    if np.count_nonzero(inside) < measure.MIN_SAMPLES:
        raise ValueError("too few samples around the fall of rst")
    excess = drawn[inside] - steady * (t[inside] > fall)
    return -float(np.trapezoid(excess, t[inside]))


RANGE_FILE = "range.dat"


def range_deck(header, netlist, blocks, ports, vdd):
    """Deck of a range change from A to B and back with every group on and vint held, then a
    step of the bench current."""
    center = vdd - CENTER_DROP
    first, second = RANGE_CHANGES
    lines = deck_head("Zebline model range change", header, netlist, blocks)
    bench_lines = [line for line in blocks_bench(ports, vdd, center)
                   if not line.startswith(("Vrng_q ", "Vrng_qn ", "Vscale "))]
    edge = 1e-9
    high = f"{vdd:.6f}"
    rise = f"0 0 {first:g} 0 {first + edge:g} {high} {second:g} {high} {second + edge:g} 0"
    fall = f"0 {high} {first:g} {high} {first + edge:g} 0 {second:g} 0 {second + edge:g} {high}"
    step = f"0 1 {RANGE_STOP:g} 1 {RANGE_STOP + edge:g} {1 + SINK_STEP:g}"
    lines += bench_lines + [f"Vrng_q rng_q_source 0 PWL({rise})",
                            f"Vrng_qn rng_qn_source 0 PWL({fall})",
                            f"Vscale scale 0 PWL({step})", ""]
    lines += control_head(["vhold#branch", "vdd#branch"])
    levels = {"rst_n": 1, **steer_groups(GROUPS)}
    lines += set_drive(levels, vdd)
    lines += ["set wr_singlescale", "set wr_vecnames", f"tran 10n {SINK_STOP:g} 0 20n",
              f"wrdata {RANGE_FILE} i(vhold) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def harness_text(path=HARNESS):
    """The testbench harness with its includes of other benches/ files written out in place."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(?i)\s*\.include\s+(\w+\.spice)\s*", line)
        if match and (path.parent / match.group(1)).is_file():
            lines += harness_text(path.parent / match.group(1)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def harness_with(dut_text, harness_text):
    """The testbench harness with its include of the top cell replaced by dut_text."""
    lines = harness_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(r"(?i)^\s*\.include\s+\S*zebline\.spice\s*$", line)]
    if len(hits) != 1:
        raise ValueError(f"the harness includes the top cell {len(hits)} times, not once")
    return "\n".join(lines[:hits[0]] + [dut_text.rstrip("\n")] + lines[hits[0] + 1:]) + "\n"


def dark_frame_deck(harness, includes, deck_text, code=15, range_b=False):
    """The dark-frame deck with its harness include replaced by harness, includes added, and its
    code and range set."""
    lines = deck_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(r"(?i)^\s*\.include\s+harness\.spice\s*$", line)]
    if len(hits) != 1:
        raise ValueError(f"the dark-frame deck includes the harness {len(hits)} times, not once")
    head = lines[:hits[0]] + includes + [harness.rstrip("\n")]
    body = lines[hits[0] + 1:]
    control = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise ValueError("the dark-frame deck has no single .control block")
    body.insert(control[0] + 1, "set num_threads=1")
    levels = {f"Vb{bit}": f"{{{'vdd' if on else 0}}}" for bit, on in enumerate(code_bits(code))}
    levels["Vrng"] = "{vdd}" if range_b else "0"
    for source, level in levels.items():
        pattern = re.compile(rf"(?i)^({source}\s+\S+\s+0\s+)\S+\s*$")
        found = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"the dark-frame deck sets {source} {len(found)} times, not once")
        body[found[0]] = pattern.sub(lambda match: match[1] + level, body[found[0]])
    title = f"* reset open at code {code}, range {'B' if range_b else 'A'}"
    body = [title if re.match(r"^\* reset open at code \d+, range [AB]$", line) else line
            for line in body]
    return "\n".join(head + body) + "\n"


ROW_FILE = "row.dat"

# A charge kicked into out lands over KICK_LENGTH at KICK_AT after the fall of rst, and out is
# read at each of KICK_READS after the kick ends.
KICK_AT = 2e-6
KICK_LENGTH = 10e-9
KICK_EDGE = 1e-9
KICK_READS = (10e-9, 50e-9, 200e-9)
KICK_CHARGES = (1e-12, -1e-12, 10e-12, -10e-12)

# Steps of the model's rows and of the kicked rows. The transistors' plain rows keep the 10 ns
# step of the sign-off benches.
MODEL_STEP = 1e-9
ROW_STEP = 10e-9


def row_deck(title, harness, includes, code=MODEL_CODE, range_b=False, rows=1, osdi=None,
             file=ROW_FILE, supply_step=0.0, seed=None, step=ROW_STEP, tail=0.5e-6, kick=0.0,
             stop=None):
    """Deck of rows at one code, each a 1 us reset and a 4 us ramp, in the testbench harness.

    The record ends tail after the last rise of rst, or at stop. A supply step of supply_step
    volts lands STEP_AT after the first fall of rst, and a charge kick is driven into out over
    KICK_LENGTH from KICK_AT after it.
    """
    if rows < 1:
        raise ValueError(f"a record needs at least one row, not {rows}")
    supply_step = measure._number(supply_step, "supply step")
    kick = measure._number(kick, "kick")
    step = measure._number(step, "step")
    tail = measure._number(tail, "tail")
    if step <= 0 or tail <= 0:
        raise ValueError("step and tail must be positive")
    bits = code_bits(code)
    last_rise = 5e-6 * rows
    stop = last_rise + tail if stop is None else measure._number(stop, "stop")
    period = "5u" if rows > 1 or stop <= 6e-6 else f"{(stop + 1e-6) * 1e6:g}u"
    if supply_step:
        at = 1e-6 + STEP_AT
        supply = f"PWL(0 {{vdd}} {at:g} {{vdd}} {at + 1e-9:g} {{vdd+{supply_step:g}}})"
    else:
        supply = "{vdd}"
    lines = [title, *includes, harness.rstrip("\n"), "",
             "* supplies", f"Vdd vdd 0 {supply}", "Vref vref 0 {vdd}", "",
             f"* code {code} rows in range {'B' if range_b else 'A'}",
             f"Vrst rst_source 0 PULSE({{vdd}} 0 1u 1n 1n 4u {period})"]
    lines += [f"Vb{bit} b{bit}_source 0 {{{'vdd' if bits[bit] else 0}}}" for bit in range(4)]
    lines += [f"Vrng rng_source 0 {{{'vdd' if range_b else 0}}}"]
    if kick:
        start = 1e-6 + 1e-9 + KICK_AT
        current = kick / KICK_LENGTH
        points = [(0, 0), (start, 0), (start + KICK_EDGE, current),
                  (start + KICK_LENGTH, current), (start + KICK_LENGTH + KICK_EDGE, 0)]
        lines += ["", f"* kick of {kick * 1e12:g} pC into out",
                  "Ikick 0 out PWL(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in points) + ")"]
    if seed is not None:
        lines += [f".options seed={int(seed)}"]
    lines += ["", ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(rst) v(out) i(vdd)",
              f"tran {min(step, 2e-9) * 1e9:g}n {stop:.6g} 0 {step * 1e9:g}n",
              f"wrdata {file} v(rst) v(out) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


HOLD_FILE = "noise_hold.dat"


def hold_deck(title, harness, includes, osdi, duration=NOISE_HOLD, seed=NOISE_SEED, code=15,
              range_b=False):
    """Deck of a held mid-ramp at one code and range, reset open, as in the dark-frame bench.

    vint is held at vdd - CENTER_DROP by 10 GOhm and a bench current equal to the array current
    that a first operating point finds through 1 Ohm.
    """
    duration = measure._number(duration, "duration")
    bits = code_bits(code)
    lines = [title, *includes, harness.rstrip("\n"), "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}", "",
             f"* reset open at code {code}, range {'B' if range_b else 'A'}",
             "Vrst rst_source 0 0"]
    lines += [f"Vb{bit} b{bit}_source 0 {{{'vdd' if bits[bit] else 0}}}" for bit in range(4)]
    lines += [f"Vrng rng_source 0 {{{'vdd' if range_b else 0}}}", "",
              "* mid-ramp hold of vint", f"Vmid middle 0 {{vdd-{CENTER_DROP:g}}}",
              "Rhold vint middle 1", "Ihold vdd vint dc 0", f".options seed={int(seed)}", "",
              ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "op", "let array_current = -i(vmid)",
              'set array_current = "$&array_current"', "alter rhold 10G",
              "alter ihold dc = $array_current", "save v(out)",
              f"tran {NOISE_STEP:g} {duration:g} 0 {NOISE_STEP:g}", f"wrdata {HOLD_FILE} v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_subckt(parameters, noise=True, name="zebline", ports=MODEL_PORTS):
    """A subcircuit NAME with the given ports that holds the Verilog-A models of the ramp and of the
    calibration comparator, with their cards.

    Ports beyond the model's own are left open inside.

    With noise, one seeded trrandom source, a Gaussian value of unit variance held for
    NOISE_STEP, drives the model's noise input, and the model scales it into a current into vint
    and a current into out that stands for a voltage in series with r_out, each with the density
    measured at the present code and range. The two parts lie in quadrature, because one is
    integrated on vint, so their densities add as if they were independent. Without noise, the
    noise input sits on vss.
    """
    names = PARAMETERS + (NOISE_PARAMETERS if noise else ())
    missing = [key for key in names if key not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    names = PARAMETERS + tuple(key for key in NOISE_PARAMETERS if key in parameters)
    values = {key: measure._number(parameters[key], key) for key in names}
    for key in NOISE_PARAMETERS:
        if values.get(key, 0) < 0:
            raise ValueError(f"{key} must not be negative, got {values[key]}")
    ramp = [key for key in names if not key.startswith("comparator_")]
    card = " ".join(f"{key}={values[key]:.9g}" for key in ramp)
    card += f" noise_step={NOISE_STEP:g}"
    comparator = " ".join(f"{key}={values['comparator_' + key]:.9g}" for key in CALCOMP_PARAMETERS)
    model_name = MODEL_NAME
    missing = [port for port in MODEL_PORTS if port not in ports]
    if missing:
        raise ValueError(f"the wrapper lacks the model's ports {' '.join(missing)}")
    pins = "vdd vss iref rst b0 b1 b2 b3 rng out vint " + " ".join(TRIM_PORTS)
    lines = [f".subckt {name} {' '.join(ports)}"]
    if noise:
        lines += [f"Nmodel {pins} noise {model_name}",
                  f"Vnoise noise vss dc 0 trrandom(2 {NOISE_STEP:g} {NOISE_DELAY:g} 1 0)"]
    else:
        lines += [f"Nmodel {pins} vss {model_name}"]
    lines += [f"Ncal vdd vss {' '.join(CALCOMP_PORTS)} {CALCOMP_NAME}"]
    lines += [f".model {model_name} zebline {card}",
              f".model {CALCOMP_NAME} zebline_calcomp {comparator}", f".ends {name}"]
    return "\n".join(lines) + "\n"


def model_dut(parameters, noise=True):
    """The model as the harness's device under test, with the top's ports."""
    return model_subckt(parameters, noise=noise, ports=top_ports())


def read_printed(text, names):
    """Values of ngspice print lines (name = value), each exactly once."""
    found = {name: measure._number(value, name)
             for name, value in measure.printed(text, PRINTED, names)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log prints no {', '.join(missing)}")
    return found


def simulator_error(text):
    """First line of an ngspice log that reports an error, or None."""
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            return line.strip()
    return None


def run_ngspice(folder, deck_name, deck_text):
    """Write and run one deck in folder, raising ValueError when ngspice fails."""
    folder = Path(folder)
    (folder / deck_name).write_text(deck_text)
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} on {deck_name}, see {log}")
    error = simulator_error(text)
    if error:
        raise ValueError(f"ngspice reported '{error}' on {deck_name}")
    return text


def run_post(module, folder):
    """Figures that a bench's post script prints from the records in folder."""
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise ValueError(f"{module} printed no figure: {reason}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise ValueError(f"{module} printed {match.group(1)} twice")
            figures[match.group(1)] = measure._number(match.group(2), match.group(1))
    if not figures:
        raise ValueError(f"{module} printed no figure")
    return figures


def compile_model(destination, source=SOURCE):
    """Compile the Verilog-A model with OpenVAF, raising ValueError on failure."""
    destination = Path(destination)
    if not Path(source).is_file():
        raise ValueError(f"model source {source} does not exist")
    result = subprocess.run(["openvaf", str(source), "-o", str(destination)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not destination.is_file():
        raise ValueError(f"openvaf failed on {source}: {result.stderr.strip()[-200:]}")
    return destination


def fit_line(x, y):
    """Least-squares gain and offset of y = gain * x + offset."""
    x = measure._array(x, "x")
    y = measure._array(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if x.size < 3:
        raise ValueError(f"a line fit needs at least 3 points, got {x.size}")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary, so no line fits")
    fit = stats.linregress(x, y)
    return float(fit.slope), float(fit.intercept)


def fit_cubic(x, y):
    """Coefficients c0, c1, c2, c3 of y = c0 + c1 x + c2 x^2 + c3 x^3 by least squares."""
    x = measure._array(x, "x")
    y = measure._array(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if np.unique(x).size < 5:
        raise ValueError(f"a cubic fit needs at least 5 distinct points, got {np.unique(x).size}")
    return [float(value) for value in np.polynomial.polynomial.polyfit(x, y, 3)]


def follower_terms(vint, out, center):
    """Gain, offset and curvature of the follower line about center.

    out = offset + gain vint + square u^2 + cube u^3 with u = vint - center, so gain is the
    local gain at center.
    """
    center = measure._number(center, "center")
    vint = measure._array(vint, "vint")
    c0, c1, c2, c3 = fit_cubic(vint - center, out)
    return {"gain": c1, "offset": c0 - c1 * center, "follower_square": c2,
            "follower_cube": c3}


def current_terms(vint, current_all, current_none, center):
    """Relative slope of the group current and the leakage slope against vint.

    current_all is the array current with every group on and current_none with every group
    dumped, both drawn from vint.
    """
    center = measure._number(center, "center")
    vint = measure._array(vint, "vint")
    current_all = measure._array(current_all, "current with every group")
    current_none = measure._array(current_none, "current with no group")
    if not vint.size == current_all.size == current_none.size:
        raise ValueError("the sweeps have different lengths")
    groups = current_all - current_none
    slope, intercept = fit_line(vint - center, groups)
    if intercept <= 0:
        raise ValueError(f"the groups sink {intercept:.4g} A at the center")
    leak_slope, _ = fit_line(vint - center, current_none)
    return {"lambda": slope / intercept, "g_leak": leak_slope}


def capacitance(frequency, admittance):
    """Capacitance in farads of a complex admittance in siemens at frequency in hertz."""
    frequency = measure._number(frequency, "frequency")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    if admittance is None:
        raise ValueError("admittance is missing")
    value = complex(admittance)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"admittance is not finite: {value}")
    result = value.imag / (2 * math.pi * frequency)
    if result <= 0:
        raise ValueError(f"admittance {value} is not capacitive")
    return result


def read_source_current(path):
    """Frequencies and the complex current of Vhold from an AC wrdata file."""
    data = measure.read_wrdata(path, ["i(vhold)"], scale="frequency")
    current = data["i(vhold)"]
    if not np.iscomplexobj(current):
        raise ValueError(f"{path} holds no complex current")
    return np.real(data["frequency"]), current


def read_capacitance(path):
    """Capacitance from a one-point AC wrdata file of i(vhold), the source sinking the probe."""
    frequency, current = read_source_current(path)
    if frequency.size != 1:
        raise ValueError(f"{path} holds {frequency.size} frequencies, not one")

    # The source's current flows into its positive node, so the circuit draws its negative.
    return capacitance(frequency[0], -current[0])


def read_spectrum(path):
    """Frequencies and capacitance of vint from an AC sweep of i(vhold)."""
    frequency, current = read_source_current(path)
    if frequency.size < 5:
        raise ValueError(f"{path} holds {frequency.size} frequencies, fewer than 5")
    return frequency, np.array([capacitance(f, -i) for f, i in zip(frequency, current)])


def read_coupling(path):
    """Capacitance from the supply onto held vint, from the current of Vhold with vdd driven."""
    frequency, current = read_source_current(path)
    if frequency.size != 1:
        raise ValueError(f"{path} holds {frequency.size} frequencies, not one")

    # The supply pushes current into vint, which flows into Vhold's positive node.
    return capacitance(frequency[0], current[0])


def swing_levels(swing):
    """Mask of the CAPACITANCE_DROPS that a row of swing volts reaches, and the next one.

    The terms are fitted over these levels only, because at the slow corner the capacitance on
    vint bends sharply just below the end of a code-15 row.
    """
    swing = measure._number(swing, "swing")
    if swing <= 0:
        raise ValueError(f"the swing must be positive, got {swing}")
    drops = np.array(CAPACITANCE_DROPS)
    beyond = np.flatnonzero(drops >= swing)
    last = int(beyond[0]) if beyond.size else drops.size - 1
    mask = np.arange(drops.size) <= last
    if np.count_nonzero(mask) < 5:
        raise ValueError(f"a swing of {swing * 1e3:.4g} mV reaches fewer than 5 levels")
    return mask


def row_swing(current, levels):
    """Drop of vint over a row of RAMP_DURATION at current, on the capacitance at the center
    interpolated from levels taken at every CAPACITANCE_DROPS."""
    current = measure._number(current, "current")
    levels = measure._array(levels, "capacitance levels")
    if levels.size != len(CAPACITANCE_DROPS):
        raise ValueError(f"expected {len(CAPACITANCE_DROPS)} capacitance levels")
    center = float(np.interp(CENTER_DROP, CAPACITANCE_DROPS, levels))
    if current <= 0 or center <= 0:
        raise ValueError("current and capacitance must be positive")
    return current * measure.RAMP_DURATION / center


def capacitance_parameters(values, mask=None):
    """Capacitance terms from {code: [capacitance at each of CAPACITANCE_DROPS]}, fitted over the
    levels in mask (all by default).

    A cubic in x = drop - CENTER_DROP through each code's levels gives its capacitance at the
    center and its three voltage terms. c_int, c_volt, c_volt2 and c_volt3 are those of the
    model code, and c_code and each _code term their change for each code step from code 0 to
    code 15.
    """
    drops = np.array(CAPACITANCE_DROPS) - CENTER_DROP
    mask = np.ones(drops.size, dtype=bool) if mask is None else np.asarray(mask, dtype=bool)
    if mask.size != drops.size:
        raise ValueError(f"the mask holds {mask.size} levels, not {drops.size}")
    fits = {}
    for code in CAPACITANCE_CODES:
        levels = values.get(code)
        if levels is None or len(levels) != len(drops):
            raise ValueError(f"code {code} needs {len(drops)} capacitance levels")
        levels = measure._array(levels, f"code {code} capacitance")
        fits[code] = fit_cubic(drops[mask], levels[mask])
    low, high = CAPACITANCE_CODES[0], CAPACITANCE_CODES[-1]
    result = {"c_means": {code: fits[code][0] for code in CAPACITANCE_CODES}}
    for order, name in enumerate(("c_int", "c_volt", "c_volt2", "c_volt3")):
        result[name] = fits[MODEL_CODE][order]
        code_name = "c_code" if order == 0 else f"{name}_code"
        result[code_name] = (fits[high][order] - fits[low][order]) / (high - low)
    return result


def slow_branches(frequency, full, empty):
    """Capacitances of the slow branches that code 15 adds to vint, one for each SLOW_TIMES.

    full and empty are capacitance spectra of codes 15 and 0. Their difference is fitted by
    least squares as a constant plus each branch's c / (1 + (2 pi f tau)^2). The branches grow
    as the square of the units on, so code 0 holds 1/256 of them.
    """
    frequency, full = measure._trace(frequency, full, "frequency", "code-15 capacitance")
    empty = measure._array(empty, "code-0 capacitance")
    if empty.size != full.size:
        raise ValueError("the two spectra have different lengths")
    if frequency[0] <= 0:
        raise ValueError(f"frequency must be positive, starts at {frequency[0]:.6g} Hz")
    if frequency.size < 2 * (len(SLOW_TIMES) + 1):
        raise ValueError(f"the spectrum holds {frequency.size} points, too few for the fit")
    columns = [np.ones_like(frequency)]
    columns += [1 / (1 + (2 * math.pi * frequency * tau) ** 2) for tau in SLOW_TIMES]
    terms, *_ = np.linalg.lstsq(np.column_stack(columns), full - empty, rcond=None)
    return [float(value) * 256 / 255 for value in terms[1:]]


def drag_terms(path):
    """Gains of the slow parts of out against vint, one for each SLOW_TIMES, from an AC record
    of out with vint driven and a light load.

    The delay -Im(H) / (2 pi f) of the transfer H is fitted by least squares as a constant
    less each part's k / (1 + (2 pi f tau)^2), so k is the part's contribution to out per
    volt a second of vint's slope, once its lag has passed.
    """
    data = measure.read_wrdata(path, ["v(out)"], scale="frequency")
    transfer = data["v(out)"]
    if not np.iscomplexobj(transfer):
        raise ValueError(f"{path} holds no complex v(out)")
    frequency, transfer = np.real(data["frequency"]), transfer
    frequency, delay = measure._trace(frequency, -np.imag(transfer) / (2 * math.pi * frequency),
                                      "frequency", "delay")
    if frequency[0] <= 0:
        raise ValueError(f"frequency must be positive, starts at {frequency[0]:.6g} Hz")
    if frequency.size < 2 * (len(SLOW_TIMES) + 1):
        raise ValueError(f"the record holds {frequency.size} points, too few for the fit")
    if np.min(np.real(transfer)) < 0.5:
        raise ValueError("out does not follow vint over the record")
    columns = [np.ones_like(frequency)]
    columns += [1 / (1 + (2 * math.pi * frequency * tau) ** 2) for tau in SLOW_TIMES]
    terms, *_ = np.linalg.lstsq(np.column_stack(columns), delay, rcond=None)
    return [-float(value) for value in terms[1:]]


def read_supply_gain(path):
    """Real part of out against vdd from a one-point AC wrdata file."""
    data = measure.read_wrdata(path, ["v(out)"], scale="frequency")
    out = data["v(out)"]
    if not np.iscomplexobj(out) or out.size != 1:
        raise ValueError(f"{path} holds no single complex v(out)")
    return float(np.real(out[0]))


def response_times(t, y, change, end):
    """Area and mean time of a response after change, against its level at end.

    The area is the integral of y - y(end) over y(change) - y(end), so a first-order step
    response of time constant tau has an area of tau. The mean time is the first moment of
    y - y(end) after change over its integral, which adds the time constants of lags in series.
    """
    t, y = measure._trace(t, y, "t", "y")
    change = measure._number(change, "change")
    end = measure._number(end, "end")
    if not t[0] <= change < end <= t[-1]:
        raise ValueError(f"the window {change:.6g} to {end:.6g} s lies outside the record")
    inside = (t >= change) & (t <= end)
    if np.count_nonzero(inside) < measure.MIN_SAMPLES:
        raise ValueError("the response holds too few samples")
    before = float(np.interp(change, t, y))
    final = float(np.interp(end, t, y))
    times = t[inside] - change
    excess = y[inside] - final
    integral = float(np.trapezoid(excess, times))
    if before == final:
        raise ValueError("the response starts at its final level")
    if integral == 0:
        raise ValueError("the response has no area")
    return integral / (before - final), float(np.trapezoid(times * excess, times)) / integral


def settling_lag(t, y, change, end, band):
    """Time constant of a response that enters band (a fraction of its final level) and stays.

    A first-order response of a step from y(change) to y(end) enters the band at
    tau ln(step / band), so tau is that time over the logarithm.
    """
    t, y = measure._trace(t, y, "t", "y")
    band = measure._number(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if not t[0] <= change < end <= t[-1]:
        raise ValueError(f"the window {change:.6g} to {end:.6g} s lies outside the record")
    final = float(np.interp(end, t, y))
    step = abs(float(np.interp(change, t, y)) - final)
    width = band * abs(final)
    if step <= width:
        raise ValueError("the step lies inside its own band")
    settle = bench.settled_at(t, y, change, end, width, "response")
    if settle <= 0:
        raise ValueError("the response never leaves its band")
    return settle / math.log(step / width)


def noise_shape(frequency, density, band=NOISE_BAND):
    """Fit density^2 = (a / f^2 + b) / (1 + (f / pole)^2) over band.

    a / f^2 is the current noise integrated on vint, b the white noise in series with the
    follower, and pole the follower's. The pole is searched on a grid and a and b, which are
    linear for a given pole, are fitted on the logarithm's scale by weighting each point with
    its own density.
    """
    frequency, density = measure._trace(frequency, density, "frequency", "density")
    low, high = band
    inside = (frequency >= low) & (frequency <= min(high, frequency[-1]))
    if np.count_nonzero(inside) < measure.MIN_NOISE_POINTS:
        raise ValueError("the band holds too few noise points")
    f = frequency[inside]
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise ValueError("the density has a point at or below zero")
    best = None
    for pole in np.logspace(np.log10(low), np.log10(f[-1]), 400):
        shape = 1 / (1 + (f / pole) ** 2)
        design = np.column_stack((shape / f ** 2, shape)) / power[:, None]
        terms, *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
        if np.any(terms < 0):
            continue
        error = float(np.sum(np.log(design @ terms) ** 2))
        if best is None or error < best[0]:
            best = (error, float(terms[0]), float(terms[1]), float(pole))
    if best is None:
        raise ValueError("no pole gives positive noise terms")
    return {"a": best[1], "b": best[2], "pole": best[3]}


def noise_sources(shape, capacitance_value, gain):
    """Densities of the model's noise current into vint (A/sqrt(Hz)) and voltage at out
    (V/sqrt(Hz)) from a fitted shape."""
    capacitance_value = measure._number(capacitance_value, "capacitance")
    gain = measure._number(gain, "gain")
    if capacitance_value <= 0 or gain <= 0:
        raise ValueError("capacitance and gain must be positive")
    current = 2 * math.pi * capacitance_value * math.sqrt(shape["a"]) / gain
    return current, math.sqrt(shape["b"])


def noise_parameters(shapes, capacitances, gain):
    """The model's noise densities from the fitted shape of every code of NOISE_CODES in both
    ranges, {(range, code): shape}, each integrated on the capacitance of its code."""
    result = {}
    for name in RANGES:
        for code in NOISE_CODES:
            if (name, code) not in shapes:
                raise ValueError(f"no noise shape at code {code} of range {name.upper()}")
            if code not in capacitances:
                raise ValueError(f"no capacitance at code {code}")
            current, voltage = noise_sources(shapes[(name, code)], capacitances[code], gain)
            result[f"noise_current_{name}{code}"] = current
            result[f"noise_voltage_{name}{code}"] = voltage
    return result


def read_noise(folder):
    """Frequency and output density of the dark-frame run in folder, after its hold check.

    The held array current must lie within 50 % of the code-15 current and vint within
    20 mV of its mid-ramp level, so a dead or misbiased circuit gives no figure.
    """
    hold = measure.read_wrdata(Path(folder) / "dark_frame_op.dat", ["hold_current", "level_error"])
    noise = measure.read_wrdata(Path(folder) / "dark_frame_noise.dat",
                                ["frequency", "onoise_spectrum"])
    return (float(hold["hold_current"][0]), float(hold["level_error"][0]),
            np.real(noise["frequency"]), np.abs(noise["onoise_spectrum"]))


def check_hold(current, level_error, expected):
    current = measure._number(current, "hold current")
    level_error = measure._number(level_error, "level error")
    if not 0.5 * expected <= current <= 1.5 * expected:
        raise ValueError(f"the held array current {current * 1e6:.4g} uA lies outside 50 % of "
                         f"{expected * 1e6:.4g} uA")
    if abs(level_error) > 20e-3:
        raise ValueError(f"vint sits {level_error * 1e3:+.3g} mV from mid-ramp")


def read_record(path, names):
    """Vectors of a transient wrdata file with repeated time points dropped.

    The simulator writes a time point twice where it cuts its step at an edge, and the copy adds
    nothing, but a time that runs back means a broken record and fails.
    """
    data = measure.read_wrdata(path, names)
    steps = np.diff(data["time"])
    if np.any(steps < 0):
        point = int(np.flatnonzero(steps < 0)[0]) + 1
        raise ValueError(f"{path} runs back in time at point {point}")
    keep = np.concatenate((steps > 0, [True]))
    return {name: values[keep] for name, values in data.items()}


def row_slope(path, code, bounded=True, range_b=False):
    """Slope in V/s of the one row in a wrdata file, refused unless it swung.

    An unbounded row need only reach half its nominal swing, because a drive fault that
    steers more units must give a large error figure rather than no figure.
    """
    data = read_record(path, ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=1)
    t, out = data["time"], data["v(out)"]
    nominal = bench.nominal_swing(code, range_b)
    if bounded:
        measure.check_swing(t, out, falls[0], nominal)
    elif not measure.swing(t, out, falls[0]) > 0.5 * nominal:
        raise ValueError(f"row swung {measure.swing(t, out, falls[0]) * 1e3:.4g} mV, under half "
                         f"of the nominal {nominal * 1e3:.4g} mV")
    return measure.slope(t, out, falls[0])


def row_figures(path, code, bounded=True):
    """INL, output EARLY after the fall of rst, start level and supply current mid-row of a
    one-row record that swung within 50 % of its nominal swing, or, unbounded, over half of it."""
    data = read_record(path, ["v(rst)", "v(out)", "i(vdd)"])
    falls, _ = bench.reset_edges(data, count=1)
    fall = falls[0]
    t, out = data["time"], data["v(out)"]
    nominal = bench.nominal_swing(code)
    if bounded:
        measure.check_swing(t, out, fall, nominal)
    elif not measure.swing(t, out, fall) > 0.5 * nominal:
        raise ValueError(f"row swung {measure.swing(t, out, fall) * 1e3:.4g} mV, under half of "
                         f"the nominal {nominal * 1e3:.4g} mV")
    return {"inl": measure.inl(t, out, fall),
            "early": bench.value_at(t, out, fall + EARLY),
            "start": bench.value_at(t, out, fall - START_BEFORE),
            "supply": -bench.value_at(t, data["i(vdd)"], fall + 0.5 * measure.RAMP_DURATION)}


# The peak supply current is read over this long after the rise of rst.
PEAK_WINDOW = 200e-9


def reset_figures(path):
    """Settling to 1 mV after the rise of rst at the end of a code-15 row, and the peak supply
    current over PEAK_WINDOW from that rise, of a one-row record that swung.

    Settling is measured as the back-to-back bench does, against out just before the row.
    """
    data = read_record(path, ["v(rst)", "v(out)", "i(vdd)"])
    falls, rises = bench.reset_edges(data, count=1)
    if len(rises) != 1 or rises[0] <= falls[0]:
        raise ValueError("expected one rising edge of rst after the row")
    t, out, supply = data["time"], data["v(out)"], -data["i(vdd)"]
    measure.check_swing(t, out, falls[0], bench.nominal_swing(15))
    level = bench.value_at(t, out, falls[0] - 10e-9)
    settle = measure.settle_time(t, out, rises[0], level)
    inside = (t >= rises[0]) & (t <= rises[0] + PEAK_WINDOW)
    if np.count_nonzero(inside) < measure.MIN_SAMPLES:
        raise ValueError("too few samples after the rise of rst")
    return {"settle": settle, "peak": float(np.max(supply[inside]))}


def kick_start():
    """Time at which the kick of row_deck starts."""
    return 1e-6 + 1e-9 + KICK_AT


def kick_errors(path_plain, path_kicked):
    """Change of out at each of KICK_READS after the kick ends, between a kicked row and the
    same row without the kick."""
    values = []
    for path in (path_plain, path_kicked):
        data = read_record(path, ["v(rst)", "v(out)"])
        bench.reset_edges(data, count=1)
        end = kick_start() + KICK_LENGTH + KICK_EDGE
        if data["time"][-1] < end + KICK_READS[-1]:
            raise ValueError(f"{path} ends before the last read after the kick")
        values.append([bench.value_at(data["time"], data["v(out)"], end + read)
                       for read in KICK_READS])
    return [kicked - plain for plain, kicked in zip(*values)]


def kick_name(charge):
    """Figure name of a kick of charge coulombs, as kick_p1pc or kick_m10pc."""
    charge = measure._number(charge, "charge")
    picocoulombs = round(abs(charge) * 1e12)
    if picocoulombs == 0 or abs(abs(charge) * 1e12 - picocoulombs) > 1e-9:
        raise ValueError(f"a kick must be a whole number of picocoulombs, got {charge}")
    return f"kick_{'p' if charge > 0 else 'm'}{picocoulombs}pc"


def step_response(path_flat, path_step):
    """Change of out STEP_READ after the fall of rst between a row with a supply step and the
    same row without it."""
    values = []
    for path in (path_flat, path_step):
        data = read_record(path, ["v(rst)", "v(out)"])
        falls, _ = bench.reset_edges(data, count=1)
        values.append(bench.value_at(data["time"], data["v(out)"], falls[0] + STEP_READ))
    return values[1] - values[0]


def comparisons(transistors, modelled):
    """Model against transistors, each given as slope, inl, early, start, step and noise.

    The slope is the code-7 one, and the rest are those of a code-15 row in range A, its
    response to the supply step and the noise of a held mid-ramp.
    """
    keys = ("slope", "inl", "early", "start", "step", "noise")
    for view, values in (("transistors", transistors), ("model", modelled)):
        missing = [key for key in keys if key not in values]
        if missing:
            raise ValueError(f"the {view} figures lack {', '.join(missing)}")
    for key in ("slope", "step", "noise"):
        if transistors[key] == 0:
            raise ValueError(f"the transistors' {key} is zero")
    return {
        "code7_error_pct": 100 * abs(modelled["slope"] - transistors["slope"])
                           / abs(transistors["slope"]),
        "inl_code15_error_uv": (modelled["inl"] - transistors["inl"]) * 1e6,
        "early_error_mv": (modelled["early"] - transistors["early"]) * 1e3,
        "start_error_mv": (modelled["start"] - transistors["start"]) * 1e3,
        "supply_step_error_pct": 100 * (modelled["step"] - transistors["step"]) / transistors["step"],
        "noise_error_pct": 100 * (modelled["noise"] / transistors["noise"] - 1),
    }


def reset_comparisons(transistors, modelled):
    """Model against transistors on settling after a full row (us) and on the peak supply
    current at the rise of rst (%)."""
    for view, values in (("transistors", transistors), ("model", modelled)):
        missing = [key for key in ("settle", "peak") if key not in values]
        if missing:
            raise ValueError(f"the {view} reset figures lack {', '.join(missing)}")
    if transistors["peak"] <= 0:
        raise ValueError("the transistors draw no supply current at the rise of rst")
    return {"settle_error_us": (modelled["settle"] - transistors["settle"]) * 1e6,
            "peak_supply_error_pct": 100 * (modelled["peak"] / transistors["peak"] - 1)}


def kick_comparisons(kicks):
    """Worst model less transistors change of out, in mV, over every read after the kicks of
    each size, from {(view, charge): [change at each of KICK_READS]}, with the sign of that
    worst one."""
    result = {}
    for size in sorted({abs(charge) for charge in KICK_CHARGES}):
        worst = None
        for charge in (size, -size):
            pair = [kicks.get((view, charge)) for view in ("transistors", "model")]
            if any(values is None or len(values) != len(KICK_READS) for values in pair):
                raise ValueError(f"the kick of {charge * 1e12:g} pC lacks a view or a read")
            for transistor, modelled in zip(*pair):
                error = modelled - transistor
                if worst is None or abs(error) > abs(worst):
                    worst = error
        result[f"kick_{round(size * 1e12)}pc_error_mv"] = worst * 1e3
    return result


def noise_comparisons(transistors, modelled):
    """Model against transistors (%) of every held mid-ramp but the code-15 one of range A,
    from {(range, code): rms} of each view, named noise_<range><code>_error_pct."""
    result = {}
    for key in sorted(transistors):
        if key == ("a", 15):
            continue
        if key not in modelled:
            raise ValueError(f"the model has no held noise at code {key[1]} of range "
                             f"{key[0].upper()}")
        if transistors[key] <= 0:
            raise ValueError(f"the transistors' held noise at {key} is not positive")
        result[f"noise_{key[0]}{key[1]}_error_pct"] = 100 * (modelled[key] / transistors[key] - 1)
    return result

