# Calibration bench post-processing tests

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from helpers import refuses, run_bench  # noqa: E402

HIGH = 1.8
LEVEL = 1.22
STEP = 5e-9
BIAS = ["v(xdut.iref_t)", "v(xdut.xcore.gate)", "v(xdut.xbuf.nbias)"]
NAMES = (["v(rst)", "v(rng)", "v(out)", "v(cal_en)", "v(cal_done)", "v(cal_err)"]
         + [f"v(t{bit})" for bit in range(8)] + BIAS)


def edge(t, at, rising=True):
    """A logic level that crosses half the supply exactly at at, over 2 ns."""
    ramp = np.clip((t - at) / 2e-9 + 0.5, 0, 1)
    return HIGH * (ramp if rising else 1 - ramp)


def write_record(folder, slope_a=126.25e3, slope_b=31.5625e3, trim=0b10010110, cal_err=0,
                 enable_at=2e-6, done_at=40e-6, rows=((45e-6, 0), (80e-6, 1)), trim_late=None,
                 bias_drift=0.0):
    """Write calibration.dat with a search from enable_at to done_at and two later rows.

    Each row falls at its time, ramps for 4 us at its range's slope and resets 1 us later.
    """
    t = np.arange(0, rows[-1][0] + 5.5e-6, STEP)
    rst = np.full(t.size, HIGH)
    out = np.full(t.size, LEVEL)
    rng = np.zeros(t.size)
    for start, range_b in rows:
        rst = np.minimum(rst, HIGH - edge(t, start) + edge(t, start + 4e-6))
        inside = (t >= start) & (t <= start + 4e-6)
        slope = slope_b if range_b else slope_a
        out[inside] = LEVEL - slope * (t[inside] - start)
        if range_b:
            rng = np.maximum(rng, edge(t, start - 30e-6))
    columns = {"v(rst)": rst, "v(rng)": rng, "v(out)": out, "v(cal_en)": edge(t, enable_at)
               - edge(t, done_at), "v(cal_done)": edge(t, done_at),
               "v(cal_err)": edge(t, done_at) * cal_err}
    for bit in range(8):
        level = HIGH * ((trim >> bit) & 1) * np.ones(t.size)
        if trim_late is not None and ((trim ^ trim_late) >> bit) & 1:
            level = np.where(t < rows[0][0] + 2e-6, level, HIGH - level)
        columns[f"v(t{bit})"] = level
    for index, name in enumerate(BIAS):
        columns[name] = 0.8 + 0.1 * index + bias_drift * t / t[-1]
    rows_text = "\n".join(" ".join(f"{value:.10e}" for value in row)
                          for row in zip(t, *[columns[name] for name in NAMES]))
    (folder / "calibration.dat").write_text(" time " + " ".join(NAMES) + "\n" + rows_text + "\n")


def run_post(folder):
    result, figures = run_bench("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode, {line.split(" = ")[0]: float(line.split(" = ")[1])
                               for line in figures}


def test_calibration_prints_slope_error_ratio_trim_and_time(tmp_path):
    write_record(tmp_path)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["slope_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["slope_mv_per_us"] == pytest.approx(126.25, rel=1e-5)
    assert values["ratio"] == pytest.approx(0.25, rel=1e-5)
    assert values["trim"] == 0b10010110
    assert values["calibration_time_us"] == pytest.approx(38.0, abs=1e-3)
    assert values["cal_err"] == 0


@pytest.mark.parametrize("slope_a, expected", [(122.5e3, -2.0), (150e3, 20.0)])
def test_calibration_error_keeps_its_sign_and_scale(tmp_path, slope_a, expected):
    write_record(tmp_path, slope_a=slope_a, slope_b=slope_a / 4)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["slope_error_pct"] == pytest.approx(expected, abs=1e-3)


def test_failed_calibration_prints_its_flag_and_no_slope(tmp_path):
    write_record(tmp_path, cal_err=1, trim=102)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["cal_err"] == 1
    assert values["trim"] == 102
    assert "slope_error_pct" not in values and "ratio" not in values


def test_calibration_refuses_rows_in_the_wrong_ranges(tmp_path):
    write_record(tmp_path, rows=((45e-6, 1), (80e-6, 1)))
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_calibration_refuses_a_trim_that_moves_after_cal_done(tmp_path):
    write_record(tmp_path, trim_late=0b10010111)
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_calibration_refuses_a_record_that_never_ends_the_search(tmp_path):
    write_record(tmp_path, done_at=200e-6)
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_calibration_refuses_an_unsettled_bias_line(tmp_path):
    write_record(tmp_path, bias_drift=5e-3)
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_calibration_refuses_a_missing_or_garbled_record(tmp_path):
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    (tmp_path / "calibration.dat").write_text((CASES / "wrdata_token.txt").read_text())
    refuses("benches.calibration", dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


# calibration records on the model

from zebline import calibration  # noqa: E402
from test_model import PARAMETERS  # noqa: E402


def test_model_deck_takes_the_model_the_error_and_the_header():
    deck = calibration.calibration_deck(PARAMETERS, "/corner/header.spice", 0.05,
                                        "/build/zebline.osdi")
    lines = deck.splitlines()
    assert lines.count(".param bench_error=0.05") == 1
    assert not [line for line in lines if line.startswith(".param bench_error=") and
                line != ".param bench_error=0.05"]
    assert ".include /corner/header.spice" in lines
    assert "pre_osdi /build/zebline.osdi" in lines
    assert "$ROOT" not in deck and "macro.spice" not in deck and "sequencer.spice" not in deck
    assert any(line.startswith("Nmodel ") for line in lines)
    assert any(line.startswith("Ncal ") for line in lines)
    record = [line for line in lines if line.startswith("wrdata calibration.dat")]
    assert record == ["wrdata calibration.dat " + " ".join(calibration.VECTORS)]


def test_model_deck_refuses_a_deck_without_one_macro_or_one_error():
    text = calibration.DECK.read_text()
    with pytest.raises(ValueError):
        calibration.calibration_deck(PARAMETERS, "h", 0.0, "o",
                                     text + ".include macro.spice\n")
    with pytest.raises(ValueError):
        calibration.calibration_deck(PARAMETERS, "h", 0.0, "o",
                                     text.replace(".param bench_error=", "* "))


def result(**values):
    return calibration.Calibration("tt", 0.1, 50e-12, **values)


def test_failures_list_every_calibration_outside_the_budget():
    results = [result(trim=120, cal_err=0, error=-1.9), result(trim=121, cal_err=0, error=2.1),
               result(trim=102, cal_err=1), result(reason="ngspice failed")]
    listed = calibration.failures(results)
    assert len(listed) == 3
    assert "+2.10 %" in listed[0]
    assert "cal_err, trim 102" in listed[1]
    assert "ngspice failed" in listed[2]


class Card:
    def __init__(self, c_int, reason=None):
        self.parameters, self.reason = {"c_int": c_int}, reason


def test_capacitances_take_each_card_once_and_skip_failed_corners():
    corners = [Card(57e-12), Card(45e-12), Card(51e-12), Card(40e-12, "bench failed"),
               Card(45e-12)]
    assert calibration.capacitances(corners) == [45e-12, 57e-12]
    assert calibration.capacitances([Card(51e-12)]) == [51e-12]
    assert calibration.capacitances([Card(50e-12, "bench failed")]) == []
