import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import schematic
from draw import Sheet, snap


# the cell spans x = -HALF..HALF about the mirror axis
HALF = 12.0
TOP_EDGE = 53.0

top = gdstk.Cell("comparator")
sheet = Sheet(top)
rect, square, label, via = sheet.rect, sheet.square, sheet.label, sheet.via
library = gdstk.read_gds("build/layout/pcells_comparator.gds")
pcells = {cell.name: cell for cell in library.cells}
devices = schematic.devices_all("circuits/comparator.spice")


def hline(layer, x0, x1, y, width=0.3):
    rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width=0.3):
    rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def strip_via(x, y):
    """Via1 on a 0.16 um drain or source strip, onto a 0.3 um Metal2 bar."""
    rect("m1", x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    square("via1", x, y, 0.095)


def contact(x, y, up_to=None):
    """A gate contact on a 0.3 um poly bar, with its Metal1 pad and an optional via stack."""
    square("poly", x, y, 0.15)
    square("cont", x, y, 0.08)
    rect("m1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    if up_to:
        square("via1", x, y, 0.095)
        square("m2", x, y, 0.195)
        if up_to != "m2":
            via("m2", up_to, x, y)


def place(name, x, y, rotation=0):
    top.add(gdstk.Reference(pcells[name], (snap(x), snap(y)), rotation=rotation))


def mos(device, x, y):
    """Place a device's PCell with its active's lower left corner at (x, y); returns its strips and gates."""
    params = devices[device]["params"]
    w, l = schematic.microns(params["w"]), schematic.microns(params["l"])
    ng = int(params.get("ng", "1"))
    name = schematic.mos_cell(devices[device]["model"], w, l, ng)
    place(name, x, y)
    cell = pcells[name]
    height = w / ng
    strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4) for p in cell.polygons
                     if (p.layer, p.datatype) == (8, 0)})
    gates = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4) for p in cell.polygons
                    if (p.layer, p.datatype) == (5, 0)})
    return dict(strips=[x + s for s in strips], gates=[x + g for g in gates], l=l, y0=y, y1=y + height)


def gate_bar(device, fingers, side, y, x0=None, x1=None):
    """Join some fingers of a placed device by a 0.3 um poly bar above or below its active."""
    half = device["l"] / 2
    for g in fingers:
        if side == "below":
            rect("poly", g - half, y - 0.15, g + half, device["y0"])
        else:
            rect("poly", g - half, device["y1"], g + half, y + 0.15)
    left = min(fingers) - half if x0 is None else min(x0 - 0.15, min(fingers) - half)
    right = max(fingers) + half if x1 is None else max(x1 + 0.15, max(fingers) + half)
    rect("poly", left, y - 0.15, right, y + 0.15)


