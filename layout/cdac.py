import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import schematic
from draw import LAYER, Sheet, snap

# unit map, top row first: group number of each active unit, -1 for a dummy
# the ring of dummies around it is added below
GROUPS = [
    [-1, 6, 6, 5, 6, 6, 6],
    [6, 5, 4, 3, 4, 5, 6],
    [3, 2, 1, 5, 0, 2, -1],
    [6, 5, 4, 3, 4, 5, 6],
    [6, 6, 6, 5, 6, 6, -1],
]


# array
PITCH = 8.7            # 5 um unit, 0.6 um of Metal5 around it, 2.5 um gap
COLUMNS, ROWS = len(GROUPS[0]) + 2, len(GROUPS) + 2
ARM = 1.64             # dummy top plate to its TopVia1
EXTEND = 1.1           # bottom plate grown under the top-plate sheet
SLIT = 0.3             # gap between grown bottom plates
TRACK_SLOTS = [-0.3, 0.2, 0.7, 4.3, 4.8, 5.3]

# switch rows
STRIP_PITCH, STRIP0, FINGER0 = 0.51, 0.15, 0.405
DEVICE_GAP = 0.7
LANE_PITCH = 0.5
RAIL_PITCH = 0.8
LEFT_MARGIN = 2.6

top = gdstk.Cell("cdac")
sheet = Sheet(top)
rect, square, label, via = sheet.rect, sheet.square, sheet.label, sheet.via


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))


_, devices = schematic.read()
library = gdstk.read_gds("build/layout/pcells_cdac.gds")
pcells = {cell.name: cell for cell in library.cells}


def fingers(name):
    params = devices[name]["params"]
    return int(params.get("ng", "1"))


def width(name):
    return schematic.microns(devices[name]["params"]["w"])


def mos_cell(name):
    device = devices[name]
    params = device["params"]
    return pcells[schematic.mos_cell(device["model"], width(name), schematic.microns(params["l"]), fingers(name))]


def active_width(name):
    return 0.81 + STRIP_PITCH * (fingers(name) - 1)


# switch plan
# each row: (name, kind, rails); each column: (spine net, {row: [device, ...]})
ROW_PLAN = [
    ("T1", "ntap", []),
    ("P1", "pmos", ["VREFP1"]),
    ("P2", "pmos", ["VREFP2"]),
    ("PH", "pmos", ["VH0", "VH1", "VH2", "VH3"]),
    ("PI", "pmos", ["VIN"]),
    ("T2", "ntap", []),
    ("T3", "ptap", []),
    ("NI", "nmos", ["VIN"]),
    ("N1", "nmos", ["VREFN1"]),
    ("N2", "nmos", ["VREFN2"]),
    ("T4", "ptap", []),
]
COLUMN_PLAN = [("B0", {"P1": ["XMP10"], "P2": ["XMP20"], "PH": ["XMH0", "XMH1", "XMH2", "XMH3"], "PI": ["XMIP0"], "NI": ["XMIN0"]})]
for k in range(1, 7):
    COLUMN_PLAN.append((f"B{k}", {"P1": [f"XMP1{k}"], "P2": [f"XMP2{k}"], "PI": [f"XMIP{k}"], "NI": [f"XMIN{k}"],
                                  "N1": [f"XMN1{k}"], "N2": [f"XMN2{k}"]}))
COLUMN_PLAN.append(("TOP", {"PH": ["XMRP"], "N1": ["XMRN"]}))


def rail_of(name, spine):
    drain, _, source, _ = devices[name]["nets"]
    return source if drain == spine else drain


# column x positions and lanes
columns = []
x = LEFT_MARGIN
for spine, rows in COLUMN_PLAN:
    device_width = max(sum(active_width(n) for n in names) + DEVICE_GAP * (len(names) - 1) for names in rows.values())
    lane_count = sum(len(names) for names in rows.values())
    spine_x = x + 0.4 + device_width + 0.5
    lane_x = spine_x + 0.7
    right = lane_x + LANE_PITCH * (lane_count - 1) + 0.8
    columns.append(dict(spine=spine, rows=rows, x=x, spine_x=spine_x, lane_x=lane_x, right=right))
    x = right
reset = columns[-1]
group_right = columns[-2]["right"]

# the reset column sits right of every bottom-plate bus, under the dummy column
array_left = 0.0
mim_x = [array_left + 1.8 + PITCH * i for i in range(COLUMNS)]
bus_right = mim_x[COLUMNS - 2] + max(TRACK_SLOTS) + 0.5
if reset["x"] < bus_right:
    shift = bus_right - reset["x"]
    for key in ("x", "spine_x", "lane_x", "right"):
        reset[key] += shift
