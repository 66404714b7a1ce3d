# Code-sweep records on the model

import argparse
import csv
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zebline import bench, measure, mismatch, model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zebline.toml"
BENCH = "model"
CORNERS = ("tt", "ss_1v62_m40c", "ff_1v98_85c")
OUT = "build/records"
OSDI = ROOT / "build" / "model" / "zebline.osdi"
PAGE = "doc/records.rst"
TABLE = "doc/records.csv"
PLOT = "doc/slope_code.png"
ROWS = 16
CODES = 16
RANGES = ("A", "B")

# bench figure, model parameter, scale from the printed unit to SI, printed unit
PARAMETER_FIGURES = (
    ("iunit_a_na", "iunit_a", 1e-9, "nA"),
    ("iunit_b_na", "iunit_b", 1e-9, "nA"),
    ("c_int_pf", "c_int", 1e-12, "pF"),
    ("c_code_ff", "c_code", 1e-15, "fF"),
    ("c_volt_ff_per_v", "c_volt", 1e-15, "fF/V"),
    ("c_volt_code_ff_per_v", "c_volt_code", 1e-15, "fF/V"),
    ("gain", "gain", 1.0, ""),
    ("offset_mv", "offset", 1e-3, "mV"),
    ("r_reset_ohm", "r_reset", 1.0, "Ohm"),
)
AGREEMENT = "code7_error_pct"
SHARES = ("unit_a_code0_pct", "unit_b_code0_pct")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Row:
    corner: str
    range_name: str
    code: int
    row: int
    slope: float = None
    inl: float = None
    error: float = None
    reason: str = None
    error_reason: str = None

    @property
    def failed(self):
        return self.reason is not None


@dataclass
class Corner:
    name: str
    command: str = ""
    last_line: str = ""
    vdd: float = None
    parameters: dict = None
    agreement: float = None
    shares: dict = None
    reason: str = None


def progress(text):
    print(text, flush=True)


def read_figures(text):
    """Figures that the model bench printed (name = value), each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name = match[1]
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        figures[name] = measure._number(match[2], name)
    return figures


def parameters_from(figures):
    """Model parameters in SI units from the bench's printed figures."""
    missing = [figure for figure, _, _, _ in PARAMETER_FIGURES if figure not in figures]
    missing += [figure for figure in (AGREEMENT, *SHARES) if figure not in figures]
    if missing:
        raise ValueError(f"the model bench printed no {', '.join(missing)}")
    return {name: figures[figure] * scale for figure, name, scale, _ in PARAMETER_FIGURES}


def bench_parameters(corner, out, cores):
    """Run the model bench at one corner under signoff and read its parameters."""
    result = Corner(corner)
    folder = out / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out",
               str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
               "-j", str(cores)]
    result.command = " ".join(command)

    # clear the last run, so a failed run can leave no old figures behind
    if folder.is_dir():
        shutil.rmtree(folder)
    progress(f"{corner}: running {result.command}")
    started = time.monotonic()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line.strip() for line in (process.stdout + process.stderr).splitlines() if line.strip()]
    result.last_line = next((line for line in reversed(lines)
                             if mismatch.LAST_LINE.match(line)), "")
    progress(f"{corner}: signoff exited {process.returncode} after "
             f"{time.monotonic() - started:.0f} s")

    read_run(result, folder / "spec" / BENCH / corner)
    return result


def read_run(result, run):
    """Fill a Corner from the figures and the header in the bench's own run folder."""
    log, header = run / "command.log", run / "header.spice"
    try:
        if not log.is_file() or not header.is_file():
            raise ValueError(f"no command.log or header.spice in {run}")
        figures = read_figures(log.read_text(errors="replace"))
        result.parameters = parameters_from(figures)
        result.agreement = figures[AGREEMENT]
        result.shares = {figure: figures[figure] for figure in SHARES}
        result.vdd = model.header_vdd(header.read_text())
    except ValueError as error:
        result.reason = f"model bench: {error}"
    return result


