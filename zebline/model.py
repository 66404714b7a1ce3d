# Verilog-A model parameters and decks

import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import stats

from zebline import bench, measure

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.spice"
TOP = ROOT / "cells" / "zebline.spice"
SOURCE = ROOT / "model" / "zebline.va"

TOP_NAME = "zebline"
DRIVE_NAME = "zebline_drive"
BLOCKS_NAME = "zebline_blocks"
MODEL_NAME = "zebline_model"

HOLD_DROP = 0.3
RESET_DROP = 0.01
FOLLOWER_DROP = 0.55
FOLLOWER_STEP = 5e-3
CAPACITANCE_DROPS = (0.05, 0.15, 0.25, 0.35, 0.45)
CAPACITANCE_REFERENCE = 0.25
CAPACITANCE_CODES = (0, 7, 15)

# The admittance is read at 10 kHz, where it matches 1 kHz within 2e-5, because at 100 kHz
# code 15 already reads 0.02 % low.
CAPACITANCE_FREQUENCY = 10e3

UNIT_CODES = (0, 7, 15)
MODEL_CODE = 7
RANGES = ("a", "b")
GROUPS = ("u", "0", "1", "2", "3")

# Each entry is a parameter of the Verilog-A module, so the model card and the figures agree.
PARAMETERS = ("iunit_a", "iunit_b", "c_int", "c_code", "c_volt", "c_volt_code", "gain", "offset",
              "r_reset")