array_width = mim_x[-1] + 5.6 + 1.2 - array_left
core_right = max(array_left + array_width, reset["right"] + 0.6)

# rows, bottom up
lanes = {}
row_y = {}
y = 0.9
for name, kind, rails in reversed(ROW_PLAN):
    if kind in ("ntap", "ptap"):
        row_y[name] = dict(tie=y)
        y += 0.4 + (1.3 if name == "T3" else 0.5)   # the well edge lies between T3 and T2
        continue
    placed = [names for column in columns for row, names in column["rows"].items() if row == name]
    height = max(width(n) / fingers(n) for names in placed for n in names)
    levels = max(len(names) for names in placed)
    active_y = y + 0.55 + 0.4 * (levels - 1)
    count = max(len(rails), 1)
    rail_y = [active_y + height + 1.05 + RAIL_PITCH * i for i in range(count)]
    row_y[name] = dict(active=active_y, height=height, rails=rail_y, d=active_y + height + 0.35)
    y = rail_y[-1] + 0.25 + 0.35
switch_top = y + 0.2

# nwell over the pmos rows and their ties
nwell_bottom = row_y["T2"]["tie"] - 0.45
nwell_top = row_y["T1"]["tie"] + 0.4 + 0.45
rect("nwell", LEFT_MARGIN - 0.4, nwell_bottom, core_right - 0.2, nwell_top)

# ties
for name, kind, _ in ROW_PLAN:
    if kind not in ("ntap", "ptap"):
        continue
    y0 = row_y[name]["tie"]
    x0, x1 = 0.2, core_right - 0.2
    if kind == "ntap":
        x0, x1 = LEFT_MARGIN, core_right - 0.6
    rect("activ", x0, y0, x1, y0 + 0.4)
    if kind == "ptap":
        rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.5)
    rect("m1", min(x0, 1.0), y0, x1, y0 + 0.4)
    cx = x0 + 0.12
    while cx + 0.16 <= x1 - 0.12 + 1e-9:
        rect("cont", cx, y0 + 0.12, cx + 0.16, y0 + 0.28)
        cx += 0.36


def draw_device(name, xd, row, rail_index, level, spine_x, lane_line):
    ya, wf = row["active"], width(name) / fingers(name)
    ng = fingers(name)
    place(mos_cell(name), xd, ya)

    # gate: fingers joined below the active, one contact, then Metal1 to the lane
    yg = ya - 0.4 - 0.4 * level
    first, last = xd + FINGER0, xd + FINGER0 + STRIP_PITCH * (ng - 1)
    for i in range(ng):
        fx = first + STRIP_PITCH * i
        rect("poly", fx - 0.065, yg - 0.15, fx + 0.065, ya)
    rect("poly", min(first - 0.065, last - 0.15), yg - 0.15, last + 0.15, yg + 0.15)
    square("cont", last, yg, 0.08)
    rect("m1", last - 0.13, yg - 0.105, lane_line + 0.145, yg + 0.105)
    square("via1", lane_line, yg, 0.095)
    lanes[name] = (lane_line, yg + 0.145)

    # drains up to the spine bar, sources up to their rail
    yd = row["d"]
    yr = row["rails"][rail_index]
    strips = [xd + STRIP0 + STRIP_PITCH * i for i in range(ng + 1)]
    drains, sources = strips[1::2], strips[0::2]
    for sx in drains:
        rect("m1", sx - 0.08, ya + wf - 0.01, sx + 0.08, yd + 0.15)
        rect("m1", sx - 0.105, yd - 0.15, sx + 0.105, yd + 0.15)
        square("via1", sx, yd, 0.095)
    rect("m2", drains[0] - 0.145, yd - 0.15, spine_x + 0.195, yd + 0.15)
    for sx in sources:
        rect("m1", sx - 0.08, ya + wf - 0.01, sx + 0.08, yr + 0.15)
        rect("m1", sx - 0.105, yr - 0.15, sx + 0.105, yr + 0.15)
        square("via1", sx, yr, 0.095)
        square("via2", sx, yr, 0.095)
    rect("m2", sources[0] - 0.145, yr - 0.15, max(sources[-1] + 0.145, sources[0] + 0.6), yr + 0.15)
    return sources


