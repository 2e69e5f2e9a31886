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
    ("XRZ", "rppd w=1u l=8.72u b=2", "7.4 kohm: 4/6/8/12 kohm swept with a 20 fC kick into the amplifier (IN through 37.5 kohm), "
     "then 7/7.9/9/10 kohm on the drawn block; at 6 kohm and below a slow tail stays near 1 mV at 25 ns, from 9 kohm the ring's "
     "phase at 25 ns moves with the corner"),
    ("XCC", "cap_cmim 31 x 31 um", "1.4 pF: 1.0/1.2/1.4/1.7 pF swept with RZ and the second stage; 1.4 pF gave the lowest worst case "
     "over ss 1.08 V 85 C, ss 1.32 V 0 C and ff_hot"),
    ("XCD", "cap_cmim 16.5 x 16.5 um", "0.4 pF: 0.4/0.86/1.5/2.4/3.4 pF swept; a larger capacitor lowers the kick's first step "
     "but slows its tail"),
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
    w1, l1 = 100.0, 1.0
    p1 = point("pmos", "tt", l1, 0.3, i1 / w1)
    gm1 = p1["gm_id"] * i1
    a1 = (math.sqrt(2) * AVT_P / 0.25) ** 2
    line("XM1/XM2", f"w={w1:.0f}u l={l1:.0f}u ng=10", f"a pair share of 0.25 mV would need {a1:.0f} um^2; 100 um^2 at W/L 100 "
         f"gives {math.sqrt(2) * AVT_P / math.sqrt(w1 * l1):.2f} mV, gm/ID {p1['gm_id']:.1f}, gm {gm1 * 1e6:.0f} uS; bulk on TAIL. "
         "L 2 coupled the kick on INN into IN through twice the gate charge")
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

    i6 = 80e-6
    for c in VDD:
        p6 = point("pmos", c, 0.3, 0.6, i6 * ISCALE[c] / 135.0)
        print(f"{'XM6' if c == 'tt' else '':6} {'w=135u l=0.3u ng=15' if c == 'tt' else '':28} {c}: {i6 * ISCALE[c] * 1e6:.0f} uA, "
              f"gm/ID {p6['gm_id']:.1f}, VSG {p6['vgs']:.2f} V (room for the top mirror and its cascode), gm/gds {p6['gm_gds']:.0f}")
    line("XM7", "w=36u l=6u ng=12", "W/L of 18 units at half their length: about 80 uA at VDS 0.33 V in half the area of 36 "
         "units; the second stage's gm sets the output impedance that the kick meets")

    tot = math.sqrt(2 * (AVT_P / math.sqrt(w1 * l1)) ** 2 + s3 ** 2 + s9 ** 2)
    print(f"offset estimate from these table shares: {tot:.2f} mV sigma (target 0.5); the netlist's gate-voltage sensitivities "
          "gave 0.34 mV with the former 200 um^2 pair; 40 mismatch samples of the extracted amplifier at tt (ideal 2.5 uA "
          "bias) gave 0.38 mV")
    for name, size, why in SWEEPS:
        line(name, size, why)
    print("recorded on the drawn block: ref_settling (C6's fine trial with C1's coarse return) 27 to 93 uV at tt, ss_cold, "
          "ff_hot and 76 to 106 uV over ss at 1.08 and 1.32 V, 0 and 85 C (limit 200); phase margin 75.5 to 88.4 deg "
          "(benches/ota_stability.sp)")


if __name__ == "__main__":
    main()
