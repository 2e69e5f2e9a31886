#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import adc  # noqa: E402
from model.run import simulate  # noqa: E402
from model import params as blocks  # noqa: E402

VREFP1, VREFN1, VCM = 0.95, 0.35, 0.65
VF = VREFP1 - VREFN1
LSB = VF / 1024
T = 62.5e-9                  # 16 MHz clock
CELLS = ["bias", "trim_ladder", "ota_refp", "ota_refn", "cdac_drv", "cdac", "comparator"]
CAL_WAIT = 96                # the controller's wait before the walk, cycles
START_HOLD = 6e-6            # start-up of bias and followers before the first probe
ANSWER_HOLD = 2e-6 - 10e-9   # start-up before cal_req, which rises 10 ns before a clock edge
PROBE_HOLD = 0.5e-6          # four follower-input time constants of 120 ns
PROBES = 5                   # bisection of the 32 trim codes
WALK_CODES_MAX = 4           # codes of a walk from the model's answer + 2 (ans+2 .. ans-1)
RESTART_CODES = 4            # a start code that already agrees restarts the walk 4 codes higher
CONTROLLER_UW = 50.0         # controller's power budget, held by the row controller_power
OUTS = "d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid cal_done cal_fail busy trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0"


def read_inputs(name="dc_inputs.csv", count=16):
    path = ROOT / "tests" / "cases" / name
    codes = [int(l) for l in path.read_text().split("\n") if l.strip() and l.strip()[0].isdigit()]
    if len(codes) != count:
        sys.exit(f"{path}: expected {count} codes, found {len(codes)}")
    return codes


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6e}" for t, v in points) + ")"


def schedule(vin, vin12):
    """Conversions after the walk, in times from the first clock edge after cal_done. The 16 inputs in
    10-bit mode, then at tt the 12-bit inputs in 12-bit mode and again in the sub-ranged mode."""
    e0 = 2                                                     # start is seen at edge 1, E0 follows
    samples = [(e0 + 16 * k + 2.5) * T for k in range(16)]    # falling edge of cycle 2
    starts = [((e0 - 1) * T - 10e-9, (e0 + 16 * 15 + 8) * T - 10e-9)]
    end = (e0 + 16 * 16) * T
    plan = {"samples": samples, "power": (e0 * T, end), "last12": [], "subranged": [],
            "mode1": [], "mode0": []}
    if vin12:
        # 12-bit results: mode 2 set between results, start held through four of them
        n = len(vin12)
        e12 = e0 + 16 * 16 + 5
        plan["mode1"] = [(e0 + 16 * 16 + 1.5) * T]
        starts.append(((e12 - 1) * T - 10e-9, (e12 + 64 * (n - 1) + 8) * T - 10e-9))
        plan["last12"] = [(e12 + 64 * r + 48 + 2.5) * T for r in range(n)]

        # sub-ranged results: mode 3, one 18-cycle conversion each
        es = e12 + 64 * n + 5
        plan["mode0"] = [(e12 + 64 * n + 1.5) * T]
        starts.append(((es - 1) * T - 10e-9, (es + 18 * (n - 1) + 8) * T - 10e-9))
        plan["subranged"] = [(es + 18 * r + 2.5) * T for r in range(n)]
        end = (es + 18 * n) * T
    plan["starts"], plan["stop"] = starts, end + 1.6e-6

    # VIN steps to the next input 8 cycles after each (last) sampling instant, through the 1 kohm source
    levels = vin + vin12 + vin12
    instants = samples + plan["last12"] + plan["subranged"]
    steps = []
    for k, t in enumerate(instants[:-1], 1):
        steps += [(t + 8 * T, levels[k - 1]), (t + 8 * T + 1e-9, levels[k])]
    plan["vin_steps"] = steps
    return plan


def shifted(name, fixed, events, t_far):
    """A PWL source whose events are placed after the transient's end, and the control lines that move
    them to the first clock edge after cal_done (t0). The number of points stays the same."""
    source = f"{name} {pwl(fixed + [(t_far + t, v) for t, v in events])}"
    if not events:
        return source, []
    base = [x for t, v in fixed for x in (t, v)] + [x for t, v in events for x in (t, v)]
    mask = [0] * 2 * len(fixed) + [1, 0] * len(events)
    key = name.split()[0].lower()
    return source, [f"compose {key}_base values " + " ".join(f"{x:.9e}" for x in base),
                    f"compose {key}_mask values " + " ".join(map(str, mask)),
                    f"let {key}_pwl = {key}_base + t0 * {key}_mask",
                    f"alter @{key}[pwl] = {key}_pwl"]


