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
SIZING = "t80n"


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


print(f"comparator sizing {SIZING} (tables: build/tables/gmid_*)")

# tail current
MIRROR = 8
ITAIL = MIRROR * IBIAS
ID = ITAIL / 2
print(f"tail: {MIRROR} x IBIAS = {ITAIL*1e6:.0f} uA from the preamp's own mirror, so IB_CMP and the bias block"
      f" stay at 10 uA. Its gm halves the preamp's noise power against the 40 uA sizing, for about 50 uW less"
      f" than a 120 uA tail.")

# input pair, offset first
L_IN = 0.5
SIG_PAIR = 0.9e-3
area_min = (PAIR * AVT / SIG_PAIR) ** 2 * 1e12
W_IN = 80.0
NG_IN = 8
pair = {c: nearest("nmos", c, L_IN, 0.3, "id_per_um", ID / W_IN) for c in TEMP}
print(f"input pair M1/M2: W {W_IN:g} um ({NG_IN} fingers) L {L_IN:g} um = {W_IN*L_IN:g} um2 >= {area_min:.1f} um2"
      f" (pair sigma {PAIR*AVT/math.sqrt(W_IN*L_IN*1e-12)*1e3:.2f} mV). L 0.5 keeps the gate area of 40/1 at four"
      f" times its W/L, for gm/ID near weak inversion. At {ID/W_IN*1e6:.2f} uA/um gm/ID is "
      + ", ".join(f"{pair[c]['gm_id']:.1f} at {c}" for c in TEMP)
      + " and VGS " + ", ".join(f"{pair[c]['vgs']:.2f} V at {c}" for c in TEMP) + ".")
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
      f" rppd W {W_R:g} um L {l_r:g} um = {R['tt']/1e3:.1f} kohm typ, {R['ss_cold']/1e3:.1f} kohm at ss_cold")
check(R["ss_cold"] <= r_ss, "load drop leaves the latch without headroom at ss_cold")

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
print(f"mirror MB0 W {W_B:g} L {L_B:g} um (diode, VGS {diode['tt']['vgs']:.2f} V tt), MB1 {MIRROR} x W {W_B:g} um"
      f" ({MIRROR} fingers): tail node at ss_cold {tail_vds_ss:.2f} V against VDSAT {diode['ss_cold']['vdsat']:.2f} V")
check(tail_vds_ss > diode["ss_cold"]["vdsat"] + 0.05, "tail source out of saturation at ss_cold")

# latch input pair
SIG_LAT = 0.65e-3
W_LAT = 24.0
lat_area = (PAIR * AVT / (SIG_LAT * gain["ff_hot"])) ** 2 * 1e12
lat_sigma = PAIR * AVT / math.sqrt(W_LAT * L_LAT * 1e-12)
print(f"latch pair: W {W_LAT:g} um (4 fingers) L {L_LAT:g} um = {W_LAT*L_LAT:.1f} um2 >= {lat_area:.1f} um2, three times the"
      f" 8 um pair so that its noise over the preamp's gain stays well below the preamp's own"
      f" (pair sigma {lat_sigma*1e3:.1f} mV, {lat_sigma/gain['ff_hot']*1e3:.2f} mV at the input at ff_hot)")
check(W_LAT * L_LAT >= lat_area, "latch pair area below its offset share")

# neutralising caps
COV = 0.42e-15          # gate-drain overlap of sg13_lv_nmos a um of width (PSP cgdol at the pair's bias)
NEUTRAL = 1.5
cov = COV * W_IN
side_n = math.floor(math.sqrt(NEUTRAL * cov / CMIM) * 2) / 2
CN = side_n * side_n * CMIM
top = {c: cov * (1 + gain[c] / 2) + CN * CAP[c] * (1 - gain[c] / 2) for c in TEMP}
print(f"neutralising caps: the pair's gate-drain overlap is {cov*1e15:.0f} fF, and with INN held the preamp's gain"
      f" puts it on TOP as {cov*(1 + gain['tt']/2)*1e15:.0f} fF at tt. cap_cmim {side_n:g} x {side_n:g} um ="
      f" {CN*1e15:.1f} fF ({CN/cov:.2f} x the overlap, the largest side in 0.5 um steps within {NEUTRAL:g} x) from"
      f" each input to the opposite output leaves an estimated "
      + ", ".join(f"{top[c]*1e15:.0f} fF at {c}" for c in TEMP) + ".")
