# Code-sweep records on the model

import argparse
import csv
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zebline import bench, calibration, measure, mismatch, model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zebline.toml"
BENCH = "model"
CORNERS = ("tt", "ss_1v62_m40c", "ff_1v98_85c")
OUT = "build/records"
OSDI = ROOT / "build" / "model" / "zebline.osdi"
PAGE = "doc/records.rst"
TABLE = "doc/records.csv"
PLOT = "doc/slope_code.png"
CALIBRATION_PAGE = "doc/calibration_records.rst"
CODES = 16
RANGES = ("A", "B")
NOISE_ROWS = 8
NOISE_CODE = 15

# comparisons that the model bench prints, with their printed unit
AGREEMENT = (
    ("code7_error_pct", "Code-7 slope error (%)", "{:.3f}"),
    ("inl_code15_error_uv", "Code-15 INL, model less transistors (uV)", "{:+.1f}"),
    ("early_error_mv", "Out 0.4 us into the row, model less transistors (mV)", "{:+.3f}"),
    ("start_error_mv", "Start level, model less transistors (mV)", "{:+.3f}"),
    ("supply_step_error_pct", "Supply step response, model against transistors (%)", "{:+.1f}"),
    ("noise_error_pct", "Held mid-ramp noise, model against the .noise figure (%)", "{:+.1f}"),
    ("noise_a0_error_pct", "Held noise at code 0, model against the .noise figure (%)", "{:+.1f}"),
    ("noise_b15_error_pct", "Held noise at code 15 of range B, model against .noise (%)",
     "{:+.1f}"),
    ("settle_error_us", "Settling after a full row, model less transistors (us)", "{:+.3f}"),
    ("peak_supply_error_pct", "Peak supply current at the reset, model against transistors (%)",
     "{:+.1f}"),
    ("kick_1pc_error_mv", "Worst error after a 1 pC kick, model less transistors (mV)",
     "{:+.3f}"),
    ("kick_10pc_error_mv", "Worst error after a 10 pC kick, model less transistors (mV)",
     "{:+.2f}"),
)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row \w+, (missed|not measured)\b")

# parameters shown on the page, with their printed figure and format
SHOWN = (
    ("i_u_a_na", "Group u, range A (nA)", "{:.3f}"),
    ("i_b3_a_na", "Group b3, range A (nA)", "{:.2f}"),
    ("i_u_b_na", "Group u, range B (nA)", "{:.3f}"),
    ("c_int_pf", "C at code 7 (pF)", "{:.3f}"),
    ("c_slow3_a_ff", "Slow branch of 2 us at code 15, range A (fF)", "{:+.1f}"),
    ("gain", "Follower gain", "{:.5f}"),
    ("r_out_ohm", "Follower output resistance (Ohm)", "{:.1f}"),
    ("tau_gate_a_us", "Gate line into range A (us)", "{:.2f}"),
    ("tau_gate_b_us", "Gate line into range B (us)", "{:.2f}"),
    ("tau_sink_us", "Sink line (us)", "{:.2f}"),
    ("c_supply_ff", "Supply onto vint (fF)", "{:.0f}"),
    ("i_supply_ua", "Supply current (uA)", "{:.1f}"),
    ("follower_q_ua", "Follower rest current of its drive curve (uA)", "{:.1f}"),
    ("reset_knee_mv", "Reset switch knee (mV)", "{:.0f}"),
    ("noise_current_a15_fa", "Noise current into vint, code 15 (fA/sqrt(Hz))", "{:.0f}"),
    ("noise_voltage_a15_nv", "Noise voltage at out, code 15 (nV/sqrt(Hz))", "{:.2f}"),
)


@dataclass
class Row:
    corner: str
    range_name: str
    code: int
    slope: float = None
    inl: float = None
    error: float = None
    reason: str = None
    error_reason: str = None

    @property
    def failed(self):
        return self.reason is not None


@dataclass
class Noise:
    corner: str
    range_name: str
    slopes: list = field(default_factory=list)
    inls: list = field(default_factory=list)
    reason: str = None


@dataclass
class Corner:
    name: str
    command: str = ""
    last_line: str = ""
    vdd: float = None
    parameters: dict = None
    figures: dict = None
    reason: str = None


def progress(text):
    print(text, flush=True)


def read_figures(text):
    """Figures that the model bench printed (name = value), each exactly once."""
    return {name: measure._number(value, name)
            for name, value in measure.printed(text, FIGURE_LINE)}


