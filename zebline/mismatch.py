# Code consistency mismatch record

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zebline import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zebline.toml"
BENCH = "code_consistency"
CORNER = "tt"
OUT = "build/mismatch"
PAGE = "doc/mismatch.rst"
TABLE = "doc/mismatch.csv"
CODES = 16
RANGES = ("A", "B")
TARGET = 2.0
LIMIT = 3.0
REASON_LENGTH = 100

ERROR_LINE = re.compile(r"^range ([AB]) errors \(%\):(.*)$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
SEED_LINE = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)")
LAST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


@dataclass
class Sample:
    number: int
    seed: int = None
    errors: dict = field(default_factory=dict)
    reason: str = None

    @property
    def failed(self):
        return self.reason is not None

    def worst(self, name):
        """Signed worst error of one range and its code, the first code on a tie."""
        errors = self.errors[name]
        code = max(range(len(errors)), key=lambda index: (abs(errors[index]), -index))
        return errors[code], code

    @property
    def overall(self):
        return max(abs(self.worst(name)[0]) for name in RANGES)


def parse_post(text):
    """Errors of every code in each range from a post.log, or ValueError with the reason."""
    errors = {}
    for name, words in measure.printed(text, ERROR_LINE):
        try:
            values = [float(word) for word in words.split()]
        except ValueError:
            raise ValueError(f"range {name} errors are not numbers: {words.strip()[:60]!r}") from None
        if len(values) != CODES:
            raise ValueError(f"range {name} holds {len(values)} errors, not {CODES}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"range {name} holds a non-finite error")
        errors[name] = values

    # report the post script's own reason first
    missing = [name for name in RANGES if name not in errors]
    if missing:
        refused = [line.strip() for line in text.splitlines() if line.strip().startswith("no figure:")]
        if refused:
            raise ValueError(refused[0])
        raise ValueError(f"post.log holds no range {' or '.join(missing)} error line")
    return errors


def simulator_error(log):
    """First error line of a run.log, or None."""
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"(?i)\berror\b|timestep too small|aborted", line):
            return line.strip()
    return None


def shorten(text):
    text = " ".join(text.split())
    return text if len(text) <= REASON_LENGTH else text[:REASON_LENGTH - 3] + "..."


def read_sample(folder, number):
    """Read one sample's run folder into a Sample, failed with a reason where it gave no errors."""
    sample = Sample(number, seed=number)
    if not folder.is_dir():
        sample.reason = "no run folder"
        return sample

    # take the seed that the deck ran with
    deck = folder / "run.sp"
    if deck.is_file():
        match = SEED_LINE.search(deck.read_text(errors="replace"))
        if match:
            sample.seed = int(match[1])

    # read the errors, or find why there are none
    post, log = folder / "post.log", folder / "run.log"
    if post.is_file():
        try:
            sample.errors = parse_post(post.read_text(errors="replace"))
        except ValueError as error:
            sample.reason = shorten(str(error))
    elif not log.is_file():
        sample.reason = "no run.log, so the deck never ran"
    else:
        error = simulator_error(log)
        sample.reason = shorten(f"simulator: {error}" if error else "no post.log and no error in run.log")
    return sample


def read_samples(out, count):
    """Every sample of a signoff run folder, with a failed row for each expected one that is missing."""
    folder = out / "spec" / BENCH
    found = {}
    if folder.is_dir():
        for child in folder.iterdir():
            match = SAMPLE_FOLDER.match(child.name)
            if match:
                found[int(match[1])] = child
    numbers = sorted(set(found) | set(range(1, count + 1)))
    return [read_sample(found.get(number, folder / f"{CORNER}_sample_{number}"), number)
            for number in numbers]


def signoff_figures(out):
    """Figure of each sample as signoff recorded it in spec/values.csv."""
    path = out / "spec" / "values.csv"
    figures = {}
    if not path.is_file():
        return figures
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            match = re.fullmatch(rf"{CORNER} sample (\d+)", row.get("where", ""))
            if row.get("row") == BENCH and match:
                figures[int(match[1])] = row.get("value", "")
    return figures


