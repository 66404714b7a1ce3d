# Trim step post-processing tests

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from helpers import refuses, run_bench  # noqa: E402

BENCH_CURRENT = 1.56e-6
STEP = 0.75 / 255


def ladder(errors=None, scale=1.0):
    """Trimmed current of every code of an exact trim, with extra steps in LSB at given codes."""
    codes = np.arange(256)
    gain = 0.70 + codes * STEP
    for code, error in (errors or {}).items():
        gain[code:] += error * STEP
    return scale * gain * BENCH_CURRENT


def write_codes(path, current, bench_current=BENCH_CURRENT, bias=390e-9, codes=None):
    """Write the appended wrdata rows of the bench: pairs of a dummy scale and a value."""
    codes = np.arange(256) if codes is None else codes
    lines = [" ".join(f"{value:.9e}" for pair in zip([0.0] * 4, (code, amps, bench_current, bias))
                      for value in pair) for code, amps in zip(codes, current)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    result, figures = run_bench("benches.trim_steps", dict(os.environ, SIGNOFF_DIR=str(folder)),
                                timeout=60)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    return result.returncode, values


def test_exact_trim_steps_by_its_nominal_step(tmp_path):
    write_codes(tmp_path / "trim_steps.dat", ladder())
    code, values = run_post(tmp_path)
    assert code == 0
    nominal = 100 * STEP / (0.70 + 119 * STEP)
    assert values["worst_step_pct"] == pytest.approx(nominal, rel=1e-5)
    assert values["least_step_pct"] == pytest.approx(nominal, rel=1e-5)
    assert values["gain_low"] == pytest.approx(0.70, rel=1e-5)
    assert values["gain_nominal"] == pytest.approx(0.70 + 119 * STEP, rel=1e-5)
    assert values["gain_high"] == pytest.approx(1.45, rel=1e-5)
    assert values["bias_na"] == pytest.approx(390, rel=1e-5)


@pytest.mark.parametrize("high, low", [(128, 64), (64, 128), (16, 255)])
def test_steps_find_the_largest_and_the_smallest_in_either_order(tmp_path, high, low):
    write_codes(tmp_path / "trim_steps.dat", ladder({high: 0.4, low: -1.5}))
    code, values = run_post(tmp_path)
    assert code == 0
    current = 0.70 + 119 * STEP + (0.4 if high <= 119 else 0) * STEP - (1.5 if low <= 119 else 0) * STEP
    assert values["worst_step_pct"] == pytest.approx(100 * 1.4 * STEP / current, rel=1e-5)
    assert values["least_step_pct"] == pytest.approx(-100 * 0.5 * STEP / current, rel=1e-5)


def test_steps_scale_with_the_current_at_the_nominal_code_not_at_code_0(tmp_path):
    # a trim twice as strong gives the same steps in % and twice the gain
    write_codes(tmp_path / "trim_steps.dat", ladder(scale=2.0))
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["worst_step_pct"] == pytest.approx(100 * STEP / (0.70 + 119 * STEP), rel=1e-5)
    assert values["gain_nominal"] == pytest.approx(2 * (0.70 + 119 * STEP), rel=1e-5)


def test_swapped_upper_bits_show_as_a_large_and_a_negative_step(tmp_path):
    codes = np.arange(256)
    swapped = (codes & 0x3F) | ((codes >> 7) & 1) << 6 | ((codes >> 6) & 1) << 7
    write_codes(tmp_path / "trim_steps.dat", (0.70 + swapped * STEP) * BENCH_CURRENT)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["worst_step_pct"] > 10
    assert values["least_step_pct"] < -10


def test_bias_spread_is_taken_over_every_code(tmp_path):
    bias = np.full(256, 390e-9)
    bias[200] = 393.9e-9
    path = tmp_path / "trim_steps.dat"
    write_codes(path, ladder())
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1] + [f"{bias[200]:.9e}"])
    path.write_text("\n".join(lines) + "\n")
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["bias_spread_pct"] == pytest.approx(1.0, rel=1e-5)


def refuses_record(folder):
    refuses("benches.trim_steps", dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)


def test_missing_record_prints_no_figure(tmp_path):
    refuses_record(tmp_path)


def test_garbled_record_prints_no_figure(tmp_path):
    (tmp_path / "trim_steps.dat").write_text((CASES / "wrdata_token.txt").read_text())
    refuses_record(tmp_path)


@pytest.mark.parametrize("keep", [range(255), list(range(100)) + list(range(101, 256)) + [255]])
def test_record_without_every_code_once_prints_no_figure(tmp_path, keep):
    keep = list(keep)
    write_codes(tmp_path / "trim_steps.dat", ladder()[keep], codes=np.array(keep))
    refuses_record(tmp_path)