def parameters_from(figures):
    """Model parameters in SI units from the bench's printed figures."""
    missing = [figure for figure, _, _ in model.FIGURES if figure not in figures]
    missing += [figure for figure, _, _ in AGREEMENT if figure not in figures]
    if missing:
        raise ValueError(f"the model bench printed no {', '.join(missing)}")
    return {name: figures[figure] / scale for figure, name, scale in model.FIGURES}


def failed_rows(lines):
    """signoff's lines of rows that were missed or not measured."""
    return [line for line in lines if ROW_LINE.match(line)]


def run_model_bench(corner, out, cores):
    """Run the model bench at one corner under signoff from an empty run folder.

    Returns its command, exit code and output lines. The last run is cleared first, so that a
    failed run leaves no old figures or parameters behind.
    """
    folder = out / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out",
               str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
               "-j", str(cores)]
    if folder.is_dir():
        shutil.rmtree(folder)
    progress(f"{corner}: running {' '.join(command)}")
    started = time.monotonic()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line.strip() for line in (process.stdout + process.stderr).splitlines()
             if line.strip()]
    progress(f"{corner}: signoff exited {process.returncode} after "
             f"{time.monotonic() - started:.0f} s")
    return " ".join(command), process.returncode, lines


def bench_parameters(corner, out, cores):
    """Run the model bench at one corner under signoff and read its parameters.

    A bench that signoff fails (a missed row, a run with no figure) fails the corner, so its
    model runs no records.
    """
    result = Corner(corner)
    result.command, code, lines = run_model_bench(corner, out, cores)
    result.last_line = next((line for line in reversed(lines)
                             if mismatch.LAST_LINE.match(line)), "")
    read_run(result, out / corner / "spec" / BENCH / corner)
    if code != 0:
        rows = failed_rows(lines)
        words = "; ".join(rows) if rows else (lines[-1] if lines else "no output")
        result.reason = f"the model bench failed under signoff (exit {code}): {words}"
    return result


def read_run(result, run):
    """Fill a Corner from the figures and the header in the bench's own run folder."""
    log, header = run / "command.log", run / "header.spice"
    try:
        if not log.is_file() or not header.is_file():
            raise ValueError(f"no command.log or header.spice in {run}")
        figures = read_figures(log.read_text(errors="replace"))
        result.parameters = parameters_from(figures)
        result.figures = figures
        result.vdd = model.header_vdd(header.read_text())
    except ValueError as error:
        result.reason = f"model bench: {error}"
    return result


def run_code(folder, corner, parameters, vdd, range_name, code, osdi):
    """One row of a code on the model without noise, with its slope and INL, or its reason."""
    name = f"code_{range_name.lower()}_{code}"
    harness = model.harness_with(model.model_dut(parameters, noise=False),
                                 model.harness_text())
    deck = model.row_deck(f"Zebline model record, range {range_name}, code {code}", harness,
                          [f".param vdd={vdd:.6g}"], code=code, range_b=range_name == "B",
                          osdi=osdi, file=f"{name}.dat")
    result = Row(corner, range_name, code)
    try:
        model.run_ngspice(folder, f"{name}.spice", deck)
        data = model.read_record(folder / f"{name}.dat", ["v(rst)", "v(out)"])
        falls, _ = bench.reset_edges(data, count=1)
        t, out = data["time"], data["v(out)"]
        measure.check_swing(t, out, falls[0], bench.nominal_swing(code, range_name == "B"))
        result.slope = measure.slope(t, out, falls[0])
        result.inl = measure.inl(t, out, falls[0])
    except ValueError as error:
        result.reason = str(error)
    return result


def run_noise(folder, corner, parameters, vdd, range_name, rows, osdi):
    """Consecutive rows of code 15 on the model with its seeded noise."""
    name = f"noise_{range_name.lower()}"
    harness = model.harness_with(model.model_dut(parameters), model.harness_text())
    deck = model.row_deck(f"Zebline model record, range {range_name}, noise", harness,
                          [f".param vdd={vdd:.6g}"], code=NOISE_CODE, range_b=range_name == "B",
                          rows=rows, osdi=osdi, file=f"{name}.dat", seed=model.NOISE_SEED)
    result = Noise(corner, range_name)
    try:
        model.run_ngspice(folder, f"{name}.spice", deck)
        data = model.read_record(folder / f"{name}.dat", ["v(rst)", "v(out)"])
        falls, _ = bench.reset_edges(data, count=rows)
        t, out = data["time"], data["v(out)"]
        nominal = bench.nominal_swing(NOISE_CODE, range_name == "B")
        for fall in falls:
            measure.check_swing(t, out, fall, nominal)
            result.slopes.append(measure.slope(t, out, fall))
            result.inls.append(measure.inl(t, out, fall))
    except ValueError as error:
        result.reason = str(error)
    return result


