#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossed"
CONFIG = WORK / "huisarcal_crossed.toml"
REPORT = ROOT / "runs" / "crossed.md"

LOCKED = ["tt", "ss_cold", "ff_hot"]

# name, process, vdd, temp, res, cap, what the crossing stresses
SLOW = ("wcs", "wcs")
FAST = ("bcs", "bcs")
CROSSINGS = [
    ("ss_1v08_85c", "ss", 1.08, 85, *SLOW, "leakage of the held top plate, slowest switches"),
    ("ff_1v08_0c", "ff", 1.08, 0, *FAST, "follower and fold headroom"),
    ("ff_1v08_85c", "ff", 1.08, 85, *FAST, "follower and fold headroom"),
    ("ss_1v32_0c", "ss", 1.32, 0, *SLOW, "slow devices at high supply"),
    ("ss_res_bcs", "ss", 1.08, 0, "bcs", "wcs", "constant-gm current against its loads"),
    ("ff_res_wcs", "ff", 1.32, 85, "wcs", "bcs", "constant-gm current against its loads"),
    ("sf_1v08_0c", "sf", 1.08, 0, None, None, "latch and switch asymmetry"),
    ("sf_1v32_85c", "sf", 1.32, 85, None, None, "latch and switch asymmetry"),
    ("fs_1v08_0c", "fs", 1.08, 0, None, None, "latch and switch asymmetry"),
    ("fs_1v32_85c", "fs", 1.32, 85, None, None, "latch and switch asymmetry"),
]

LADDER_BENCH = {"name": "ladder_window", "deck": "benches/ladder_window.sp"}

# bench, blocks, figures judged: (figure, "max" or "min", limit, unit, source of the limit)
BENCHES = [
    ("bias_startup", "bias", [("start_us", "max", 5, "us", "row bias_startup")]),
    ("comparator_delay", "comparator", [
        ("decision_ns", "max", 5, "ns", "row decision_time (judged at ss_cold alone)"),
        ("wrong_decisions", "max", 0, "", "function of the bench")]),
    ("comparator_noise", "comparator", [("noise_uv", "max", 200, "uV", "row comparator_noise")]),
    ("ota_stability", "ota_refp, ota_refn", [
        ("phase_margin_deg", "min", 60, "deg", "row ota_stability"),
        ("dc_gain_db", "min", 70, "dB", "design need (1.6 LSB low at 60 dB)")]),
    ("ref_settling", "cdac", [("error_uv", "max", 200, "uV", "row ref_settling")]),
    ("ladder_window", "trim_ladder", [
        ("refp2_margin_high_lsb", "min", 2.8, "LSB", "design need (follower offset and tap error, 3 sigma)"),
        ("refp2_margin_low_lsb", "min", 2.8, "LSB", "design need"),
        ("refn2_margin_high_lsb", "min", 2.8, "LSB", "design need"),
        ("refn2_margin_low_lsb", "min", 2.8, "LSB", "design need")]),
]

# printed alongside, not judged
SHOWN = {
    "ladder_window": ["refp2_code", "refn2_code", "follower_p_mv", "follower_n_mv"],
    "ota_stability": ["refp_power_uw", "refn_power_uw"],
    "bias_startup": ["bias_power_uw"],
}

FOLLOWER = re.compile(r"follower output minus input at the chosen code (\S+) mV \(VREFP2\), (\S+) mV")

# causes found for the misses of the last full run
CAUSES = {}

# analysis that the tables cannot show
NOTES = [
    "Both followers sit above their inputs at every corner (follower_p_mv and follower_n_mv, systematic,"
    " no mismatch sample). The windows lie at taps 113 to 144 units below the coarse reference with the"
    " ideal level at 128, so 3.75 LSB above the ideal and 4 LSB below it before the followers' offset.",
]