def test_record_with_a_short_line_prints_no_figure(tmp_path):
    path = tmp_path / "trim_steps.dat"
    write_codes(path, ladder())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:6])
    path.write_text("\n".join(lines) + "\n")
    refuses_record(tmp_path)


@pytest.mark.parametrize("bench_current", [0.0, 0.78e-6])
def test_unbiased_pin_prints_no_figure(tmp_path, bench_current):
    write_codes(tmp_path / "trim_steps.dat", ladder(), bench_current=bench_current)
    refuses_record(tmp_path)


def test_dead_trim_prints_no_figure(tmp_path):
    current = ladder()
    current[:10] = 0.0
    write_codes(tmp_path / "trim_steps.dat", current)
    refuses_record(tmp_path)


# the trim pins in the model's decks

from zebline import model  # noqa: E402

MODEL_PARAMETERS = {name: 1.0 for name in model.PARAMETERS}


def test_trim_levels_spell_the_code_lsb_first():
    assert model.trim_levels(102) == {"t0": "vss", "t1": "vdd", "t2": "vdd", "t3": "vss",
                                      "t4": "vss", "t5": "vdd", "t6": "vdd", "t7": "vss"}
    assert set(model.trim_levels(0).values()) == {"vss"}
    assert set(model.trim_levels(255).values()) == {"vdd"}
    for code in (-1, 256):
        with pytest.raises(ValueError):
            model.trim_levels(code)


def test_blocks_bench_drives_the_trim_at_the_nominal_code():
    top = model.TOP.read_text()
    _, ports = model.blocks_subckt(top)
    lines = model.blocks_bench(ports, 1.8, 1.55)
    instance = [line for line in lines if line.startswith("Xblocks")]
    assert len(instance) == 1
    nodes = dict(zip(ports, instance[0].split()[1:-1]))
    # 119 is 0b01110111
    assert [nodes[f"t{bit}"] for bit in range(8)] == [
        "vdd", "vdd", "vdd", "vss", "vdd", "vdd", "vdd", "vss"]
    assert nodes["iref"] == "iref" and nodes["vint"] == "vint"


def test_top_ports_are_the_macro_ports_in_order():
    ports = model.top_ports()
    assert ports == list(model.MODEL_PORTS)
    start = ports.index("vcal_lo") + 1
    assert ports[start:start + 8] == [f"t{bit}" for bit in range(8)]
    with pytest.raises(ValueError, match="vint"):
        model.top_ports(".subckt zebline vdd vss iref rst b0 b1 b2 b3 rng out\n.ends zebline\n")


def test_model_dut_takes_the_top_ports_and_the_trim():
    text = model.model_dut(MODEL_PARAMETERS, noise=False)
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "zebline"] and header[2:] == model.top_ports()
    instance = [line for line in text.splitlines() if line.startswith("Nmodel")][0]
    assert instance.split()[1:20] == ["vdd", "vss", "iref", "rst", "b0", "b1", "b2", "b3", "rng",
                                      "out", "vint", *[f"t{bit}" for bit in range(8)]]
    comparator = [line for line in text.splitlines() if line.startswith("Ncal")][0]
    assert comparator.split()[1:11] == ["vdd", "vss", *model.CALCOMP_PORTS]
    with pytest.raises(ValueError, match="cal_trip"):
        model.model_subckt(MODEL_PARAMETERS, noise=False, ports=model.MODEL_PORTS[:-1])


def test_harness_sets_every_trim_bit_from_trim_code():
    text = model.harness_text()
    assert ".param trim_code=119" in text
    dut = " ".join(model.logical_lines(text)[index] for index, line in
                   enumerate(model.logical_lines(text)) if line.startswith("Xdut")).split()
    assert dut[1:-1] == list(model.MODEL_PORTS)
    for bit in range(8):
        assert f"Et{bit} t{bit}_source 0 vdd 0 {{trim_b{bit}}}" in text
        assert f"Rt{bit} t{bit}_source t{bit} 1k" in text