def add_code_errors(rows):
    """Set each row's error against (k+1)/16 of code 15 of its corner and range."""
    groups = {}
    for row in rows:
        groups.setdefault((row.corner, row.range_name), {})[row.code] = row
    for codes in groups.values():
        missing = [code for code in range(CODES) if code not in codes or codes[code].failed]
        if missing:
            for row in codes.values():
                row.error_reason = (row.reason if row.failed else
                                    f"code {missing[0]} failed in this range")
            continue
        errors = measure.code_errors([codes[code].slope for code in range(CODES)])
        for code, error in enumerate(errors):
            codes[code].error = error


def worst_row(rows, attribute):
    """Row with the largest magnitude of attribute among rows that have it (the first on a tie)."""
    good = [row for row in rows if getattr(row, attribute) is not None]
    if not good:
        return None
    return max(good, key=lambda row: abs(getattr(row, attribute)))


def spread(values):
    """Sample standard deviation of values against the magnitude of their mean, in percent."""
    array = measure._array(values, "values")
    if array.size < 2:
        raise ValueError(f"a spread needs at least 2 values, got {array.size}")
    mean = float(np.mean(array))
    if mean == 0:
        raise ValueError("the values average to zero")
    return 100 * float(np.std(array, ddof=1)) / abs(mean)


def slope_of(rows, corner, range_name, code):
    for row in rows:
        if (row.corner, row.range_name, row.code) == (corner, range_name, code) and row.slope:
            return -row.slope * 1e-3
    return None


def netlist_words(last_line):
    cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    return mismatch.netlists(last_line, cells)[0]


def failures(corners, rows, noises):
    """Lines that name every failed corner, row and noise run."""
    lines = [f"- {corner.name}: {corner.reason}" for corner in corners if corner.reason]
    reasons = {}
    for row in rows:
        if row.failed or row.error is None:
            reason = row.reason if row.failed else f"no code error, because {row.error_reason}"
            reasons.setdefault((row.corner, row.range_name, reason), []).append(row.code)
    for (corner, range_name, reason), codes in reasons.items():
        lines.append(f"- {corner}, range {range_name}, codes {', '.join(map(str, sorted(codes)))}: "
                     f"{reason}")
    lines += [f"- {noise.corner}, range {noise.range_name}, noise rows: {noise.reason}"
              for noise in noises if noise.reason]
    return lines


