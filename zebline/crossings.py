# Zebline crossing runs

import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from zebline import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
RECORD = ROOT / "doc" / "crossings.csv"
PAGE = ROOT / "doc" / "crossings.rst"
RUNS = "build/crossings"

WHOLE = ["ramp", "row_conversion", "back_to_back", "gain_switching"]
BLOCKS = ["core", "buffer", "drive", "integrator"]
CROSSINGS = ["ss_1v62_m40c_rc_low", "ff_1v62_85c", "ss_1v62_85c", "sf_1v80_27c", "fs_1v80_27c", "ff_1v98_m40c"]

SECTIONS = {
    "schematic": ("Schematic",
                  "Every cell was simulated from its schematic (signoff sim with --schematic), with the estimated "
                  "wire loads of the top cell."),
    "layout": ("Drawn layouts",
               "Each cell that has a layout was simulated from its extraction, and every other cell from its "
               "schematic, as the netlist line under each table says."),
}
TABLES = ("Each table gives every figure that the bench printed at each crossing, to five digits. The run line says "
          "whether the run completed or failed, and a row line gives signoff's verdict on a row of the specification, "
          "held at the crossing by --corner.")

COLUMNS = ["section", "bench", "crossing", "kind", "name", "value", "netlist", "command"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.I)
SUMMARY = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def figures(text):
    """(kind, name, value) of every figure, failed measure and missing figure that a log prints."""
    found = []
    for line in text.splitlines():
        if failed := FAILED_MEASURE.match(line):
            found.append(("failure", "", f"measure {failed[1] or failed[2]} failed"))
        elif line.startswith("no figure:"):
            found.append(("failure", "", line.strip()))

    # Keep a figure printed twice, because the block testbenches print some measures again.
    for name, value in measure.printed(text, FIGURE, once=False):
        name, value = name.lower(), value.rstrip(",")
        if NUMBER.fullmatch(value) and math.isfinite(float(value)):
            found.append(("figure", name, value))
        else:
            found.append(("failure", name, f"{name} = {value} is not a number"))
    return found


