# Sequencer hold include tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from zebline import holds  # noqa: E402


def test_committed_include_is_generated(tmp_path):
    rendered = tmp_path / "zebline_holds.svh"
    result = subprocess.run([sys.executable, "-m", "zebline.holds", "--out", str(rendered)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert rendered.read_text() == (ROOT / "rtl" / "zebline_holds.svh").read_text()


def test_holds_in_cycles():
    text = holds.render(holds.read_holds(CASES / "holds_30u_40u.spice"), "holds_30u_40u.spice")
    assert "localparam int RangeHoldCycles = 1500;" in text
    assert "localparam int PowerHoldCycles = 2000;" in text
    assert "localparam int TrimHoldCycles = 2000;" in text


def test_partial_cycle_rounds_up():
    assert holds.cycles(30e-6) == 1500
    assert holds.cycles(30.01e-6) == 1501


@pytest.mark.parametrize("seconds", [0.5e-6, 1e-6])
def test_hold_of_a_plain_reset_or_less_fails(seconds):
    with pytest.raises(ValueError, match="no longer than the plain reset"):
        holds.cycles(seconds)


def test_hold_one_cycle_over_a_plain_reset_passes():
    assert holds.cycles(1.02e-6) == 51


def test_missing_power_hold_fails():
    with pytest.raises(ValueError, match="thold_power"):
        holds.read_holds(CASES / "holds_no_power.spice")


def test_trim_hold_in_cycles(tmp_path):
    source = tmp_path / "holds.spice"
    source.write_text(".param thold_range=30u\n.param thold_power=40u\n.param thold_trim=12.34u\n")
    text = holds.render(holds.read_holds(source), "holds.spice")
    assert "localparam int TrimHoldCycles = 617;" in text.splitlines()


def test_missing_trim_hold_fails():
    with pytest.raises(ValueError, match="thold_trim"):
        holds.read_holds(CASES / "holds_no_trim.spice")