def deck(bench: str, header, netlist, vdd: float, codes: list[int], answer=None, codes12=()) -> tuple[str, dict]:
    so = ROOT / "build" / "rtl" / "huisarcal_cosim.so"
    if not so.exists():
        sys.exit(f"{so} missing: run `make build`")
    probe_times = [START_HOLD + k * PROBE_HOLD for k in range(PROBES)]
    t_cal = probe_times[-1] + 0.1e-6 if answer is None else ANSWER_HOLD
    # longest walk of both references, with one restart each
    t_walk = (CAL_WAIT + 2 * (WALK_CODES_MAX + RESTART_CODES) * 2 * 18) * T
    vin = [VREFN1 + (c + 0.5) * LSB for c in codes]
    vin12 = [VREFN1 + (c + 0.5) * LSB for c in codes12]
    plan = schedule(vin, vin12) if bench == "converter" else {}
    if bench == "converter":
        t_end = t_cal + t_walk + 8 * T + plan["stop"]
    elif bench == "full":
        # two cold walks from code 31 with room for restarts; the run stops 1.6 us after cal_done
        t_end = t_cal + (CAL_WAIT + 2 * 40 * 2 * 18) * T
    else:
        # the run stops 1.6 us after cal_done
        t_end = t_cal + t_walk + 1.6e-6

    lines = [f"huisarcal {bench} bench (generated by benches/converter.py)",
             f".include {header}", f".include {netlist}", f".include {ROOT}/circuits/huisarcal.spice",
             f'.model huisarcal_ctrl_cosim d_cosim simulation="{so}"',
             # a DC solve of the latches and the bias fails at ss_cold, so everything ramps from zero
             "VDD vdd 0 PWL(0 0 100n {vdd})",
             f"VRP1 rp1s 0 PWL(0 0 100n {VREFP1})", "RRP1 rp1s vrefp1 50", "CRP1 vrefp1 0 100p",
             f"VRN1 rn1s 0 PWL(0 0 100n {VREFN1})", "RRN1 rn1s vrefn1 50", "CRN1 vrefn1 0 100p",
             f"VVCM vcms 0 PWL(0 0 100n {VCM})", "RVCM vcms vcm 50", "CVCM vcm 0 100p"]

    # conversion sources: until cal_done START is low, the mode 0 and VIN at its first input
    moves = []
    if bench == "converter":
        t_far = t_end + 1e-6
        rise = lambda t: [(t, 0.0), (t + 100e-12, vdd)]
        fall = lambda t: [(t, vdd), (t + 100e-12, 0.0)]
        sources = [("VIN vins 0", [(0.0, 0.0), (100e-9, vin[0])], plan["vin_steps"]),
                   ("VSTART start 0", [(0.0, 0.0)], [p for a, b in plan["starts"] for p in rise(a) + fall(b)]),
                   ("VMODE1 mode1 0", [(0.0, 0.0)], [p for t in plan["mode1"] for p in rise(t)]),
                   ("VMODE0 mode0 0", [(0.0, 0.0)], [p for t in plan["mode0"] for p in rise(t)])]
        for name, fixed, events in sources:
            source, alters = shifted(name, fixed, events, t_far)
            lines.append(source)
            moves += alters
    else:
        lines += [f"VIN vins 0 {pwl([(0.0, 0.0), (100e-9, vin[0])])}", "VSTART start 0 0",
                  "VMODE1 mode1 0 0", "VMODE0 mode0 0 0"]
    lines += ["RIN vins vin 1k",
              f"VCLK clk 0 PULSE(0 {vdd} 0 100p 100p {T / 2 - 100e-12:.4e} {T:.4e})",
              f"VRST rst_n 0 PULSE(0 {vdd} 0.2u 100p 100p 1 2)",
              f"VEN ens 0 PULSE(0 {vdd} 0.15u 100p 100p 1 2)", "REN ens en 1k",
              f"VREQ cal_req 0 PULSE(0 {vdd} {t_cal:.4e} 100p 100p 1 2)",
              f"VWARM cal_warm 0 {0 if bench == 'full' else vdd}", "VAVG1 cal_avg1 0 0", "VAVG0 cal_avg0 0 0"]
    # trim_start pins: the model's answer, or code 16 to begin with and each probe alters them
    start_p, start_n = answer if answer else (16, 16)
    for b in range(5):
        lines += [f"VTSP{b} tsp{b} 0 {vdd if start_p >> b & 1 else 0}",
                  f"VTSN{b} tsn{b} 0 {vdd if start_n >> b & 1 else 0}"]
    outs = OUTS
    lines += ["XDUT vdd 0 vin vrefp1 vrefn1 vcm clk rst_n en start cal_req cal_warm cal_avg1 cal_avg0 mode1 mode0",
              "+ tsp4 tsp3 tsp2 tsp1 tsp0 tsn4 tsn3 tsn2 tsn1 tsn0 " + outs + " huisarcal"]
    lines += [f"R{o} {o} 0 1meg" for o in outs.split()]

    def set_codes(p, n):
        out = []
        for b in range(5):
            out += [f"let bp{b} = {vdd} * (floor({p} / {2 ** b}) - 2 * floor({p} / {2 ** (b + 1)}))",
                    f"let bn{b} = {vdd} * (floor({n} / {2 ** b}) - 2 * floor({n} / {2 ** (b + 1)}))",
                    f"alter VTSP{b} dc = $&bp{b}", f"alter VTSN{b} dc = $&bn{b}"]
        return out

    c = [".control", "set noaskquit", "set wr_singlescale", "option method=gear reltol=1e-4 xtrtol=7",
         f"save v(xdut.vrefp2) v(xdut.vrefn2) v(vrefp1) v(vrefn1) v(vcm) i(VDD) i(VRP1) i(VRN1) i(VVCM) "
         + " ".join(f"v({o})" for o in outs.split())]
    if answer and bench == "full":
        # steps of at most 2 ns: the first run with the gated controller stopped on 'timestep too small'
        c += [f"stop when v(cal_done) > {vdd / 2}", f"tran 5n {t_end:.4e} 0 2n",
              "let tdone = time[length(time) - 1]", "echo tdone $&tdone > tdone.txt", "delete all",
              "let tstop = tdone + 1.6u", "stop when time > $&tstop", "resume"] + tail(bench, outs)
    if answer and bench == "converter":
        # The conversions follow cal_done. A walk that never sets it runs to the end with START low.
        pa, pb = plan["power"]
        c += [f"stop when v(cal_done) > {vdd / 2}", f"tran 5n {t_end:.4e}",
              "let tdone = time[length(time) - 1]", "let level = v(cal_done)[length(time) - 1]",
              "let done = 0", f"if level > {vdd / 2}",
              "  let done = 1", "  delete all",
              f"  let edge = floor(tdone / {T:.4e}) + 1", f"  let t0 = edge * {T:.4e}",
              "  echo tdone $&tdone $&edge > tdone.txt"]
        c += ["  " + l for l in moves]
        c += [f"  let pa = t0 + {pa:.9e}", f"  let pb = t0 + {pb:.9e}",
              f"  let tstop = t0 + {plan['stop']:.9e}", "  stop when time > $&tstop", "  resume",
              "else", "  echo tdone none > tdone.txt", "end",
              "let tstop = time[length(time) - 1]"] + tail(bench, outs)
    if answer:
        plan.update({"vin": vin, "t_end": t_end, "vdd": vdd, "vin12": vin12})
        return "\n".join(lines + c) + "\n", plan

    # bisection of the trim codes in the same transient: both references fall as the code rises, so
    # each probe keeps the half that holds the ideal level; lo and hi end one code apart
    # steps of at most 1 ns and the trapezoidal rule: with 2 to 5 ns, or with gear at 1 ns, a mismatch
    # seed on the extracted blocks stopped on 'timestep too small' a nanosecond after a falling clock edge
    c += ["option method=trap",
         f"stop when time > {probe_times[0]:.4e}",
         f"tran 5n {t_end:.4e} 0 1n",
         "let lop = 0", "let hip = 32", "let lon = 0", "let hin = 32",
         "let vlop = 0", "let vhip = 0", "let vlon = 0", "let vhin = 0",
         "let cp = 16", "let cn = 16", "let k = 0",
         "echo probes > search.txt",
         f"repeat {PROBES}",
         f"  let ta = {probe_times[0]:.4e} + k * {PROBE_HOLD:.4e} - 100n",
         f"  let tb = {probe_times[0]:.4e} + k * {PROBE_HOLD:.4e} - 5n",
         "  meas tran m_vp2 avg v(xdut.vrefp2) from=$&ta to=$&tb",
         "  meas tran m_vn2 avg v(xdut.vrefn2) from=$&ta to=$&tb",
         "  meas tran m_vp1 avg v(vrefp1) from=$&ta to=$&tb",
         "  meas tran m_vn1 avg v(vrefn1) from=$&ta to=$&tb",
         "  let idp = m_vp1 - (m_vp1 - m_vn1) / 32", "  let idn = m_vn1 - (m_vp1 - m_vn1) / 32",
         "  echo $&cp $&m_vp2 $&idp $&cn $&m_vn2 $&idn >> search.txt",
         "  if m_vp2 < idp", "    let hip = cp", "    let vhip = m_vp2 - idp",
         "  else", "    let lop = cp", "    let vlop = m_vp2 - idp", "  end",
         "  if m_vn2 < idn", "    let hin = cn", "    let vhin = m_vn2 - idn",
         "  else", "    let lon = cn", "    let vlon = m_vn2 - idn", "  end",
         "  let cp = floor((lop + hip) / 2)", "  let cn = floor((lon + hin) / 2)",
         "  let k = k + 1",
         f"  if k < {PROBES}"] + ["    " + l for l in set_codes("cp", "cn")] + [
         "    delete all",
         f"    let tnext = {probe_times[0]:.4e} + k * {PROBE_HOLD:.4e}",
         "    stop when time > $&tnext",
         "    resume",
         "  end",
         "end",
         # nearer of the two bracketing codes; an end of the window that was never probed loses
         "let ansp = lop", "if hip < 32", "  if lop = 0 & vlop = 0", "    let ansp = hip",
         "  else", "    if abs(vhip) < abs(vlop)", "      let ansp = hip", "    end", "  end", "end",
         "let ansn = lon", "if hin < 32", "  if lon = 0 & vlon = 0", "    let ansn = hin",
         "  else", "    if abs(vhin) < abs(vlon)", "      let ansn = hin", "    end", "  end", "end",
         "echo answer $&ansp $&ansn >> search.txt"] + set_codes("ansp", "ansn") + ["delete all"]
    if bench == "calibration":
        c += [f"stop when v(cal_done) > {vdd / 2}", "resume",
              "let tdone = time[length(time) - 1]", "delete all",
              "let tstop = tdone + 1.6u", "stop when time > $&tstop"]
    else:
        c += ["let tstop = " + f"{t_end:.4e}"]
    c += ["resume"] + tail(bench, outs)
    plan.update({"vin": vin, "t_end": t_end, "vdd": vdd, "vin12": vin12})
    return "\n".join(lines + c) + "\n", plan