def outcome(bench, crossing, returncode, stdout, folder):
    """Entries of one signoff sim run: its figures, row verdicts and failures, and the netlist that it simulated."""
    entries, netlist = [], ""
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]

    # read the summary line, the row verdicts and the last line
    for line in lines:
        if line.startswith(f"{bench} {crossing}") and ": " in line:
            summary = line.split(": ", 1)[1]
            if not SUMMARY.match(summary):
                entries.append(("failure", "", summary))
        elif row := ROW.match(line):
            entries.append(("row", row[1], f"{row[2]}: {row[3]}"))
    if lines and lines[-1].startswith("Not a sign-off."):
        netlist = lines[-1].removeprefix("Not a sign-off.").split(";")[0].strip()
    else:
        entries.append(("failure", "", "signoff sim ended without its netlist line: " + (lines[-1] if lines else "no output")))

    # collect the figures from the run folder
    # Read no log after signoff stopped early, because the folder may still hold an older run.
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log")) + sorted(folder.glob(f"spec/{bench}/*/post.log"))
    if not netlist:
        logs = []
    elif not logs:
        entries.append(("failure", "", f"no run log under {folder}/spec/{bench}"))
    known = " ".join(value for kind, _, value in entries if kind == "failure")
    for log in logs:
        for kind, name, value in figures(log.read_text(errors="replace")):
            if kind == "figure" or value not in known:
                entries.append((kind, name, value))
    if not any(kind == "figure" for kind, _, _ in entries):
        entries.append(("failure", "", "no figure was printed"))

    # keep an exit code that nothing above explains
    explained = any(kind == "failure" for kind, _, _ in entries) or any(
        kind == "row" and not value.startswith("met") for kind, _, value in entries)
    if returncode and not explained:
        entries.append(("failure", "", f"signoff sim exited with {returncode}"))
    return list(dict.fromkeys(entries)), netlist


def run(bench, crossing, section, schematic):
    out = f"{RUNS}/{section}/{bench}/{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "2", "--out", out]
    command += ["--schematic"] * schematic
    print(f"crossings: {bench} at {crossing}: {shlex.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # keep signoff's own output beside its run folder
    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)

    entries, netlist = outcome(bench, crossing, done.returncode, done.stdout + done.stderr, ROOT / out)
    failures = [value for kind, _, value in entries if kind == "failure"]
    count = sum(kind == "figure" for kind, _, _ in entries)
    print(f"crossings: {bench} at {crossing}: {count} figures, " + (f"failed: {failures[0]}" if failures else "completed"),
          flush=True)
    return [dict(zip(COLUMNS, (section, bench, crossing, kind, name, value, netlist, shlex.join(command))))
            for kind, name, value in entries]


def read_record(path=RECORD):
    if not path.exists():
        return []
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def write_record(rows, path=RECORD):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def merge(old, new):
    """The old record with every run that the new one repeats replaced, in section, bench and crossing order."""
    fresh = {(row["section"], row["bench"], row["crossing"]) for row in new}
    rows = [row for row in old if (row["section"], row["bench"], row["crossing"]) not in fresh] + new
    sections = list(dict.fromkeys(row["section"] for row in rows))

    def place(row):
        bench = (WHOLE + BLOCKS).index(row["bench"]) if row["bench"] in WHOLE + BLOCKS else len(WHOLE + BLOCKS)
        crossing = CROSSINGS.index(row["crossing"]) if row["crossing"] in CROSSINGS else len(CROSSINGS)
        return sections.index(row["section"]), bench, row["bench"], crossing, row["crossing"]

    return sorted(rows, key=place)


def shown(values):
    texts = [f"{float(value):.5g}" for value in values]
    return ", ".join(dict.fromkeys(texts))


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append("   * - " + (cells[0] or " "))
        lines += [f"     - {cell or ' '}" for cell in cells[1:]]
    return lines


def configuration(path=CONFIG):
    """Corners and benches of a configuration with its includes."""
    config = tomllib.loads((ROOT / path).read_text())
    found = {"corner": {}, "bench": {}}
    if "include" in config:
        found = configuration(config["include"])
    for key in found:
        found[key] |= {entry["name"]: entry for entry in config.get(key, [])}
    return found


def corners():
    return configuration()["corner"]


def render(rows):
    corner = corners()
    lines = [
        "Crossing runs",
        "=============",
        "",
        "The three sign-off corners (tt, ss_1v62_m40c and ff_1v98_85c) move process, temperature, supply and "
        "passives together. The crossings below combine them in the other ways that the specification's ranges "
        "allow. Each whole-circuit bench of the sign-off configuration and the shortest testbench of each block "
        "(benches/blocks) run once at each crossing, outside CI, through the configuration benches/crossings.toml, "
        "which includes signoff/zebline.toml and adds the crossings and the block testbenches.",
        "",
        "This page and its record doc/crossings.csv are generated by zebline/crossings.py. Do not edit them by hand.",
        "",
    ]

    # describe the crossings
    lines += table(["Crossing", "Process", "Temperature (C)", "vdd (V)", "Resistors and capacitors"],
                   [[name, corner[name]["process"], f"{corner[name]['temp']:g}", f"{corner[name]['vdd']:g}",
                     corner[name].get("res", "typical")] for name in CROSSINGS if name in corner])
    lines += [""]

    # tabulate each section and bench
    for section in dict.fromkeys(row["section"] for row in rows):
        title, about = SECTIONS.get(section, (section, ""))
        lines += [title, "-" * len(title), "", *([about] if about else []), TABLES, ""]
        chosen = [row for row in rows if row["section"] == section]
        for bench in dict.fromkeys(row["bench"] for row in chosen):
            lines += render_bench(bench, [row for row in chosen if row["bench"] == bench])

    # explain the rerun
    lines += [
        "Rerunning",
        "---------",
        "",
        "``make crossings`` runs every bench at every crossing on the schematics and rewrites this page. Each run is "
        "one ``signoff sim`` at one crossing with two cores, and only one runs at a time. To repeat a part, call the "
        "script from the project's root with the options below. A rerun replaces the entries of the same section, "
        "bench and crossing and keeps all others. For example, the whole-circuit benches at one crossing with the "
        "drawn layouts go into a section of their own with this command::",
        "",
        "   python3 -m zebline.crossings --bench " + " ".join(WHOLE) + " --crossing ss_1v62_85c",
        "",
    ]
    lines += table(["Option", "Effect"], [
        ["--bench NAME ...", "runs only these benches"],
        ["--crossing NAME ...", "runs only at these crossings"],
        ["--schematic", "passes --schematic to signoff, so every cell is simulated from its schematic"],
        ["--section NAME", "files the runs under this section (default schematic with --schematic, layout without)"],
    ])
    return "\n".join(lines).rstrip() + "\n"


def render_bench(bench, rows):
    crossings = list(dict.fromkeys(row["crossing"] for row in rows))
    settings = configuration()["bench"].get(bench, {})
    kind = "Whole-circuit bench" if bench in WHOLE else "Block testbench"
    lines = [bench, "~" * len(bench), "", f"{kind} {settings.get('deck', bench)}"
             + (f", with the post script {settings['post']}." if "post" in settings else "."), ""]

    # tabulate figures, row verdicts and run results
    status = ["failed" if any(row["kind"] == "failure" and row["crossing"] == crossing for row in rows) else "completed"
              for crossing in crossings]
    body = [["run", *status]]
    for name in dict.fromkeys(row["name"] for row in rows if row["kind"] == "figure"):
        body.append([name, *(shown([row["value"] for row in rows if row["kind"] == "figure" and row["name"] == name
                                     and row["crossing"] == crossing]) or "none" for crossing in crossings)])
    verdicts = [row for row in rows if row["kind"] == "row"]
    for name in dict.fromkeys(row["name"] for row in verdicts):
        limit = next((found[1] for row in verdicts if row["name"] == name
                      if (found := re.search(r"\((at [^)]*)\)", row["value"]))), "")
        body.append([f"row {name}" + f" ({limit})" * bool(limit),
                     *(", ".join(row["value"].split(":")[0].split(" on the ")[0] for row in verdicts
                                 if row["name"] == name and row["crossing"] == crossing) or "none"
                       for crossing in crossings)])
    lines += table(["Figure", *crossings], body) + [""]

    # list the failures
    failures = [row for row in rows if row["kind"] == "failure"]
    if failures:
        lines += ["Failures:", ""]
        lines += [f"- {row['crossing']}: {row['value']}" for row in failures] + [""]

    # name the netlists and commands
    netlists = list(dict.fromkeys(row["netlist"] for row in rows))
    lines += ["Netlists, as signoff named them: " + "; ".join(netlist or "not reported" for netlist in netlists) + ".", ""]
    lines += ["Commands, from the project's root::", ""]
    lines += [f"   {command}" for command in dict.fromkeys(row["command"] for row in rows)] + [""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossing benches and write doc/crossings.rst.")
    parser.add_argument("--bench", nargs="+", default=WHOLE + BLOCKS, metavar="NAME")
    parser.add_argument("--crossing", nargs="+", default=CROSSINGS, metavar="NAME")
    parser.add_argument("--schematic", action="store_true", help="pass --schematic to signoff sim")
    parser.add_argument("--section", help="section of the record (default schematic or layout)")
    args = parser.parse_args(argv)
    section = args.section or ("schematic" if args.schematic else "layout")
    if unknown := [name for name in args.crossing if name not in corners()]:
        parser.error(f"no corner {', '.join(unknown)} in {CONFIG}")
    if unknown := [name for name in args.bench if name not in configuration()["bench"]]:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}")

    # run each bench at each crossing, one run at a time
    total, failed = 0, 0
    for bench in args.bench:
        for crossing in args.crossing:
            new = run(bench, crossing, section, args.schematic)
            total += 1
            failed += any(row["kind"] == "failure" for row in new)

            # save the record after every run
            rows = merge(read_record(), new)
            write_record(rows)
            PAGE.write_text(render(rows))

    print(f"crossings: {total} runs, {failed} failed; wrote {RECORD.relative_to(ROOT)} and {PAGE.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