# mends made from these runs, with the figures before them
MENDS = [
    "ota_refn: XRN (circuits/ota_refn.spice) was shortened from 120 to 80 um (62 to 42 kohm). At 1.08 V and"
    " 85 C the 62 kohm drop held the fold node NA so low that XM3C ran in triode (VDS 52 mV against 0.16 V"
    " of saturation voltage at ss), which raised the follower's systematic offset to +0.55 mV (ss) and"
    " +0.67 mV (ff) and lengthened the recovery from the kick. With the old value, the same decks (extracted"
    " cdac) gave a VREFN2 error of 353 uV at ss_1v08_85c, 187 uV at ff_1v08_85c, 124 uV at ss_1v32_0c,"
    " 70 uV at tt, 124 uV at ss_cold and 3 uV at ff_hot, and ladder_window left 2.45 LSB (ss_1v08_85c)"
    " and 2.36 LSB (ff_1v08_85c) below the ideal VREFN2. At 36 kohm the schematic array gave 212 uV at"
    " ss_1v32_0c, so 42 kohm was kept. M9 and M10 now run at the edge of saturation, which the cascodes above them"
    " absorb.",
    "trim_ladder: both windows were lowered two units, from taps 111 + T to 113 + T below the coarse"
    " reference (design/size_trim_ladder.py). The windows had been raised one unit for a follower gain"
    " error under 0.03 mV, while the followers sit 0.08 to 0.42 mV above their inputs. Before, ladder_window"
    " left 2.72 LSB below the ideal VREFP2 at ff_res_wcs and 2.88 LSB at ff_hot, against the 2.8 LSB that"
    " a 3 sigma follower offset and tap error need.",
]

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return lines + [""]


def write_config():
    project = tomllib.loads((ROOT / "signoff" / "huisarcal.toml").read_text())
    lines = ["# written by benches/crossed.py: the locked corners and the crossings; do not edit",
             f"include = {toml_value(project.get('include', 'signoff/huisarcal.limits.toml'))}", ""]
    for key in ("vars", "library", "spice"):
        if key in project:
            lines += toml_table(f"[{key}]", project[key])
    for cell in project.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    benches = [b for b in project.get("bench", []) if b["name"] != LADDER_BENCH["name"]]
    for bench in benches + [LADDER_BENCH]:
        lines += toml_table("[[bench]]", bench)
    for name, process, vdd, temp, res, cap, _ in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if res:
            corner.update(res=res, cap=cap, hbt=cap)
        lines += toml_table("[[corner]]", corner)
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))
    check = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                           capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"signoff validate {CONFIG}: {check.stdout}{check.stderr}")


def run_one(bench, corner):
    out = WORK / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "-j", "1", "--out", str(out.relative_to(ROOT))]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.time()
    with open(WORK / "logs" / f"{bench}.{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        # wait4 counts the ngspice children that signoff waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    result = {"bench": bench, "corner": corner, "rc": process.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
              "values": {}, "reason": ""}
    run_log = out / "spec" / bench / corner / "run.log"
    result["extracted"] = sorted(p.name[:-len(".spice")] for p in (out / "netlists").glob("*.spice")
                                 if not p.name.endswith(".schematic.spice"))
    if run_log.exists():
        for line in run_log.read_text(errors="replace").splitlines():
            match = NUMBER.match(line)
            if match:
                result["values"].setdefault(match.group(1), []).append(float(match.group(2)))
            match = FOLLOWER.search(line)
            if match:
                result["values"]["follower_p_mv"] = [float(match.group(1))]
                result["values"]["follower_n_mv"] = [float(match.group(2))]
    # signoff sim also exits 1 for a missed row: a crash is a run that printed no figures
    result["reason"] = crash_reason(WORK / "logs" / f"{bench}.{corner}.log", bench, corner)
    return result


def crash_reason(sim_log, bench, corner):
    head = f"{bench} {corner}:"
    for line in sim_log.read_text(errors="replace").splitlines():
        if line.startswith(head):
            text = line[len(head):].strip()
            if re.match(r"\w+=", text) and "ngspice:" not in text:
                return ""
            return text
        if line.startswith("SIGNOFF ERROR"):
            return line
    return "no figure printed"