print(f"  Past the overlap every further fF takes about A/2 - 1 = {gain['tt']/2 - 1:.1f} fF off TOP's small-signal"
      f" load, while each cap couples more of the latch's kickback onto TOP, so the caps stop near {NEUTRAL:g} times"
      f" the overlap.")

# output caps
TAU_SS = 2.8e-9
cgg_lat = nearest("nmos", "ff_hot", L_LAT, 0.6, "vgs", 0.7)["cgg_per_um"]
c_par = W_LAT * cgg_lat + 2e-15 + 0.1e-15 * W_IN + cov   # latch gate, wire, M1 drain, overlap
side_g = math.ceil(math.sqrt(3 * W_LAT * cgg_lat / CMIM) * 2) / 2
CG = side_g * side_g * CMIM
c_side = TAU_SS / rout["ss_cold"]
side = math.floor(math.sqrt((c_side - c_par - (CG + CN) * CAP["ss_cold"]) / (2 * CAP["ss_cold"]) / CMIM) * 2) / 2
CD = side * side * CMIM
print(f"output caps: the largest C for tau {TAU_SS*1e9:.1f} ns at ss_cold, 10 time constants in the 29 ns after"
      f" the input step ({c_side*1e15:.0f} fF a side); parasitic {c_par*1e15:.0f} fF and the neutralising cap"
      f" {CN*1e15:.0f} fF; cap_cmim {side_g:g} x {side_g:g} um = {CG*1e15:.1f} fF from each output"
      f" to VSS (3 x the latch gate {W_LAT*cgg_lat*1e15:.0f} fF, against its kick); cap_cmim {side:g} x {side:g} um ="
      f" {CD*1e15:.1f} fF across them")

# noise, preamp and latch
GAMMA = 0.7
NOISE_FF = 80e-6
LATCH_NOISE_8UM = {"tt": 270e-6, "ss_cold": 233e-6, "ff_hot": 343e-6}   # 8 um pair at its own input, noise bench
noise = {}
print("estimates per corner: kT/C noise of the preamp's outputs and the latch pair's share (the 8 um pair's"
      " scaled by width), both over the preamp's gain, then tau and what is left of a full swing at the input"
      " after 29 ns (31 ns less the input step). The noise and delay benches measure them.")
for c in TEMP:
    ctot = (2 * CD + CG + CN) * CAP[c] + c_par
    pre = math.sqrt(2 * K * TEMP[c] * (1 + GAMMA * gain[c]) / ctot) / gain[c]
    latch = LATCH_NOISE_8UM[c] * math.sqrt(8.0 / W_LAT) / gain[c]
    noise[c] = math.hypot(pre, latch)
    tau = rout[c] * ctot
    resid = 2 * ID * R[c] * math.exp(-29e-9 / tau) / gain[c]
    print(f"  {c}: preamp {pre*1e6:.0f} uV and latch {latch*1e6:.0f} uV, {noise[c]*1e6:.0f} uV together."
          f" tau {tau*1e9:.2f} ns, {resid*1e6:.0f} uV left.")
check(noise["ff_hot"] < NOISE_FF, f"noise estimate at ff_hot over {NOISE_FF*1e6:.0f} uV")

# latch and sr latch
print(f"latch tail MT: W {W_LAT/2:g} L 0.13 um (2 fingers), half the pair's width, a switch in triode while evaluating")
print(f"cross-coupled MN3/MN4: W {W_LAT/4:g} L 0.13 um, a quarter of the pair's width; MP5/MP6: W 2 L 0.13 um"
      " (regeneration, small load on the outputs)")
print("reset PMOS: X nodes W 0.5 um, outputs W 1 um (precharge in far less than the 31 ns reset)")
print("inverters: PMOS W 0.5, NMOS W 1 um: threshold below VDD/2, so the outputs' common-mode dip at small"
      " overdrive sets neither S nor R; the SR latch sees a state-independent load")
print("NOR SR latch: NMOS W 0.5, series PMOS W 2 um: OUT (5 fF bridge + wire) rises in about 0.1 ns")

# power at tt
POWER_LIMIT = 400e-6
CONVERTER_TT = 306.0e-6      # converter bench at tt with the 40 uA comparator
COMPARATOR_40UA = 67.2e-6    # comparator_delay at tt, 40 uA tail and 8 um latch pair
LATCH_8UM = 6.7e-6           # the latches' share of it
static = (ITAIL + IBIAS) * VDD["tt"]
latch_power = LATCH_8UM * W_LAT / 8.0
power = static + latch_power
converter = CONVERTER_TT - COMPARATOR_40UA + power
print(f"power: the comparator takes an estimated {power*1e6:.0f} uW at tt, {static*1e6:.0f} uW static with the bias"
      f" diode and {latch_power*1e6:.0f} uW of latch switching scaled by width from the 8 um pair. The converter"
      f" would then take about {converter*1e6:.0f} uW at tt, against {POWER_LIMIT*1e6:.0f} uW.")