def page(corners, rows, noises, command, noise_rows):
    lines = [
        "Code-sweep records on the model",
        "===============================",
        "",
        "These records run the Verilog-A model of the ramp generator (model/zebline.va) in the "
        "same testbench harness as the sign-off benches, with the parameters that the model "
        "bench measured from the transistors at each corner. Every figure on this page comes "
        "from the model, except the comparisons that the model bench made with the transistors "
        "in the same run.",
        "",
        "The model draws from vint the sum of the five group currents (u, b0, b1, b2 and b3) "
        "that the model bench measured one by one, so a missing or swapped group shows as a "
        "code error here. The model is deterministic without its noise, so each code runs one "
        "row of 5 us (1 us of reset, then a 4 us ramp). The slope is the least-squares fit of "
        "out over 0.4 to 3.6 us after rst falls, INL is the largest distance from the endpoint "
        "line over the same window, and the code error is the slope against (k+1)/16 of the "
        f"code-15 slope of the same corner and range. {noise_rows} consecutive rows of code 15 "
        "in each range then run with the model's seeded noise.",
        "",
        "Run",
        "---",
        "",
        "You can regenerate this page, doc/records.csv and doc/slope_code.png with "
        "``make records``, which compiles the model first. Every figure here comes from this "
        "command, run from the project's root::",
        "",
        f"    {command}",
        "",
        "It ran the model bench once at each corner under signoff, and fails when signoff "
        "fails the bench:",
        "",
    ]
    for corner in corners:
        state = " It failed, so that corner has no records." if corner.reason else ""
        lines.append(f"- ``{corner.command}`` (netlists: {netlist_words(corner.last_line)})."
                     f"{state}")

    # model against transistors
    good = [corner for corner in corners if corner.figures]
    lines += ["", "Model against transistors", "-------------------------", "",
              "The model bench compares code 15 in range A (code 7 for the slope) and a held "
              "mid-ramp with the transistors at the same corner.", ""]
    header = ["Figure", *[corner.name for corner in good]]
    body = [[title, *[form.format(corner.figures[figure]) for corner in good]]
            for figure, title, form in AGREEMENT]
    lines += [*mismatch.table(header, body), ""]

    # parameters
    lines += ["Parameters", "----------", "",
              "These are some of the parameters that the model bench measured. doc/records.csv "
              "holds them all.", ""]
    body = [[title, *[form.format(corner.figures[figure]) for corner in good]]
            for figure, title, form in SHOWN]
    lines += [*mismatch.table(header, body), ""]

    # results of every code
    lines += ["Results", "-------", "",
              "INL and code error are the worst over the codes of the range, with the code "
              "where the worst occurs. The noisy rows give the spread of the code-15 slope "
              "(sample standard deviation over its mean) and the worst INL among them.", ""]
    header = ["Corner", "Range", "Code 0 (mV/us)", "Code 15 (mV/us)", "INL (uV)", "Code",
              "Code error (%)", "Code", "Noisy slope spread (%)", "Noisy INL (uV)"]
    body = []
    for corner in corners:
        for range_name in RANGES:
            selected = [row for row in rows if (row.corner, row.range_name) ==
                        (corner.name, range_name)]
            if not selected:
                body.append([corner.name, range_name, *["failed"] * 8])
                continue
            code0 = slope_of(rows, corner.name, range_name, 0)
            code15 = slope_of(rows, corner.name, range_name, 15)
            inl = worst_row(selected, "inl")
            error = worst_row(selected, "error")
            noise = next((noise for noise in noises if (noise.corner, noise.range_name) ==
                          (corner.name, range_name) and not noise.reason), None)
            body.append([
                corner.name, range_name,
                f"{code0:.4f}" if code0 is not None else "failed",
                f"{code15:.3f}" if code15 is not None else "failed",
                f"{inl.inl * 1e6:.2f}" if inl else "failed", inl.code if inl else "",
                f"{error.error:+.4f}" if error else "failed", error.code if error else "",
                f"{spread(noise.slopes):.4f}" if noise else "failed",
                f"{max(noise.inls) * 1e6:.2f}" if noise else "failed"])
    lines += [*mismatch.table(header, body), "",
              ".. image:: slope_code.png", "   :alt: Slope and code error against code in both "
              "ranges", ""]

    # failures
    lines += ["Failures", "--------", ""]
    listed = failures(corners, rows, noises)
    lines += (listed if listed else ["No corner, row or noise run failed."]) + [""]
    return "\n".join(lines)


