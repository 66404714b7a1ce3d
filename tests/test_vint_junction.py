# Junction area on vint tests

import os
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import vint_junction  # noqa: E402
from helpers import refuses  # noqa: E402

NETLIST = (CASES / "vint_junction.spice").read_text()


def test_netlist_sums_drains_and_sources_on_vint():
    area, perimeter = vint_junction.netlist_area(NETLIST)

    # X1 source 20, X2 drain 3, X3 drain and source 100 + 200; X4 is off vint
    assert area == pytest.approx(323)
    assert perimeter == pytest.approx(30 + 4 + 5 + 6)


def test_netlist_without_vint_fails():
    with pytest.raises(ValueError, match="no MOS terminal"):
        vint_junction.netlist_area(NETLIST, net="nowhere")


def test_netlist_without_the_cell_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        vint_junction.netlist_area(NETLIST.replace("zebline_core", "other"))


@pytest.mark.parametrize("old, new", [(" as=20", ""), ("as=20", "as=2x0")])
def test_netlist_with_a_missing_or_garbled_area_fails(old, new):
    with pytest.raises(ValueError):
        vint_junction.netlist_area(NETLIST.replace(old, new))


def draw(path, label="vint"):
    """A pfet whose lower diffusion (2 um x 0.5 um) is wired to label and whose upper one is not."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("zebline_core")
    boxes = [((65, 20), (0, 0), (2, 1.5)), ((94, 20), (-0.2, -0.2), (2.2, 1.7)),
             ((66, 20), (-0.5, 0.5), (2.5, 1.0)), ((66, 44), (0.9, 0.1), (1.07, 0.27)),
             ((67, 20), (0.8, 0.0), (1.2, 0.4)), ((67, 44), (0.9, 0.1), (1.07, 0.27)),
             ((68, 20), (0.7, -0.1), (3.0, 0.4)), ((66, 44), (0.9, 1.2), (1.07, 1.37)),
             ((67, 20), (0.8, 1.1), (1.2, 1.5)), ((67, 44), (0.9, 1.2), (1.07, 1.37)),
             ((68, 20), (0.7, 1.1), (3.0, 1.6))]
    for (layer, datatype), low, high in boxes:
        cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    cell.add(gdstk.Label(label, (2.5, 0.15), layer=68, texttype=5))
    cell.add(gdstk.Label("other", (2.5, 1.35), layer=68, texttype=5))
    library.write_gds(path)


def test_drawn_area_takes_only_the_wired_side(tmp_path):
    draw(tmp_path / "core.gds")
    area, perimeter = vint_junction.drawn_area(tmp_path / "core.gds")
    assert area == pytest.approx(1.0, rel=1e-6)
    assert perimeter == pytest.approx(5.0, rel=1e-6)


def test_drawn_area_without_the_label_fails(tmp_path):
    draw(tmp_path / "core.gds", label="elsewhere")
    with pytest.raises(ValueError, match="no net labelled"):
        vint_junction.drawn_area(tmp_path / "core.gds")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        vint_junction.drawn_area(tmp_path / "none.gds")


def test_bench_prints_no_figure_without_a_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    refuses("benches.vint_junction", environment, timeout=60)


def test_figures_compare_extracted_drawn_and_schematic(tmp_path):
    # the drawing joins 1.0 um2 to vint; the extracted netlist carries 323 um2 there
    draw(tmp_path / "core.gds")
    schematic = (".subckt zebline_core vdd vss vint a b g\n"
                 "X1 a g vint vdd sky130_fd_pr__pfet_01v8 ad=9 as=0.5 pd=1 ps=1 w=1 l=1\n"
                 "X2 vint g b vdd sky130_fd_pr__pfet_01v8 ad=0.3 as=9 pd=1 ps=1 w=1 l=1\n"
                 "X3 vint g vint vdd sky130_fd_pr__pfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=1 l=1\n"
                 ".ends\n")
    values = vint_junction.figures(NETLIST, tmp_path / "core.gds", schematic)
    assert values["drawn_um2"] == pytest.approx(1.0, rel=1e-6)
    assert values["extracted_um2"] == pytest.approx(323)
    assert values["extracted_ratio"] == pytest.approx(323, rel=1e-6)

    # the schematic's 0.5 + 0.3 + 0.2 um2 is 1.0 um2, so the drawing matches it; then 1.25 um2
    assert values["schematic_error_pct"] == pytest.approx(0, abs=1e-6)
    high = schematic.replace("as=0.5", "as=0.75")
    assert vint_junction.figures(NETLIST, tmp_path / "core.gds", high)[
        "schematic_error_pct"] == pytest.approx(-20, rel=1e-6)
