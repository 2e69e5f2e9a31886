#!/usr/bin/env python3
"""Whole-converter benches of huisarcal: `converter` and `calibration` (signoff command benches).

One ngspice session (one mismatch draw) on the top level circuits/huisarcal.spice with every leaf cell
as transistors and the controller rtl/huisarcal_ctrl.sv in the loop (d_cosim, Verilator):
 1. one transient: enable, then a sweep of the trim codes (the controller applies trim_start while
    uncalibrated); the transient stops at the end of the sweep, and the code whose VREFP2 (VREFN2) lies
    nearest VREFP1 - VF/32 (VREFN1 - VF/32) is the answer, set on the trim_start pins by `alter`;
 2. the same transient resumes: the calibration walk from answer + 2 (warm start, cal_avg = 1 pair:
    devices are silent in a transient, so pairs repeat exactly), then, for `converter`, the 16 DC inputs
    of tests/cases/dc_inputs.csv converted back to back at 1 MS/s.
(`reset` between two transients is avoided: the d_cosim controller does not start afresh after it.)
Prints (signoff figures, `name = value`):
  converter:   bad_codes, static_error_lsb (16 values), refp2_error_lsb, refn2_error_lsb, power_uw
  calibration: refp2_error_lsb, refn2_error_lsb
Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; with --demo it
makes its own typical-corner header and netlist and works in build/demo/ (the README's `make demo`).
Exits non-zero when a simulation fails or a result is missing.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import adc  # noqa: E402

VREFP1, VREFN1, VCM = 0.95, 0.35, 0.65
VF = VREFP1 - VREFN1
LSB = VF / 1024
T = 62.5e-9                  # 16 MHz clock
CELLS = ["bias", "trim_ladder", "ota_refp", "ota_refn", "cdac_drv", "cdac", "comparator"]
CAL_WAIT = 96                # the controller's wait before the walk, cycles
SWEEP_HOLD = 6e-6            # start-up of bias and followers before the sweep
SWEEP_STEP = 0.4e-6          # time a trim code is held in the sweep
WALK_CODES_MAX = 4           # codes a walk may take per reference before the conversions (ans+2 .. ans-1)
CONTROLLER_UW = 50.0         # controller power, the plan's budget until the flow gives it
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"


def read_inputs():
    path = ROOT / "tests" / "cases" / "dc_inputs.csv"
    codes = [int(l) for l in path.read_text().split("\n") if l.strip() and l.strip()[0].isdigit()]
    if len(codes) != 16:
        sys.exit(f"{path}: expected 16 codes, found {len(codes)}")
    return codes


def demo_header(workdir: pathlib.Path) -> tuple[pathlib.Path, pathlib.Path]:
    m = PDK + "/libs.tech/ngspice/models"
    header = workdir / "header.spice"
    header.write_text(f"* tt (demo)\n.lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n"
                      f".lib {m}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{c}.spice").read_text() for c in CELLS))
    return header, netlist


def spiceinit(workdir: pathlib.Path) -> None:
    osdi = PDK + "/libs.tech/ngspice/osdi"
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + "".join(f"osdi {osdi}/{f}\n" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
        + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def deck(bench: str, header, netlist, vdd: float, codes: list[int]) -> tuple[str, dict]:
    """The ngspice deck and the timing plan (for reading the results)."""
    so = ROOT / "build" / "rtl" / "huisarcal_cosim.so"
    if not so.exists():
        sys.exit(f"{so} missing: run `make build`")
    n_sweep = 32
    t_sweep_end = SWEEP_HOLD + n_sweep * SWEEP_STEP
    # walk: cal_req just after the sweep; start rises after the longest walk allowed for
    t_cal = t_sweep_end + 0.1e-6
    walk_cycles = CAL_WAIT + 2 * WALK_CODES_MAX * 2 * 18 + 8
    e_start = int((t_cal + walk_cycles * T) / T) + 1          # clock edge index at which start is seen
    t_start = e_start * T - 10e-9                              # start rises 10 ns before that edge
    e0 = e_start + 1                                           # first conversion's E0
    samples = [(e0 + 16 * k) * T + 2.5 * T for k in range(16)]  # sampling instants (falling edge, cycle 2)
    t_conv_end = (e0 + 16 * 16) * T
    t_stop_start = (e0 + 16 * 15 + 8) * T                      # start low once the 16th conversion runs
    if bench == "converter":
        t_end = t_conv_end + 1.6e-6
    else:
        t_end = t_cal + (CAL_WAIT + 2 * WALK_CODES_MAX * 2 * 18) * T + 1.6e-6
    vin = [VREFN1 + (c + 0.5) * LSB for c in codes]
    # VIN steps to the next value 8 cycles after each sampling instant, through the 1 kohm source
    vin_pts = [(0.0, vin[0])]
    for k in range(1, 16):
        t_k = samples[k - 1] + 8 * T
        vin_pts += [(t_k, vin[k - 1]), (t_k + 1e-9, vin[k])]
    # sweep pattern for the trim_start bits: code 16 while starting, then 0..31, then 0 (the answer is
    # added by a DC source in series, altered when the transient stops at the end of the sweep)
    seq = [(0.0, 16)] + [(SWEEP_HOLD + i * SWEEP_STEP, i) for i in range(n_sweep)] + [(t_sweep_end, 0)]

    def bit_pwl(bit):
        pts = []
        for i, (t, code) in enumerate(seq):
            v = vdd * ((code >> bit) & 1)
            if i:
                pts.append((t, pts[-1][1]))
                t += 1e-9
            pts.append((t, v))
        return pwl(pts)

    lines = [f"huisarcal {bench} bench (generated by benches/converter.py)",
             f".include {header}", f".include {netlist}", f".include {ROOT}/circuits/huisarcal.spice",
             f'.model huisarcal_ctrl_cosim d_cosim simulation="{so}"',
             # power-up: supply and bench references ramp from 0 in 100 ns (the operating point at t = 0
             # is then all zero; a DC solve of the bistable latches and the bias fails at ss_cold)
             "VDD vdd 0 PWL(0 0 100n {vdd})",
             # bench references: ideal sources behind 50 ohm with 100 pF at the pin
             f"VRP1 rp1s 0 PWL(0 0 100n {VREFP1})", "RRP1 rp1s vrefp1 50", "CRP1 vrefp1 0 100p",
             f"VRN1 rn1s 0 PWL(0 0 100n {VREFN1})", "RRN1 rn1s vrefn1 50", "CRN1 vrefn1 0 100p",
             f"VVCM vcms 0 PWL(0 0 100n {VCM})", "RVCM vcms vcm 50", "CVCM vcm 0 100p",
             f"VIN vins 0 {pwl([(0.0, 0.0)] + [(max(t, 100e-9), v) for t, v in vin_pts])}", "RIN vins vin 1k",
             f"VCLK clk 0 PULSE(0 {vdd} 0 100p 100p {T / 2 - 100e-12:.4e} {T:.4e})",
             f"VRST rst_n 0 PULSE(0 {vdd} 0.2u 100p 100p 1 2)",
             f"VEN ens 0 PULSE(0 {vdd} 0.15u 100p 100p 1 2)", "REN ens en 1k",
             f"VREQ cal_req 0 PULSE(0 {vdd} {t_cal:.4e} 100p 100p 1 2)",
             f"VWARM cal_warm 0 {vdd}", "VAVG1 cal_avg1 0 0", "VAVG0 cal_avg0 0 0"]
    if bench == "converter":
        lines.append(f"VSTART start 0 PULSE(0 {vdd} {t_start:.4e} 100p 100p {t_stop_start - t_start:.4e} 1)")
    else:
        lines.append("VSTART start 0 0")
    for b in range(5):
        lines += [f"VPWP{b} pwp{b} 0 {bit_pwl(b)}", f"VDCP{b} tsp{b} pwp{b} 0",
                  f"VPWN{b} pwn{b} 0 {bit_pwl(b)}", f"VDCN{b} tsn{b} pwn{b} 0"]
    outs = "d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid cal_done cal_fail busy trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0"
    lines += ["XDUT vdd 0 vin vrefp1 vrefn1 vcm clk rst_n en start cal_req cal_warm cal_avg1 cal_avg0",
              "+ tsp4 tsp3 tsp2 tsp1 tsp0 tsn4 tsn3 tsn2 tsn1 tsn0 " + outs + " huisarcal"]
    lines += [f"R{o} {o} 0 1meg" for o in outs.split()]
    # the control script: one transient; it stops after the sweep, the answer is set, and it resumes
    c = [".control", "set noaskquit", "set wr_singlescale", "option method=gear reltol=1e-4 xtrtol=7",
         f"save v(xdut.vrefp2) v(xdut.vrefn2) v(vrefp1) v(vrefn1) v(vcm) i(VDD) i(VRP1) i(VRN1) i(VVCM) "
         + " ".join(f"v({o})" for o in outs.split()),
         f"stop when time > {t_sweep_end:.4e}",
         f"tran 5n {t_end:.4e}",
         "let ansp = 16", "let ansn = 16", "let bestp = 1", "let bestn = 1",
         "echo sweep > sweep.txt", "let k = 0", f"repeat {n_sweep}",
         f"  let ta = {SWEEP_HOLD:.4e} + (k + 1) * {SWEEP_STEP:.4e} - 100n",
         f"  let tb = {SWEEP_HOLD:.4e} + (k + 1) * {SWEEP_STEP:.4e} - 5n",
         "  meas tran m_vp2 avg v(xdut.vrefp2) from=$&ta to=$&tb",
         "  meas tran m_vn2 avg v(xdut.vrefn2) from=$&ta to=$&tb",
         "  meas tran m_vp1 avg v(vrefp1) from=$&ta to=$&tb",
         "  meas tran m_vn1 avg v(vrefn1) from=$&ta to=$&tb",
         "  let idp = m_vp1 - (m_vp1 - m_vn1) / 32", "  let idn = m_vn1 - (m_vp1 - m_vn1) / 32",
         "  let dp = abs(m_vp2 - idp)", "  let dn = abs(m_vn2 - idn)",
         "  if dp < bestp", "    let bestp = dp", "    let ansp = k", "  end",
         "  if dn < bestn", "    let bestn = dn", "    let ansn = k", "  end",
         "  echo $&k $&m_vp2 $&m_vn2 $&idp $&idn >> sweep.txt",
         "  let k = k + 1", "end",
         "echo answer $&ansp $&ansn >> sweep.txt"]
    for b in range(5):
        c += [f"let bp{b} = {vdd} * (floor(ansp / {2 ** b}) - 2 * floor(ansp / {2 ** (b + 1)}))",
              f"let bn{b} = {vdd} * (floor(ansn / {2 ** b}) - 2 * floor(ansn / {2 ** (b + 1)}))",
              f"alter VDCP{b} dc = $&bp{b}", f"alter VDCN{b} dc = $&bn{b}"]
    c += ["delete all", "resume",
          "wrdata phase2.txt " + " ".join(f"v({o})" for o in outs.split()),
          f"meas tran m_p2 avg v(xdut.vrefp2) from={t_end - 0.5e-6:.4e} to={t_end - 0.01e-6:.4e}",
          f"meas tran m_n2 avg v(xdut.vrefn2) from={t_end - 0.5e-6:.4e} to={t_end - 0.01e-6:.4e}",
          f"meas tran m_p1 avg v(vrefp1) from={t_end - 0.5e-6:.4e} to={t_end - 0.01e-6:.4e}",
          f"meas tran m_n1 avg v(vrefn1) from={t_end - 0.5e-6:.4e} to={t_end - 0.01e-6:.4e}",
          "echo refs $&m_p2 $&m_n2 $&m_p1 $&m_n1 > result.txt"]
    if bench == "converter":
        t0, t1 = e0 * T, t_conv_end
        c += [f"meas tran m_ivdd avg i(VDD) from={t0:.4e} to={t1:.4e}",
              f"meas tran m_irp1 avg i(VRP1) from={t0:.4e} to={t1:.4e}",
              f"meas tran m_irn1 avg i(VRN1) from={t0:.4e} to={t1:.4e}",
              f"meas tran m_ivcm avg i(VVCM) from={t0:.4e} to={t1:.4e}",
              "echo power $&m_ivdd $&m_irp1 $&m_irn1 $&m_ivcm >> result.txt"]
    c += ["echo done >> result.txt", "quit 0", ".endc", ".end"]
    plan = {"samples": samples, "vin": vin, "t_end": t_end, "vdd": vdd, "t_start": t_start}
    return "\n".join(lines + c) + "\n", plan


def read_phase2(path: pathlib.Path, vdd: float):
    """Rows of (time, bits...) from wrdata with one time column (wr_singlescale)."""
    rows = []
    for line in path.read_text().split("\n"):
        p = line.split()
        if p:
            vals = [float(x) for x in p]
            rows.append([vals[0]] + [1 if v > vdd / 2 else 0 for v in vals[1:]])
    if not rows:
        sys.exit(f"{path}: no data")
    return rows


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["converter", "calibration"])
    ap.add_argument("--demo", action="store_true", help="typical corner outside signoff, in build/demo/")
    a = ap.parse_args()
    if a.demo:
        workdir = ROOT / "build" / "demo"
        workdir.mkdir(parents=True, exist_ok=True)
        header, netlist = demo_header(workdir)
        vdd = 1.2
    else:
        try:
            workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as e:
            sys.exit(f"not run by signoff ({e} unset): use --demo")
    for f in (header, netlist):
        if not f.exists():
            sys.exit(f"missing {f}")
    text = netlist.read_text()
    missing = [c for c in CELLS if not re.search(rf"^\.subckt\s+{c}\b", text, re.M | re.I)]
    if missing:
        sys.exit(f"netlist lacks cells {missing}")
    codes = read_inputs()
    spiceinit(workdir)
    body, plan = deck(a.bench, header, netlist, vdd, codes)
    (workdir / f"{a.bench}.sp").write_text(body)
    for f in ("result.txt", "sweep.txt", "phase2.txt"):
        (workdir / f).unlink(missing_ok=True)
    t0 = time.time()
    with open(workdir / f"{a.bench}.ngspice.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{a.bench}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    cpu = time.time() - t0
    result = workdir / "result.txt"
    if r.returncode != 0 or not result.exists() or "done" not in result.read_text():
        sys.exit(f"ngspice failed (exit {r.returncode}); see {workdir / (a.bench + '.ngspice.log')}")
    res = {l.split()[0]: [float(x) for x in l.split()[1:]] for l in result.read_text().split("\n") if l.strip()}
    sweep = (workdir / "sweep.txt").read_text().split("\n")
    ans = [l for l in sweep if l.startswith("answer")][0].split()[1:]
    rows = read_phase2(workdir / "phase2.txt", plan["vdd"])
    last = rows[-1]
    names = "d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid cal_done cal_fail busy trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0".split()
    idx = {n: i + 1 for i, n in enumerate(names)}
    trp = sum(last[idx[f"trp{b}"]] << b for b in range(5))
    trn = sum(last[idx[f"trn{b}"]] << b for b in range(5))
    cal_done, cal_fail = last[idx["cal_done"]], last[idx["cal_fail"]]
    vp2, vn2, vp1, vn1 = res["refs"]
    ideal_p = vp1 - (vp1 - vn1) / 32
    ideal_n = vn1 - (vp1 - vn1) / 32
    print(f"walk: sweep answer VREFP2 code {int(float(ans[0]))}, VREFN2 code {int(float(ans[1]))};"
          f" walk ended at trim_p {trp}, trim_n {trn}; cal_done {cal_done}, cal_fail {cal_fail}")
    ok = True
    if not cal_done:
        print("walk: calibration did not finish", file=sys.stderr)
        ok = False
    refp2 = (vp2 - ideal_p) / LSB
    refn2 = (vn2 - ideal_n) / LSB
    if a.bench == "converter":
        # codes at each rising edge of dvalid, matched to the sample instant 12.5 cycles before it
        got = []
        for i in range(1, len(rows)):
            if rows[i][idx["dvalid"]] and not rows[i - 1][idx["dvalid"]]:
                t = rows[i][0]
                # read dout a little after the edge, from the next row at least 5 ns later
                j = i
                while j < len(rows) - 1 and rows[j][0] < t + 5e-9:
                    j += 1
                code = sum(rows[j][idx[f"d{b}"]] << b for b in range(10))
                got.append((t - 12.5 * T, code))
        codes_out = []
        for s in plan["samples"]:
            match = [c for (ts, c) in got if abs(ts - s) < T / 2]
            codes_out.append(match[0] if match else None)
        print("codes: " + " ".join(f"{c}->{o}" for c, o in zip(codes, codes_out)))
        n_bad, worst_err = adc.bad_codes(codes_out, plan["vin"])
        if cal_fail or not cal_done:
            n_bad = 16
        delivered = [(c, v) for c, v in zip(codes_out, plan["vin"]) if c is not None]
        print(f"bad_codes = {n_bad}")
        if len(delivered) >= 2:
            err, off = adc.code_error([c for c, _ in delivered], [v for _, v in delivered])
            print(f"walk: fitted offset {off:+.2f} LSB over {len(delivered)} codes")
            for e in err:
                print(f"static_error_lsb = {e:.4f}")
        else:
            ok = False
        ivdd, irp1, irn1, ivcm = res["power"]
        # ngspice source currents flow into the + node: delivered power is -V*I
        p_uw = (-vdd * ivdd - VREFP1 * irp1 - VREFN1 * irn1 - VCM * ivcm) * 1e6
        print(f"walk: power of the transistors {p_uw:.1f} uW (VDD and the bench references);"
              f" plus the controller's {CONTROLLER_UW:.0f} uW budget (no flow figure yet)")
        print(f"power_uw = {p_uw + CONTROLLER_UW:.2f}")
    print(f"refp2_error_lsb = {refp2:.4f}")
    print(f"refn2_error_lsb = {refn2:.4f}")
    print(f"walk: ngspice wall time {cpu:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
