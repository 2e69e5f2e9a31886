#!/usr/bin/env python3
import math
from common import ron, inv_delay, LSB

VF = 0.6
WEIGHTS = {6: 14, 5: 7, 4: 4, 3: 3, 2: 2, 1: 1}
CU = 1.5e-15 * 25 + 40e-18 * 20          # 5 x 5 um cap_cmim
CTOT = 32 * CU
T_SETTLE = 25e-9                          # half a 16 MHz cycle less the strobe margin

print(f"unit capacitor: cap_cmim 5 x 5 um = {CU*1e15:.1f} fF; 32 units = {CTOT*1e12:.2f} pF;"
      f" kT/C at 300 K = {math.sqrt(1.38e-23*300/CTOT)*1e6:.0f} uV (budget 58 uV, LSB {LSB*1e6:.0f} uV)")

# reference switches, worst at ss_cold
levels = {"VREFP1 (PMOS)": ("pmos", 0.95), "VREFP2 (PMOS)": ("pmos", 0.93),
          "VREFN1 (NMOS)": ("nmos", 0.35), "VREFN2 (NMOS)": ("nmos", 0.33)}
W_UNIT = 0.5   # um per unit weight
for name, (dev, v) in levels.items():
    r = ron(dev, "ss_cold", 1.08, v)
    # settle to 0.1 LSB
    c6 = WEIGHTS[6] * CU
    step = VF * WEIGHTS[6] / 32
    n_tau = math.log(step / (0.1 * LSB))
    w6 = max(0.3, W_UNIT * WEIGHTS[6])
    tau = r / w6 * c6
    print(f"{name}: Ron*W = {r:.0f} ohm.um at ss_cold; W = {W_UNIT} um x weight (C6: {w6:.1f} um,"
          f" {r/w6:.0f} ohm, tau {tau*1e9:.2f} ns, {n_tau:.1f} tau = {n_tau*tau*1e9:.1f} ns < {T_SETTLE*1e9:.0f} ns)")

# input switch, worst at mid-range
rn = ron("nmos", "ss_cold", 1.08, 0.65)
rp = ron("pmos", "ss_cold", 1.08, 0.65)
wp_u, wn_u = 0.8, 0.4
r_tg = 1 / (wn_u / rn + wp_u / rp)
tau_in = (r_tg / WEIGHTS[6] + 1e3) * CTOT        # all plates, 1 kohm source
print(f"input TG: Wp {wp_u} um + Wn {wn_u} um per unit weight; at 0.65 V ss_cold {r_tg:.0f} ohm a unit;"
      f" tracking tau with the 1 kohm source {tau_in*1e9:.2f} ns, 12-bit settling {math.log(4096)*tau_in*1e9:.0f} ns < 156 ns")

# top-plate reset
wp_r, wn_r = 4.0, 2.0
r_rst = 1 / (wn_r / rn + wp_r / rp)
print(f"reset TG: Wp {wp_r} um, Wn {wn_r} um: {r_rst:.0f} ohm at 0.65 V ss_cold, tau {r_rst*CTOT*1e9:.1f} ns;"
      f" kT/C sampled on {CTOT*1e12:.2f} pF")

# drivers
cg = 1.0e-15 * (wp_u * WEIGHTS[6] + wn_u * WEIGHTS[6]) * 1.1   # about 1 fF/um with overlap
d = inv_delay("ss_cold", cg * 1e15 * 2)
print(f"drivers (cdac_drv): minimum inverters (Wn 0.3 um, Wp 0.6 um, L 0.13 um); largest gate {cg*1e15:.0f} fF"
      f" + 6 fF of gate line; delay about {d:.0f} ps at ss_cold, small against 31 ns")
print("parasitics of the core: from its extraction (runs/cdac_extraction.md)")