def strip_to(device, x, y):
    """Extend a drain or source strip from its active edge to y."""
    edge = device["y1"] if y > device["y1"] else device["y0"]
    rect("m1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))


def tie(kind, x0, x1, y):
    rect("activ", x0, y - 0.2, x1, y + 0.2)
    if kind == "ptap":
        rect("psd", x0 - 0.1, y - 0.3, x1 + 0.1, y + 0.3)
    rect("m1", x0, y - 0.2, x1, y + 0.2)
    cx = x0 + 0.12
    while cx + 0.16 <= x1 - 0.12 + 1e-9:
        rect("cont", cx, y - 0.08, cx + 0.16, y + 0.08)
        cx += 0.36


# substrate ties and the well tie
Y_TIE_BIAS, Y_TIE_LATCH, Y_TIE_SR, Y_NTAP = 0.2, 32.8, 52.6, 46.1
for y in (Y_TIE_BIAS, Y_TIE_LATCH, Y_TIE_SR):
    tie("ptap", -HALF + 0.1, HALF - 0.1, y)
tie("ntap", -HALF + 0.6, HALF - 0.6, Y_NTAP)

# vss straps at both edges
for x in (-11.6, 11.6):
    rect("m4", x - 0.2, Y_TIE_BIAS - 0.2, x + 0.2, Y_TIE_SR + 0.2)
    for y in (Y_TIE_BIAS, Y_TIE_LATCH, Y_TIE_SR):
        via("m1", "m4", x, y)
label("m1", "VSS", -HALF + 0.3, Y_TIE_BIAS)
label("m1", "VDD", -HALF + 1.0, Y_NTAP)

# bias mirror: the diode left of the 1:8 tail source
Y_BIAS = 1.5
tail = mos("comparator_preamp/XMB1", -5.67, Y_BIAS)
diode = mos("comparator_preamp/XMB0", -8.35, Y_BIAS)
gate_bar(diode, diode["gates"] + tail["gates"], "below", 0.9)
for x in diode["strips"][0::2] + tail["strips"][0::2]:
    strip_to(tail, x, Y_TIE_BIAS)
contact(diode["strips"][1], 0.9)
strip_to(diode, diode["strips"][1], 0.9)
label("m1", "IBIAS", diode["strips"][1], 0.9)

# tail node: mirror drains below, pair sources above, on one Metal2 bar
Y_TAIL = 6.0
rect("m2", -7.2, Y_TAIL - 0.4, 7.2, Y_TAIL + 0.4)
for x in tail["strips"][1::2]:
    strip_to(tail, x, Y_TAIL - 0.1)
    strip_via(x, Y_TAIL - 0.25)

# preamp pair: two abutted 8-finger PCells, fingers A A A A B B B B | B B B B A A A A
# A is XM1 (INP, drain PM), B is XM2 (INN, drain PP); the shared middle strip is a source
Y_PAIR = 7.45
left = mos("comparator_preamp/XM1", -7.19, Y_PAIR)
right = mos("comparator_preamp/XM2", -0.15, Y_PAIR)
strips = sorted(set(left["strips"]) | set(right["strips"]))
fingers = left["gates"] + right["gates"]
a_fingers = fingers[0:4] + fingers[12:16]
b_fingers = fingers[4:12]
sources = strips[0::2]
a_drains = [strips[1], strips[3], strips[13], strips[15]]
b_drains = [strips[5], strips[7], strips[9], strips[11]]
pair = dict(l=0.5, y0=Y_PAIR, y1=Y_PAIR + 10.0)
for x in sources:
    strip_to(pair, x, Y_TAIL + 0.1)
    strip_via(x, Y_TAIL + 0.25)

# end dummies: poly stripes at the finger pitch beside the outer source strips
for x in (fingers[0] - 1.0, fingers[-1] + 1.0):
    rect("poly", x - 0.25, Y_PAIR - 0.18, x + 0.25, Y_PAIR + 10.18)

# inputs: INP below the pair on the A fingers, INN above on the B fingers, each out on Metal3
Y_INP, Y_INN = Y_PAIR - 0.6, Y_PAIR + 10.6
gate_bar(pair, a_fingers, "below", Y_INP)
for x in a_drains:
    contact(x, Y_INP, "m3")
hline("m3", -11.0, a_drains[-1], Y_INP, 0.4)
label("m3", "INP", -10.9, Y_INP)
gate_bar(pair, b_fingers, "above", Y_INN)
inn_taps = [strips[6], strips[10]]
for x in inn_taps:
    contact(x, Y_INN, "m3")
hline("m3", inn_taps[0], 11.0, Y_INN, 0.4)
label("m3", "INN", 10.9, Y_INN)

# drains up to PM (A) and PP (B)
Y_PM, Y_PP = Y_PAIR + 11.4, Y_PAIR + 12.0
for x in a_drains:
    strip_to(pair, x, Y_PM + 0.1)
    strip_via(x, Y_PM)
for x in b_drains:
    strip_to(pair, x, Y_PP + 0.1)
    strip_via(x, Y_PP)
hline("m2", a_drains[0], a_drains[-1], Y_PM)
hline("m2", b_drains[0], b_drains[-1], Y_PP)

# PP and PM trunks on Metal3, mirror images about the axis
TRUNK = 2.2
Y_TRUNK_TOP = 34.61
via("m2", "m3", -TRUNK, Y_PP)
via("m2", "m3", TRUNK, Y_PM)
vline("m3", -TRUNK, Y_PP, Y_TRUNK_TOP, 0.4)
vline("m3", TRUNK, Y_PM, Y_TRUNK_TOP, 0.4)
label("m3", "PP", -TRUNK, 27.0)
label("m3", "PM", TRUNK, 27.0)

# load resistors, heads up: dummy, R2 (PP), R1 (PM), dummy
Y_HEAD = 31.1
RES = schematic.res_cell("rppd", 0.5, 10.385, 1)
y_pad = Y_HEAD + 0.28
y_vdd = Y_HEAD + 0.9
for index, cx in enumerate((-3.3, -1.1, 1.1, 3.3)):
    place(RES, cx + 0.59, Y_HEAD, rotation=3.141592653589793)
    heads = (cx - 0.34, cx + 0.34)
    if index in (0, 3):
        hline("m1", heads[0], heads[1], y_pad)
        vline("m1", cx, y_pad, y_vdd, 0.21)
        strip_via(cx, y_vdd)
    else:
        outer, inner = (heads[0], heads[1]) if cx < 0 else (heads[1], heads[0])
        strip_via(outer, y_pad)
        hline("m2", outer, -TRUNK if cx < 0 else TRUNK, y_pad)
        via("m2", "m3", -TRUNK if cx < 0 else TRUNK, y_pad)
        hline("m1", inner, 0.0, y_pad)
vline("m1", 0.0, y_pad, y_vdd, 0.21)
strip_via(0.0, y_vdd)
hline("m2", -3.3, 3.3, y_vdd)
via("m2", "m3", 0.0, y_vdd)
vline("m3", 0.0, y_vdd, Y_NTAP, 0.4)
via("m1", "m3", 0.0, Y_NTAP)

# strongarm: MN3, M1 | tail switch | M2, MN4, mirrored
Y_LATCH = 34.6
mn3 = mos("comparator_latch/XMN3", -6.31, Y_LATCH)
sa1 = mos("comparator_sapair/XM1", -4.52, Y_LATCH)
switch = mos("comparator_sapair/XMT", -0.66, Y_LATCH)
sa2 = mos("comparator_sapair/XM2", 1.5, Y_LATCH)
mn4 = mos("comparator_latch/XMN4", 5.5, Y_LATCH)

# tail node TL below, the switch's sources to the ties
Y_TL = Y_LATCH - 1.2
for x in sa1["strips"][0::2] + sa2["strips"][0::2] + [switch["strips"][1]]:
    strip_to(sa1, x, Y_TL - 0.1)
    strip_via(x, Y_TL)
hline("m2", sa1["strips"][0], sa2["strips"][-1], Y_TL)
for x in switch["strips"][0::2]:
    strip_to(switch, x, Y_TIE_LATCH)

# gates: PP and PM from the trunks, STROBE on both sides of the switch
Y_GATE = Y_LATCH - 0.6
gate_bar(sa1, sa1["gates"], "below", Y_GATE)
gate_bar(sa2, sa2["gates"], "below", Y_GATE)
for device, sign in ((sa1, -1), (sa2, 1)):
    taps = device["strips"][1::2]
    for x in taps:
        contact(x, Y_GATE, "m3")
    hline("m3", min(taps + [sign * TRUNK]), max(taps + [sign * TRUNK]), Y_GATE, 0.39)
gate_bar(switch, switch["gates"], "below", Y_GATE, -1.0, 1.0)
for x in (-1.0, 1.0):
    contact(x, Y_GATE, "m3")
    vline("m3", x, Y_GATE, 42.5)
label("m3", "STROBE", -1.0, 38.0)

# X1 and X2: pair drains and regeneration sources
Y_X, Y_S = 41.1, 41.7
for device, regen, sign in ((sa1, mn3, -1), (sa2, mn4, 1)):
    xs = device["strips"][1::2] + [regen["strips"][1 if sign < 0 else 0]]
    for x in xs:
        strip_to(device, x, Y_X + 0.1)
        strip_via(x, Y_X)
    hline("m2", min(xs), max(xs), Y_X)
    # regeneration drain up to SN (left) or SP (right)
    d = regen["strips"][0 if sign < 0 else 1]
    strip_to(regen, d, Y_S + 0.1)
    strip_via(d, Y_S)

# regeneration gates above, cross-coupled through Metal4
Y_RG = 41.2
REGEN = 6.8
for regen, sign in ((mn3, -1), (mn4, 1)):
    gate_bar(regen, regen["gates"], "above", Y_RG, -REGEN if sign < 0 else None, REGEN if sign > 0 else None)
    contact(sign * REGEN, Y_RG)

# precharge and load pmos: MP5, MR3, MR1 | MR2, MR4, MP6
Y_PMOS = 43.1
Y_PG = 42.5
left_p = dict(mp=mos("comparator_latch/XMP5", -6.2, Y_PMOS), mrs=mos("comparator_latch/XMR3", -5.0, Y_PMOS),
              mrx=mos("comparator_latch/XMR1", -3.4, Y_PMOS))
right_p = dict(mp=mos("comparator_latch/XMP6", 5.39, Y_PMOS), mrs=mos("comparator_latch/XMR4", 4.19, Y_PMOS),
               mrx=mos("comparator_latch/XMR2", 2.59, Y_PMOS))
rect("nwell", -HALF + 0.2, 42.0, HALF - 0.2, 49.5)
for side, sign in ((left_p, -1), (right_p, 1)):
    mp, mrs, mrx = side["mp"], side["mrs"], side["mrx"]
    # sources (outer strip) up to the well tie, drains (inner strip) down
    for device in (mp, mrs, mrx):
        source, drain = (device["strips"][0], device["strips"][1]) if sign < 0 else (device["strips"][1], device["strips"][0])
        strip_to(device, source, Y_NTAP)
        y = Y_X if device is mrx else Y_S
        strip_to(device, drain, y - 0.1)
        strip_via(drain, y)
        side.setdefault("drains", []).append(drain)
    implant = [x for device in (mp, mrs, mrx) for x in (device["strips"][0] - 0.33, device["strips"][-1] + 0.33)]
    rect("psd", min(implant), Y_PMOS - 0.3, max(implant), Y_PMOS + 2.3)
    gate_bar(mrs, mrs["gates"] + mrx["gates"], "below", Y_PG)
    clk = mrx["strips"][0] if sign < 0 else mrx["strips"][1]
    contact(clk, Y_PG, "m2")
    hline("m2", clk, sign * 1.0, Y_PG)
    via("m2", "m3", sign * 1.0, Y_PG)
    load_source = mp["strips"][0] if sign < 0 else mp["strips"][1]
    gate_bar(mp, mp["gates"], "below", Y_PG, load_source if sign < 0 else None, load_source if sign > 0 else None)
    contact(load_source, Y_PG)
    # gate line from the regeneration gate to the load gate
    vline("m1", sign * REGEN, Y_RG, Y_PG, 0.26)
    hline("m1", sign * REGEN, load_source, Y_PG, 0.36)

# SN and SP bars
for sign, net in ((-1, "SN"), (1, "SP")):
    xs = [sign * 6.16, sign * 4.34, sign * 5.54, sign * 4.15]
    hline("m2", min(xs), max(xs), Y_S)
    label("m2", net, sign * 5.0, Y_S)

# cross-coupling: SN to MN4 and MP6 gates, SP to MN3 and MP5 gates, on Metal4
via("m2", "m4", -4.15, Y_S)
hline("m4", -4.15, REGEN, Y_S)
via("m1", "m4", REGEN, Y_S)
via("m2", "m3", 4.15, Y_S)
vline("m3", 4.15, Y_S, Y_PG)
via("m3", "m4", 4.15, Y_PG)
hline("m4", -REGEN, 4.15, Y_PG)
via("m1", "m4", -REGEN, Y_PG)

# sr latch and its input inverters, pmos below and nmos above the gate gap
G0 = 49.1
Y_CON, Y_JOG, Y_N = G0 + 0.5, G0 + 1.2, G0 + 1.8


# inverters: XIS (SN to S) on the left, XIR (SP to R) on the right
inverters = {}
for sign, name, net_in in ((-1, "XIS", "SN"), (1, "XIR", "SP")):
    origin = -4.3 if sign < 0 else 3.49
    p = mos("comparator_inv/XMP", origin, G0 - 0.5)
    n = mos("comparator_inv/XMN", origin, Y_N)
    rail, out = (p["strips"][0], p["strips"][1]) if sign < 0 else (p["strips"][1], p["strips"][0])
    strip_to(p, rail, Y_NTAP)
    strip_to(n, rail, Y_TIE_SR)
    rect("m1", out - 0.08, G0 - 0.5, out + 0.08, Y_N)
    rect("poly", p["gates"][0] - 0.065, G0 - 0.5, p["gates"][0] + 0.065, Y_N)
    rect("poly", min(rail, p["gates"][0]) - 0.15, Y_CON - 0.15, max(rail, p["gates"][0]) + 0.15, Y_CON + 0.15)
    contact(rail, Y_CON, "m3")
    inverters[name] = out

# the sn and sp inputs come up on Metal3
vline("m3", -4.15, Y_S, Y_CON)
vline("m3", 4.15, Y_PG, Y_CON)

# nor gates: XNQB (S, OUT to QB) on the left, XNQ (R, QB to OUT) on the right, mirrored
for sign in (-1, 1):
    if sign < 0:
        pa = mos("comparator_nor2/XMP1", -2.6, G0 - 2.0)
        pb = mos("comparator_nor2/XMP2", -2.09, G0 - 2.0)
        na = mos("comparator_nor2/XMN1", -2.6, Y_N)
        nb = mos("comparator_nor2/XMN2", -2.09, Y_N)
        rail, series, y_out = pa["strips"][0], pa["strips"][1], pb["strips"][1]
    else:
        pb = mos("comparator_nor2/XMP2", 1.28, G0 - 2.0)
        pa = mos("comparator_nor2/XMP1", 1.79, G0 - 2.0)
        nb = mos("comparator_nor2/XMN2", 1.28, Y_N)
        na = mos("comparator_nor2/XMN1", 1.79, Y_N)
        rail, series, y_out = pa["strips"][1], pa["strips"][0], pb["strips"][0]
    n_out = na["strips"][1] if sign < 0 else na["strips"][0]
    n_rails = [na["strips"][0], nb["strips"][1]] if sign < 0 else [nb["strips"][0], na["strips"][1]]
    strip_to(pa, rail, Y_NTAP)
    for x in n_rails:
        strip_to(na, x, Y_TIE_SR)
    # output: pmos drain up, nmos drain down, joined at the jog
    rect("m1", y_out - 0.08, G0, y_out + 0.08, Y_JOG)
    hline("m1", y_out, n_out, Y_JOG, 0.31)
    rect("m1", n_out - 0.08, Y_JOG, n_out + 0.08, Y_N)
    # gate a: pmos and nmos fingers joined straight, contact over the rail strip
    ga = pa["gates"][0]
    rect("poly", ga - 0.065, G0, ga + 0.065, Y_N)
    rect("poly", min(rail, ga) - 0.15, Y_CON - 0.15, max(rail, ga) + 0.15, Y_CON + 0.15)
    contact(rail, Y_CON)
    # gate b: contact beyond the output strip, toward the axis
    gb = pb["gates"][0]
    rect("poly", gb - 0.065, G0, gb + 0.065, Y_N)
    rect("poly", min(gb, sign * 1.0) - 0.15, Y_CON - 0.15, max(gb, sign * 1.0) + 0.15, Y_CON + 0.15)
    contact(sign * 1.0, Y_CON)
    # the inverter's output into gate a
    hline("m1", inverters["XIS" if sign < 0 else "XIR"], rail, Y_CON, 0.36)

# QB on Metal2 from the left output to the right gate b, OUT on Metal3 from the right output to the left gate b
strip_via(-1.7, Y_JOG)
hline("m2", -1.7, 1.0, Y_JOG)
vline("m2", 1.0, Y_CON, Y_JOG)
square("via1", 1.0, Y_CON, 0.095)
strip_via(1.7, Y_JOG)
via("m2", "m3", 1.7, Y_JOG)
hline("m3", -1.0, 1.7, Y_JOG)
vline("m3", -1.0, Y_CON, Y_JOG)
square("via1", -1.0, Y_CON, 0.095)
via("m2", "m3", -1.0, Y_CON)
label("m3", "OUT", 0.3, Y_JOG)

# caps: XC2 and XC3 over the latch (bottom plates on VSS), XC4 and XC5 over the pair, XC1 over the loads


def mim(device, x, y):
    params = devices[device]["params"]
    w = schematic.microns(params["w"])
    place(schematic.cap_cell(w, w), x, y)
    return w


def top_plate_arm(x0, y0, x1, y1, tx, ty):
    """TopMetal1 from a top plate to a TopVia1 on a Metal5 island at (tx, ty)."""
    rect("tm1", x0, y0, x1, y1)
    square("tv1", tx, ty, 0.21)
    square("m5", tx, ty, 0.31)


# xc2 and xc3: top plates PP and PM down to the trunks, bottom plates out to the vss straps
for sign, device in ((-1, "comparator_preamp/XC2"), (1, "comparator_preamp/XC3")):
    x = -11.4 if sign < 0 else 1.4
    mim(device, x, 36.0)
    via("m4", "m5", sign * 11.6, 40.0)
    tx = sign * (TRUNK + 0.15)
    top_plate_arm(tx - 0.82, Y_TRUNK_TOP - 0.82, tx + 0.82, 36.5, tx, Y_TRUNK_TOP)
    via("m3", "m5", tx, Y_TRUNK_TOP)

# xc4 and xc5: top plates to the INP and INN lines at the edges, bottom plates to PP and PM
for sign, device in ((-1, "comparator_preamp/XC4"), (1, "comparator_preamp/XC5")):
    x = -9.6 if sign < 0 else 4.1
    mim(device, x, 9.5)
    tx, ty = sign * 10.8, 12.0
    top_plate_arm(min(tx, sign * 9.0) - 0.82 if sign < 0 else sign * 9.0, ty - 0.82,
                  tx + 0.82 if sign > 0 else sign * 9.0, ty + 0.82, tx, ty)
    via("m3", "m5", tx, ty)
    vline("m3", tx, ty, Y_INP if sign < 0 else Y_INN, 0.4)
    via("m3", "m4", sign * TRUNK, Y_PP if sign < 0 else Y_PM)
    vline("m4", sign * TRUNK, 15.0, Y_PP if sign < 0 else Y_PM)
    hline("m4", sign * TRUNK, sign * 3.9, 15.0)
    via("m4", "m5", sign * 3.9, 15.0)

# xc1: top plate PP to an island left of it, bottom plate PM from the trunk
mim("comparator_preamp/XC1", -2.0, 21.0)
top_plate_arm(-4.12, 22.18, -1.5, 23.82, -3.3, 23.0)
via("m4", "m5", -3.3, 23.0)
hline("m4", -3.3, -TRUNK, 23.0)
via("m3", "m4", -TRUNK, 23.0)
via("m3", "m5", TRUNK, 23.0)

out = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
out.add(top, *top.dependencies(True))
Path("build/layout").mkdir(parents=True, exist_ok=True)
out.write_gds("build/layout/comparator.gds")
width, height = 2 * HALF, TOP_EDGE
print(f"comparator: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