@pytest.mark.parametrize("code", [0, 102, 170, 255])
def test_harness_bits_evaluate_to_the_code_in_ngspice(tmp_path, code):
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / "harness.spice").read_text()
    params = [line for line in text.splitlines() if line.startswith(".param trim_")]
    assert len(params) == 9
    sources = [f"V{bit} b{bit} 0 {{trim_b{bit}}}\nR{bit} b{bit} 0 1k" for bit in range(8)]
    deck = "\n".join(["harness trim bits", *params, f".param trim_code={code}", *sources,
                      ".control", "op", *(f"print v(b{bit})" for bit in range(8)), ".endc",
                      ".end"]) + "\n"
    (tmp_path / "bits.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bits.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout[-2000:])
    values = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("v(b"):
            values[int(words[0][3])] = float(words[1])
    assert sorted(values) == list(range(8)), result.stderr
    assert sum(round(values[bit]) << bit for bit in range(8)) == code
    assert all(values[bit] in (0.0, 1.0) for bit in range(8))



def test_trim_steps_deck_spells_every_code_of_its_sweep(tmp_path):
    """The bit sources of the trim steps deck, swept over every code at vdd = 1.8 V, read each
    code's bits, least significant first, at 0 or vdd."""
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / "trim_steps.spice").read_text()
    sources = [line for line in text.splitlines() if line.startswith(("Bt", "Vcode "))]
    assert len(sources) == 9
    loads = [f"R{bit} t{bit}_source 0 1k" for bit in range(8)]
    deck = "\n".join(["trim steps bits", "Vdd vdd 0 1.8", *sources, *loads, ".control",
                      "dc vcode 0 255 1",
                      "wrdata bits.dat " + " ".join(f"v(t{bit}_source)" for bit in range(8)),
                      ".endc", ".end"]) + "\n"
    (tmp_path / "bits.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bits.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(tmp_path / "bits.dat")
    assert data.shape == (256, 16)
    levels = data[:, 1::2]
    assert np.all((np.abs(levels) < 1e-9) | (np.abs(levels - 1.8) < 1e-9))
    codes = (np.round(levels / 1.8).astype(int) << np.arange(8)).sum(axis=1)
    assert np.array_equal(codes, np.arange(256))


# trim hold

HOLD_NAMES = ["time", "v(t6)", "v(t7)", "v(xdut.iref_t)", "v(xdut.xcore.gate)"]
HOLD_CHANGES = (20e-6, 60e-6, 100e-6)


def write_hold(path, taus=(1e-6, 2e-6), steps=(-0.03, 0.03, 0.025), stop=140e-6):
    """Bits 6 and 7 for codes 128, 64, 128, 192 and two gate lines that settle exponentially
    after each change, each with its own time constant."""
    t = np.arange(0, stop + 1e-9, 20e-9)
    bit6 = np.zeros(t.size)
    bit7 = np.full(t.size, 1.8)
    bit6[(t >= 20e-6) & (t < 60e-6)] = 1.8
    bit7[(t >= 20e-6) & (t < 60e-6)] = 0.0
    bit6[t >= 100e-6] = 1.8
    lines = []
    for tau, level in zip(taus, (0.80, 0.62)):
        v = np.full(t.size, level)
        for change, step in zip(HOLD_CHANGES, steps):
            after = t >= change
            v[after] += step * (1 - np.exp(-(t[after] - change) / tau))
        lines.append(v)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row)
                     for row in zip(t, bit6, bit7, *lines))
    path.write_text(" " + " ".join(HOLD_NAMES) + "\n" + rows + "\n")


def run_hold(folder):
    result, figures = run_bench("benches.trim_hold", dict(os.environ, SIGNOFF_DIR=str(folder)),
                                timeout=60)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    return result.returncode, values


@pytest.mark.parametrize("taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_trim_hold_times_each_line_to_its_band(tmp_path, taus):
    write_hold(tmp_path / "trim_hold.dat", taus=taus)
    code, values = run_hold(tmp_path)
    assert code == 0
    # the largest step, 30 mV, settles to 0.05 mV after tau ln(600)
    expected = [tau * np.log(0.03 / 0.05e-3) * 1e6 for tau in taus]
    assert values["mirror_settle_us"] == pytest.approx(expected[0], abs=0.03)
    assert values["array_settle_us"] == pytest.approx(expected[1], abs=0.03)
    assert values["trim_settle_us"] == pytest.approx(max(expected), abs=0.03)


def test_trim_hold_refuses_a_line_still_moving(tmp_path):
    write_hold(tmp_path / "trim_hold.dat", taus=(1e-6, 12e-6))
    assert run_hold(tmp_path)[0] != 0


def test_trim_hold_refuses_a_line_that_ignores_the_trim(tmp_path):
    write_hold(tmp_path / "trim_hold.dat", steps=(-0.03, 0.03, 0.0))
    assert run_hold(tmp_path)[0] != 0


def test_trim_hold_refuses_a_record_without_its_three_changes(tmp_path):
    write_hold(tmp_path / "trim_hold.dat", stop=90e-6)
    assert run_hold(tmp_path)[0] != 0


def test_trim_hold_prints_no_figure_without_a_good_record(tmp_path):
    refuses("benches.trim_hold", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    (tmp_path / "trim_hold.dat").write_text((CASES / "wrdata_token.txt").read_text())
    refuses("benches.trim_hold", dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