check(converter < POWER_LIMIT, f"converter power at tt over {POWER_LIMIT*1e6:.0f} uW")

# sizes the netlist must carry
sizes = {
    ("comparator_preamp", "XMB0"): (W_B, L_B), ("comparator_preamp", "XMB1"): (MIRROR * W_B, L_B),
    ("comparator_preamp", "XM1"): (W_IN, L_IN), ("comparator_preamp", "XM2"): (W_IN, L_IN),
    ("comparator_preamp", "XR1"): (W_R, l_r), ("comparator_preamp", "XR2"): (W_R, l_r),
    ("comparator_preamp", "XC1"): (side, side),
    ("comparator_preamp", "XC2"): (side_g, side_g), ("comparator_preamp", "XC3"): (side_g, side_g),
    ("comparator_preamp", "XC4"): (side_n, side_n), ("comparator_preamp", "XC5"): (side_n, side_n),
    ("comparator_sapair", "XMT"): (W_LAT / 2, 0.13),
    ("comparator_sapair", "XM1"): (W_LAT, L_LAT), ("comparator_sapair", "XM2"): (W_LAT, L_LAT),
    ("comparator_latch", "XMN3"): (W_LAT / 4, 0.13), ("comparator_latch", "XMN4"): (W_LAT / 4, 0.13),
    ("comparator_latch", "XMP5"): (2.0, 0.13), ("comparator_latch", "XMP6"): (2.0, 0.13),
    ("comparator_latch", "XMR1"): (0.5, 0.13), ("comparator_latch", "XMR2"): (0.5, 0.13),
    ("comparator_latch", "XMR3"): (1.0, 0.13), ("comparator_latch", "XMR4"): (1.0, 0.13),
    ("comparator_inv", "XMP"): (0.5, 0.13), ("comparator_inv", "XMN"): (1.0, 0.13),
    ("comparator_nor2", "XMP1"): (2.0, 0.13), ("comparator_nor2", "XMP2"): (2.0, 0.13),
    ("comparator_nor2", "XMN1"): (0.5, 0.13), ("comparator_nor2", "XMN2"): (0.5, 0.13),
}
fingers = {
    ("comparator_preamp", "XMB1"): MIRROR, ("comparator_preamp", "XM1"): NG_IN, ("comparator_preamp", "XM2"): NG_IN,
    ("comparator_sapair", "XMT"): 2, ("comparator_sapair", "XM1"): 4, ("comparator_sapair", "XM2"): 4,
}


def um(word):
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    return float(m[1]) * (1 if m[2] else 1e6)


# the kept sizing lives in circuits/comparator.spice, a candidate in design/preamp
kept = (ROOT / "design" / "preamp" / "kept.txt").read_text().split()
netlist = ROOT / "design" / "preamp" / f"comparator_{SIZING}.spice"
if kept == [SIZING]:
    netlist = ROOT / "circuits" / "comparator.spice"
name = netlist.relative_to(ROOT)
check(netlist.exists(), f"{name} is missing")

found, ng, sub = {}, {}, None
for line in netlist.read_text().split("\n"):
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
            w, l = um(vals["w"]), um(vals["l"])
            # a bent rppd counts its legs and bends as the kit's model does, at the PCell's 0.18 um poly space
            if "b" in vals:
                b = int(vals["b"])
                l = round((b + 1) * l + (2 / 1.85 * (w + 0.006) + 0.18) * b, 2)
            found[(sub, words[0])] = (w, l)
        if "ng" in vals:
            ng[(sub, words[0])] = int(vals["ng"])
bad = [f"{k[0]}.{k[1]}: netlist {found.get(k)}, sizing {v}" for k, v in sizes.items()
       if k not in found or any(abs(a - b) > 1e-6 for a, b in zip(found[k], v))]
bad += [f"{k[0]}.{k[1]}: netlist ng={ng.get(k)}, sizing ng={v}" for k, v in fingers.items() if ng.get(k) != v]
if bad:
    sys.exit(f"{name} differs from the sizing:\n  " + "\n  ".join(bad))
print(f"{name} carries these sizes ({len(sizes)} sized devices checked)")