SIMULATOR_ERROR = re.compile(
    r"(?i)^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|"
    r"singular matrix.*aborted|no such vector|cannot open|could not find")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAM_VDD = re.compile(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$")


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
    levels = {}
    for group in GROUPS:
        on = not reset and (group == "u" or code_bits(code)[int(group)])
        levels[f"ion_n_{group}"] = 0 if on else 1
        levels[f"dmp_n_{group}"] = 1 if on else 0
    return levels


def blocks_bench(ports, vdd, hold):
    """Sources, bench current and load around the blocks, vint held by Vhold at hold volts."""
    drive = [port for port in ports if port.startswith(("ion_n", "dmp_n", "rst_n", "rng_q"))]
    lines = [
        "* supplies and bench current",
        "Vss vss 0 0",
        "Vdd vdd 0 {vdd}",
        "Bref vdd iref I = 1.56u * (1 - exp(-max(v(vdd, iref), 0) / 5m))",
        "Riref vdd iref 1G",
        "",
        "* vint held, comparator inputs on out",
        f"Vhold vint 0 dc {hold:.6f} ac 1",
        "Cload out vss 200p",
        "",
        "* drive lines through 1 kOhm",
    ]
    for net in drive:
        lines.append(f"V{net} {net}_source 0 0")
        lines.append(f"R{net} {net}_source {net} 1k")
    nodes = [port if port in ("vdd", "vss", "iref", "out", "vint") or port in drive else "vss"
             for port in ports]
    lines += ["", "* blocks without the drive", f"Xblocks {' '.join(nodes)} {BLOCKS_NAME}", ""]
    return lines


def set_drive(levels, vdd):
    """alter lines for drive nets given as 0 or 1 of vdd."""
    return [f"alter V{net} dc = {level * vdd:.6f}" for net, level in levels.items()]


def deck_head(title, header, netlist, blocks):
    return [title, f".include {header}", f".include {netlist}", f".include {blocks}", ""]


def control_head(saves):
    return [".options reltol=1e-5", "", ".control", "set num_threads=1", "set numdgt=12",
            f"save {' '.join(saves)}"]


def unit_deck(header, netlist, blocks, ports, vdd):
    """Deck of the array current with vint held, every range and unit code, and the reset switch."""
    lines = deck_head("Zebline model unit current", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, vdd - HOLD_DROP)
    lines += control_head(["vhold#branch"])
    for name in RANGES:
        range_b = 1 if name == "b" else 0
        for code in UNIT_CODES:
            lines.append("")
            lines.append(f"* range {name.upper()}, code {code}")
            levels = {"rst_n": 1, "rng_q": range_b, "rng_qn": 1 - range_b, **steering(code)}
            lines += set_drive(levels, vdd)
            lines += ["op", f"let array_{name}_{code} = -i(vhold)", f"print array_{name}_{code}"]

    # close the reset switch with every group dumped
    lines += ["", "* reset switch just below vdd"]
    levels = {"rst_n": 0, "rng_q": 0, "rng_qn": 1, **steering(0, reset=True)}
    lines += set_drive(levels, vdd)
    lines += [f"alter Vhold dc = {vdd - RESET_DROP:.6f}", "op",
              "let reset_current = i(vhold)", "print reset_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_file(code, index):
    return f"capacitance_{code}_{index}.dat"


def capacitance_deck(header, netlist, blocks, ports, vdd):
    """Deck of the admittance of vint at every code and level, reset open, range A."""
    lines = deck_head("Zebline model capacitance on vint", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, vdd - CAPACITANCE_DROPS[0])
    lines += control_head(["vhold#branch"])
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for code in CAPACITANCE_CODES:
        lines.append("")
        lines.append(f"* code {code} ramp state")
        levels = {"rst_n": 1, "rng_q": 0, "rng_qn": 1, **steering(code)}
        lines += set_drive(levels, vdd)
        for index, drop in enumerate(CAPACITANCE_DROPS):
            lines += [f"alter Vhold dc = {vdd - drop:.6f}",
                      f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                      f"wrdata {capacitance_file(code, index)} i(vhold)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


FOLLOWER_FILE = "follower.dat"


def follower_deck(header, netlist, blocks, ports, vdd):
    """Deck of a DC sweep of vint over the code-15 swing, code-7 ramp state, range A."""
    lines = deck_head("Zebline model follower line", header, netlist, blocks)
    lines += blocks_bench(ports, vdd, vdd)
    lines += control_head(["v(vint)", "v(out)"])
    lines += ["set wr_singlescale", "set wr_vecnames", ""]
    levels = {"rst_n": 1, "rng_q": 0, "rng_qn": 1, **steering(MODEL_CODE)}
    lines += set_drive(levels, vdd)
    lines += [f"dc Vhold {vdd - FOLLOWER_DROP:.6f} {vdd:.6f} {FOLLOWER_STEP:g}",
              f"wrdata {FOLLOWER_FILE} v(vint) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def harness_with(dut_text, harness_text):
    """The testbench harness with its include of the top cell replaced by dut_text."""
    lines = harness_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.match(r"(?i)^\s*\.include\s+\S*zebline\.spice\s*$", line)]
    if len(hits) != 1:
        raise ValueError(f"the harness includes the top cell {len(hits)} times, not once")
    return "\n".join(lines[:hits[0]] + [dut_text.rstrip("\n")] + lines[hits[0] + 1:]) + "\n"


ROW_FILE = "row.dat"


def row_deck(title, harness, includes, code=MODEL_CODE, range_b=False, rows=1, osdi=None,
             file=ROW_FILE):
    """Deck of rows at one code, each a 1 us reset and a 4 us ramp, in the testbench harness."""
    if rows < 1:
        raise ValueError(f"a record needs at least one row, not {rows}")
    bits = code_bits(code)
    stop = 1e-6 + 5e-6 * rows - 0.5e-6
    lines = [title, *includes, harness.rstrip("\n"), "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}", "",
             f"* code {code} rows in range {'B' if range_b else 'A'}",
             "Vrst rst_source 0 PULSE({vdd} 0 1u 1n 1n 4u 5u)"]
    lines += [f"Vb{bit} b{bit}_source 0 {{{'vdd' if bits[bit] else 0}}}" for bit in range(4)]
    lines += [f"Vrng rng_source 0 {{{'vdd' if range_b else 0}}}", "", ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(rst) v(out)", f"tran 2n {stop:.4g} 0 10n",
              f"wrdata {file} v(rst) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_subckt(parameters):
    """A top subcircuit zebline that holds the Verilog-A model with its parameters."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    values = []
    for name in PARAMETERS:
        value = measure._number(parameters[name], name)
        values.append(f"{name}={value:.9g}")
    values.append(f"v_ref={CAPACITANCE_REFERENCE:g}")
    return "\n".join([
        ".subckt zebline vdd vss iref rst b0 b1 b2 b3 rng out vint",
        "Nmodel vdd vss iref rst b0 b1 b2 b3 rng out vint " + MODEL_NAME,
        f".model {MODEL_NAME} zebline " + " ".join(values),
        ".ends zebline",
    ]) + "\n"


def read_printed(text, names):
    """Values of ngspice print lines (name = value), each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise ValueError(f"{match[1]} is printed twice")
            found[match[1]] = measure._number(match[2], match[1])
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


def read_capacitance(path):
    """Capacitance from a one-point AC wrdata file of i(vhold), the source sinking the probe."""
    data = measure.read_wrdata(path, ["i(vhold)"], scale="frequency")
    if data["frequency"].size != 1:
        raise ValueError(f"{path} holds {data['frequency'].size} frequencies, not one")
    current = data["i(vhold)"]
    if not np.iscomplexobj(current):
        raise ValueError(f"{path} holds no complex current")

    # The source's current flows into its positive node, so the circuit draws its negative.
    return capacitance(data["frequency"][0], -current[0])


def unit_parameters(printed):
    """Unit currents of both ranges from code 15, the reset resistance, and the unit spread.

    printed holds the array currents array_R_K in amperes and reset_current.
    """
    names = [f"array_{name}_{code}" for name in RANGES for code in UNIT_CODES] + ["reset_current"]
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError(f"unit current records missing: {', '.join(missing)}")
    values = {name: measure._number(printed[name], name) for name in names}
    result = {}
    for name in RANGES:
        full = values[f"array_{name}_15"]
        if full <= 0:
            raise ValueError(f"range {name.upper()} code 15 sinks {full:.4g} A from vint")
        unit = full / 16
        result[f"iunit_{name}"] = unit
        for code in UNIT_CODES:
            if code != 15:
                share = values[f"array_{name}_{code}"] / (code + 1)
                result[f"unit_{name}_code{code}_pct"] = 100 * (share / unit - 1)
    if values["reset_current"] <= 0:
        raise ValueError(f"the reset switch passes {values['reset_current']:.4g} A into vint")
    result["r_reset"] = RESET_DROP / values["reset_current"]
    return result


def capacitance_parameters(values):
    """Capacitance terms from {code: [capacitance at each drop of vint below vdd]}.

    A line through each code's levels gives its capacitance at the reference drop and its slope
    against the drop. c_int and c_volt are those of the model code, and c_code and c_volt_code
    their change for each code step from code 0 to code 15.
    """
    drops = np.array(CAPACITANCE_DROPS)
    at_reference = {}
    slopes = {}
    for code in CAPACITANCE_CODES:
        levels = values.get(code)
        if levels is None or len(levels) != len(drops):
            raise ValueError(f"code {code} needs {len(drops)} capacitance levels")
        slope, intercept = fit_line(drops, measure._array(levels, f"code {code} capacitance"))
        at_reference[code] = intercept + slope * CAPACITANCE_REFERENCE
        slopes[code] = slope
    low, high = CAPACITANCE_CODES[0], CAPACITANCE_CODES[-1]
    return {"c_int": at_reference[MODEL_CODE],
            "c_code": (at_reference[high] - at_reference[low]) / (high - low),
            "c_volt": slopes[MODEL_CODE],
            "c_volt_code": (slopes[high] - slopes[low]) / (high - low),
            "c_means": at_reference}


def row_slope(path, code, bounded=True):
    """Slope in V/s of the one row in a wrdata file, refused unless it swung.

    An unbounded row need only reach half its nominal swing, because a drive fault that
    steers more units must give a large error figure rather than no figure.
    """
    data = measure.read_wrdata(path, ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=1)
    t, out = data["time"], data["v(out)"]
    nominal = bench.nominal_swing(code)
    if bounded:
        measure.check_swing(t, out, falls[0], nominal)
    elif not measure.swing(t, out, falls[0]) > 0.5 * nominal:
        raise ValueError(f"row swung {measure.swing(t, out, falls[0]) * 1e3:.4g} mV, under half "
                         f"of the nominal {nominal * 1e3:.4g} mV")
    return measure.slope(t, out, falls[0])