def run_code(folder, corner, parameters, vdd, range_name, code, rows, osdi):
    """Rows of one code on the model, each with its slope and INL, or its reason."""
    name = f"code_{range_name.lower()}_{code}"
    harness = model.harness_with(model.model_subckt(parameters), model.HARNESS.read_text())
    deck = model.row_deck(f"Zebline model record, range {range_name}, code {code}", harness,
                          [f".param vdd={vdd:.6g}"], code=code, range_b=range_name == "B",
                          rows=rows, osdi=osdi, file=f"{name}.dat")
    results = [Row(corner, range_name, code, row) for row in range(rows)]
    try:
        model.run_ngspice(folder, f"{name}.spice", deck)
        data = measure.read_wrdata(folder / f"{name}.dat", ["v(rst)", "v(out)"])
        falls, _ = bench.reset_edges(data, count=rows)
    except ValueError as error:
        for result in results:
            result.reason = str(error)
        return results

    # fit each row
    t, out = data["time"], data["v(out)"]
    nominal = bench.nominal_swing(code, range_b=range_name == "B")
    for result, fall in zip(results, falls):
        try:
            measure.check_swing(t, out, fall, nominal)
            result.slope = measure.slope(t, out, fall)
            result.inl = measure.inl(t, out, fall)
        except ValueError as error:
            result.reason = str(error)
    return results


def add_code_errors(rows):
    """Set each row's error against (k+1)/16 of code 15 in the same row of its corner and range."""
    groups = {}
    for row in rows:
        groups.setdefault((row.corner, row.range_name, row.row), {})[row.code] = row
    for key, codes in groups.items():
        missing = [code for code in range(CODES) if code not in codes or codes[code].failed]
        if missing:
            for row in codes.values():
                row.error_reason = (row.reason if row.failed else
                                    f"code {missing[0]} failed in this row")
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


def row_spread(rows):
    """Largest (max - min) / |mean| in percent of one code's slopes over its rows, or None."""
    spreads = []
    for code in {row.code for row in rows}:
        slopes = [row.slope for row in rows if row.code == code and row.slope is not None]
        if len(slopes) > 1:
            spreads.append(100 * (max(slopes) - min(slopes)) / abs(float(np.mean(slopes))))
    return max(spreads) if spreads else None


def mean_slope(rows, corner, range_name, code):
    slopes = [row.slope for row in rows if row.corner == corner and row.range_name == range_name
              and row.code == code and row.slope is not None]
    return -float(np.mean(slopes)) * 1e-3 if slopes else None


def netlist_words(last_line):
    cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    return mismatch.netlists(last_line, cells)[0]


