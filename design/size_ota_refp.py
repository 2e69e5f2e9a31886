#!/usr/bin/env python3
import math
import sys
from common import table, point, line

VIN = 0.93125                      # VREFP2
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
ISCALE = {"tt": 1.0, "ss_cold": 0.76, "ff_hot": 1.44}   # bias-cell current against tt (bias_startup)
AVT_N, AVT_P = 3.9, 2.2            # mV.um, a device
IUNIT = 2.5e-6                     # IBIAS and one nmos unit
SIGMA_TARGET = 0.5                 # mV, follower offset

# recorded kick sweeps
SWEEPS = [
    ("XRZ", "rppd w=1u l=17.8u b=1", "9.5 kohm on the drawn block: on the schematic l 20/27/31/34 um gave 223/69/32/117 uV at tt "
     "and 294/175/84/2 uV at ss_cold and 31 um (8.1 kohm) balanced the corners, but missed at ss_cold, 1.08 V, 85 C with the drawn fold nodes"),
    ("XCD", "cap_cmim 24 x 24 um", "0.86 pF: 18/24/32 um gave 62/69/132 (tt) and 140/175/268 uV (ss_cold) at RZ 27 um; "
     "24 um holds the kick's first step to 3.7 mV"),
    ("XRD", "rppd w=1u l=3.75u b=0", "1 kohm in series with XCD: 0/0.5/1/2/3/5 kohm swept with a 20 fC kick into the amplifier "
     "(IN through 37.5 kohm); 1 kohm damps the ring of the loop's output against the load at 1.32 V, 0 C and costs "
     "least at 1.08 V, 85 C, where the loop is slowest"),
    ("XCIN", "cap_cmim 36 x 36 um", "1.9 pF on IN: 28/40/50 um gave 121/69/39 uV at tt with the former 400 um^2 pair (RZ 27 um), "
     "the kick coupling into IN through the pair's gate charge and the ladder's 25..50 kohm; with the 240 um^2 pair 36 um "
     "left 5 % more error than 40 um and keeps the cap row, which sets the cell's width, within the area budget"),
]


