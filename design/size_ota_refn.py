#!/usr/bin/env python3
import math
import sys
from common import table, point, line

VIN = 0.33125                      # VREFN2
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
ISCALE = {"tt": 1.0, "ss_cold": 0.76, "ff_hot": 1.44}   # bias-cell current against tt (bias_startup)
AVT_N, AVT_P = 3.9, 2.2            # mV.um, a device
IUNIT = 2.5e-6

# recorded kick sweeps
SWEEPS = [
    ("XRZ", "rppd w=1u l=8.37u b=3", "9.6 kohm on the drawn block: on the schematic l 26/30/34 um gave 76/42/21 uV at tt and "
     "136/91/66 uV at ss_cold (8.8 kohm at 34 um), which missed at ss_cold, 1.08 V, 85 C with the drawn fold nodes; 10.5 kohm rang"),
    ("XCC", "cap_cmim 34 x 34 um", "1.7 pF: 30/32/34 um swept in the first harness; 34 um for 65 deg at ff_hot with the full array"),
    ("XCD", "cap_cmim 24 x 24 um", "0.86 pF, as in ota_refp (18 um: 6 uV tt, 46 uV ss_cold; 24 um holds the first step to 4.6 mV)"),
    ("XCIN", "cap_cmim 40 x 40 um", "2.4 pF on IN: 30/40 um gave 71/42 uV at tt and 112/85 uV at ss_cold (first harness, RZ 30 um)"),
]


def main():
    for c in VDD:
        for d in ("nmos", "pmos"):
            table(f"gmid_{d}_{c}")
    print("ota_refn sizes (I at tt with IBIAS = 2.5 uA; corners scale with the bias cell's current)")
    print("second stage: PMOS, as NMOS gm/gds at the 0.33 V output and L 2 um is only",
          f"{point('nmos', 'tt', 2.0, 0.3, 1e-6)['gm_gds']:.0f}; an NMOS stage would also pin N1 at its VGS,",
          f"{point('nmos', 'ff_hot', 0.5, 0.3, 45e-6 * 1.44 / 90)['vgs']:.2f} V at ff_hot, leaving the NMOS fold sinks no room")

    u = point("nmos", "tt", 12.0, 0.3, IUNIT / 2.0)
    line("XMB", "w=2u l=12u", f"NMOS unit, 2.5 uA: gm/ID {u['gm_id']:.1f} (strong inversion: the sinks' gm stays low for offset)")
    line("XMBC", "w=4u l=1u", "cascode replica at the sink cascodes' density: MB, MNB and M7 see the sinks' VDS")
    line("XRB", "rppd w=0.5u l=9.335u b=11", "240 squares, 62 kohm: 2.5 uA x 62 kohm = 0.16 V of VDS for the sinks")
    line("XMNB/XMNBC", "w=2u l=12u / w=4u l=1u", "1 unit into the PMOS diode MPB")
    pb = point("pmos", "tt", 2.0, 0.6, IUNIT / 8.0)
    line("XMPB", "w=8u l=2u", f"PMOS diode, gm/ID {pb['gm_id']:.1f}, VSG {pb['vgs']:.2f} V at tt")
    line("XM5", "w=64u l=2u ng=8", "tail 8 x MPB = 20 uA, 10 uA a side")

    i1 = 4 * IUNIT
    w1, l1 = 100.0, 2.0
    p1 = point("pmos", "tt", l1, 0.3, i1 / w1)
    gm1 = p1["gm_id"] * i1
    a1 = (math.sqrt(2) * AVT_P / 0.25) ** 2
    line("XM1/XM2", f"w={w1:.0f}u l={l1:.0f}u ng=10", f"pair share <= 0.25 mV needs >= {a1:.0f} um^2; 200 um^2 at W/L 50: "
         f"gm/ID {p1['gm_id']:.1f}, gm {gm1 * 1e6:.0f} uS; bulk on TAIL")
    for c in VDD:
        pc = point("pmos", c, l1, 0.3, i1 * ISCALE[c] / w1)
        src = VIN + pc["vgs"]
        print(f"{'':6} {'':28} {c}: VSG {pc['vgs']:.2f} V, common source {src:.2f} V, tail VSD {VDD[c] - src:.2f} V")

    isink = 5 * IUNIT
    p3 = point("nmos", "tt", 12.0, 0.3, isink / 10.0)
    gm3 = p3["gm_id"] * isink
    s3 = math.sqrt(2) * AVT_N / math.sqrt(10 * 12) * gm3 / gm1
    line("XM3/XM4", "w=10u l=12u ng=5", f"fold sinks, 5 units = 12.5 uA (2.5 uA fold): gm/ID {p3['gm_id']:.1f}, gm {gm3 / gm1:.2f} of the "
         f"pair's, 120 um^2: offset share {s3:.2f} mV (netlist gate sensitivity 0.41: 0.21 mV)")
    line("XM3C/XM4C", "w=4u l=1u", "NMOS cascodes at MBC's density: their sources sit at the sinks' VDS")

    im = isink - i1
    p9 = point("pmos", "tt", 2.0, 0.15, im / 6.0)
    s9 = math.sqrt(2) * AVT_P / math.sqrt(12) * p9["gm_id"] * im / gm1
    line("XM9/XM10", "w=6u l=2u", f"PMOS mirror, {im * 1e6:.1f} uA: gm/ID {p9['gm_id']:.1f}, gm {p9['gm_id'] * im / gm1:.2f} of the pair's, "
         f"offset share {s9:.2f} mV; vdsat {p9['vdsat']:.3f} V")
    line("XM9C/XM10C", "w=6u l=0.5u", "PMOS cascodes in weak inversion")
    line("XRN", "rppd w=0.5u l=9.365u b=7", "42 kohm: x 2.4 uA = 0.10 V, M9/M10 near the edge of saturation; 62 kohm left XM3C in triode at 1.08 V, 85 C")

    i6 = 45e-6
    for c in VDD:
        p6 = point("pmos", c, 0.3, 0.6, i6 * ISCALE[c] / 90.0)
        print(f"{'XM6' if c == 'tt' else '':6} {'w=90u l=0.3u ng=9' if c == 'tt' else '':28} {c}: {i6 * ISCALE[c] * 1e6:.0f} uA, "
              f"gm/ID {p6['gm_id']:.1f}, VSG {p6['vgs']:.2f} V (room for the top mirror and its cascode), gm/gds {p6['gm_gds']:.0f}")
    line("XM7", "w=36u l=12u ng=18", "18 units = 45 uA at VDS 0.33 V, as MB's replica VDS")

    tot = math.sqrt(2 * (AVT_P / math.sqrt(w1 * l1)) ** 2 + s3 ** 2 + s9 ** 2)
    print(f"offset estimate from these table shares: {tot:.2f} mV sigma (target 0.5); the netlist's gate-voltage sensitivities "
          "give 0.34 mV and 60 mismatch samples at tt (ideal 2.5 uA bias) gave 0.36 mV")
    for name, size, why in SWEEPS:
        line(name, size, why)
    print("recorded on the final netlist with the bias cell, IN through 50 kohm: kick error 25 ns after 525 fF from 0.35 V "
          "through 200 ohm: tt 21 uV, ss_cold 66 uV, ff_hot 4 uV (limit 200); the 1.2 pF calibration sampling at 187 ns: "
          "below 2 uV (limit 29); phase margin 73..92 deg (benches/ota_stability.sp)")


if __name__ == "__main__":
    main()
