# Calibration records on the model

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zebline import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "calibration.spice"
BENCH_ERRORS = (-0.10, 0.0, 0.10)
TARGET = 125.0
TARGET_SLOPE = 125e3
TRIM_BITS = 8
VECTORS = ["v(rst)", "v(rng)", "v(out)", "v(cal_en)", "v(cal_done)", "v(cal_err)",
           *[f"v(t{bit})" for bit in range(TRIM_BITS)]]


@dataclass
class Calibration:
    corner: str
    bench_error: float
    c_int: float
    trim: int = None
    cal_err: int = None
    slope: float = None
    error: float = None
    ratio: float = None
    time: float = None
    reason: str = None


def level_high(data, vector, time):
    """True where a logic level read as a voltage lies above half the supply."""
    return bench.value_at(data["time"], data[vector], time) > 0.5 * float(np.max(data["v(rst)"]))


def first_rise(data, vector):
    rises = bench.crossings(data["time"], data[vector], 0.5 * float(np.max(data["v(rst)"])),
                            falling=False)
    return rises[0] if rises else None


def trim_at(data, time):
    """Trim code read from the macro's trim pins."""
    return sum(int(level_high(data, f"v(t{bit})", time)) << bit for bit in range(TRIM_BITS))


def check_settled(data, start, bias_lines):
    """Raise unless every given bias line has settled by the end of the hold before start."""
    for vector, (name, band) in bias_lines.items():
        bench.check_still(data["time"], data[vector], start, band, name)


def figures_of(data, bias_lines):
    """Figures of a calibration record: its time, trim and cal_err, and unless cal_err is set
    the slope of the range-A row after it, its error and the B/A ratio. The rows after the
    search must start with every given bias line settled."""
    t, out = data["time"], data["v(out)"]

    # find the search
    started = first_rise(data, "v(cal_en)")
    if started is None:
        raise ValueError("the comparator was never enabled, so no calibration ran")
    done = first_rise(data, "v(cal_done)")
    if done is None:
        raise ValueError("cal_done never rose before the end of the record")
    trim = trim_at(data, t[-1])
    figures = {"calibration_time_us": (done - started) * 1e6, "trim": trim}

    # a failed search prints its flag and no slope
    if level_high(data, "v(cal_err)", t[-1]):
        return figures | {"cal_err": 1}
    figures["cal_err"] = 0

    # rows after the search, range A then range B
    falls = [fall for fall in bench.reset_edges(data)[0] if fall > done][:2]
    if len(falls) != 2:
        raise ValueError(f"expected two rows after cal_done, found {len(falls)}")
    if level_high(data, "v(rng)", falls[0]) or not level_high(data, "v(rng)", falls[1]):
        raise ValueError("the rows after cal_done are not in range A and then range B")
    if trim_at(data, falls[0]) != trim or trim_at(data, falls[1]) != trim:
        raise ValueError("the trim changed after cal_done")

    slopes = []
    for start, range_b in zip(falls, (False, True)):
        check_settled(data, start, bias_lines)
        measure.check_swing(t, out, start, 125e3 * bench.RAMP_DURATION * (0.25 if range_b else 1))
        slopes.append(-measure.slope(t, out, start))
    figures["slope_mv_per_us"] = slopes[0] * 1e-3
    figures["slope_error_pct"] = (slopes[0] / TARGET_SLOPE - 1) * 100
    figures["ratio"] = slopes[1] / slopes[0]
    return figures


def inline(text, folder):
    """Deck text with each include of a file in folder written out in place."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"(?i)\s*\.include\s+(\w+\.spice)\s*", line)
        if match and match.group(1) != "macro.spice":
            lines += (folder / match.group(1)).read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def calibration_deck(parameters, header, bench_error, osdi, deck_text=None):
    """The calibration bench on the model: its macro replaced by the model's wrapper, its
    includes written out, the bench current off by bench_error and the model compiled at osdi.

    The corner's header from the model bench gives vdd, the temperature and the kit's models,
    which the sequencer's output drivers need.
    """
    text = inline(deck_text if deck_text is not None else DECK.read_text(), DECK.parent)
    macro = model.harness_with(model.model_dut(parameters, noise=False),
                               model.harness_text(DECK.parent / "macro.spice"))
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    hits = [index for index, line in enumerate(lines)
            if re.fullmatch(r"(?i)\s*\.include\s+macro\.spice\s*", line)]
    if len(hits) != 1:
        raise ValueError(f"the calibration deck includes the macro {len(hits)} times, not once")
    errors = [index for index, line in enumerate(lines) if line.startswith(".param bench_error=")]
    if len(errors) != 1:
        raise ValueError("the calibration deck sets bench_error other than once")
    lines[errors[0]] = f".param bench_error={measure._number(bench_error, 'bench error'):g}"
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ValueError("the calibration deck has no single .control block")
    # The model has no bias lines of its own to record.
    records = [index for index, line in enumerate(lines) if line.startswith("wrdata calibration.dat")]
    if len(records) != 1:
        raise ValueError("the calibration deck writes its record other than once")
    lines[records[0]] = "wrdata calibration.dat " + " ".join(VECTORS)
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    if len(saves) != 1:
        raise ValueError("the calibration deck saves its vectors other than once")
    lines[saves[0]] = "save " + " ".join(VECTORS)
    lines.insert(controls[0] + 1, f"pre_osdi {osdi}")
    lines.insert(controls[0] + 2, "set num_threads=1")
    lines[hits[0]:hits[0] + 1] = [f".include {header}", macro.rstrip("\n")]
    return "\n".join(lines) + "\n"


def run(folder, corner, parameters, header, bench_error, c_int, osdi):
    """One calibration on the model, with its figures or the reason it has none."""
    result = Calibration(corner, bench_error, c_int)
    name = f"calibration_{corner}_{bench_error:+.2f}_{c_int * 1e12:.2f}"
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    try:
        deck = calibration_deck(dict(parameters, c_int=c_int), header, bench_error, osdi)
        model.run_ngspice(run_folder, "calibration.spice", deck)
        figures = figures_of(model.read_record(run_folder / "calibration.dat", VECTORS), {})
        result.trim = int(figures["trim"])
        result.cal_err = int(figures["cal_err"])
        result.time = figures["calibration_time_us"]
        if not result.cal_err:
            result.slope = figures["slope_mv_per_us"]
            result.error = figures["slope_error_pct"]
            result.ratio = figures["ratio"]
    except (KeyError, ValueError) as error:
        result.reason = str(error)
    return result


def capacitances(corners):
    """The smallest and the largest integration capacitance of the corners' model cards."""
    values = sorted({corner.parameters["c_int"] for corner in corners if not corner.reason})
    return values[:1] + values[-1:] if len(values) > 1 else values


