#!/usr/bin/env python3
import csv, sys
from common import TABLES, LSB

VF, VREFP1, VREFN1 = 0.6, 0.95, 0.35
UNIT_W, UNIT_L = 4.0, 3.0      # heads 8 % of the unit
LUMP_W = 1.0                   # lumped parts
LOWER = 1                      # followers sit 0.1 to 0.4 mV above their inputs

path = TABLES / "rppd.csv"
if not path.exists():
    sys.exit(f"missing {path}: run `make tables`")
rows = list(csv.DictReader(open(path)))


def fit(corner, temp, w):
    pts = [(float(r["l_um"]), float(r["r_ohm"])) for r in rows
           if r["corner"] == corner and int(r["temp"]) == temp and float(r["w_um"]) == w]
    if len(pts) < 2:
        sys.exit(f"rppd.csv: no data for {corner} {temp} C w={w}")
    (l1, r1), (l2, r2) = sorted(pts)[0], sorted(pts)[-1]
    a = (r2 - r1) / (l2 - l1)
    return a, r1 - a * l1


a4, b4 = fit("res_typ", 27, UNIT_W)
a1, b1 = fit("res_typ", 27, LUMP_W)
ru = a4 * UNIT_L + b4
i_string = VF / (4096 * ru)
print(f"unit: rppd w={UNIT_W}u l={UNIT_L}u = {ru:.2f} ohm (typ, 27 C); string current {i_string*1e6:.3f} uA;"
      f" power from the references {(VREFP1 * i_string + VREFN1 * i_string) * 1e6:.2f} uW (budget 5 uW)")


def lump(n):
    return (n * ru - b1) / a1


n2 = VREFN1 / (VF / 4096)
TAP0 = 128 - 16 + LOWER        # units from VREFP1 to tap 0
segments1 = [("VREFP1 to VH0 (VF/256)", 16), ("VH0 to VH1 (VF/128)", 32), ("VH1 to VH2 (VF/128)", 32),
             ("VH2 to VH3 (VF/128)", 32), ("tap 31 to VREFN1", 4096 - TAP0 - 31)]
for name, n in segments1:
    print(f"string 1 lumped {name}: {n} units -> rppd w={LUMP_W}u l={lump(n):.2f}u")
print(f"string 1 window: taps 0..31 at {TAP0} to {TAP0 + 31} units below VREFP1, VH3 (112 units) to tap 0"
      f" {TAP0 - 112} unit resistor, then 31 unit resistors")
print(f"string 2: {n2:.1f} units from VREFN1 to VSS at the same current; VREFN1 to tap 0: {TAP0} units"
      f" -> l={lump(TAP0):.2f}u; tap 31 to VSS: {n2 - TAP0 - 31:.1f} units -> l={lump(n2 - TAP0 - 31):.2f}u"
      f" (split into parts of equal length)")

# window shift over corners
for corner in ("res_typ", "res_bcs", "res_wcs"):
    for temp in (0, 27, 85):
        A4, B4 = fit(corner, temp, UNIT_W)
        A1, B1 = fit(corner, temp, LUMP_W)
        ru_c = A4 * UNIT_L + B4
        lump_c = lambda n: A1 * lump(n) + B1
        top = lump_c(16) + 3 * lump_c(32) + (TAP0 - 112 + 16) * ru_c
        total = top + 15 * ru_c + lump_c(4096 - TAP0 - 31)
        v = VREFP1 - VF * top / total
        ideal = VREFP1 - VF / 32 - LOWER * VF / 4096
        print(f"  {corner} {temp:2d} C: tap 16 of VREFP2 is {(v - ideal) / LSB:+.2f} LSB from its design level")
