# Datasheet row table

import argparse
import csv
import re
from pathlib import Path

CORNERS = ["tt", "ss_1v62_m40c", "ff_1v98_85c"]

# row title, specification row, limit, figure format
ROWS = [
    ("Output swing, code 15, range A, from power-up (mV)", "main", "400 to 600", "{:.1f}"),
    ("INL, code 0, range A (uV)", "row_conversion_code0", "500 (stretch 150)", "{:.1f}"),
    ("INL, code 15, range A (uV)", "row_conversion_code15", "500 (stretch 150)", "{:.1f}"),
    ("Output noise, 200 kHz to 1 GHz, .noise estimate (uVrms)", "dark_frame",
     "50 (stretch 20)", "{:.1f}"),
    ("Code consistency, worst of 20 mismatch samples (%)", "code_consistency", "3", "{:.2f}"),
    ("Code 0 of range B against a sixteenth of code 15, worst of 20 mismatch samples (%)",
     "code_consistency_hot", "-3 to 3", "{:+.2f}"),
    ("Slope, code 15, range A (mV/us)", "absolute_gain", "100 to 150", "{:.1f}"),
    ("Slope ratio B/A, code 15", "gain_switching", "0.2425 to 0.2575", "{:.4f}"),
    ("Settling after a full row (us)", "back_to_back", "1.0", "{:.2f}"),
    ("Power, code 15, range A (mW)", "budget", "0.75", "{:.3f}"),
    ("Model against transistors, code-7 slope (%)", "model_agreement", "2", "{:.3f}"),
    ("Model less transistors, code-15 INL, range A (uV)", "model_inl", "-10 to 10", "{:+.1f}"),
    ("Model less transistors, out 0.4 us into a code-15 row (mV)", "model_early",
     "-0.5 to 0.5", "{:+.3f}"),
    ("Model less transistors, start level (mV)", "model_start", "-0.2 to 0.2", "{:+.3f}"),
    ("Model against transistors, 10 mV supply step (%)", "model_supply_step", "-15 to 15",
     "{:+.1f}"),
    ("Model against .noise, held mid-ramp noise (%)", "model_noise", "-15 to 15", "{:+.1f}"),
]

# model figures of a row, printed by the model bench beside the transistors' own in the same run
MODEL_FIGURES = {
    "row_conversion_code15": "inl_code15_model_uv",
    "dark_frame": "noise_model_uvrms",
}

# rows limited on both sides of zero, whose worst is the largest magnitude
SIGNED_ROWS = ("code_consistency_hot", "model_inl", "model_early", "model_start", "model_supply_step", "model_noise")

# rows whose bench runs once, with no corner
DIGITAL_ROWS = [
    ("Sequencer testbench, failed checks", "logic_bench", "0", "{:.0f}"),
    ("Sequencer reset test, unknown outputs", "logic_reset", "0", "{:.0f}"),
    ("Sequencer reset test, unknown pending range or hold count", "logic_reset_state", "0",
     "{:.0f}"),
    ("Sequencer flow, violations", "flow_violations", "0", "{:.0f}"),
    ("Sequencer flow, worst setup slack (ns)", "flow_setup_slack", "0 or more", "{:.3f}"),
    ("Sequencer flow, worst hold slack (ns)", "flow_hold_slack", "0 or more", "{:.3f}"),
    ("Sequencer flow, KLayout DRC errors in the final GDS", "flow_gds_drc", "0", "{:.0f}"),
]

# bench figures that no row holds, from the bench logs
PRINTED = [
    ("Start-up from the supply ramp (us)", "ramp", "startup_us", "{:.1f}"),
    ("Power-up hold, sequencer release to rst falling (us)", "ramp", "power_hold_us", "{:.3f}"),
    ("Bias settling after a range change (us)", "gain_switching", "range_settle_us", "{:.1f}"),
]


def read_values(folders):
    """Every value of each row at each corner from the values.csv of sign-off runs."""
    values = {"folders": folders}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"missing {path}; run the sign-off command first")
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split()[0]
                key = (entry["row"], corner)
                values.setdefault(key, []).append(float(entry["value"]))
    return values