def main():
    for c in VDD:            # check tables first
        for d in ("nmos", "pmos"):
            table(f"gmid_{d}_{c}")
    print("ota_refp sizes (I at tt with IBIAS = 2.5 uA; corners scale with the bias cell's current)")

    # bias unit
    u = point("nmos", "tt", 6.0, 0.6, IUNIT / 2.0)
    line("XMB", "w=2u l=6u", f"NMOS unit, 2.5 uA: gm/ID {u['gm_id']:.1f}, VGS {u['vgs']:.2f} V at tt; "
         "L 6 so that the tail and sink mirrors stay within a few % over VDS 0.3..0.9 V (gm/gds grows with L)")
    line("XMNB", "w=2u l=6u", "1 unit: 2.5 uA into the PMOS bias leg")

    # input pair
    i1 = 4 * IUNIT
    a1 = (math.sqrt(2) * AVT_N / 0.3) ** 2
    w1, l1 = 80.0, 3.0
    p1 = point("nmos", "tt", l1, 0.3, i1 / w1)
    gm1 = p1["gm_id"] * i1
    line("XM5", "w=16u l=6u ng=8", f"tail 8 units = {8 * IUNIT * 1e6:.0f} uA, {i1 * 1e6:.0f} uA a side")
    line("XM1/XM2", f"w={w1:.0f}u l={l1:.0f}u ng=4", f"a pair share of 0.3 mV would need {a1:.0f} um^2 "
         f"(sqrt2 x {AVT_N} mV.um/sqrt(WL)); 240 um^2, W/L 27, gives {math.sqrt(2) * AVT_N / math.sqrt(w1 * l1):.2f} mV: "
         f"gm/ID {p1['gm_id']:.1f}, gm {gm1 * 1e6:.0f} uS. L 5 coupled the kick on INN into IN through more gate charge "
         "and slowed the loop")
    for c in ("ss_cold", "ff_hot"):
        pc = point("nmos", c, l1, 0.3, i1 * ISCALE[c] / w1)
        print(f"{'':6} {'':28} {c}: VGS {pc['vgs']:.2f} V (no body effect in the table), gm/ID {pc['gm_id']:.1f}")

    # second stage
    i6 = 70e-6
    w6, l6 = 90.0, 0.3
    for c in VDD:
        p6 = point("pmos", c, l6, 0.3 if c != "ss_cold" else 0.15, i6 * ISCALE[c] / w6)
        room = VDD[c] - VIN
        print(f"{'XM6' if c == 'tt' else '':6} {'w=90u l=0.3u ng=9' if c == 'tt' else '':28} "
              f"{c}: {i6 * ISCALE[c] * 1e6:.0f} uA, gm/ID {p6['gm_id']:.1f}, VSG {p6['vgs']:.2f} V, vdsat {p6['vdsat']:.3f} V "
              f"against VSD {room:.3f} V; VSG is the room for the fold source and cascode")
    print(f"{'':6} {'':28} gm/ID 16..22 over the corners: saturated at ss_cold (VSD 0.15 V), VSG 0.33..0.37 V at ff_hot;"
          " L 0.3 for a small gate load on N1")
    line("XM7", "w=52u l=6u ng=13", "26 units in one device = 65 uA nominal (about 70 uA at VDS 0.93 V): the sink for M6; "
         "18 units left the output's impedance higher against the kick")

    # fold sources and their bias
    isrc = 4.9 * IUNIT
    w3, l3 = 73.5, 3.0
    p3 = point("pmos", "tt", l3, 0.15, isrc / w3)
    gm3 = p3["gm_id"] * isrc
    s3 = math.sqrt(2) * AVT_P / math.sqrt(w3 * l3) * gm3 / gm1
    line("XMPB", "w=15u l=3u", "PMOS diode, 2.5 uA at W/L 5: the fold sources' current density")
    line("XMPBC", "w=5u l=1u", "cascode replica at the same density: MPB sees the fold sources' VSD (low-voltage cascode bias)")
    line("XRP", "rppd w=0.5u l=9.75u b=11", "250 squares, 65 kohm: 2.5 uA x 65 kohm = 0.16 V of VSD for the fold sources")
    line("XM3/XM4", f"w={w3}u l={l3:.0f}u ng=4", f"4.9 x MPB = {isrc * 1e6:.2f} uA ({isrc * 1e6 - i1 * 1e6:.2f} uA fold): "
         f"gm/ID {p3['gm_id']:.1f} at 0.15 V (vdsat {p3['vdsat']:.3f} V); gm {gm3 / gm1:.2f} of the pair's; "
         f"220 um^2 gives {s3:.2f} mV offset share")
    line("XM3C/XM4C", "w=5u l=1u", "PMOS cascodes at MPBC's density (their VSG equals MPBC's); short for a high fold-node pole")

    # mirror
    im = isrc - i1
    w9, l9 = 1.5, 5.0
    p9 = point("nmos", "tt", l9, 0.15, im / w9)
    s9 = math.sqrt(2) * AVT_N / math.sqrt(w9 * l9) * p9["gm_id"] * im / gm1
    line("XM9/XM10", f"w={w9}u l={l9:.0f}u", f"{im * 1e6:.2f} uA, gm/ID {p9['gm_id']:.1f} (table, L scaled): gm {p9['gm_id'] * im / gm1:.2f} "
         f"of the pair's, offset share {s9:.2f} mV (the netlist's gate sensitivity, 0.10, gives 0.14 mV a device); 7.5 um^2 keeps the "
         "mirror pole near twice the unity-gain frequency (a 2/10 um mirror had 6 deg less margin and 4x the kick error in an earlier cut)")
    line("XM9C/XM10C", "w=3u l=0.5u", "NMOS cascodes, weak inversion: a low VGS leaves M9/M10 their VDS")
    line("XRN", "rppd w=0.5u l=9.335u b=11", "240 squares, 62 kohm: x 2.3 uA = 0.14 V between the cascode and mirror gates: M9/M10 at VDS 0.15..0.3 V")

    tot = math.sqrt(2 * (AVT_N / math.sqrt(w1 * l1)) ** 2 + s3 ** 2 + s9 ** 2)
    print(f"offset estimate from these table shares: {tot:.2f} mV sigma (target {SIGMA_TARGET}); the netlist's gate-voltage sensitivities "
          "gave 0.38 mV with the former 400 um^2 pair; 40 mismatch samples of the extracted amplifier at tt (ideal 2.5 uA "
          "bias) gave 0.36 mV")

    # compensation
    cc = 38 * 38 * 1.5e-15
    print(f"{'XCC':6} {'cap_cmim 38 x 38 um':28} {cc * 1e12:.2f} pF: gm1/(2 pi Cc) = {gm1 / (2 * math.pi * cc) / 1e6:.0f} MHz "
          "; the input's 25..50 kohm source and CIN bring the loop's unity gain to 14..22 MHz; 1.4/1.8/2.2 pF were swept "
          "with the kick, 2.2 pF the lowest worst case with XRD")
    for name, size, why in SWEEPS:
        line(name, size, why)
    print("recorded on the drawn block: ref_settling (C6's fine trial with C1's coarse return) 44 to 103 uV at tt, ss_cold, "
          "ff_hot and 87 to 119 uV over ss at 1.08 and 1.32 V, 0 and 85 C (limit 200); phase margin 82.8 to 98.3 deg "
          "(benches/ota_stability.sp)")


if __name__ == "__main__":
    main()