def failures(results):
    """Lines for each calibration without a slope inside the budget."""
    lines = []
    for result in results:
        where = (f"{result.corner}, bench current {result.bench_error * 100:+.0f} %, "
                 f"C {result.c_int * 1e12:.2f} pF")
        if result.reason:
            lines.append(f"- {where}: {result.reason}")
        elif result.cal_err:
            lines.append(f"- {where}: cal_err, trim {result.trim}")
        elif abs(result.error) > 2:
            lines.append(f"- {where}: slope {result.error:+.2f} % from {TARGET:g} mV/us")
    return lines


def table(results):
    """rst table rows of every calibration, failures too."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bench current (%)", "     - C (pF)", "     - Trim",
             "     - Slope (mV/us)", "     - Error (%)", "     - B/A", "     - Time (us)"]
    for result in results:
        if result.reason:
            cells = ["", "", "", "", f"failed: {result.reason}"]
        elif result.cal_err:
            cells = [str(result.trim), "cal_err", "", "", f"{result.time:.1f}"]
        else:
            cells = [str(result.trim), f"{result.slope:.2f}", f"{result.error:+.2f}",
                     f"{result.ratio:.4f}", f"{result.time:.1f}"]
        lines += [f"   * - {result.corner}", f"     - {result.bench_error * 100:+.0f}",
                  f"     - {result.c_int * 1e12:.2f}"] + [f"     - {cell}" for cell in cells]
    return lines


def run_all(corners, out, osdi, cores, bench_errors=BENCH_ERRORS):
    """Every calibration of every corner with a model card, over the bench errors and the
    corners' capacitances, several at a time."""
    jobs = []
    spread = capacitances(corners)
    for corner in corners:
        if corner.reason:
            continue
        header = out / corner.name / "spec" / "model" / corner.name / "header.spice"
        for c_int in spread:
            for error in bench_errors:
                jobs.append((out / corner.name / "calibration", corner.name, corner.parameters,
                             header, error, c_int, osdi))
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    return results


def page(results, command):
    """The calibration records page."""
    lines = [
        "Calibration records on the model",
        "================================",
        "",
        "These records run the start-up slope calibration on the Verilog-A model, with the "
        "sequencer's RTL in co-simulation, the calibration bench's deck and the model cards "
        "that the model bench measured at each corner. Each run takes the bench current off by "
        "the given fraction and puts the smallest or the largest integration capacitance of the "
        "corners' cards into the card of its corner, so the search meets the ends of the slopes "
        "that the corners and the bench current spread can give. The model carries the trim's measured ends and the "
        "comparator's measured span, offset, delay and droop, so these records show the search "
        "and its quantization, and the transistor benches carry the rest of the calibration "
        "budget. Every figure on this page comes from the model.",
        "",
        "You can regenerate this page with ``make records``, which writes it together with the "
        "code-sweep records. Every figure here comes from this command, run from the project's "
        "root::",
        "",
        f"    {command}",
        "",
        "The error is the code-15 slope of range A in the first row after the calibration, "
        f"against {TARGET:g} mV/us, and B/A is the slope of the next row, in range B after the "
        "range hold, over it. The time runs from the enable of the comparator to cal_done.",
        "",
        *table(results),
        "",
    ]
    listed = failures(results)
    if listed:
        lines += ["Failures", "--------", "", *listed, ""]
    else:
        lines += [f"Every calibration ended inside 2 % of {TARGET:g} mV/us.", ""]
    return "\n".join(lines)