def judge(result, figures):
    """Worst value and verdict of each judged figure of one run."""
    rows = []
    for figure, sense, limit, unit, _ in figures:
        values = result["values"].get(figure)
        if not values:
            rows.append((figure, None, None, "crashed" if result["reason"] else "no figure"))
            continue
        worst = max(values) if sense == "max" else min(values)
        good = worst <= limit if sense == "max" else worst >= limit
        rows.append((figure, values, worst, "met" if good else "missed"))
    return rows


def number(x):
    if x is None:
        return "-"
    if abs(x) >= 100 or x == int(x):
        return f"{x:.0f}" if x == int(x) or abs(x) >= 1000 else f"{x:.1f}"
    return f"{x:.3g}" if abs(x) < 10 else f"{x:.1f}"


def corner_words(name):
    for corner in CROSSINGS:
        if corner[0] == name:
            _, process, vdd, temp, res, cap, why = corner
            parts = f"{process}, {vdd} V, {temp} C"
            parts += f", resistors {res}, capacitors {cap}" if res else ", resistors and capacitors typical"
            return parts, why
    return {"tt": ("tt, 1.2 V, 27 C", "locked corner"),
            "ss_cold": ("ss, 1.08 V, 0 C, resistors and capacitors wcs", "locked corner"),
            "ff_hot": ("ff, 1.32 V, 85 C, resistors and capacitors bcs", "locked corner")}[name]


