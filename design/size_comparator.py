#!/usr/bin/env python3
import math
import re
import sys

from common import ROOT, table

K = 1.380649e-23
TEMP = {"tt": 300.15, "ss_cold": 273.15, "ff_hot": 358.15}
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
RSH = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0}     # rppd sheet resistance
CAP = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}          # cap_cmim area factor
VCM = 0.65
IBIAS = 10e-6
AVT = 3.9e-3 * 1e-6      # one device, V.m
PAIR = math.sqrt(2)
CMIM = 1.5e-15           # F/um2


def check(ok, why):
    if not ok:
        sys.exit(f"size_comparator: {why}")


def nearest(dev, corner, L, vds, key, value):
    rows = [r for r in table(f"gmid_{dev}_{corner}") if abs(r["L_um"] - L) < 1e-6 and abs(r["vds"] - vds) < 1e-6]
    if not rows:
        sys.exit(f"gmid_{dev}_{corner}: no rows at L={L} vds={vds}")
    return min(rows, key=lambda r: abs(r[key] - value))


def rppd_ohm(l_um, w_um, corner):
    """r3_cmc rppd: body rsh * L / (W + 6 nm) plus 35 ohm.um / W of head resistance at each end."""
    return RSH[corner] * l_um / (w_um + 0.006) + 2 * 35.0 / w_um


print("comparator sizing (tables: build/tables/gmid_*)")

# tail current
MIRROR = 4
ITAIL = MIRROR * IBIAS
ID = ITAIL / 2
print(f"tail: {MIRROR} x IBIAS = {ITAIL*1e6:.0f} uA (recovery from a 0.6 V overdrive within 31 ns, checked"
      f" below); static power {(ITAIL+IBIAS)*1.2*1e6:.0f} uW at 1.2 V with the bias diode (budget 80 uW)")

# input pair, offset first
L_IN = 1.0
SIG_PAIR = 0.9e-3
area_min = (PAIR * AVT / SIG_PAIR) ** 2 * 1e12
W_IN = 40.0
NG_IN = 4
pair = {c: nearest("nmos", c, L_IN, 0.3, "id_per_um", ID / W_IN) for c in TEMP}
print(f"input pair M1/M2: W {W_IN:g} um ({NG_IN} fingers) L {L_IN:g} um = {W_IN*L_IN:g} um2 >= {area_min:.1f} um2"
      f" (pair sigma {PAIR*AVT/math.sqrt(W_IN*L_IN*1e-12)*1e3:.2f} mV); {ID/W_IN*1e6:.2f} uA/um: gm/ID "
      + ", ".join(f"{c} {pair[c]['gm_id']:.1f}" for c in TEMP)
      + "; VGS " + ", ".join(f"{c} {pair[c]['vgs']:.2f} V" for c in TEMP))
check(W_IN * L_IN >= max(14, area_min), "input pair area below the offset budget")

# loads, latch headroom at ss_cold
L_LAT = 0.3
vth_lat_ss = nearest("nmos", "ss_cold", L_LAT, 0.6, "vgs", 0.7)["vth"]
vr_ss = VDD["ss_cold"] - (vth_lat_ss + 0.2)
r_ss = vr_ss / ID
W_R = 0.5
l_r = math.floor(((r_ss / (RSH["ss_cold"] / RSH["tt"])) - 2 * 35.0 / W_R) * (W_R + 0.006) / RSH["tt"] * 2) / 2
R = {c: rppd_ohm(l_r, W_R, c) for c in TEMP}
print(f"loads R1/R2: latch VTH at ss_cold {vth_lat_ss:.3f} V -> drop <= {vr_ss:.3f} V -> R <= {r_ss/1e3:.1f} kohm at wcs;"
      f" rppd W {W_R:g} um L {l_r:g} um = {R['tt']/1e3:.1f} kohm typ")