def page(corners, rows, command, row_count):
    failed_rows = [row for row in rows if row.failed or row.error is None]
    lines = [
        "Code-sweep records on the model",
        "===============================",
        "",
        "These records run the Verilog-A model of the ramp generator (model/zebline.va) at every "
        f"code in both ranges, {row_count} consecutive rows of 5 us each (1 us of reset, then a "
        "4 us ramp), in the same testbench harness as the sign-off benches. Each corner's model "
        "takes the parameters that the model bench measured from block simulations at that "
        "corner. Every figure on this page comes from the model, not from the transistors. The "
        "transistors and the model are compared at code 7 in range A only, by the model "
        "agreement row, whose figure is repeated below.",
        "",
        "For each row, the slope is the least-squares fit of out over 0.4 to 3.6 us after rst "
        "falls, INL is the largest distance from the endpoint line over the same window, and "
        "the code error is the slope against (k+1)/16 of the code-15 slope of the same row, "
        "corner and range.",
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
        "It ran the model bench once at each corner under signoff and read the parameters from "
        "the figures that the bench printed in its own command.log:",
        "",
    ]
    for corner in corners:
        state = f" It failed: {corner.reason}." if corner.reason else ""
        lines.append(f"- ``{corner.command}`` (netlists: {netlist_words(corner.last_line)})."
                     f"{state}")
    lines += ["", "Parameters", "----------", "",
              "The unit current of each range is a sixteenth of the code-15 array current with "
              "vint held at vdd - 0.3 V. The capacitance C is that of code 7 with vint at "
              "vdd - 0.25 V. The model adds c_code for each code above 7, and c_volt for each "
              "volt that vint lies further below, which itself changes by c_volt_code a code.", ""]
    header = ["Corner", "Iunit A (nA)", "Iunit B (nA)", "C (pF)", "c_code (fF)",
              "c_volt (fF/V)", "c_volt_code (fF/V)", "Gain", "Offset (mV)", "r_reset (Ohm)",
              "Code 7 error (%)"]
    body = []
    for corner in corners:
        if corner.parameters is None:
            body.append([corner.name, *["failed"] * (len(header) - 1)])
            continue
        p = corner.parameters
        body.append([corner.name, f"{p['iunit_a'] * 1e9:.3f}", f"{p['iunit_b'] * 1e9:.3f}",
                     f"{p['c_int'] * 1e12:.3f}", f"{p['c_code'] * 1e15:.2f}",
                     f"{p['c_volt'] * 1e15:.1f}", f"{p['c_volt_code'] * 1e15:.2f}",
                     f"{p['gain']:.5f}", f"{p['offset'] * 1e3:.2f}",
                     f"{p['r_reset']:.0f}", f"{corner.agreement:.3f}"])
    lines += [*mismatch.table(header, body), ""]

    # what the model leaves out
    shares = [corner for corner in corners if corner.shares]
    if shares:
        words = ", ".join(f"{corner.shares['unit_a_code0_pct']:+.3f} % and "
                          f"{corner.shares['unit_b_code0_pct']:+.3f} % at {corner.name}"
                          for corner in shares)
        lines += [
            "The model gives every code exactly k + 1 units and has a linear follower. On the "
            "transistors, the array current of code 0 (range A and range B) differs from a "
            f"sixteenth of code 15 by {words}. The model leaves this difference out of its "
            "code errors, and the curvature of the follower out of its INL.",
            "",
        ]

    # summary of each corner and range
    lines += ["Results", "-------", "",
              "Slopes are magnitudes averaged over the rows. INL and code error are the worst "
              "over every row and code, with the code where the worst occurs. The row spread is "
              "the largest change of one code's slope from row to row, against its mean.", ""]
    header = ["Corner", "Range", "Code 0 (mV/us)", "Code 15 (mV/us)", "INL (uV)", "Code",
              "Code error (%)", "Code", "Row spread (%)", "Failed rows"]
    body = []
    for corner in corners:
        for range_name in RANGES:
            selected = [row for row in rows if row.corner == corner.name
                        and row.range_name == range_name]
            if not selected:
                body.append([corner.name, range_name, *["failed"] * 7, "all"])
                continue
            code0 = mean_slope(rows, corner.name, range_name, 0)
            code15 = mean_slope(rows, corner.name, range_name, 15)
            inl = worst_row(selected, "inl")
            error = worst_row(selected, "error")
            failed = sum(row.failed for row in selected)
            spread = row_spread(selected)
            body.append([
                corner.name, range_name,
                f"{code0:.4f}" if code0 is not None else "failed",
                f"{code15:.3f}" if code15 is not None else "failed",
                f"{inl.inl * 1e6:.2f}" if inl else "failed", inl.code if inl else "",
                f"{error.error:+.3f}" if error else "failed", error.code if error else "",
                f"{spread:.4f}" if spread is not None else "failed", f"{failed} of {len(selected)}"])
    lines += [*mismatch.table(header, body), "",
              ".. image:: slope_code.png", "   :alt: Slope against code in both ranges", ""]

    # failures
    lines += ["Failures", "--------", ""]
    if not failed_rows and not any(corner.reason for corner in corners):
        lines += ["No corner and no row failed.", ""]
    else:
        for corner in corners:
            if corner.reason:
                lines.append(f"- {corner.name}: {corner.reason}")
        reasons = {}
        for row in failed_rows:
            reason = row.reason if row.failed else f"no code error, because {row.error_reason}"
            reasons.setdefault((row.corner, row.range_name, reason), []).append(row)
        for (corner, range_name, reason), group in reasons.items():
            codes = sorted({row.code for row in group})
            lines.append(f"- {corner}, range {range_name}, codes "
                         f"{', '.join(map(str, codes))}, {len(group)} rows: {reason}")
        lines.append("")
    return "\n".join(lines)