def netlists(last_line, cells):
    """Words for the netlists that signoff's last line names, and a short label for the CSV."""
    match = LAST_LINE.match(last_line)
    if not match:
        return f"not known, because signoff's last line was {last_line!r}", "unknown"
    words = match[1]
    if words.startswith("Schematic of "):
        plain = [cell.strip() for cell in words[len("Schematic of "):].split(",")]
        extracted = [cell for cell in cells if cell not in plain]
        if not extracted:
            return f"the schematic of {', '.join(plain)}", "schematic"
        return (f"the extracted layout of {', '.join(extracted)} with the schematic of "
                f"{', '.join(plain)}", "mixed")
    if words.startswith("Extracted"):
        return f"the extracted layout of {', '.join(cells)}", "extracted"
    return words, "unknown"


def seed_words(samples):
    seeds = sorted(sample.seed for sample in samples)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def table(header, rows):
    """Lines of a reStructuredText simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def number(value):
    return f"{value:+.3f}"


def result_words(sample):
    if sample.failed:
        return f"failed: {sample.reason}"
    if sample.overall > LIMIT:
        return f"over {LIMIT:g} %"
    if sample.overall > TARGET:
        return f"over {TARGET:g} %"
    return ""


def summary_rows(good):
    rows = []
    for name in RANGES:
        worst = max(good, key=lambda sample: abs(sample.worst(name)[0]))
        value, code = worst.worst(name)
        code0 = [sample.errors[name][0] for sample in good]
        spread = statistics.stdev(code0) if len(code0) > 1 else float("nan")
        rows.append([name, number(value), code, worst.number,
                     number(statistics.mean(code0)), f"{spread:.3f}"])
    return rows


def page(samples, command, last_line, cells):
    """Text of the record page."""
    good = [sample for sample in samples if not sample.failed]
    failed = [sample for sample in samples if sample.failed]
    described, _ = netlists(last_line, cells)
    over_target = sum(sample.overall > TARGET for sample in good)
    over_limit = sum(sample.overall > LIMIT for sample in good)
    if all(sample.seed == sample.number for sample in samples):
        labels = "and signoff labels each run tt sample N after its seed N"
    else:
        labels = "and the sample numbers below are signoff's labels, tt sample N"
    if failed:
        outcome = (f"Of {len(samples)} samples, {len(good)} gave both ranges and {len(failed)} "
                   "failed. A failed sample is listed in the table below with its reason, and "
                   "it counts in none of the figures here.")
    else:
        outcome = f"Every one of the {len(samples)} samples gave both ranges, and none failed."

    lines = [
        "Mismatch record of code consistency",
        "===================================",
        "",
        "The code consistency bench runs all 16 codes in each range, each range in its own "
        "transient from its DC point, and gives each code's slope error against (k+1)/16 of "
        "the code-15 slope of the same run, so code 15 reads zero. The sign-off row holds 20 "
        "mismatch samples at tt to the specification's limit of 3 %. This record runs the "
        f"same bench over {len(samples)} samples at tt, and the design target is that the "
        f"worst error of both ranges stays at most {TARGET:g} % over 100 samples.",
        "",
        "The page and its CSV (doc/mismatch.csv, one row a sample with all 32 errors) are "
        "generated by zebline/mismatch.py. You can regenerate both with ``make mismatch``, "
        "which takes about 40 minutes for 100 samples on 2 cores.",
        "",
        "Run",
        "---",
        "",
        "Every figure on this page comes from this command, run from the project's root::",
        "",
        f"    {command}",
        "",
        f"It ran {len(samples)} mismatch samples at tt (1.8 V, 27 C) with the fixed seeds "
        f"{seed_words(samples)}, {labels}. The netlists were {described}, as the last line "
        "of signoff states::",
        "",
        f"    {last_line}",
        "",
        "Summary",
        "-------",
        "",
    ]

    # summary of the good samples
    if good:
        lines += [
            f"{outcome} Every error is in percent, and the mean and sigma are those of code 0 "
            "over the samples that gave both ranges.",
            "",
            *table(["Range", "Worst", "Code", "Sample", "Code 0 mean", "Code 0 sigma"],
                   summary_rows(good)),
            "",
            f"On the worst of both ranges, {over_target} samples exceed the target and "
            f"{over_limit} exceed the limit.",
            "",
        ]
    else:
        lines += [f"All {len(samples)} samples failed, so there is no figure.", ""]

    # one row a sample
    rows = []
    for sample in samples:
        if sample.failed:
            rows.append([sample.number, "failed", "", "failed", "", "failed", result_words(sample)])
            continue
        value_a, code_a = sample.worst("A")
        value_b, code_b = sample.worst("B")
        rows.append([sample.number, number(value_a), code_a, number(value_b), code_b,
                     f"{sample.overall:.3f}", result_words(sample)])
    lines += [
        "Samples",
        "-------",
        "",
        "Each row gives the signed worst error of each range with its code, and the "
        "magnitude of the larger of the two, which is the figure that the bench prints.",
        "",
        *table(["Sample", "Range A", "Code", "Range B", "Code", "Worst", "Result"], rows),
        "",
    ]
    return "\n".join(lines)


def write_table(path, samples, figures, label):
    header = ["sample", "seed", "status", "netlist", "range_a_worst_pct", "range_a_worst_code",
              "range_b_worst_pct", "range_b_worst_code", "worst_pct", "signoff_figure_pct",
              *(f"range_{name.lower()}_code{code}_pct" for name in RANGES for code in range(CODES)),
              "reason"]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for sample in samples:
            figure = figures.get(sample.number, "")
            if sample.failed:
                writer.writerow([sample.number, sample.seed, "failed", label, "", "", "", "", "",
                                 figure, *[""] * (2 * CODES), sample.reason])
                continue
            value_a, code_a = sample.worst("A")
            value_b, code_b = sample.worst("B")
            writer.writerow([sample.number, sample.seed, "ok", label, value_a, code_a, value_b,
                             code_b, sample.overall, figure,
                             *(value for name in RANGES for value in sample.errors[name]), ""])


def report(out, command, count, root=ROOT):
    """Read the run folders and the saved signoff output, then write the page and its CSV."""
    log = out / "signoff.log"
    output = log.read_text(errors="replace").splitlines() if log.is_file() else []
    last_line = next((line.strip() for line in reversed(output) if line.strip()), "")
    cells = tomllib.loads((root / CONFIG).read_text())["library"]["cells"]

    # read every sample
    print(f"reading the run folders under {out / 'spec' / BENCH}", flush=True)
    samples = read_samples(out, count)
    if not any((out / "spec" / BENCH / f"{CORNER}_sample_{sample.number}").is_dir()
               for sample in samples):
        raise SystemExit(f"no sample folder under {out / 'spec' / BENCH}, so signoff ran "
                         f"nothing: {last_line}")
    for sample in samples:
        if sample.failed:
            print(f"sample {sample.number}: failed, {sample.reason}", flush=True)

    # write the page and the CSV
    _, label = netlists(last_line, cells)
    (root / PAGE).write_text(page(samples, command, last_line, cells))
    write_table(root / TABLE, samples, signoff_figures(out), label)
    failed = sum(sample.failed for sample in samples)
    good = [sample for sample in samples if not sample.failed]
    worst = max((sample.overall for sample in good), default=float("nan"))
    print(f"{len(samples)} samples, {failed} failed, worst {worst:.3f} %", flush=True)
    print(f"wrote {PAGE} and {TABLE}", flush=True)
    return samples


def run(arguments):
    """Run the bench under signoff, echo its output and keep it beside the run folders."""
    out = ROOT / OUT
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER,
               "--samples", str(arguments.samples), "-j", str(arguments.cores), "--out", OUT]
    if arguments.schematic:
        command.append("--schematic")
    words = " ".join(command)
    print(f"running {words}", flush=True)

    # signoff empties its folder first, so its output is saved after it ends
    started = time.monotonic()
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            lines.append(line)
    print(f"signoff exited {process.returncode} after {time.monotonic() - started:.0f} s",
          flush=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text("".join(lines))
    return out, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the code consistency bench over many "
                                     "mismatch samples and write doc/mismatch.rst.")
    parser.add_argument("--samples", type=int, default=100, help="mismatch samples (default 100)")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff (default 2)")
    parser.add_argument("--schematic", action="store_true",
                        help="use the schematics even where there is a layout")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more")
    out, words = run(arguments)
    report(out, words, arguments.samples)


if __name__ == "__main__":
    main()