def write_report(results, wall_s):
    by_key = {(r["bench"], r["corner"]): r for r in results}
    corners = [c for c in LOCKED + [c[0] for c in CROSSINGS] if any(r["corner"] == c for r in results)]
    misses = []
    extracted = sorted({cell for r in results for cell in r.get("extracted", [])})
    netlists = " Every figure is from the schematic (leaf cells as hand-written netlists with estimated wire loads)"
    if extracted:
        netlists += (f", except that {', '.join(extracted)} {'is' if len(extracted) == 1 else 'are'} simulated from"
                     " the layout, extracted by Magic (capacitance only) with each device's fingers merged"
                     " (layout/merge.py), wherever a bench uses it")
    text = [
        "# Crossed corners",
        "",
        f"Generated by benches/crossed.py (`make crossed`) on {datetime.date.today()}.{netlists}. Each was"
        f" printed by `signoff sim {CONFIG.relative_to(ROOT)} BENCH --corner CORNER`, one nominal run"
        " (seed 1, no mismatch sample) a bench and corner, one ngspice thread each. Run folders are"
        " build/crossed/runs/BENCH.CORNER.",
        "",
        "The locked corners pair slow devices with cold and low supply and fast devices with hot and"
        " high supply. The crossings below cover the rest of the operating range (1.08 to 1.32 V, 0 to"
        " 85 C). The ss and ff crossings keep the resistor and capacitor corners of the locked corner of"
        " the same devices, so only supply and temperature are crossed. The two resistor crossings take"
        " supply, temperature and capacitors from the locked corner of their devices.",
        "",
        "| corner | process, supply, temperature, passives | stresses |",
        "|---|---|---|",
    ]
    for name in corners:
        words, why = corner_words(name)
        text.append(f"| {name} | {words} | {why} |")
    text += ["", "## Limits", "",
             "| bench | block | figure | limit | source |", "|---|---|---|---|---|"]
    for bench, blocks, figures in BENCHES:
        for figure, sense, limit, unit, source in figures:
            sign = "<=" if sense == "max" else ">="
            text.append(f"| {bench} | {blocks} | {figure} | {sign} {number(limit)} {unit} | {source} |")
    text += ["", "A bench that prints a figure more than once (both polarities, both references, two"
             " loads) is judged on its worst value. The decision time binds at ss_cold alone and is"
             " compared with 5 ns everywhere. The ladder_window margins are the distance in LSB from"
             " each ideal level (0.93125 V and 0.33125 V) to the two ends of the 32-code window."]
    for bench, blocks, figures in BENCHES:
        if not any(r["bench"] == bench for r in results):
            continue
        shown = SHOWN.get(bench, [])
        text += ["", f"## {bench} ({blocks})", "",
                 "| corner | " + " | ".join(f[0] for f in figures) + "".join(f" | {s}" for s in shown)
                 + " | status |",
                 "|---" * (len(figures) + len(shown) + 2) + "|"]
        for corner in corners:
            result = by_key.get((bench, corner))
            if not result:
                continue
            cells, status = [], "met"
            for figure, values, worst, verdict in judge(result, figures):
                if values is None:
                    cells.append("-")
                else:
                    listed = "/".join(number(v) for v in values)
                    cells.append(listed if verdict == "met" else f"**{listed}**")
                if verdict != "met":
                    status = "crashed" if verdict == "crashed" else (
                        "missed" if status != "crashed" else status)
                    misses.append((bench, corner, figure, worst, verdict, result["reason"]))
            for name in shown:
                values = result["values"].get(name)
                cells.append("/".join(number(v) for v in values) if values else "-")
            if result["reason"] and status == "met":
                status = "crashed"
                misses.append((bench, corner, "(run)", None, "crashed", result["reason"]))
            text.append(f"| {corner} | " + " | ".join(cells) + f" | {status} |")
    text += ["", "## Missed and crashed", ""]
    if misses:
        text += ["| bench | corner | figure | worst | status | reason |", "|---|---|---|---|---|---|"]
        for bench, corner, figure, worst, verdict, reason in misses:
            limit = next(f for b in BENCHES if b[0] == bench for f in b[2] if f[0] == figure) \
                if figure != "(run)" else None
            if verdict == "missed":
                sign = "<=" if limit[1] == "max" else ">="
                reason = f"{number(worst)} {limit[3]} against {sign} {number(limit[2])} {limit[3]}"
                if (bench, corner) in CAUSES:
                    reason += f": {CAUSES[(bench, corner)]}"
            text.append(f"| {bench} | {corner} | {figure} | {number(worst)} | {verdict} | {reason} |")
    else:
        text.append("Every run printed its figures and every figure met its limit.")
    if NOTES:
        text += ["", "## Notes", ""]
        for note in NOTES:
            text += [note, ""]
    if MENDS:
        text += ["", "## Mends", ""]
        for mend in MENDS:
            text += [mend, ""]
    cpu = sum(r["cpu_s"] for r in results)
    text += ["", "## Run time", "",
             f"{len(results)} runs took {cpu:.0f} s of CPU (signoff and ngspice, user plus system) and"
             f" {wall_s:.0f} s of wall time, three at once.", ""]
    REPORT.write_text(re.sub(r"\n{3,}", "\n\n", "\n".join(text)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", default="")
    parser.add_argument("--corners", default="")
    parser.add_argument("--no-report", action="store_true")
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the last runs")
    options = parser.parse_args()
    if options.report_only:
        last = json.loads((WORK / "results.json").read_text())
        write_report(last["runs"], last["wall_s"])
        return 0
    if options.jobs > 3:
        sys.exit("at most 3 runs at once")

    write_config()
    (WORK / "logs").mkdir(parents=True, exist_ok=True)
    benches = [b[0] for b in BENCHES]
    if options.only:
        benches = [b for b in benches if b in options.only.split(",")]
    corners = LOCKED + [c[0] for c in CROSSINGS]
    if options.corners:
        corners = [c for c in corners if c in options.corners.split(",")]

    # longest benches first, so the tail of the queue is short
    order = {"ref_settling": 0, "comparator_delay": 1, "bias_startup": 2}
    jobs = sorted(((b, c) for b in benches for c in corners), key=lambda j: order.get(j[0], 9))
    start = time.time()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_one, b, c) for b, c in jobs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            flag = f"crashed: {result['reason']}" if result["reason"] else "ok"
            print(f"{result['bench']:18s} {result['corner']:12s} {result['cpu_s']:6.1f} s  {flag}",
                  flush=True)
    wall = time.time() - start
    (WORK / "results.json").write_text(json.dumps({"wall_s": wall, "runs": results}, indent=1))
    if not options.no_report:
        write_report(results, wall)
        print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