def read_printed(folders, bench, name, corner):
    """A figure that a bench printed at a corner, from the first run that has it.

    A deck bench prints into its post.log and a command bench into its command.log.
    """
    for folder in folders:
        run = Path(folder) / "spec" / bench / corner
        paths = [run / log for log in ("post.log", "command.log") if (run / log).is_file()]
        if not paths:
            continue
        for line in paths[0].read_text().splitlines():
            match = re.fullmatch(rf"{name} = (\S+)", line.strip())
            if match:
                return float(match.group(1))
        raise SystemExit(f"{paths[0]} prints no {name}")
    raise SystemExit(f"no run holds a {bench} record at {corner}")


def read_model(folders):
    """Model figures that the model bench compares with the transistors, at each corner."""
    return {(row, corner): read_printed(folders, "model", name, corner)
            for row, name in MODEL_FIGURES.items() for corner in CORNERS}


def worst(values, row):
    """The value of a row that lies furthest towards its limit."""
    low_limited = row in ("absolute_gain", "flow_setup_slack", "flow_hold_slack", "main")
    if row in SIGNED_ROWS:
        return max(values, key=abs)
    return min(values) if low_limited else max(values)


def cell(value, form):
    return "" if value is None else form.format(value)


def render(extracted, schematic, model):
    """The table of rows; with schematic None it holds the extracted core and the model only."""
    views = [("extracted core", extracted)] + ([] if schematic is None else
                                              [("schematic", schematic)])
    lines = [
        ".. Generated by python3 -m zebline.datasheet from the sign-off runs.",
        ".. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - View",
    ] + [f"     - {corner}" for corner in CORNERS]

    def add(title, limit, view, figures):
        lines.append(f"   * - {title}")
        lines.append(f"     - {limit}")
        lines.append(f"     - {view}")
        lines.extend(f"     - {figure}" for figure in figures)

    for title, row, limit, form in ROWS:
        for view, values in views:
            figures = [cell(worst(values[(row, corner)], row), form)
                       if (row, corner) in values else "" for corner in CORNERS]
            if any(figures):
                add(title, limit, view, figures)
                title, limit = "", ""
        if any((row, corner) in model for corner in CORNERS):
            add(title, limit, "model", [cell(model.get((row, corner)), form) for corner in CORNERS])
    for title, bench, name, form in PRINTED:
        limit = "none"
        for view, values in views:
            folders = values["folders"]
            figures = [cell(read_printed(folders, bench, name, corner), form)
                       for corner in CORNERS]
            add(title, limit, view, figures)
            title, limit = "", ""

    # sequencer rows, which no corner changes
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", "     - View", "     - Figure"]
    for title, row, limit, form in DIGITAL_ROWS:
        if (row, "tt") not in extracted:
            raise SystemExit(f"the sign-off run holds no {row}")
        lines += [f"   * - {title}", f"     - {limit}",
                  "     - RTL" if row.startswith("logic") else "     - routed layout",
                  f"     - {cell(worst(extracted[(row, 'tt')], row), form)}"]
    lines.append("")
    lines.append("Model figures are those that the model bench compares with the transistors in "
                 "the extracted runs: the code-15 INL of a range-A row, and the rms of a held "
                 "mid-ramp with the model's seeded noise over 200 kHz to 1 GHz.")
    if schematic is None:
        lines.append("")
        lines.append("The schematic view was not run for this table, so it gives the extracted core "
                     "and the model only.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the datasheet's table of rows")
    parser.add_argument("--extracted", action="append")
    parser.add_argument("--schematic", action="append")
    parser.add_argument("--no-schematic", action="store_true",
                        help="leave the schematic view out, when make schematic was not run")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args()
    if args.no_schematic and args.schematic:
        raise SystemExit("--no-schematic and --schematic exclude each other")
    extracted = read_values(args.extracted or ["build/signoff/zebline"])
    schematic = None if args.no_schematic else read_values(args.schematic or ["build/schematic"])
    model = read_model(extracted["folders"])
    Path(args.out).write_text(render(extracted, schematic, model))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