# devices, spines and rails
rail_spans = {}
local_rails = []
for column in columns:
    lane_index = 0
    lowest = None
    for row_name, kind, rails in ROW_PLAN:
        names = column["rows"].get(row_name, [])
        row = row_y.get(row_name)
        xd = column["x"] + 0.4
        for level, name in enumerate(names):
            rail = rail_of(name, column["spine"])
            rail_index = rails.index(rail) if rail in rails else 0
            lane_line = column["lane_x"] + LANE_PITCH * lane_index
            sources = draw_device(name, xd, row, rail_index, level, column["spine_x"], lane_line)
            if rail in rails and column is not reset:
                span = rail_spans.setdefault((row_name, rail_index), [rail, sources[-1]])
                span[1] = max(span[1], sources[-1])
            else:
                local_rails.append((rail, sources[0], row["rails"][rail_index]))
            xd += active_width(name) + DEVICE_GAP
            lane_index += 1
        if names:
            lowest = row["d"]
            via("m2", "m4", column["spine_x"], row["d"])
    column["lowest"] = lowest

for (row_name, rail_index), (net, _) in rail_spans.items():
    yr = row_y[row_name]["rails"][rail_index]
    end = group_right if row_name != "PH" else rail_spans[(row_name, rail_index)][1] + 0.25
    rect("m3", 0.0, yr - 0.25, end, yr + 0.25)
    label("m3", net, 0.1, yr)

# vcm on the reset column, joined by a Metal4 strap at the right edge
vcm_x = core_right - 0.5
vcm_ys = []
for net, x0, yr in local_rails:
    rect("m3", x0 - 0.25, yr - 0.25, core_right, yr + 0.25)
    via("m3", "m4", vcm_x, yr)
    vcm_ys.append(yr)
rect("m4", vcm_x - 0.2, min(vcm_ys) - 0.2, vcm_x + 0.2, max(vcm_ys) + 0.2)
label("m3", "VCM", core_right - 0.1, vcm_ys[0])

# gate lanes to the bottom edge
for name, (lx, y1) in lanes.items():
    rect("m2", lx - 0.1, 0.0, lx + 0.1, y1)
    label("m2", devices[name]["nets"][1], lx, 0.1)

# supplies and vin at the left margin
vss_x, vdd_x, vin_x = 0.5, 1.2, 1.9
for name in ("T3", "T4"):
    via("m1", "m4", vss_x, row_y[name]["tie"] + 0.2)
for name in ("T1", "T2"):
    via("m1", "m4", vdd_x, row_y[name]["tie"] + 0.2)
for name in ("PI", "NI"):
    via("m3", "m4", vin_x, row_y[name]["rails"][0])
rect("m4", vdd_x - 0.2, row_y["T2"]["tie"], vdd_x + 0.2, row_y["T1"]["tie"] + 0.4)
rect("m4", vin_x - 0.2, row_y["NI"]["rails"][0] - 0.2, vin_x + 0.2, row_y["PI"]["rails"][0] + 0.2)
label("m1", "VDD", LEFT_MARGIN + 0.2, row_y["T1"]["tie"] + 0.2)
label("m1", "VSS", 0.3, row_y["T3"]["tie"] + 0.2)

# channel: bottom-plate buses between the array and the switches
transition_y = switch_top + 0.8
bus_y = {g: transition_y + 1.0 + 0.6 * g for g in range(7)}
array_bottom = bus_y[6] + 1.0
for column in columns:
    sx = column["spine_x"]
    rect("m4", sx - 0.2, column["lowest"] - 0.195, sx + 0.2, transition_y + 0.195)
rect("m4", vss_x - 0.2, row_y["T4"]["tie"], vss_x + 0.2, array_bottom + 0.7)
via("m4", "m5", vss_x, array_bottom + 0.5)

mim_y = [array_bottom + 1.8 + PITCH * (ROWS - 1 - j) for j in range(ROWS)]
array_top = mim_y[0] + 5.6 + 1.2


def group_at(j, i):
    if 1 <= j <= ROWS - 2 and 1 <= i <= COLUMNS - 2:
        return GROUPS[j - 1][i - 1]
    return -1


# units
unit = pcells[schematic.cap_cell(5, 5)]
for j in range(ROWS):
    for i in range(COLUMNS):
        place(unit, mim_x[i], mim_y[j])

# bottom plates: Via4 to a Metal4 track per group and column, down to the group's Metal3 bus
bus_span = {}
for i in range(1, COLUMNS - 1):
    present = []
    for j in range(1, ROWS - 1):
        g = group_at(j, i)
        if g >= 0 and g not in present:
            present.append(g)
    for slot, g in zip(TRACK_SLOTS, present):
        tx = mim_x[i] + slot
        rows_of_group = [j for j in range(1, ROWS - 1) if group_at(j, i) == g]
        top_y = mim_y[min(rows_of_group)] + 4.0
        rect("m4", tx - 0.1, bus_y[g] - 0.145, tx + 0.1, top_y + 0.145)
        for j in rows_of_group:
            for dy in (1.0, 4.0):
                square("via4", tx, mim_y[j] + dy, 0.095)
        square("via3", tx, bus_y[g], 0.095)
        span = bus_span.setdefault(g, [tx, tx])
        span[0], span[1] = min(span[0], tx), max(span[1], tx)
