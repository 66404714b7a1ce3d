# Junction area on vint

import os
import re
from pathlib import Path

import klayout.db as db

from zebline import bench
from zebline.model import logical_lines, subckt_text

CELL = "zebline_core"
NET = "vint"
GDS = Path("build/gds/zebline_core.gds")
SCHEMATIC = Path("cells/zebline_core.spice")

# GDS layers of the kit
LAYERS = {"diff": (65, 20), "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20)}
MET1_TEXT = (68, 5)

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def netlist_area(text, net=NET, cell=CELL):
    """Junction area (um2) and perimeter (um) that the MOS terminals on net carry in a netlist.

    Each drain on net adds ad and pd, and each source on net adds as and ps.
    """
    area = perimeter = 0.0
    devices = 0
    for line in logical_lines(subckt_text(text, cell))[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "xXmM" or not any(MOS.fullmatch(w) for w in words):
            continue
        nodes = words[1:5]
        if len(nodes) < 4 or any("=" in node for node in nodes):
            raise ValueError(f"unreadable device line {line.strip()[:80]!r}")
        values = {}
        for name, value in PARAMETER.findall(line):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise ValueError(f"{words[0]} has {name} = {value!r}, not a number") from None
        for node, area_key, perimeter_key in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            if node != net:
                continue
            if area_key not in values or perimeter_key not in values:
                raise ValueError(f"{words[0]} gives no {area_key} or {perimeter_key}")
            area += values[area_key]
            perimeter += values[perimeter_key]
            devices += 1
    if devices == 0:
        raise ValueError(f"no MOS terminal of {cell} lies on {net}")
    return area, perimeter


def drawn_area(gds, net=NET):
    """Area (um2) and perimeter (um) of the source and drain diffusion that the drawing joins to net."""
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"layout {gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} holds {len(tops)} top cells, not one")

    # build the wiring from diffusion to met2
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    regions = {name: extractor.make_layer(layout.layer(*number), name)
               for name, number in LAYERS.items()}
    labels = extractor.make_text_layer(layout.layer(*MET1_TEXT), "met1_text")
    diffusion = regions["diff"] & (regions["psdm"] + regions["nsdm"])
    junction = diffusion - regions["poly"]
    extractor.register(junction, "junction")
    chain = [junction, regions["licon"], regions["li"], regions["mcon"], regions["met1"],
             regions["via"], regions["met2"]]
    for layer in chain:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(regions["met1"], labels)
    extractor.extract_netlist()

    # sum the junction shapes of the labelled net
    circuit = extractor.netlist().circuit_by_name(tops[0].name)
    found = circuit.net_by_name(net) if circuit else None
    if found is None:
        raise ValueError(f"{gds} has no net labelled {net}")
    shapes = extractor.shapes_of_net(found, junction, True)
    if shapes.is_empty():
        raise ValueError(f"no diffusion of {gds} lies on {net}")
    scale = layout.dbu
    return shapes.area() * scale * scale, shapes.perimeter() * scale


def figures(extracted_text, gds, schematic_text):
    """The bench's figures from an extracted netlist, a drawing and a schematic."""
    extracted, extracted_perimeter = netlist_area(extracted_text)
    drawn, drawn_perimeter = drawn_area(gds)
    schematic, _ = netlist_area(schematic_text)
    print(f"{NET}: extracted {extracted:.4g} um2 and {extracted_perimeter:.4g} um, drawn "
          f"{drawn:.4g} um2 and {drawn_perimeter:.4g} um, schematic {schematic:.4g} um2", flush=True)
    return {"drawn_um2": drawn, "extracted_um2": extracted,
            "extracted_ratio": extracted / drawn,
            "schematic_error_pct": 100 * (drawn / schematic - 1)}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise ValueError(f"SIGNOFF_NETLIST names {netlist!r}, which is not a file")

    # compare the extracted netlist with the drawing and the schematic
    for name, value in figures(Path(netlist).read_text(), GDS, SCHEMATIC.read_text()).items():
        bench.report(name, value)


if __name__ == "__main__":
    bench.run(main)
