# Zebline core layout

import pathlib
import sys

import gdstk

# GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
TEXT = {MET1: (68, 5)}

# Rules and drawing sizes (um)
GRID = 0.005
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
CONTACT_ROW = 0.29
GATE_GAP = 0.21
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.3
PAD_ZONE = 0.7
PAD = 0.535
TAP_WIDTH = 0.5
WIRE = 0.4
DROP = 0.32
DROP_SPACE = 0.14

library = gdstk.Library("zebline", unit=1e-6, precision=1e-9)
top = library.new_cell("zebline_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(name, layer, x, y):
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def spread(start, stop, size, pitch, margin):
    count = int((stop - start - 2 * margin - size) / pitch + 1e-6) + 1
    first = snap(start + (stop - start - size - (count - 1) * pitch) / 2)
    return [first + k * pitch for k in range(count)]


def middle(span):
    return (span[0] + span[1]) / 2


# Devices

def contacts(x0, y0, x1, y1, metal=True):
    along_x = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    centre = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    cuts = spread(start, stop, CONTACT, CONTACT_PITCH, 0.06)

    # Keep short li and met1 strips above their minimum areas
    low, high = cuts[0] - 0.08, cuts[-1] + CONTACT + 0.08
    if high - low < 0.4:
        low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
    strips = [(LI, low, high, 0.085)]
    plugs = spread(low, high, CONTACT, MCON_PITCH, 0.0) if metal else []
    if metal:
        strips.append((MET1, min(low, plugs[0] - 0.06), max(high, plugs[-1] + CONTACT + 0.06), 0.115))

    for layer, a, b, half in strips:
        if along_x:
            box(layer, a, centre - half, b, centre + half)
        else:
            box(layer, centre - half, a, centre + half, b)
    for layer, positions in ((LICON, cuts), (MCON, plugs)):
        for p in positions:
            if along_x:
                box(layer, p, centre - 0.085, p + CONTACT, centre + 0.085)
            else:
                box(layer, centre - 0.085, p, centre + 0.085, p + CONTACT)


def mos(x, y, width, stack, kind):
    """One diffusion, drawn upwards from a stack such as "c g20 n g20 o g4 c".

    c is a contacted row, o an open one, n a bare gap between two gates and gL a gate of length L.
    Returns the centres of the rows and the spans of the gates."""
    rows, gates, height = [], [], y
    for part in stack.split():
        if part in ("c", "o"):
            if part == "c":
                contacts(x, height, x + width, height + CONTACT_ROW)
            rows.append(height + CONTACT_ROW / 2)
            height += CONTACT_ROW
        elif part == "n":
            height += GATE_GAP
        else:
            length = float(part[1:])
            box(POLY, x - PAD_ZONE, height, x + width + ENDCAP, height + length)
            gates.append((height, height + length))
            height += length
    box(DIFF, x, y, x + width, height)
    box(NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, height + IMPLANT)
    return rows, gates


def gate_bar(x, gates):
    box(POLY, x - PAD_ZONE, gates[0][0], x - PAD_ZONE + 0.33, gates[-1][1])


def poly_contact(x, y):
    square(POLY, x, y, 0.165)
    square(NPC, x, y, 0.185)
    square(LICON, x, y, 0.085)
    square(LI, x, y, 0.165)
    square(MCON, x, y, 0.085)
    square(MET1, x, y, 0.16)


def via(x, y):
    square(VIA, x, y, 0.075)
    square(MET1, x, y, 0.16)
    square(MET2, x, y, 0.16)


def mcon(x, y):
    square(MCON, x, y, 0.085)
    square(LI, x, y, 0.165)
    square(MET1, x, y, 0.16)


def tap(x0, y0, x1, y1, kind, metal=False):
    box(TAP, x0, y0, x1, y1)
    box(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    contacts(x0, y0, x1, y1, metal)


def tap_column(x, y0, y1):
    # Stand on the bottom tap row, with the li joined to the row's
    tap(x, y0 + 0.5, x + TAP_WIDTH, y1, "p")
    box(TAP, x, y0, x + TAP_WIDTH, y0 + 0.5)
    box(LI, x + TAP_WIDTH / 2 - 0.085, y0 + 0.25, x + TAP_WIDTH / 2 + 0.085, y0 + 0.7)


def tie(x0, x1, y):
    box(LI, x0, y - 0.085, x1, y + 0.085)


def resistor(x, y, length):
    """res_high_po of width 0.35 along x; returns the centres of its two heads."""
    box(POLY, x - 2.08, y - 0.175, x + length + 2.08, y + 0.175)
    box(POLYRES, x, y - 0.175, x + length, y + 0.175)
    box(PSDM, x - 2.19, y - 0.285, x + length + 2.19, y + 0.285)
    box(NPC, x - 2.175, y - 0.27, x + length + 2.175, y + 0.27)
    box(RPM, x - 2.28, y - 0.635, x + length + 2.28, y + 0.635)
    for start in (x - 2.0, x + length):
        box(LICON, start, y - 0.095, start + 2.0, y + 0.095)
        box(LI, start - 0.08, y - 0.175, start + 2.08, y + 0.175)
        box(MET1, start - 0.055, y - 0.125, start + 2.05, y + 0.125)
        for k in range(6):
            box(MCON, start + 0.01 + k * 0.36, y - 0.085, start + 0.18 + k * 0.36, y + 0.085)
    return (x - 1.0, y), (x + length + 1.0, y)


# Wires: met1 runs along x, met2 along y

bus_y = {}
bus_x = {}
drops = []


def clear(xa, la, ha, xb, lb, hb):
    room = DROP + DROP_SPACE
    return abs(xa - xb) >= room or la > hb + room or lb > ha + room


def drop(net, x, y, to=None, vias=()):
    """Vertical met2 from a met1 point to the net's bus, or to the height given.

    A range (low, high) for x takes the first free place in it."""
    end = bus_y[net] if to is None else to
    low, high = min(y, end), max(y, end)
    if isinstance(x, tuple):
        start, stop = x
        x = start
        while not all(clear(x, low, high, *other[:3]) for other in drops):
            x = snap(x + 0.05)
            if x > stop:
                raise SystemExit(f"no room for the {net} drop between x = {start} and {stop}")
    box(MET2, x - DROP / 2, low - DROP / 2, x + DROP / 2, high + DROP / 2)
    for point in (y, end, *vias):
        via(x, point)
    drops.append((x, low, high, net))
    if to is None:
        bus_x.setdefault(net, []).append(x)


def hline(y, x0, x1):
    box(MET1, x0, y - WIRE / 2, x1, y + WIRE / 2)


def check_drops():
    for i, (xa, la, ha, na) in enumerate(drops):
        for xb, lb, hb, nb in drops[i + 1:]:
            if not clear(xa, la, ha, xb, lb, hb) and not (na == nb and xa == xb):
                raise SystemExit(f"met2 of {na} at x = {xa} meets {nb} at x = {xb}")


# Channel buses between the array and the n-well, lowest first
for k, net in enumerate("iref ibias drain_3 drain_2 drain_1 drain_0 drain_u pgate "
                        "ncas ncas_range rng_qn vint".split()):
    bus_y[net] = 46.0 + 0.8 * k

# Mirror array
# Kinds: D dummy, RA fixed and RB range B reference, U and G0 to G3 array groups,
# IA and IB ibias leg units for both ranges and for range B only, P the plain unit of the ncas leg.
PITCH = 3.8
LINE_Y = {"gate": 8.0, "iref": 12.0, "vss": 30.0}
CASCODE_Y = {"ncas": 41.6, "ncas_range": 42.8, "vss": 44.0}
ORDER = ("D D RB IB P RB G3 RB G2 RA G3 RB G1 RB G3 RB G2 RA G3 G0 U "
         "IA G3 RA G2 RB G3 RB G1 RB G3 RA G2 RB G3 RB IB IB RB D D").split()
KINDS = {
    "D": ("vss", "vss", "vss"),
    "RA": ("iref", "ncas", "iref"),
    "RB": ("iref", "ncas_range", "iref"),
    "U": ("gate", "ncas", "drain_u"),
    "G0": ("gate", "ncas", "drain_0"),
    "G1": ("gate", "ncas", "drain_1"),
    "G2": ("gate", "ncas", "drain_2"),
    "G3": ("gate", "ncas", "drain_3"),
    "IA": ("iref", "ncas", "ibias"),
    "IB": ("iref", "ncas_range", "ibias"),
    "P": ("iref", None, "pgate"),
}
array_right = len(ORDER) * PITCH
print(f"placing {len(ORDER)} array columns at a {PITCH} um pitch")

# Draw each unit: two L = 20 halves and the cascode in one diffusion
for column, kind in enumerate(ORDER):
    x = column * PITCH
    gate_net, cascode_net, drain_net = KINDS[kind]
    dummy = kind == "D"
    if cascode_net:
        stack = "c g20 n g20 c g4 c" if dummy else "c g20 n g20 o g4 c"
    else:
        stack = "c g20 n g20 c"
    rows, gates = mos(x, 0.0, 1.8, stack, "n")
    gate_bar(x, gates[:2])
    poly_contact(x - PAD, LINE_Y[gate_net])
    if cascode_net:
        poly_contact(x - PAD, CASCODE_Y[cascode_net])

    # Tie the source, and every row of a dummy, to the tap on the right
    for row in rows if dummy else rows[:1]:
        tie(x + 1.7, x + 2.585, row)
    if not dummy:
        drop(drain_net, x + 0.9, rows[-1])

# Put a substrate tap beside every column
for x in [-1.55] + [column * PITCH + 2.25 for column in range(len(ORDER))]:
    tap_column(x, -1.4, 45.08)
    for y in (LINE_Y["vss"], CASCODE_Y["vss"]):
        mcon(x + TAP_WIDTH / 2, y)

# Run the gate and cascode lines over the array
for y in (*LINE_Y.values(), *CASCODE_Y.values()):
    hline(y, -2.0, array_right + 3.2)
label("gate", MET1, -1.0, LINE_Y["gate"])
drop("iref", array_right + 0.5, LINE_Y["iref"])
drop("ncas", array_right + 1.4, CASCODE_Y["ncas"])
drop("ncas_range", array_right + 2.3, CASCODE_Y["ncas_range"])

# Place the gate filter below the array, iref to gate_1 to gate
print("placing the gate filter, the ncas leg and the range switches")
filter_in, filter_mid = resistor(0.0, -4.0, 120.0)
filter_out, filter_mid_2 = resistor(0.0, -7.0, 120.0)
drop("iref", filter_in[0] + 0.4, filter_in[1], to=LINE_Y["iref"])
drop("gate", filter_out[0] - 0.6, filter_out[1], to=LINE_Y["gate"])
drop("gate_1", filter_mid[0], filter_mid[1], to=filter_mid_2[1])

# Place the ncas diode stack right of the array
diode_x = array_right + 4.5
rows, gates = mos(diode_x, 0.0, 0.5, "c g20 c", "n")
poly_contact(diode_x - PAD, 10.0)
drop("ncas", diode_x - PAD, 10.0)
drop("ncas", diode_x + 0.25, rows[0])
stack_y = rows[1]
rows, gates = mos(diode_x + 3.0, 0.0, 1.0, "c g20 c", "n")
poly_contact(diode_x + 3.0 - PAD, 10.0)
drop("ncas", diode_x + 3.0 - PAD, 10.0)
tie(diode_x + 3.9, diode_x + 4.785, rows[0])
hline(stack_y, diode_x, diode_x + 4.0)

# Place the range switch nfets beside it
switch_x = diode_x + 6.5
rows, gates = mos(switch_x, 25.0, 1.0, "c g0.15 c", "n")
poly_contact(switch_x - PAD, middle(gates[0]))
label("rng_q", MET1, switch_x - PAD, middle(gates[0]))
drop("ncas", switch_x + 0.2, rows[0])
drop("ncas_range", switch_x + 0.8, rows[1])
rows, gates = mos(switch_x, 28.0, 1.0, "c g0.5 c", "n")
poly_contact(switch_x - PAD, middle(gates[0]))
drop("rng_qn", switch_x - PAD, middle(gates[0]))
drop("ncas_range", switch_x + 0.8, rows[0])
tie(switch_x + 0.9, switch_x + 2.335, rows[1])

# Tap them, and join every tap by the bottom row
for x in (diode_x + 1.25, diode_x + 4.45, switch_x + 2.0):
    tap_column(x, -1.4, 45.08)
tap(-1.55, -1.4, switch_x + 2.5, -0.9, "p", metal=True)
label("vss", MET1, 2.0, -1.15)

# N-well with its vdd tap rails
print("placing the steering switches, the range switch pfet and the ncas mirror in the n-well")
WELL_Y, ROW_A, ROW_B = 56.0, 57.5, 60.5
RAIL_Y = (56.4, 59.4, 70.0)
well_right = 136.0
for y in RAIL_Y:
    tap(-1.0, y, well_right - WELL, y + TAP_WIDTH, "n", metal=True)
box(NWELL, -1.5, WELL_Y, well_right, RAIL_Y[-1] + TAP_WIDTH + WELL + 0.2)
rail = [y + TAP_WIDTH / 2 for y in RAIL_Y]
drop("vdd", well_right - 1.0, rail[0], to=rail[2], vias=(rail[1],))
label("vdd", MET1, well_right - 3.0, rail[2])

# Place the on-switches, two fingers each with vint in the middle
for group, x, finger in (("3", 1.0, 60.0), ("2", 63.0, 30.0), ("1", 95.0, 15.0),
                         ("0", 112.0, 7.5), ("u", 121.5, 7.5)):
    rows, gates = mos(x, ROW_A, finger, "c g0.2 c g0.2 c", "p")
    gate_bar(x, gates)
    poly_contact(x - PAD, rows[1])
    label(f"ion_n_{group}", MET1, x - PAD, rows[1])
    drop(f"drain_{group}", (x + 0.5, x + finger - 0.5), rows[2], vias=(rows[0],))
    drop("vint", (x + 0.5, x + finger - 0.5), rows[1])

# Place each balance switch with its dump switch, gates joined in poly
for group, x, width, dump_x, dump_width in (("3", 1.0, 30.0, 33.0, 8.0), ("2", 43.0, 15.0, 60.0, 4.0),
                                            ("1", 66.0, 7.5, 75.5, 2.0), ("0", 79.5, 3.75, 85.25, 1.0),
                                            ("u", 88.25, 3.75, 94.0, 1.0)):
    rows, gates = mos(x, ROW_B, width, "c g1 c", "p")
    poly_contact(x - PAD, middle(gates[0]))
    label(f"dmp_n_{group}", MET1, x - PAD, middle(gates[0]))
    drop("vint", (x + 0.5, x + width - 0.5), rows[1], vias=(rows[0],))
    dump_rows, dump_gates = mos(dump_x, ROW_B, dump_width, "c g0.5 c", "p")
    box(POLY, x + width, dump_gates[0][0], dump_x, dump_gates[0][1])
    drop(f"drain_{group}", (dump_x + 0.2, dump_x + dump_width - 0.2), dump_rows[0])
    drop("vdd", (dump_x + 0.2, dump_x + dump_width - 0.2), dump_rows[1], to=rail[2])

# Place the ncas mirror pair around its shared vdd row
mirror_x = 97.0
rows, gates = mos(mirror_x, ROW_B, 2.0, "c g4 c g4 c", "p")
gate_bar(mirror_x, gates)
poly_contact(mirror_x - PAD, gates[0][1])
drop("pgate", mirror_x - PAD, gates[0][1])
drop("pgate", mirror_x + 0.3, rows[0])
drop("vdd", mirror_x + 1.0, rows[1], to=rail[2])
drop("ncas", mirror_x + 1.7, rows[2])

# Place the range switch pfet
range_x = 101.0
rows, gates = mos(range_x, ROW_B, 1.0, "c g0.15 c", "p")
poly_contact(range_x - PAD, middle(gates[0]))
drop("rng_qn", range_x - PAD, middle(gates[0]))
drop("ncas", range_x + 0.2, rows[0])
drop("ncas_range", range_x + 0.8, rows[1])

# Draw each channel bus over the span of its drops
for net, xs in bus_x.items():
    hline(bus_y[net], min(xs) - 0.3, max(xs) + 0.3)
for net in ("iref", "ibias", "vint", "ncas", "rng_qn"):
    label(net, MET1, min(bus_x[net]), bus_y[net])
check_drops()

path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/zebline_core.gds")
path.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(path)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"wrote {path}: {len(top.polygons)} shapes, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