def tail(bench, outs):
    c = ["wrdata phase2.txt " + " ".join(f"v({o})" for o in outs.split()),
         "let ma = tstop - 0.5u", "let mb = tstop - 0.01u",
         "meas tran m_p2 avg v(xdut.vrefp2) from=$&ma to=$&mb",
         "meas tran m_n2 avg v(xdut.vrefn2) from=$&ma to=$&mb",
         "meas tran m_p1 avg v(vrefp1) from=$&ma to=$&mb",
         "meas tran m_n1 avg v(vrefn1) from=$&ma to=$&mb",
         "echo refs $&m_p2 $&m_n2 $&m_p1 $&m_n1 > result.txt"]
    if bench == "converter":
        # power over the 16 ten-bit conversions, once they have run
        c += ["if done > 0",
              "  meas tran m_ivdd avg i(VDD) from=$&pa to=$&pb",
              "  meas tran m_irp1 avg i(VRP1) from=$&pa to=$&pb",
              "  meas tran m_irn1 avg i(VRN1) from=$&pa to=$&pb",
              "  meas tran m_ivcm avg i(VVCM) from=$&pa to=$&pb",
              "  echo power $&m_ivdd $&m_irp1 $&m_irn1 $&m_ivcm >> result.txt", "end"]
    return c + ["echo done >> result.txt", "quit 0", ".endc", ".end"]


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