for g, column in enumerate(columns[:7]):
    sx = column["spine_x"]
    span = bus_span[g]
    rect("m3", min(span[0], sx) - 0.25, bus_y[g] - 0.15, max(span[1], sx) + 0.25, bus_y[g] + 0.15)
    square("via2", sx, bus_y[g], 0.095)
    rect("m2", sx - 0.15, transition_y - 0.195, sx + 0.15, bus_y[g] + 0.145)
    via("m2", "m4", sx, transition_y)
    assert max(span[1], sx) + 0.25 < reset["x"] - 1.0, "a bus reaches the reset column"

# active units: the bottom plate grown under one TopMetal1 sheet
# the sheet leaves no top-plate edge inside the array, so no top plate fringes onto a neighbour's bottom plate
grow = 0.6 + EXTEND
for j in range(ROWS):
    for i in range(COLUMNS):
        if group_at(j, i) >= 0:
            rect("m5", mim_x[i] - grow, mim_y[j] - grow, mim_x[i] + 5 + grow, mim_y[j] + 5 + grow)
            rect("tm1", mim_x[i] - grow - SLIT, mim_y[j] - grow - SLIT, mim_x[i] + 5 + grow + SLIT, mim_y[j] + 5 + grow + SLIT)

# dummies: Metal5 margin, bridges from each dummy to its dummy neighbours and the margin, top plate down by TopVia1
inner = gdstk.rectangle((mim_x[0] - 0.6, mim_y[-1] - 0.6), (mim_x[-1] + 5.6, mim_y[0] + 5.6))
margin = gdstk.boolean(gdstk.rectangle((array_left, array_bottom), (array_left + array_width, array_top)), inner, "not",
                       layer=LAYER["m5"][0], datatype=LAYER["m5"][1])
top.add(*margin)
for j in range(ROWS):
    for i in range(COLUMNS):
        if group_at(j, i) >= 0:
            continue
        cx, cy = mim_x[i] + 2.5, mim_y[j] + 2.5
        free = []
        for di, dj in ((1, 0), (0, 1), (-1, 0), (0, -1)):
            ni, nj = i + di, j + dj
            outside = not (0 <= ni < COLUMNS and 0 <= nj < ROWS)
            if outside or group_at(nj, ni) < 0:
                free.append((not outside, di, dj))
                reach = PITCH / 2 + 0.2
                if di:
                    rect("m5", cx, cy - 0.5, cx + di * reach, cy + 0.5)
                else:
                    rect("m5", cx - 0.5, cy, cx + 0.5, cy - dj * reach)
        _, di, dj = sorted(free)[0]
        reach = 2.5 + 1.79
        if di:
            rect("tm1", cx, cy - ARM / 2, cx + di * reach, cy + ARM / 2)
        else:
            rect("tm1", cx - ARM / 2, cy, cx + ARM / 2, cy - dj * reach)
        square("tv1", cx + di * (reach - 0.63), cy - dj * (reach - 0.63), 0.21)

# top plate out on TopMetal2 over the dummy column, down to the reset column
exit_i, exit_j = COLUMNS - 2, 2
assert group_at(exit_j, exit_i) >= 0
ex, ey = mim_x[exit_i] + 2.5, mim_y[exit_j] + 2.5
down_x = mim_x[-1] + 2.5
stack_y = transition_y + 2.0
square("tv2", ex, ey, 0.45)
rect("tm2", ex - 1.0, ey - 1.0, down_x + 1.0, ey + 1.0)
rect("tm2", down_x - 1.0, stack_y - 1.0, down_x + 1.0, ey + 1.0)
rect("tm2", reset["spine_x"] - 1.0, stack_y - 1.0, down_x + 1.0, stack_y + 1.0)
sx = reset["spine_x"]
square("tv2", sx, stack_y, 0.45)
square("tm1", sx, stack_y, 0.95)
square("tv1", sx, stack_y, 0.21)
square("m5", sx, stack_y, 0.5)
square("via4", sx, stack_y, 0.095)
rect("m4", sx - 0.2, stack_y + 0.3, sx + 0.2, transition_y + 0.195)
label("tm2", "TOP", down_x, stack_y)

out = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
out.add(top, *top.dependencies(True))
Path("build/layout").mkdir(parents=True, exist_ok=True)
out.write_gds("build/layout/cdac.gds")
print(f"cdac: {core_right:.2f} x {array_top:.2f} um, {core_right * array_top / 1e6:.4f} mm2")