gain, cm, rout = {}, {}, {}
for c in TEMP:
    gm = pair[c]["gm_id"] * ID
    gds = gm / pair[c]["gm_gds"]
    rout[c] = R[c] / (1 + gds * R[c])
    gain[c] = gm * rout[c]
    cm[c] = VDD[c] - ID * R[c]
print("preamp gain (gm (R || ro), tables at VDS 0.3 V): " + ", ".join(f"{c} {gain[c]:.1f}" for c in TEMP)
      + "; output common mode " + ", ".join(f"{c} {cm[c]:.2f} V" for c in TEMP))
tail_vds_ss = VCM - pair["ss_cold"]["vgs"]

# bias mirror
W_B, L_B = 4.0, 1.0
diode = {c: nearest("nmos", c, L_B, 0.3, "id_per_um", IBIAS / W_B) for c in TEMP}
print(f"mirror MB0 W {W_B:g} L {L_B:g} um (diode, VGS {diode['tt']['vgs']:.2f} V tt), MB1 {MIRROR} x W {W_B:g} um:"
      f" tail node at ss_cold {tail_vds_ss:.2f} V against VDSAT {diode['ss_cold']['vdsat']:.2f} V")
check(tail_vds_ss > diode["ss_cold"]["vdsat"] + 0.05, "tail source out of saturation at ss_cold")

# latch input pair
SIG_LAT = 0.65e-3
lat_area = (PAIR * AVT / (SIG_LAT * gain["ff_hot"])) ** 2 * 1e12
W_LAT = 8.0
print(f"latch pair: W {W_LAT:g} um L {L_LAT:g} um = {W_LAT*L_LAT:.1f} um2 >= {lat_area:.1f} um2"
      f" (pair sigma {PAIR*AVT/math.sqrt(W_LAT*L_LAT*1e-12)*1e3:.1f} mV, {PAIR*AVT/math.sqrt(W_LAT*L_LAT*1e-12)/gain['ff_hot']*1e3:.2f} mV"
      f" at the input at ff_hot)")
check(W_LAT * L_LAT >= lat_area, "latch pair area below its offset share")

# output caps for noise
GAMMA = 0.7
V_PRE = 110e-6
c_need = 2 * K * TEMP["ff_hot"] * (1 + GAMMA * gain["ff_hot"]) / (gain["ff_hot"] ** 2 * V_PRE ** 2)
cgg_lat = nearest("nmos", "ff_hot", L_LAT, 0.6, "vgs", 0.7)["cgg_per_um"]
c_par = W_LAT * cgg_lat + 2e-15 + 4e-15   # latch gate, wire, M1 drain
side_g = math.ceil(math.sqrt(3 * W_LAT * cgg_lat / CMIM) * 2) / 2
CG = side_g * side_g * CMIM
side = math.ceil(math.sqrt((c_need - c_par - CG * CAP["ff_hot"]) / (2 * CAP["ff_hot"]) / CMIM) * 2) / 2
CD = side * side * CMIM
print(f"noise: C per side for {V_PRE*1e6:.0f} uV at ff_hot (A {gain['ff_hot']:.1f}, gamma {GAMMA}) = {c_need*1e15:.0f} fF;"
      f" parasitic {c_par*1e15:.0f} fF; cap_cmim {side_g:g} x {side_g:g} um = {CG*1e15:.1f} fF from each output to VSS"
      f" (3 x the latch gate {W_LAT*cgg_lat*1e15:.0f} fF); cap_cmim {side:g} x {side:g} um = {CD*1e15:.1f} fF across them")
for c in TEMP:
    ctot = (2 * CD + CG) * CAP[c] + c_par
    v = math.sqrt(2 * K * TEMP[c] * (1 + GAMMA * gain[c]) / ctot) / gain[c]
    tau = rout[c] * ctot
    resid = 2 * ID * R[c] * math.exp(-29e-9 / tau) / gain[c]
    print(f"  {c}: preamp noise {v*1e6:.0f} uV; tau {tau*1e9:.2f} ns; residual of a full swing after 29 ns"
          f" (31 ns less the input step), at the input: {resid*1e6:.0f} uV (the delay bench measures it)")