def write_table(path, corners, rows, noises, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by zebline/records.py with: {command}\n")
        stream.write("# Figures of the model bench at each corner (model parameters and its "
                     "comparisons with the transistors), then figures of the Verilog-A model.\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "range", "code", "figure", "value", "status"])

        # the model bench's figures
        for corner in corners:
            status = f"failed: {corner.reason}" if corner.reason else "ok"
            if not corner.figures:
                writer.writerow([corner.name, "", "", "model bench", "", status])
                continue
            names = [name for name, _, _ in AGREEMENT] + [name for name, _, _ in model.FIGURES]
            for figure in names:
                writer.writerow([corner.name, "", "", figure, f"{corner.figures[figure]:.6g}",
                                 status])

        # every code
        for row in rows:
            for figure, value, scale, reason in (
                    ("slope_mv_per_us", row.slope, -1e-3, row.reason),
                    ("inl_uv", row.inl, 1e6, row.reason),
                    ("code_error_pct", row.error, 1, row.error_reason or row.reason)):
                writer.writerow([row.corner, row.range_name, row.code, figure,
                                 "" if value is None else f"{value * scale:.6g}",
                                 f"failed: {reason}" if value is None else "ok"])

        # noisy rows
        for noise in noises:
            if noise.reason:
                writer.writerow([noise.corner, noise.range_name, NOISE_CODE, "noise rows", "",
                                 f"failed: {noise.reason}"])
                continue
            writer.writerow([noise.corner, noise.range_name, NOISE_CODE,
                             "noisy_slope_spread_pct", f"{spread(noise.slopes):.6g}", "ok"])
            writer.writerow([noise.corner, noise.range_name, NOISE_CODE, "noisy_inl_worst_uv",
                             f"{max(noise.inls) * 1e6:.6g}", "ok"])


def plot(path, corners, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(7, 5), dpi=100, sharex=True)
    codes = np.arange(CODES)
    for column, range_name in enumerate(RANGES):
        for corner in corners:
            selected = {row.code: row for row in rows if (row.corner, row.range_name) ==
                        (corner.name, range_name)}
            if len(selected) != CODES or any(row.failed for row in selected.values()):
                continue
            axes[0, column].plot(codes, [-selected[code].slope * 1e-3 for code in codes],
                                 marker="o", markersize=3, linewidth=1, label=corner.name)
            if all(selected[code].error is not None for code in codes):
                axes[1, column].plot(codes, [selected[code].error for code in codes], marker="o",
                                     markersize=3, linewidth=1, label=corner.name)
        axes[0, column].set_title(f"range {range_name}", fontsize=9)
        axes[0, column].set_ylabel("slope (mV/us)", fontsize=8)
        axes[1, column].set_ylabel("code error (%)", fontsize=8)
        axes[1, column].set_xlabel("code", fontsize=8)
        for axis in axes[:, column]:
            axis.tick_params(labelsize=7)
            axis.grid(linewidth=0.3)
            axis.legend(fontsize=7)
    figure.suptitle("Verilog-A model in make records, slope and code error against code",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the long code sweeps on the Verilog-A "
                                     "model and write doc/records.rst.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="sign-off corners")
    parser.add_argument("--noise-rows", type=int, default=NOISE_ROWS,
                        help=f"noisy rows of code 15 in each range (default {NOISE_ROWS})")
    parser.add_argument("--out", default=OUT, help=f"run folder (default {OUT})")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff")
    arguments = parser.parse_args(argv)
    if arguments.noise_rows < 2:
        parser.error("--noise-rows must be 2 or more")
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} does not exist, so run make model first")
    command = "python3 -m zebline.records " + " ".join(argv if argv is not None else sys.argv[1:])
    out = (ROOT / arguments.out).resolve()

    # take the parameters at each corner
    corners = [bench_parameters(name, out, arguments.cores) for name in arguments.corners]

    # run every code in both ranges on the model, then the noisy rows
    rows, noises = [], []
    for corner in corners:
        if corner.reason:
            progress(f"{corner.name}: no records, {corner.reason}")
            continue
        folder = out / corner.name / "records"
        folder.mkdir(parents=True, exist_ok=True)
        for range_name in RANGES:
            for code in range(CODES):
                row = run_code(folder, corner.name, corner.parameters, corner.vdd, range_name,
                               code, OSDI)
                rows.append(row)
                words = f"{-row.slope * 1e-3:.4f} mV/us" if row.slope else f"failed: {row.reason}"
                progress(f"{corner.name}: range {range_name} code {code:2d}, {words}")
            noise = run_noise(folder, corner.name, corner.parameters, corner.vdd, range_name,
                              arguments.noise_rows, OSDI)
            noises.append(noise)
            words = (f"slope spread {spread(noise.slopes):.4f} %" if not noise.reason
                     else f"failed: {noise.reason}")
            progress(f"{corner.name}: range {range_name}, {arguments.noise_rows} noisy rows, "
                     f"{words}")
    add_code_errors(rows)

    # write the page, the table and the plot
    (ROOT / PAGE).write_text(page(corners, rows, noises, command.strip(), arguments.noise_rows))
    write_table(ROOT / TABLE, corners, rows, noises, command.strip())
    plot(ROOT / PLOT, corners, rows)
    progress(f"wrote {PAGE}, {TABLE} and {PLOT}")

    # calibrations over the bench current and the corners' capacitances
    progress("calibrating on the model, about 3 minutes a run")
    calibrations = calibration.run_all(corners, out, OSDI, arguments.cores)
    (ROOT / CALIBRATION_PAGE).write_text(calibration.page(calibrations, command.strip()))
    progress(f"wrote {CALIBRATION_PAGE} from {len(calibrations)} calibrations")
    listed = failures(corners, rows, noises) + calibration.failures(calibrations)
    if listed:
        raise SystemExit(f"records failed at {len(listed)} places, as {PAGE} lists:\n"
                         + "\n".join(listed))


if __name__ == "__main__":
    main()