def at_instants(got, instants, latency):
    """The result whose dvalid edge comes `latency` after each planned (last) sampling instant, within half
    a cycle, or None."""
    return [next((c for t, c in got if abs(t - latency - s) < T / 2), None) for s in instants]


def model_answer(corner, vin, vin12):
    """Block simulations at the corner, then the model's cold walk (its answer), the same warm walk the
    transistors make from answer + 2, and the 16 inputs (noise off, no unit mismatch); the 12-bit inputs
    in a second run and in the sub-ranged mode in a third, each after the same walks."""
    p, front = blocks.measure(corner)
    params_file = corner["dir"] / "model_params.txt"
    blocks.write(p, params_file, "generated by model/params.py for the converter bench")
    print(blocks.summary(p, front))
    walks, codes = simulate(corner["dir"], params_file, vin, "+cal_avg=0", "+rewalk")
    results = {}
    for mode, name in ((2, "12-bit"), (3, "sub-ranged")):
        if not vin12:
            break
        walks_mode, results[mode] = simulate(corner["dir"], params_file, vin12, "+cal_avg=0", "+rewalk",
                                             f"+mode={mode}", tag=f"_mode{mode}")
        if [(w["trim_p"], w["trim_n"]) for w in walks_mode] != [(w["trim_p"], w["trim_n"]) for w in walks]:
            raise RuntimeError(f"the {name} run walked to other trim codes than the 10-bit run")
    return walks, codes, results


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["converter", "calibration", "full"])
    ap.add_argument("--demo", action="store_true", help="typical corner outside signoff, in build/demo/")
    ap.add_argument("--extracted", help="with --demo: the cdac netlist to use in place of its schematic")
    # moves the trim_start pins off the model's answer, to see a restarted walk; demo runs only
    ap.add_argument("--trim-start-shift", type=int, default=0, help=argparse.SUPPRESS)
    a = ap.parse_args()
    if a.trim_start_shift and not (a.demo and a.bench == "converter"):
        ap.error("--trim-start-shift is for the converter bench with --demo")
    if a.demo:
        workdir = ROOT / "build" / ("demo" if a.bench != "full" else "full_calibration")
        workdir.mkdir(parents=True, exist_ok=True)
        corner = blocks.demo_corner(workdir, CELLS, {"cdac": a.extracted} if a.extracted else {})
    else:
        try:
            corner = blocks.signoff_corner()
        except blocks.SimulationError as e:
            sys.exit(f"{e}: use --demo")
    workdir, header, netlist, vdd = corner["dir"], corner["header"], corner["netlist"], corner["vdd"]
    text = netlist.read_text()
    missing = [c for c in CELLS if not re.search(rf"^\.subckt\s+{c}\b", text, re.M | re.I)]
    if missing:
        sys.exit(f"netlist lacks cells {missing}")
    codes = read_inputs()
    vin = [VREFN1 + (c + 0.5) * LSB for c in codes]
    # the 12-bit check runs at the typical corner alone, for its CPU time
    try:
        typical = a.demo or os.environ["SIGNOFF_CORNER"] == "tt"
    except KeyError:
        sys.exit("SIGNOFF_CORNER unset: run by signoff, or use --demo")
    codes12 = read_inputs("dc_inputs_12bit.csv", 4) if a.bench == "converter" and typical else []
    if any(c not in codes for c in codes12):
        sys.exit("tests/cases/dc_inputs_12bit.csv: every code must be one of the 16 DC inputs")
    vin12 = [VREFN1 + (c + 0.5) * LSB for c in codes12]

    answer = pins = model_codes = None
    if a.bench != "calibration":
        try:
            walks, model_codes, model_results = model_answer(corner, vin, vin12)
        except (blocks.SimulationError, RuntimeError) as e:
            sys.exit(f"model: {e}")
        answer = (walks[0]["trim_p"], walks[0]["trim_n"])
        print(f"model: cold walk ends at trim_p {answer[0]}, trim_n {answer[1]}"
              f" (VREFP2 {walks[0]['refp2']:+.3f}, VREFN2 {walks[0]['refn2']:+.3f} LSB);"
              f" warm walk from answer + 2 ends at {walks[1]['trim_p']}, {walks[1]['trim_n']}")
        pins = answer
        if a.trim_start_shift:
            pins = tuple(min(max(c + a.trim_start_shift, 0), 31) for c in answer)
            print(f"walk: trim_start pins moved {a.trim_start_shift:+d} codes to {pins[0]}, {pins[1]}")

    blocks.spiceinit(workdir)
    body, plan = deck(a.bench, header, netlist, vdd, codes, pins, codes12)
    (workdir / f"{a.bench}.sp").write_text(body)
    for f in ("result.txt", "search.txt", "phase2.txt", "tdone.txt"):
        (workdir / f).unlink(missing_ok=True)
    t0 = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / f"{a.bench}.ngspice.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{a.bench}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    result = workdir / "result.txt"
    if r.returncode != 0 or not result.exists() or "done" not in result.read_text():
        sys.exit(f"ngspice failed (exit {r.returncode}); see {workdir / (a.bench + '.ngspice.log')}")
    # the control script goes on after an aborted transient, so the log is read for it
    aborted = [l for l in (workdir / f"{a.bench}.ngspice.log").read_text(errors="replace").splitlines()
               if "simulation(s) aborted" in l or "Timestep too small" in l]
    if aborted:
        sys.exit(f"ngspice aborted the transient ({aborted[0].strip()}); see {workdir / (a.bench + '.ngspice.log')}")
    wall = time.time() - t0
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - before.ru_utime - before.ru_stime
    res = {l.split()[0]: [float(x) for x in l.split()[1:]] for l in result.read_text().split("\n") if l.strip()}
    rows = read_phase2(workdir / "phase2.txt", plan["vdd"])
    last = rows[-1]
    names = OUTS.split()
    idx = {n: i + 1 for i, n in enumerate(names)}
    trp = sum(last[idx[f"trp{b}"]] << b for b in range(5))
    trn = sum(last[idx[f"trn{b}"]] << b for b in range(5))
    cal_done, cal_fail = last[idx["cal_done"]], last[idx["cal_fail"]]
    vp2, vn2, vp1, vn1 = res["refs"]
    ideal_p = vp1 - (vp1 - vn1) / 32
    ideal_n = vn1 - (vp1 - vn1) / 32
    if a.bench == "calibration":
        search = (workdir / "search.txt").read_text().split("\n")
        ans = [l for l in search if l.startswith("answer")][0].split()[1:]
        start = f"search answer VREFP2 code {int(float(ans[0]))}, VREFN2 code {int(float(ans[1]))}"
    elif a.bench == "converter":
        start = f"walk from the trim_start pins + 2 ({pins[0]}, {pins[1]})"
    else:
        start = "cold walk from code 31 with cal_avg 1"
    print(f"walk: {start}; ended at trim_p {trp}, trim_n {trn}; cal_done {cal_done}, cal_fail {cal_fail}")
    ok = True
    if not cal_done:
        print("walk: calibration did not finish", file=sys.stderr)
        ok = False
    refp2 = (vp2 - ideal_p) / LSB
    refn2 = (vn2 - ideal_n) / LSB
    if a.bench == "full":
        t_done = float((workdir / "tdone.txt").read_text().split()[1])
        print(f"walk: cal_done at {t_done * 1e6:.1f} us, {t_done * 1e6 - ANSWER_HOLD * 1e6:.1f} us after cal_req")
        print(f"trim_step_error = {trp - answer[0]}")
        print(f"trim_step_error = {trn - answer[1]}")
    if a.bench == "converter":
        # the end codes against the model's answer; a walk that never ended is as far off as a walk can be
        print(f"walk: VREFP2 ends at code {trp} on transistors and {answer[0]} in the model's cold walk,"
              f" VREFN2 at {trn} and {answer[1]}")
        for end, model in ((trp, answer[0]), (trn, answer[1])):
            print(f"walk_error_codes = {end - model if cal_done else 32}")

        # the conversions' times follow the first clock edge after cal_done, as the deck placed them
        done = (workdir / "tdone.txt").read_text().split() if (workdir / "tdone.txt").exists() else []
        if len(done) == 3:
            t_done, t_edge = float(done[1]), int(float(done[2])) * T
            print(f"walk: cal_done at {t_done * 1e6:.3f} us, {(t_done - ANSWER_HOLD) * 1e6:.3f} us after cal_req;"
                  f" conversions from the clock edge at {t_edge * 1e6:.4f} us")
        elif done == ["tdone", "none"]:
            print("walk: cal_done never rose, so no conversion was requested", file=sys.stderr)
            t_edge = None
        else:
            sys.exit(f"{workdir / 'tdone.txt'}: missing or unread")
        if t_edge is not None and not cal_done:
            sys.exit("walk: cal_done rose and fell again")
        moved = lambda instants: [t_edge + t if t_edge is not None else float("inf") for t in instants]

        # codes at each rising edge of dvalid
        got = []
        for i in range(1, len(rows)):
            if rows[i][idx["dvalid"]] and not rows[i - 1][idx["dvalid"]]:
                t = rows[i][0]
                # read dout a little after the edge, from the next row at least 5 ns later
                j = i
                while j < len(rows) - 1 and rows[j][0] < t + 5e-9:
                    j += 1
                code = sum(rows[j][idx[f"d{b}"]] << b for b in range(12))
                got.append((t, code))
        codes_out = at_instants(got, moved(plan["samples"]), 12.5 * T)
        print("codes: " + " ".join(f"{c}->{o}" for c, o in zip(codes, codes_out)))
        print("model: " + " ".join(f"{c}->{m}" for c, m in zip(codes, model_codes)))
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
        # a transistor code that never came is as far off as a code can be
        for m, o in zip(model_codes, codes_out):
            print(f"model_error_lsb = {m - o if o is not None else 1023}")

        # 12-bit results: the sums of four conversions, read at the last one's dvalid, then the
        # sub-ranged results, each one 18-cycle conversion
        parts = [("12bit", "12-bit sums", plan["last12"], 12.5 * T, 2),
                 ("12bit_subranged", "sub-ranged results", plan["subranged"], 14.5 * T, 3)] if codes12 else []
        for suffix, label, instants, latency, mode in parts:
            results = at_instants(got, moved(instants), latency)
            print(f"codes_{suffix}: " + " ".join(f"{c}->{o}" for c, o in zip(codes12, results)))
            print(f"model_{suffix}: " + " ".join(f"{c}->{m}" for c, m in zip(codes12, model_results[mode])))
            delivered = [(o, v) for o, v in zip(results, plan["vin12"]) if o is not None]
            errors = iter([])
            if len(delivered) >= 2 and not cal_fail and cal_done:
                err, off = adc.sum_error([o for o, _ in delivered], [v for _, v in delivered], 4)
                print(f"walk: {label} against floor(4x + 1/2), fitted offset {off:+.2f} codes")
                errors = iter(err)
            # a result that never came is as far off as a result can be
            for o in results:
                print(f"sum_error_{suffix} = {next(errors, 4095.0) if o is not None else 4095.0:.3f}")
            for m, o in zip(model_results[mode], results):
                print(f"model_error_{suffix} = {m - o if o is not None else 4095}")
        if "power" not in res:
            print("walk: no conversion ran, so no power figure", file=sys.stderr)
            ok = False
        else:
            ivdd, irp1, irn1, ivcm = res["power"]
            # ngspice source currents flow into the + node: delivered power is -V*I
            p_uw = (-vdd * ivdd - VREFP1 * irp1 - VREFN1 * irn1 - VCM * ivcm) * 1e6
            print(f"walk: power of the transistors {p_uw:.1f} uW (VDD and the bench references);"
                  f" plus the controller's {CONTROLLER_UW:.0f} uW budget")
            print(f"power_uw = {p_uw + CONTROLLER_UW:.2f}")
    print(f"refp2_error_lsb = {refp2:.4f}")
    print(f"refn2_error_lsb = {refn2:.4f}")
    total = usage.ru_utime + usage.ru_stime
    print(f"walk: cpu {total:.0f} s of ngspice and Icarus, of which the transient {cpu:.0f} s (wall {wall:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
