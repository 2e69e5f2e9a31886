import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import schematic
from draw import LAYER, Sheet, snap


TRACK_PITCH = 0.6
COLUMN_PITCH = 0.65
GATE_ZONE = 1.3        # active bottom to the lowest gate contact's track clearance
GAP = 0.5
STRAP = 1.0        # room for a substrate strap under the gate contacts


def order(channel):
    """Tracks bottom up: nets only from below, nets from both sides on shared tracks, nets only from above."""
    shared = [net for net in channel["low"] if net in channel["high"]]
    return ([(net, "low") for net in channel["low"] if net not in shared] + [(net, "both") for net in shared]
            + [(net, "high") for net in channel["high"] if net not in shared])


class Amplifier(Sheet):
    def __init__(self, block):
        self.block = block
        super().__init__(gdstk.Cell(block))
        _, self.devices = schematic.read(f"circuits/{block}.spice", block)
        library = gdstk.read_gds(f"build/layout/pcells_{block}.gds")
        self.pcells = {cell.name: cell for cell in library.cells}
        self.channels = []     # each: dict(y, low=[nets], high=[nets], pins=[(net, x, part)])
        self.columns = []      # each: dict(net, x, y0, y1, fixed)
        self.width = 0.0
        self.y = 0.0

    # drawing
    def place(self, cell, x, y, mirror=False):
        self.top.add(gdstk.Reference(self.pcells[cell], (snap(x), snap(y)), x_reflection=mirror))

    # devices
    def cell_of(self, name):
        device = self.devices[name]
        params = device["params"]
        w, l = schematic.microns(params["w"]), schematic.microns(params["l"])
        if device["model"] == "cap_cmim":
            return schematic.cap_cell(w, l)
        if device["model"] == "rppd":
            return schematic.res_cell("rppd", w, l, int(params.get("b", "0")))
        return schematic.mos_cell(device["model"], w, l, int(params.get("ng", "1")))

    def mos(self, cell, strips, gates, well=None):
        """One kit MOS cell with a net on each source/drain strip and each gate finger."""
        model, w, l, ng = re.fullmatch(r"(.*)_w([0-9p]+)_l([0-9p]+)_ng(\d+)", cell).groups()
        w, l, ng = float(w.replace("p", ".")), float(l.replace("p", ".")), int(ng)
        pitch = l + 0.38
        assert len(strips) == ng + 1 and len(gates) == ng, cell
        pmos = model.endswith("pmos")
        return dict(kind="mos", cell=cell, width=0.3 + ng * pitch, height=w / ng, l=l, pmos=pmos,
                    well=well or ("VDD" if pmos else None),
                    strips=[(net, 0.15 + pitch * i) for i, net in enumerate(strips)],
                    gates=[(net, 0.34 + l / 2 + pitch * i) for i, net in enumerate(gates)])

    def device(self, name, well=None):
        drain, gate, source, _ = self.devices[name]["nets"]
        cell = self.cell_of(name)
        ng = int(self.devices[name]["params"].get("ng", "1"))
        strips = [source if i % 2 == 0 else drain for i in range(ng + 1)]
        return self.mos(cell, strips, [gate] * ng, well)

    def unit(self, cell, name, flip=False):
        """A one-finger kit cell standing for one finger of a device (parallel units merge in LVS)."""
        drain, gate, source, _ = self.devices[name]["nets"]
        return self.mos(cell, [drain, source] if flip else [source, drain], [gate])

    def interleaved(self, cell, owners, source, drains, gates, well=None):
        """Two devices sharing one kit cell: each D strip goes to the device named in owners in turn, and
        each finger takes the gate of its D strip's owner."""
        strips, fingers = [], []
        for owner in owners:
            strips += [source, drains[owner]]
            fingers += [gates[owner], gates[owner]]
        return self.mos(cell, strips + [source], fingers, well)

    def units(self, cell, order, names):
        return [self.unit(cell, names[key]) for key in order]

    def dummy(self, cell, rail, well=None):
        ng = int(cell.split("_ng")[1])
        return self.mos(cell, [rail] * (ng + 1), [rail] * ng, well)

    def resistor(self, name):
        cell = self.cell_of(name)
        plus, minus, _ = self.devices[name]["nets"]
        pads = sorted((p.bounding_box() for p in self.pcells[cell].polygons if (p.layer, p.datatype) == LAYER["m1"]),
                      key=lambda box: box[0][0])
        (x0, y0), (x1, y1) = self.pcells[cell].bounding_box()
        pins = []
        for net, ((px0, py0), (px1, py1)) in zip((plus, minus), pads):
            pins.append((net, (px0 + px1) / 2 - x0, py0 < (y0 + y1) / 2))
        return dict(kind="res", cell=cell, width=x1 - x0, height=y1, dx=-x0, pins=pins, well=None, pmos=False)

    def tie(self, net, pmos):
        return dict(kind="tie", width=0.36, height=1.0, net=net, well=net if pmos else None, pmos=pmos)

    def gap(self, width):
        return dict(kind="gap", width=width, well=None, pmos=False)

    # rows
    def channel(self, low=(), start=None):
        channel = dict(y=start if start is not None else self.y, low=list(low), high=[], pins=[])
        self.channels.append(channel)
        return channel

    def row(self, items, x=0.0, strap=False):
        """Items left to right on one baseline, gates down into the channel below, strips up into a new one.

        A strap is a substrate tie under the gate contacts, from the first tie to the last, for rows whose
        devices are too long for ties at their ends to hold every n+ active within 20 um of one."""
        below = self.channels[-1]
        low_nets = []
        for item in items:
            if item["kind"] == "mos":
                low_nets += [net for net, _ in item["gates"]]
            if item["kind"] == "res":
                low_nets += [net for net, _, down in item["pins"] if down]
        for net in dict.fromkeys(low_nets):
            if net not in below["high"]:
                below["high"].append(net)
        base = below["y"] + TRACK_PITCH * len(order(below)) + GATE_ZONE + (STRAP if strap else 0.0)
        height = max(item["height"] for item in items if item["kind"] != "gap")

        up, pins_below, groups, tie_x = [], [], [], []
        cursor = x
        for index, item in enumerate(items):
            kind = item["kind"]
            if kind == "mos":
                self.place(item["cell"], cursor, base)
                h = item["height"]
                for net, sx in item["strips"]:
                    up.append((net, cursor + sx, base + h - 0.01))
                for net, gx in item["gates"]:
                    gx += cursor
                    half = max(item["l"], 0.3) / 2
                    self.rect("poly", gx - half, base - 0.7, gx + half, base - 0.1)
                    self.square("cont", gx, base - 0.55, 0.08)
                    self.square("m1", gx, base - 0.55, 0.13)
                    pins_below.append((net, gx, base - 0.55))
            elif kind == "res":
                self.place(item["cell"], cursor + item["dx"], base)
                for net, px, down in item["pins"]:
                    if down:
                        pins_below.append((net, cursor + px, base - 0.3))
                    else:
                        up.append((net, cursor + px, base + item["height"] - 0.3))
            elif kind == "tie":
                after = [other["height"] for other in items[index + 1:] if other["kind"] == "mos"][:1]
                before = [other["height"] for other in items[:index] if other["kind"] == "mos"][-1:]
                h = max(1.0, min(after + before))
                bottom = base - (STRAP + 0.3 if strap and not item["pmos"] else 0.0)
                self.rect("activ", cursor, bottom, cursor + 0.36, base + h)
                if not item["pmos"]:
                    self.rect("psd", cursor - 0.1, bottom - 0.1, cursor + 0.46, base + h + 0.1)
                self.rect("m1", cursor + 0.05, base, cursor + 0.31, base + h)
                cy = base + 0.12
                while cy + 0.16 <= base + h - 0.1:
                    self.rect("cont", cursor + 0.1, cy, cursor + 0.26, cy + 0.16)
                    cy += 0.36
                up.append((item["net"], cursor + 0.18, base + h - 0.01))
                if not item["pmos"]:
                    tie_x.append(cursor)
            if item.get("pmos") and item.get("well"):
                if groups and groups[-1][0] == item["well"] and groups[-1][4] == index - 1:
                    groups[-1][2] = cursor + item["width"]
                else:
                    groups.append([item["well"], cursor, cursor + item["width"], 0.0, index])
                groups[-1][3] = max(groups[-1][3], item["height"])
                groups[-1][4] = index
            following = items[index + 1] if index + 1 < len(items) else {}
            cursor += item["width"] + (0.7 if item.get("pmos") and following.get("pmos") else GAP)
        for well, x0, x1, h, _ in groups:
            self.rect("nwell", x0 - 0.31, base - 0.31, x1 + 0.31, base + max(h, 1.0) + 0.31)
        self.width = max(self.width, cursor)

        if strap:
            x0, x1 = min(tie_x), max(tie_x) + 0.36
            y0, y1 = base - STRAP - 0.3, base - STRAP + 0.1
            self.rect("activ", x0, y0, x1, y1)
            self.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
            avoid = [px for _, px, _ in pins_below]
            cx = x0 + 0.5
            while cx < x1 - 0.3:
                if all(abs(cx - px) > 0.45 for px in avoid):
                    self.square("cont", cx, (y0 + y1) / 2, 0.08)
                    self.rect("m1", cx - 0.13, (y0 + y1) / 2 - 0.18, cx + 0.13, (y0 + y1) / 2 + 0.18)
                    cx += 2.0
                else:
                    cx += 0.1

        for net, px, py in pins_below:
            below["pins"].append((net, px, py, "m1"))
        above = self.channel(dict.fromkeys(net for net, _, _ in up), base + height + 0.8)
        for net, px, py in up:
            above["pins"].append((net, px, py, "m1"))
        return base

    def caps(self, names, x=0.0, resistor=None, over=False):
        """MIM caps on one baseline, each plate brought up to the channel above by a via stack.

        With over, the caps lie on Metal5 and TopMetal1 over the rows already drawn, their top at the top
        channel, and their stacks land in a new channel above them. The resistor, if any, stands at the end of
        the band upside down, its pads up to the same channel."""
        below = self.channels[-1]
        base = below["y"] + TRACK_PITCH * len(order(below)) + 1.5
        if over:
            tallest = max(schematic.microns(self.devices[name]["params"]["w"]) for name in names) + 1.2
            base = max(0.0, base - tallest - 1.0)
        stacks = []
        cursor = x
        height = 0.0
        for name in names:
            top_net, bottom_net = self.devices[name]["nets"][:2]
            cell = self.cell_of(name)
            size = schematic.microns(self.devices[name]["params"]["w"])
            self.place(cell, cursor + 0.6, base + 0.6)
            stacks.append((top_net, cursor + 0.6 + 2.0, base + 0.6 + size, "tm1"))
            stacks.append((bottom_net, cursor + 0.6 + size - 1.0, base + size + 1.2, "m5"))
            cursor += size + 1.2 + 1.0
            height = max(height, size + 1.2)
        if resistor:
            item = self.resistor(resistor)
            top = base + height - 0.5
            self.place(item["cell"], cursor + item["dx"], top, mirror=True)
            for net, px, _ in item["pins"]:
                stacks.append((net, cursor + px, top + 0.3, "m1"))
            cursor += item["width"] + GAP
        self.width = max(self.width, cursor)
        above = self.channel(dict.fromkeys(net for net, *_ in stacks), base + height + 2.0)
        for net, px, py, layer in stacks:
            above["pins"].append((net, px, py, layer))
        return base

    # routing
    def route(self, fixed=None, labels=()):
        """M2 tracks in each channel, one M3 column a net, stacks and stubs from the pins."""
        track_y = []
        for channel in self.channels:
            ys = {}
            for index, (net, side) in enumerate(order(channel)):
                ys[(net, side)] = channel["y"] + TRACK_PITCH * index
            track_y.append(ys)

        # which track each pin lands on: strips and plates on the low ones, gates and pads on the high ones,
        # a net with pins on both sides on one shared track between the two groups
        landings = []
        for channel, ys in zip(self.channels, track_y):
            for net, px, py, layer in channel["pins"]:
                side = "low" if py < channel["y"] else "high"
                landings.append((net, px, py, layer, ys.get((net, side), ys.get((net, "both")))))
        stubs = [(px, min(py, ty), max(py, ty), net) for net, px, py, layer, ty in landings if layer == "m1"]
        for index, (x, y0, y1, net) in enumerate(stubs):
            for other_x, other_y0, other_y1, other in stubs[index + 1:]:
                if other != net and abs(x - other_x) < 0.45 and y0 <= other_y1 + 0.3 and other_y0 <= y1 + 0.3:
                    raise ValueError(f"stubs of {net} and {other} cross at x {x:.2f}")

        spans = {}
        for ys in track_y:
            for (net, _), y in ys.items():
                span = spans.setdefault(net, [y, y, []])
                span[0], span[1] = min(span[0], y), max(span[1], y)
        for net, px, py, layer, ty in landings:
            spans[net][2].append(px)

        # columns: stacks first, then one column a net near the middle of its pins
        taken = []

        def free(x, y0, y1):
            return all(abs(x - cx) >= COLUMN_PITCH - 1e-6 or y1 < cy0 - 0.7 or y0 > cy1 + 0.7 for cx, cy0, cy1 in taken)

        for net, px, py, layer, ty in landings:
            if layer not in ("m1",):
                taken.append((px, ty, ty))
        column_x = {}
        for net in sorted(spans, key=lambda n: -(spans[n][1] - spans[n][0])):
            y0, y1, xs = spans[net]
            want = (fixed or {}).get(net, sorted(xs)[len(xs) // 2])
            for step in range(400):
                for x in (want + step * COLUMN_PITCH / 2, want - step * COLUMN_PITCH / 2):
                    if x > 0.5 and free(x, y0, y1):
                        break
                else:
                    continue
                break
            column_x[net] = x
            taken.append((x, y0, y1))

        # tracks
        for ys in track_y:
            for (net, _), y in ys.items():
                xs = [px for n, px, _, _, ty in landings if n == net and abs(ty - y) < 1e-6] + [column_x[net]]
                self.rect("m2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
                self.square("via2", column_x[net], y, 0.095)
                self.rect("m3", column_x[net] - 0.15, y - 0.25, column_x[net] + 0.15, y + 0.25)
        for net, x in column_x.items():
            y0, y1, _ = spans[net]
            self.rect("m3", x - 0.15, y0 - 0.25, x + 0.15, y1 + 0.25)
            if net in labels:
                self.label("m3", net, x, (y0 + y1) / 2)

        # stubs: one via where a gate and a strip of one net land side by side on a shared track
        vias = []
        for net, px, py, layer, ty in landings:
            if layer == "m1":
                self.rect("m1", px - 0.08, min(py, ty), px + 0.08, max(py, ty))
                near = [x for x, y in vias if abs(y - ty) < 1e-6 and abs(x - px) < 0.45]
                if near:
                    self.rect("m1", min(px, near[0]) - 0.105, ty - 0.15, max(px, near[0]) + 0.105, ty + 0.15)
                    continue
                self.rect("m1", px - 0.105, ty - 0.15, px + 0.105, ty + 0.15)
                self.square("via1", px, ty, 0.095)
                vias.append((px, ty))
            elif layer == "m5":
                self.rect("m5", px - 0.5, py - 0.2, px + 0.5, ty + 0.2)
                self.via("m2", "m5", px, ty)
            else:
                self.rect("tm1", px - 0.82, py - 0.5, px + 0.82, ty + 0.82)
                self.square("tv1", px, ty, 0.21)
                self.square("m5", px, ty, 0.5)
                self.via("m2", "m5", px, ty)
        self.height = max(y for ys in track_y for y in ys.values()) + 0.8
        return column_x

    def write(self):
        out = gdstk.Library(self.block, unit=1e-6, precision=1e-9)
        out.add(self.top, *self.top.dependencies(True))
        Path("build/layout").mkdir(parents=True, exist_ok=True)
        out.write_gds(f"build/layout/{self.block}.gds")
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.block}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
