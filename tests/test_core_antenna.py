# Core antenna check tests

import os
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import core_antenna  # noqa: E402
from helpers import refuses  # noqa: E402


def test_clean_log_has_no_violation():
    assert core_antenna.count_violations((CASES / "antenna_clean.log").read_text()) == []


def test_each_violation_is_counted():
    log = (CASES / "antenna_two.log").read_text()
    assert core_antenna.count_violations(log) == ["metal1", "metal2"]


@pytest.mark.parametrize("name", ["antenna_unfinished.log", "antenna_garbled.log"])
def test_broken_log_fails(name):
    with pytest.raises(ValueError):
        core_antenna.count_violations((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError, match="did not finish"):
        core_antenna.count_violations("")


def draw_gate(path, wire):
    """A minimum nfet whose gate is wired to a met1 strip of the given length (um)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("probe")
    boxes = [((65, 20), (0, 0), (0.42, 1.0)), ((93, 44), (-0.2, -0.2), (0.62, 1.2)),
             ((66, 20), (-0.6, 0.4), (0.55, 0.55)), ((66, 20), (-0.9, 0.25), (-0.57, 0.7)),
             ((66, 44), (-0.82, 0.39), (-0.65, 0.56)), ((95, 20), (-1.0, 0.2), (-0.45, 0.75)),
             ((67, 20), (-0.9, 0.3), (-0.57, 0.65)), ((67, 44), (-0.82, 0.39), (-0.65, 0.56)),
             ((68, 20), (-0.9, 0.32), (wire, 0.63))]
    for (layer, datatype), low, high in boxes:
        cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    library.write_gds(path)


def test_long_gate_wire_is_one_violation(tmp_path):
    # 2000 um of met1 on a 0.063 um2 gate is a ratio near 9000, above the limit of 400
    draw_gate(tmp_path / "probe.gds", 2000)
    log = core_antenna.run_check(tmp_path / "probe.gds", "probe", tmp_path)
    assert core_antenna.count_violations(log) == ["metal1"]


def test_short_gate_wire_is_clean(tmp_path):
    draw_gate(tmp_path / "probe.gds", 5)
    log = core_antenna.run_check(tmp_path / "probe.gds", "probe", tmp_path)
    assert core_antenna.count_violations(log) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        core_antenna.run_check(tmp_path / "none.gds", "probe", tmp_path)


def test_bench_prints_no_figure_without_pdk(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    refuses("benches.core_antenna", environment)


def test_netlist_must_hold_the_core(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt zebline_core vdd vss\n.ends\n")
    core_antenna.check_netlist(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(".subckt zebline_buffer vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        core_antenna.check_netlist(tmp_path / "cells.spice")
    with pytest.raises(ValueError, match="not a file"):
        core_antenna.check_netlist(tmp_path / "none.spice")
