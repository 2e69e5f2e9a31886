import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import schematic
from draw import LAYER, Sheet, snap


# rows
GAP = 0.3              # between diffusions of different devices
SHARE = 2.38           # unit pitch where two units share a diffusion
UNIT = 2.68            # activ width of a 2 um unit
LEFT, RIGHT = 0.15, 2.53
BOTTOM_ROW = 2.0       # nmos row activ
RESISTOR_X = 0.4
PMOS_X = 2.5
EN_X, ENB_X = 0.35, 0.85
LOW, HIGH = 0.87, 1.42  # bottom band wiring levels

top = gdstk.Cell("bias")
sheet = Sheet(top)
rect, square, label = sheet.rect, sheet.square, sheet.label


def place(cell, x, y, rotation=0.0):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


def contact(x, y):
    square("cont", x, y, 0.08)


def via1(x, y, across=False, wide=False):
    """Via1 with its Metal1 pad on a 0.16 um strip: long side along the strip unless across, wide for a lone pad."""
    square("via1", x, y, 0.095)
    if across:
        rect("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        half = 0.19 if wide else 0.105
        rect("m1", x - half, y - 0.145, x + half, y + 0.145)


def via2(x, y):
    square("via2", x, y, 0.095)


def hline(layer, x0, x1, y, half=0.1):
    rect(layer, min(x0, x1) - 0.145, y - half, max(x0, x1) + 0.145, y + half)


def vline(layer, x, y0, y1, half=0.1):
    rect(layer, x - half, min(y0, y1) - 0.145, x + half, max(y0, y1) + 0.145)


def m2_pad(x, y, dx, dy):
    """A lone Metal2 pad under a stacked via: 0.2 x 0.72 um, the minimum area, stretched towards (dx, dy)."""
    x0, x1 = (x - 0.145, x + 0.575) if dx > 0 else (x - 0.575, x + 0.145) if dx < 0 else (x - 0.1, x + 0.1)
    y0, y1 = (y - 0.145, y + 0.575) if dy > 0 else (y - 0.575, y + 0.145) if dy < 0 else (y - 0.1, y + 0.1)
    rect("m2", x0, y0, x1, y1)


_, devices = schematic.read("circuits/bias.spice", "bias")
library = gdstk.read_gds("build/layout/pcells_bias.gds")
pcells = {cell.name: cell for cell in library.cells}


def cell_of(name):
    device = devices[name]
    params = device["params"]
    w, l = schematic.microns(params["w"]), schematic.microns(params["l"])
    if device["model"] == "rppd":
        return pcells[schematic.res_cell("rppd", w, l, int(params.get("b", "0")))]
    return pcells[schematic.mos_cell(device["model"], w, l, int(params.get("ng", "1")))]


def width(name):
    return schematic.microns(devices[name]["params"]["w"])


# both rows are built from one unit each: XMN2 and XMO1 are four of them
nmos_unit, pmos_unit, resistor = cell_of("XMN1"), cell_of("XMP1"), cell_of("XR")
assert width("XMN2") == 4 * width("XMN1") and cell_of("XMYN") is nmos_unit
assert width("XMO1") == 4 * width("XMP1") and cell_of("XMO2") is pmos_unit

# nmos row: dummy, k = 4 pair as BB A BB, dummy sharing its source with XMYN
ROW_PLAN = [("D", "VSS", "VSS"), ("B", "NR", "PG"), ("B", "PG", "NR"), ("A", "VSS", "NG"), ("B", "NR", "PG"),
            ("B", "PG", "NR"), ("D", "VSS", "VSS"), ("Y", "VSS", "Y")]
units, x = [], RESISTOR_X + resistor.bounding_box()[1][0] + 0.45
for index, (kind, left, right) in enumerate(ROW_PLAN):
    if index:
        shared = ROW_PLAN[index - 1][2] == left
        x += SHARE if shared else UNIT + GAP
    units.append(dict(kind=kind, x=x, left=left, right=right))
row_top = BOTTOM_ROW + 16.0
width_total = units[-1]["x"] + UNIT
for unit in units:
    place(nmos_unit, unit["x"], BOTTOM_ROW)

# channel between the rows: gate bars of both mirrors
ng_poly, ng_m1 = (row_top + 0.12, row_top + 0.44), (row_top + 0.18, row_top + 0.39)
pg_poly, pg_m1 = (row_top + 0.62, row_top + 0.94), (row_top + 0.68, row_top + 0.89)
ng_y, pg_y = sum(ng_m1) / 2, sum(pg_m1) / 2
pmos_y = row_top + 1.07
well_y = row_top + 0.5

# nmos gates: the pair on one poly bar, dummies tied to their own column
gated = [u for u in units if u["kind"] in "AB"]
rect("poly", gated[0]["x"] + 0.34, ng_poly[0], gated[-1]["x"] + 2.34, ng_poly[1])
rect("m1", gated[0]["x"] + 0.3, ng_m1[0], gated[-1]["x"] + 2.38, ng_m1[1])
for unit in units:
    gx = unit["x"] + 1.34
    if unit["kind"] not in "AB":
        rect("poly", unit["x"] + 0.34, row_top, unit["x"] + 2.34, ng_poly[1])
    for dx in (-0.6, 0.0, 0.6):
        contact(gx + dx, ng_y)
    if unit["kind"] == "D":
        column = unit["x"] + (LEFT if unit is units[0] else RIGHT)
        rect("m1", min(column, gx - 0.6) - 0.13, ng_m1[0], max(column, gx + 0.6) + 0.13, ng_m1[1])
        rect("m1", column - 0.08, row_top, column + 0.08, ng_m1[1])
yn = units[-1]
rect("m1", yn["x"] + 0.55, ng_m1[0], yn["x"] + 2.13, ng_m1[1])
via1(yn["x"] + 1.34, ng_y, across=True)
via1(gated[-1]["x"] + 1.9, ng_y, across=True)
hline("m2", gated[-1]["x"] + 1.9, yn["x"] + 1.34, ng_y)

# nmos columns
columns = {}
for unit in units:
    for side, net in ((LEFT, unit["left"]), (RIGHT, unit["right"])):
        columns.setdefault(net, set()).add(round(unit["x"] + side, 3))
ng_column = max(columns["NG"])
rect("m1", ng_column - 0.08, row_top - 0.01, ng_column + 0.08, ng_m1[1])

# resistor beside the pair, both heads at the bottom (an even number of stripes)
resistor_y = BOTTOM_ROW + 0.5
place(resistor, RESISTOR_X, resistor_y)
heads = sorted(p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == LAYER["m1"])
nr_head, nf_head = ((RESISTOR_X + (a[0] + b[0]) / 2, resistor_y + (a[1] + b[1]) / 2) for a, b in (heads[0], heads[-1]))

# nmos buses: NR low, VSS above it
nr_y, vss_y = nr_head[1], BOTTOM_ROW + 1.0
for cx in columns["NR"]:
    via1(cx, nr_y)
square("via1", *nr_head, 0.095)
hline("m2", nr_head[0], max(columns["NR"]), nr_y)
for cx in columns["VSS"]:
    via1(cx, vss_y)
hline("m2", min(columns["VSS"]), max(columns["VSS"]), vss_y)

# pmos row: five pairs sharing their sources, mirror in the middle, 4:1:1 outputs around it
PAIRS = [("DUM", "O1"), ("O2", "P1"), ("O1", "O1"), ("P2", "O3"), ("O1", "DUM")]
DRAIN = {"O1": "IB_CMP", "O2": "IB_OTAP", "O3": "IB_OTAN", "P1": "NG", "P2": "PG", "DUM": "VDD"}
pmos_units, pmos_columns = [], {}
for k, pair in enumerate(PAIRS):
    px = PMOS_X + k * (UNIT + SHARE + GAP)
    for j, kind in enumerate(pair):
        ux = px + j * SHARE
        place(pmos_unit, ux, pmos_y)
        pmos_units.append(dict(kind=kind, x=ux))
        drain = ux + (LEFT if j == 0 else RIGHT)
        pmos_columns.setdefault(DRAIN[kind], set()).add(round(drain, 3))
    pmos_columns.setdefault("VDD", set()).add(round(px + RIGHT, 3))

# pmos gates: one poly bar under the active units, dummies tied to VDD
active = [u for u in pmos_units if u["kind"] != "DUM"]
rect("poly", active[0]["x"] + 0.34, pg_poly[0], active[-1]["x"] + 2.34, pg_poly[1])
rect("m1", active[0]["x"] + 0.3, pg_m1[0], active[-1]["x"] + 2.38, pg_m1[1])
for unit in pmos_units:
    gx = unit["x"] + 1.34
    for dx in (-0.6, 0.0, 0.6):
        contact(gx + dx, pg_y)
    if unit["kind"] == "DUM":
        rect("poly", unit["x"] + 0.34, pg_poly[0], unit["x"] + 2.34, pmos_y)
        column = unit["x"] + (LEFT if unit is pmos_units[0] else RIGHT)
        rect("m1", min(column, gx - 0.6) - 0.13, pg_m1[0], max(column, gx + 0.6) + 0.13, pg_m1[1])
        rect("m1", column - 0.08, pg_m1[0], column + 0.08, pmos_y + 0.01)
pg_column = min(pmos_columns["PG"])
rect("m1", pg_column - 0.08, pg_m1[0], pg_column + 0.08, pmos_y + 0.01)

# mirror links across the channel: pair drains up to PG, the mirror's NG drain down
for cx in columns["PG"]:
    via1(cx, row_top - 0.3)
    square("via1", cx, pg_y, 0.095)
    vline("m2", cx, row_top - 0.3, pg_y)
ng_drain = min(pmos_columns["NG"])
via1(ng_drain, pmos_y + 0.15)
square("via1", ng_drain, ng_y, 0.095)
vline("m2", ng_drain, ng_y, pmos_y + 0.15)

# output buses out to the right edge
bus_y = {"IB_CMP": pmos_y + 0.7, "IB_OTAP": pmos_y + 1.3, "IB_OTAN": pmos_y + 1.9}
for net, y in bus_y.items():
    for cx in pmos_columns[net]:
        via1(cx, y)
    rect("m2", min(pmos_columns[net]) - 0.145, y - 0.1, width_total, y + 0.1)
    label("m2", net, width_total - 0.1, y)

# enable devices left of the pmos row: XMIP under XMEN on one gate
enable_x = 1.3
place(cell_of("XMIP"), enable_x, pmos_y)
place(cell_of("XMEN"), enable_x, pmos_y + 1.1)
rect("psd", enable_x + 0.9, pmos_y - 0.3, PMOS_X, pmos_y + 2.4)
rect("poly", enable_x + 0.34, pmos_y + 0.5, enable_x + 0.47, pmos_y + 1.1)
en_y = pmos_y + 0.8
rect("poly", enable_x - 0.42, en_y - 0.15, enable_x + 0.47, en_y + 0.15)
contact(enable_x - 0.27, en_y)
rect("m1", EN_X - 0.145, en_y - 0.105, enable_x - 0.14, en_y + 0.105)
via1(EN_X, en_y, across=True)
via2(EN_X, en_y)
m2_pad(EN_X, en_y, 0, 1)
enb_y = pmos_y + 0.25
via1(enable_x + 0.66, enb_y)
hline("m2", ENB_X, enable_x + 0.66, enb_y)
via2(ENB_X, enb_y)
pg_bus_y = pmos_y + 2.5
rect("m1", enable_x + 0.58, pmos_y + 2.0, enable_x + 0.74, pg_bus_y)
via1(enable_x + 0.66, pg_bus_y)
via1(pg_column, pg_bus_y)
hline("m2", enable_x + 0.66, pg_column, pg_bus_y)

# start-up pull-up above the pmos row, source on the first VDD column
pullup_y = pmos_y + 4.465
pullup_x = PMOS_X
place(cell_of("XMYP"), pullup_x, pullup_y)
tab_x, tab_y = pullup_x + 1.3, pullup_y + 0.58
rect("poly", tab_x - 0.15, pullup_y + 0.4, tab_x + 0.15, tab_y + 0.15)
contact(tab_x, tab_y)
via1(tab_x, tab_y + 0.01, wide=True)
hline("m2", ENB_X, tab_x, tab_y + 0.01)
via2(ENB_X, tab_y + 0.01)
y_drain = (pullup_x + 20.59, pullup_y + 0.15)
via1(*y_drain, wide=True)

# ties: substrate along the bottom, well along the top
ntap_y = pullup_y + 1.085
top_y = ntap_y + 0.3 + 0.28
for y0, well in ((0.06, False), (ntap_y, True)):
    x0, x1 = 0.3, width_total - 0.3
    rect("activ", x0, y0, x1, y0 + 0.3)
    rect("m1", x0, y0, x1, y0 + 0.3)
    if not well:
        rect("psd", x0 - 0.1, 0.0, x1 + 0.1, y0 + 0.34)
    cx = x0 + 0.12
    while cx + 0.16 <= x1 - 0.12 + 1e-9:
        rect("cont", cx, y0 + 0.07, cx + 0.16, y0 + 0.23)
        cx += 0.36
rect("nwell", 0.0, well_y, width_total, top_y)
label("m1", "VSS", 0.5, 0.21)
label("m1", "VDD", 0.5, ntap_y + 0.15)

# VDD columns up to the well tie
for cx in pmos_columns["VDD"] | {round(enable_x + LEFT, 3)}:
    rect("m1", cx - 0.08, pmos_y, cx + 0.08, ntap_y + 0.01)

# bottom band: XMIN, the footer XMF on its side, XMYD, and the injector XMS under the pair
band_y = 0.72
inverter_x = 1.3
place(cell_of("XMIN"), inverter_x, band_y)
footer_x = inverter_x + 1.4
place(cell_of("XMF"), footer_x, band_y + 0.81, rotation=-math.pi / 2)
hold_x = footer_x + 10.6
place(cell_of("XMYD"), hold_x, band_y)
injector_x = ng_column - LEFT
place(cell_of("XMS"), injector_x, band_y)


def small_gate(x):
    """Gate contact above a 0.13 um finger at x, with a via1 at HIGH."""
    rect("poly", x - 0.15, band_y + 0.43, x + 0.15, band_y + 0.73)
    contact(x, band_y + 0.58)
    rect("m1", x - 0.13, band_y + 0.5, x + 0.13, HIGH + 0.16)
    square("via1", x, HIGH, 0.095)


# XMIN: drain ENB on the left, source to VSS
small_gate(inverter_x + 0.405)
rect("m1", inverter_x + 0.58, 0.3, inverter_x + 0.74, band_y + 0.3)
via1(inverter_x + LEFT, LOW)
rect("m1", inverter_x + LEFT - 0.105, band_y - 0.15, inverter_x + LEFT + 0.105, band_y + 0.3)
m2_pad(inverter_x + LEFT, LOW, 1, 0)
via2(inverter_x + LEFT, LOW)
hline("m3", ENB_X, inverter_x + LEFT, LOW)

# XMF: gate at its left end, source strip to VSS, drain strip to the resistor
rect("poly", footer_x - 0.45, band_y + 0.255, footer_x - 0.07, band_y + 0.555)
contact(footer_x - 0.3, band_y + 0.405)
rect("m1", footer_x - 0.405, band_y + 0.275, footer_x - 0.195, HIGH + 0.145)
square("via1", footer_x - 0.3, HIGH, 0.095)
hline("m2", EN_X, footer_x - 0.3, HIGH)
via2(EN_X, HIGH)
for sx in (footer_x + 0.5, footer_x + 3.5, footer_x + 6.5, footer_x + 9.5):
    rect("m1", sx - 0.1, 0.3, sx + 0.1, band_y + 0.23)
rect("m1", nf_head[0] - 0.08, band_y + 0.58, nf_head[0] + 0.08, nf_head[1])

# XMYD: source to VSS, drain Y, gate ENB
small_gate(hold_x + 0.405)
rect("m1", hold_x + 0.07, 0.3, hold_x + 0.23, band_y + 0.3)
via2(hold_x + 0.405, HIGH)
m2_pad(hold_x + 0.405, HIGH, -1, 0)
hline("m3", ENB_X, hold_x + 0.405, HIGH)
via1(hold_x + 0.66, LOW)
rect("m1", hold_x + 0.66 - 0.105, band_y - 0.15, hold_x + 0.66 + 0.105, band_y + 0.3)
m2_pad(hold_x + 0.66, LOW, 1, 0)
via2(hold_x + 0.66, LOW)

# XMS: source up to NG, drain jogs over to the right PG column, gate Y
pg_low = max(columns["PG"])
rect("m1", injector_x + 0.07, band_y, injector_x + 0.23, BOTTOM_ROW + 0.01)
jog_y = BOTTOM_ROW - 0.35
rect("m1", injector_x + 1.45, band_y + 0.3, injector_x + 1.61, jog_y + 0.16)
rect("m1", injector_x + 1.45, jog_y, pg_low + 0.08, jog_y + 0.16)
rect("m1", pg_low - 0.08, jog_y, pg_low + 0.08, BOTTOM_ROW + 0.01)
gate_x = injector_x + 0.63
rect("poly", gate_x - 0.15, band_y + 0.5, gate_x + 0.15, band_y + 0.87)
contact(gate_x, band_y + 0.72)
gate_via = band_y + 0.8
rect("m1", gate_x - 0.13, band_y + 0.64, gate_x + 0.13, band_y + 1.0)
square("via1", gate_x, gate_via, 0.095)
via2(gate_x, gate_via)
m2_pad(gate_x, gate_via, -1, 0)
vline("m3", gate_x, LOW, gate_via)

# VSS down from the right end of the bus to the substrate tie
for cx in sorted(columns["VSS"])[-2:]:
    square("via1", cx, 0.21, 0.095)
    vline("m2", cx, 0.21, vss_y)

# Y: the bottom band line, up the right edge to the pull-up's drain and the XMYN drain column
y_x = max(columns["Y"])
hline("m3", hold_x + 0.66, y_x, LOW)
vline("m3", y_x, LOW, y_drain[1])
hline("m2", y_drain[0], y_x, y_drain[1])
via2(y_x, y_drain[1])
via1(y_x, BOTTOM_ROW + 8.0)
m2_pad(y_x, BOTTOM_ROW + 8.0, 0, 1)
via2(y_x, BOTTOM_ROW + 8.0)

# enable lines up the left edge
vline("m3", EN_X, HIGH, en_y)
vline("m3", ENB_X, LOW, tab_y + 0.01)
label("m3", "EN", EN_X, 5.0)
label("m1", "PG", pg_column, pg_y)
label("m1", "NG", ng_column, ng_y)

out = gdstk.Library("bias", unit=1e-6, precision=1e-9)
out.add(top, *top.dependencies(True))
Path("build/layout").mkdir(parents=True, exist_ok=True)
out.write_gds("build/layout/bias.gds")
print(f"bias: {width_total:.2f} x {top_y:.2f} um, {width_total * top_y:.0f} um2")