def write_table(path, corners, rows, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by zebline/records.py with: {command}\n")
        stream.write("# Every figure comes from the Verilog-A model, with the parameters that "
                     "the model bench printed at the same corner.\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "range", "code", "row", "figure", "value", "unit", "status"])

        # parameters and agreement of each corner
        for corner in corners:
            for figure, name, scale, unit in PARAMETER_FIGURES:
                if corner.parameters is None:
                    writer.writerow([corner.name, "", "", "", figure, "", unit,
                                     f"failed: {corner.reason}"])
                else:
                    writer.writerow([corner.name, "", "", "", figure,
                                     f"{corner.parameters[name] / scale:.6g}", unit, "ok"])
            if corner.agreement is None:
                writer.writerow([corner.name, "A", 7, "", AGREEMENT, "", "%",
                                 f"failed: {corner.reason}"])
            else:
                writer.writerow([corner.name, "A", 7, "", AGREEMENT, f"{corner.agreement:.6g}",
                                 "%", "ok"])

        # figures of every row
        for row in rows:
            for figure, value, scale, unit, reason in (
                    ("slope_mv_per_us", row.slope, -1e-3, "mV/us", row.reason),
                    ("inl_uv", row.inl, 1e6, "uV", row.reason),
                    ("code_error_pct", row.error, 1, "%", row.error_reason or row.reason)):
                if value is None:
                    writer.writerow([row.corner, row.range_name, row.code, row.row, figure, "",
                                     unit, f"failed: {reason}"])
                else:
                    writer.writerow([row.corner, row.range_name, row.code, row.row, figure,
                                     f"{value * scale:.6g}", unit, "ok"])


def plot(path, corners, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3), dpi=100)
    codes = np.arange(CODES)
    for axis, range_name in zip(axes, RANGES):
        for corner in corners:
            slopes = [mean_slope(rows, corner.name, range_name, code) for code in codes]
            if any(slope is None for slope in slopes):
                continue
            axis.plot(codes, slopes, marker="o", markersize=3, linewidth=1, label=corner.name)
        axis.set_title(f"range {range_name}", fontsize=9)
        axis.set_xlabel("code", fontsize=8)
        axis.set_ylabel("slope (mV/us)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Model records, slope against code", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the long code sweeps on the Verilog-A "
                                     "model and write doc/records.rst.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="sign-off corners")
    parser.add_argument("--rows", type=int, default=ROWS, help=f"rows a code (default {ROWS})")
    parser.add_argument("--out", default=OUT, help=f"run folder (default {OUT})")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff")
    arguments = parser.parse_args(argv)
    if arguments.rows < 1:
        parser.error("--rows must be 1 or more")
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} does not exist, so run make model first")
    command = "python3 -m zebline.records " + " ".join(argv if argv is not None else sys.argv[1:])
    out = (ROOT / arguments.out).resolve()

    # take the parameters at each corner
    corners = [bench_parameters(name, out, arguments.cores) for name in arguments.corners]

    # run every code in both ranges on the model
    rows = []
    for corner in corners:
        if corner.reason:
            progress(f"{corner.name}: no records, {corner.reason}")
            continue
        folder = out / corner.name / "records"
        folder.mkdir(parents=True, exist_ok=True)
        for range_name in RANGES:
            for code in range(CODES):
                results = run_code(folder, corner.name, corner.parameters, corner.vdd,
                                   range_name, code, arguments.rows, OSDI)
                rows += results
                failed = sum(result.failed for result in results)
                slopes = [-result.slope * 1e-3 for result in results if result.slope is not None]
                words = f"{np.mean(slopes):.4f} mV/us" if slopes else "no slope"
                progress(f"{corner.name}: range {range_name} code {code:2d}, {words}, "
                         f"{failed} of {arguments.rows} rows failed")
    add_code_errors(rows)

    # write the page, the table and the plot
    (ROOT / PAGE).write_text(page(corners, rows, command.strip(), arguments.rows))
    write_table(ROOT / TABLE, corners, rows, command.strip())
    plot(ROOT / PLOT, corners, rows)
    progress(f"wrote {PAGE}, {TABLE} and {PLOT}")
    failures = (sum(row.failed or row.error is None for row in rows)
                + sum(corner.reason is not None for corner in corners))
    if failures:
        raise SystemExit(f"{failures} corners or rows failed, as the records list")


if __name__ == "__main__":
    main()