# latch and sr latch
print("latch tail MT: W 4 L 0.13 um, half the pair's width, a switch in triode while evaluating")
print("cross-coupled MN3/MN4 and MP5/MP6: W 2 L 0.13 um (regeneration, small load on the outputs)")
print("reset PMOS: X nodes W 0.5 um, outputs W 1 um (precharge in far less than the 31 ns reset)")
print("inverters: PMOS W 0.5, NMOS W 1 um: threshold below VDD/2, so the outputs' common-mode dip at small"
      " overdrive sets neither S nor R; the SR latch sees a state-independent load")
print("NOR SR latch: NMOS W 0.5, series PMOS W 2 um: OUT (5 fF bridge + wire) rises in about 0.1 ns")

# sizes the netlist must carry
sizes = {
    ("comparator_preamp", "XMB0"): (W_B, L_B), ("comparator_preamp", "XMB1"): (MIRROR * W_B, L_B),
    ("comparator_preamp", "XM1"): (W_IN, L_IN), ("comparator_preamp", "XM2"): (W_IN, L_IN),
    ("comparator_preamp", "XR1"): (W_R, l_r), ("comparator_preamp", "XR2"): (W_R, l_r),
    ("comparator_preamp", "XC1"): (side, side),
    ("comparator_preamp", "XC2"): (side_g, side_g), ("comparator_preamp", "XC3"): (side_g, side_g),
    ("comparator_sapair", "XMT"): (4.0, 0.13),
    ("comparator_sapair", "XM1"): (W_LAT, L_LAT), ("comparator_sapair", "XM2"): (W_LAT, L_LAT),
    ("comparator_latch", "XMN3"): (2.0, 0.13), ("comparator_latch", "XMN4"): (2.0, 0.13),
    ("comparator_latch", "XMP5"): (2.0, 0.13), ("comparator_latch", "XMP6"): (2.0, 0.13),
    ("comparator_latch", "XMR1"): (0.5, 0.13), ("comparator_latch", "XMR2"): (0.5, 0.13),
    ("comparator_latch", "XMR3"): (1.0, 0.13), ("comparator_latch", "XMR4"): (1.0, 0.13),
    ("comparator_inv", "XMP"): (0.5, 0.13), ("comparator_inv", "XMN"): (1.0, 0.13),
    ("comparator_nor2", "XMP1"): (2.0, 0.13), ("comparator_nor2", "XMP2"): (2.0, 0.13),
    ("comparator_nor2", "XMN1"): (0.5, 0.13), ("comparator_nor2", "XMN2"): (0.5, 0.13),
}


def um(word):
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    return float(m[1]) * (1 if m[2] else 1e6)


found, sub = {}, None
for line in (ROOT / "circuits" / "comparator.spice").read_text().split("\n"):
    words = line.split()
    if not words or words[0].startswith("*"):
        continue
    if words[0].lower() == ".subckt":
        sub = words[1]
    elif words[0].lower() == ".ends":
        sub = None
    elif sub and words[0][0] in "Xx":
        vals = dict(w.split("=", 1) for w in words if "=" in w)
        if "w" in vals and "l" in vals:
            found[(sub, words[0])] = (um(vals["w"]), um(vals["l"]))
bad = [f"{k[0]}.{k[1]}: netlist {found.get(k)}, sizing {v}" for k, v in sizes.items()
       if k not in found or any(abs(a - b) > 1e-6 for a, b in zip(found[k], v))]
if bad:
    sys.exit("circuits/comparator.spice differs from the sizing:\n  " + "\n  ".join(bad))
print(f"circuits/comparator.spice carries these sizes ({len(sizes)} sized devices checked)")
