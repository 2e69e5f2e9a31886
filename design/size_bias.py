#!/usr/bin/env python3
import math
import sys
from common import table, point
from common import line as _line


def line(name, size, why):
    _line(name, size, why, 26)


K = 4
I_BRANCH = 2.5e-6
RSH = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0}   # rppd ohm/square
TEMP = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 85.0}
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def main():
    for c in RSH:
        for d in ("nmos", "pmos"):
            table(f"gmid_{d}_{c}")
    wn, ln = 16.0, 2.0
    p = point("nmos", "tt", ln, 0.3, I_BRANCH / wn)
    ut = 8.617e-5 * (273.15 + TEMP["tt"])
    n = 1.0 / (p["gm_id"] * ut)
    r = n * ut * math.log(K) / I_BRANCH
    print(f"bias sizes: branch current {I_BRANCH * 1e6:.1f} uA, K = {K}")
    line("XMN1", f"w={wn:.0f}u l={ln:.0f}u", f"{I_BRANCH * 1e6:.1f} uA: gm/ID {p['gm_id']:.1f} (n = {n:.2f}), weak inversion so that "
         "I = n.UT.ln(K)/R; L 2 for a modest gate leakage path and matching with MN2")
    line("XMN2", f"w={K * wn:.0f}u l={ln:.0f}u ng={K}", f"K = {K} fingers of MN1: ln(K) x n.UT = {n * ut * math.log(K) * 1e3:.1f} mV across R")
    sq = r / RSH["tt"]
    line("XR", "rppd w=1u l=13.445u b=5", f"six stripes of 87 um in all; table estimate {r / 1e3:.1f} kohm ({sq:.0f} squares); 87 squares (22.6 kohm) plus the footer's "
         "0.3 kohm give 2.53 uA at IB_OTAP in benches/bias_startup.sp")
    line("XMF", "w=10u l=0.13u", "footer, off with EN low: MN2 (64 um, VT about 0.2 V at L 2) would leak 55 nA (tt) to 0.8 uA "
         "(ff_hot) through MEN; 10 um keeps its 0.2..0.4 kohm small against R")
    pp = point("pmos", "tt", 2.0, 0.6, I_BRANCH / 4.0)
    line("XMP1/XMP2", "w=4u l=2u", f"PMOS mirror at 2.5 uA: gm/ID {pp['gm_id']:.1f}, VSG {pp['vgs']:.2f} V; strong enough that the "
         "outputs' current follows VSG, not VSD")
    line("XMO1", "w=16u l=2u ng=4", "4 units: IB_CMP 10 uA into the comparator's diode")
    line("XMO2/XMO3", "w=4u l=2u", "1 unit each: IB_OTAP, IB_OTAN 2.5 uA into the followers' diodes")
    for c in RSH:
        pc = point("nmos", c, ln, 0.3, I_BRANCH / wn)
        utc = 8.617e-5 * (273.15 + TEMP[c])
        nc = 1.0 / (pc["gm_id"] * utc)
        ic = nc * utc * math.log(K) / (87 * RSH[c] + 300)
        print(f"{'':6} {'':26} {c}: n {nc:.2f}, UT {utc * 1e3:.1f} mV, R {87 * RSH[c] / 1e3:.1f} kohm: about {ic * 1e6:.2f} uA a branch "
              f"(bias_startup: {dict(tt=2.53, ss_cold=1.90, ff_hot=3.63)[c]:.2f} uA at IB_OTAP)")
    line("XMEN", "w=1u l=0.13u", "EN low: PG to VDD, every PMOS off")
    line("XMIP/XMIN", "w=0.5u / 0.3u l=0.13u", "EN inverter for ENB, minimum size")
    line("XMYP", "w=0.15u l=20u", "start-up sense pull-up, about 0.3 uA at tt (on only with EN high): the only static extra")
    line("XMYN", "w=16u l=2u", "MN1's size: with the core running it sinks about 2.5 uA, Y stays near 0 against MYP")
    line("XMYD", "w=0.3u l=0.13u", "holds Y low while EN is low")
    line("XMS", "w=0.5u l=1u", "start-up injector from the PMOS diode into MN1; VGS = -VNG once Y is low, so off")
    for c in RSH:
        pw = (2 * 2.5 * dict(tt=1.0, ss_cold=0.76, ff_hot=1.44)[c] + 0.3) * VDD[c]
        print(f"{'':6} {'':26} {c}: static power about {pw:.1f} uW estimate (bias_startup prints the simulated figure), budget 15 uW")


if __name__ == "__main__":
    main()
