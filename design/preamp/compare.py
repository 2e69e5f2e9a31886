#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "design" / "preamp"
BUILD = ROOT / "build" / "preamp"
CONFIG = "signoff/huisarcal.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCH_ORDER = ["comparator_noise", "comparator_delay", "model", "model_modes", "converter", "calibration"]
# core-seconds a corner or sample, from runs/cpu.md, to start the longest runs first
COST = {"converter": 1400, "calibration": 600, "model_modes": 250, "model": 210}
IBIAS = 10e-6
# the first comparison, on the model whose front end came from a 0.22 V step and a staircase trip point
# (runs/preamp_sizing.md at commit 58aa74b): model SNDR at ff_hot in the 10-bit, 11-bit, 12-bit and
# sub-ranged modes, attenuation and cp at ff_hot, and the converter bench on transistors
FORMER = {
    "base": ("58.36 / 61.29 / 63.66 / 62.03", "0.740, 455 fF", "every row met at the three corners"),
    "t80n": ("59.30 / 62.38 / 64.66 / 63.60", "0.745, 444 fF",
             "tt stopped unfinished; model agreement -1 LSB at ss_cold; VREFN2 walk 17 against the model's 16"),
    "t120": ("59.42 / 62.59 / 64.83 / 63.56", "0.672, 632 fF",
             "failed at ss_cold: the model's VREFN2 walk ended at 15 and the transistors' at 17 (bad_codes 16)"),
    "t120n": ("59.36 / 62.56 / 64.76 / 63.46", "0.673, 628 fF", "not run"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


PRINT = threading.Lock()


def say(text):
    with PRINT:
        print(text, flush=True)


def sizings():
    words = (HERE / "kept.txt").read_text().split()
    if len(words) != 1:
        raise RunError("design/preamp/kept.txt must hold exactly one name")
    kept = words[0]
    found = {p.stem.removeprefix("comparator_"): p for p in HERE.glob("comparator_*.spice")}
    if kept in found:
        raise RunError(f"sizing {kept} is kept in circuits/comparator.spice and also has"
                       f" design/preamp/comparator_{kept}.spice")
    others = sorted(found, key=lambda n: (sizes(found[n])["tail"], n))
    return kept, {kept: ROOT / "circuits" / "comparator.spice", **{n: found[n] for n in others}}


def sizes(netlist):
    devices, subckt = {}, None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt and words[0].upper().startswith("X"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[(subckt, words[0].upper())] = {"nodes": nodes[:-1], "model": nodes[-1],
                                                   **{k: value(v) for k, v in params.items()}}

    def device(subckt, name):
        if (subckt, name) not in devices:
            raise RunError(f"{netlist}: no {name} in {subckt}")
        return devices[(subckt, name)]

    diode, mirror = device("comparator_preamp", "XMB0"), device("comparator_preamp", "XMB1")
    pair, load = device("comparator_preamp", "XM1"), device("comparator_preamp", "XR1")
    # rppd: 260 ohm/sq on W + 6 nm and 35 ohm.um of head at each end, as design/size_comparator.py
    ohm = 260.0 * load["l"] / (load["w"] + 6e-9) + 2 * 35e-6 / load["w"]
    neutralising = [d for (s, _), d in devices.items() if s == "comparator_preamp" and d["model"] == "cap_cmim"
                    and {d["nodes"][0], d["nodes"][1]} & {"INP", "INN"}]
    return {"tail": IBIAS * (mirror["w"] / mirror["l"]) / (diode["w"] / diode["l"]),
            "pair": (pair["w"], pair["l"]), "load": ohm,
            "across": device("comparator_preamp", "XC1"), "to_vss": device("comparator_preamp", "XC2"),
            "neutralising": neutralising,
            "latch": (device("comparator_sapair", "XM1")["w"], device("comparator_sapair", "XMT")["w"],
                      device("comparator_latch", "XMN3")["w"])}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(rf"({NUMBER})([fpnumk]?)", text)
    if not m:
        return text
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout


def snapshot():
    """The tracked files as they are now, once for every copy made by this command, since other work
    goes on in the working tree meanwhile."""
    source = BUILD / "source"
    if source.exists():
        shutil.rmtree(source)
    digest = hashlib.sha256()
    for path in sorted(git("ls-files", "-z").split("\0")):
        # a tracked file deleted in the working tree stays out of the copy too
        if path and (ROOT / path).is_file():
            (source / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / path, source / path)
            digest.update(path.encode() + b"\0" + (source / path).read_bytes())
    return {"commit": git("rev-parse", "--short", "HEAD").strip(),
            "date": git("log", "-1", "--format=%cs", "HEAD").strip(),
            "changed": [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()],
            "content": digest.hexdigest()[:12], "copied": datetime.date.today().isoformat()}


def make_tree(name, netlist, stamp):
    base = BUILD / name
    tree = base / "tree"
    (base / "tree.json").unlink(missing_ok=True)
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(BUILD / "source", tree, symlinks=True)
    shutil.copyfile(netlist, tree / "circuits" / "comparator.spice")
    t0 = time.time()
    with open(base / "tree.log", "w") as log:
        r = subprocess.run(["make", "build", "layout"], cwd=tree, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise RunError(f"{name}: make build layout failed (exit {r.returncode}), see {base / 'tree.log'}")
    (base / "tree.json").write_text(json.dumps({**stamp, "netlist": str(netlist.relative_to(ROOT)),
                                                "build_s": round(time.time() - t0)}, indent=1) + "\n")


def sampled_benches():
    found = {}
    for spec in config()["spec"]:
        if "samples" in spec:
            bench = spec["figure"].split(".")[0]
            found[bench] = max(found.get(bench, 0), spec["samples"])
    return found


def config(path=CONFIG, root=ROOT):
    """Rows and benches of the configuration, the included limits' rows first."""
    with open(root / path, "rb") as f:
        data = tomllib.load(f)
    found = {"spec": [], "bench": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in config(name, root).items():
            found[key] += entries
    for key in found:
        found[key] += data.get(key, [])
    return found


class Slots:
    def __init__(self, cores):
        self.free = cores
        self.lock = threading.Condition()

    def take(self, n):
        with self.lock:
            self.lock.wait_for(lambda: self.free >= n)
            self.free -= n

    def give(self, n):
        with self.lock:
            self.free += n
            self.lock.notify_all()


def run_bench(job, slots):
    name, bench, corner, samples, cores = job
    out = BUILD / name / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    slots.take(cores)
    try:
        say(f"start {name} {bench} {corner}" + (f", {samples} samples" if samples is not None else ""))
        t0 = time.time()
        with open(out.parent / f"{corner}.log", "w") as log:
            r = subprocess.run(command, cwd=BUILD / name / "tree", stdout=log, stderr=subprocess.STDOUT)
        seconds = time.time() - t0
    finally:
        slots.give(cores)
    tree = current_tree(name)
    (out / "finished.json").write_text(json.dumps({
        "command": " ".join(command), "exit": r.returncode, "samples": samples, "seconds": round(seconds),
        "finished": datetime.datetime.now().isoformat(timespec="seconds"), "tree": tree}, indent=1) + "\n")
    say(f"done {name} {bench} {corner}: exit {r.returncode}, {seconds:.0f} s")
    return r.returncode


def current_tree(name):
    path = BUILD / name / "tree.json"
    return json.loads(path.read_text()) if path.exists() else None


def finished(name, bench, corner):
    """The marker of a run that wrote its values in the sizing's present copy; any other run is run again."""
    folder = BUILD / name / bench / corner
    if not (folder / "finished.json").exists() or not (folder / "spec" / "values.csv").exists():
        return None
    done = json.loads((folder / "finished.json").read_text())
    return done if done["tree"] == current_tree(name) else None


def choose(all_sizings, kept, a):
    if a.kept:
        return [kept]
    if a.sizings == "all":
        return list(all_sizings)
    names = a.sizings.split(",")
    unknown = [n for n in names if n not in all_sizings]
    if unknown:
        raise RunError(f"unknown sizings {unknown}; there are {list(all_sizings)}")
    return names


def prepare(names, all_sizings, a):
    names = [n for n in names if a.fresh or not (BUILD / n / "tree.json").exists()]
    if not names:
        return
    stamp = snapshot()
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        for f in [pool.submit(make_tree, n, all_sizings[n], stamp) for n in names]:
            f.result()


def command_run(a):
    kept, all_sizings = sizings()
    names = choose(all_sizings, kept, a)
    benches, corners = a.benches.split(","), a.corners.split(",")
    sampled = sampled_benches()
    prepare(names, all_sizings, a)
    jobs = []
    for name in names:
        for bench in benches:
            for corner in corners:
                samples = (a.samples or sampled[bench]) if bench in sampled else None
                done = finished(name, bench, corner)
                if done and not a.again and done["samples"] == samples:
                    print(f"finished before: {name} {bench} {corner} (exit {done['exit']})")
                    continue
                cores = min(samples or 1, a.jobs)
                jobs.append((name, bench, corner, samples, cores))
    for name, bench, corner, _, _ in jobs:
        (BUILD / name / bench / corner).mkdir(parents=True, exist_ok=True)
    jobs.sort(key=lambda j: COST.get(j[1], 100) * (j[3] or 1), reverse=True)
    slots = Slots(a.jobs)
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        codes = list(pool.map(lambda j: run_bench(j, slots), jobs))
    failed = [j[:3] for j, c in zip(jobs, codes) if c != 0]
    for j in failed:
        print(f"signoff sim exited non-zero: {' '.join(j)}", file=sys.stderr)
    return 1 if failed else 0


def offset_seed(name, seed, again):
    out = BUILD / name / "offset" / f"seed{seed}.json"
    if out.exists() and not again:
        result = json.loads(out.read_text())
        if result["tree"] == current_tree(name):
            return result
    code = ("import sys; sys.path.insert(0, '.'); from model import mc;"
            " print('staircase', mc.OFFSET_SPAN, mc.OFFSET_STEP);"
            f" print('offset', repr(mc.comparator_offset({seed})))")
    t0 = time.time()
    r = subprocess.run([sys.executable, "-c", code], cwd=BUILD / name / "tree", capture_output=True, text=True)
    result = {"seed": seed, "seconds": round(time.time() - t0)}
    found = [line.split(" ", 1)[1] for line in r.stdout.splitlines() if line.startswith("offset ")]
    staircase = [line.split()[1:] for line in r.stdout.splitlines() if line.startswith("staircase ")]
    if staircase:
        result["span_v"], result["step_v"] = (float(x) for x in staircase[0])
    if r.returncode != 0 or len(found) != 1:
        result["error"] = f"exit {r.returncode}: {(r.stderr.strip().splitlines() or ['no output'])[-1]}"
    else:
        try:
            result["offset_v"] = float(found[0])
        except ValueError:
            result["error"] = found[0].strip("'\"")
    result["tree"] = current_tree(name)
    out.write_text(json.dumps(result, indent=1) + "\n")
    say(f"offset {name} seed {seed}: " + (f"{result['offset_v'] * 1e6:+.0f} uV" if "offset_v" in result
                                          else result["error"]))
    return result


def command_offset(a):
    kept, all_sizings = sizings()
    names = choose(all_sizings, kept, a)
    prepare(names, all_sizings, a)
    for name in names:
        (BUILD / name / "offset").mkdir(parents=True, exist_ok=True)
    jobs = [(n, s) for n in names for s in range(1, a.seeds + 1)]
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        results = list(pool.map(lambda j: offset_seed(j[0], j[1], a.again), jobs))
    return 1 if any("error" in r for r in results) else 0


def number(v):
    if not math.isfinite(v):
        return str(v)
    if v == int(v):
        return f"{int(v)}"
    for bound, digits in ((1000, 0), (100, 1), (10, 2), (0.01, 3)):
        if abs(v) >= bound:
            return f"{v:.{digits}f}"
    return f"{v:.3g}"


def grouped(where, samples):
    """Samples of one corner (tt_sample_3) share a line of the tables."""
    m = re.fullmatch(r"(.+)_sample_\d+", where)
    return f"{m.group(1)}, {samples} samples" if m and samples else where


def values(folder, samples):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = {}
    with open(path) as f:
        reader = csv.DictReader(f)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise RunError(f"{path}: no row, where and value columns")
        for r in reader:
            try:
                found.setdefault((r["row"], grouped(r["where"], samples)), []).append(
                    (float(r["value"]), r.get("unit", "")))
            except ValueError:
                raise RunError(f"{path}: unparsed value '{r['value']}' of row {r['row']}") from None
    return found


def logs(folder, bench, log, required):
    found = sorted((folder / "spec" / bench).rglob(log))
    if not found and required:
        raise RunError(f"{folder / 'spec' / bench}: no {log}")
    return {str(p.parent.relative_to(folder / "spec" / bench)): p.read_text(errors="replace") for p in found}


def log_figures(bench, text):
    """Figures that the benches print beside their rows, as table cells."""
    figures = {}

    def one(pattern, label):
        found = re.findall(pattern, text, re.M)
        if found:
            figures[label] = found[-1]

    if bench == "comparator_noise":
        one(rf"^pre_uv = ({NUMBER})", "preamplifier share (uV)")
        one(rf"^latch_uv = ({NUMBER})", "latch pair share (uV)")
        figures = {k: number(float(v)) for k, v in figures.items()}
    if bench == "comparator_delay":
        one(rf"^power_uw = ({NUMBER})", "comparator power (uW)")
        figures = {k: number(float(v)) for k, v in figures.items()}
    if bench in ("model", "model_modes", "converter"):
        summary = re.findall(rf"^model: .*array ({NUMBER}) fF, top plate to ground ({NUMBER}) fF", text, re.M)
        if summary:
            array, cp = (float(x) for x in summary[-1])
            stated = re.findall(rf"^model: .*attenuation ({NUMBER})", text, re.M)
            attenuation = float(stated[-1]) if stated else array / (array + cp)
            figures["attenuation, cp"] = f"{attenuation:.3f}, {cp:.0f} fF"
    if bench in ("model", "model_modes"):
        walk = re.findall(r"^walk: cold start from code 31.*: trim_p (\d+), trim_n (\d+)", text, re.M)
        if walk:
            figures["model's cold walk ends (trim_p, trim_n)"] = ", ".join(walk[-1])
    if bench == "converter":
        model = re.findall(r"^model: cold walk ends at trim_p (\d+), trim_n (\d+)", text, re.M)
        walk = re.findall(r"^walk: .*; ended at trim_p (\d+), trim_n (\d+)", text, re.M)
        if model:
            figures["model's cold walk ends (trim_p, trim_n)"] = ", ".join(model[-1])
        if walk:
            figures["transistor walk ends (trim_p, trim_n)"] = ", ".join(walk[-1])
    if bench == "calibration":
        walk = re.findall(r"^walk: search answer .*; ended at trim_p (\d+), trim_n (\d+)", text, re.M)
        if walk:
            figures["transistor walk ends (trim_p, trim_n)"] = ", ".join(walk[-1])
    return figures


# figures that a run which exited 0 must print
EXPECTED = {"comparator_delay": ["comparator power (uW)"],
            "comparator_noise": ["preamplifier share (uV)", "latch pair share (uV)"],
            "model": ["attenuation, cp", "model's cold walk ends (trim_p, trim_n)"],
            "model_modes": ["attenuation, cp", "model's cold walk ends (trim_p, trim_n)"],
            "converter": ["attenuation, cp", "model's cold walk ends (trim_p, trim_n)",
                          "transistor walk ends (trim_p, trim_n)"],
            "calibration": ["transistor walk ends (trim_p, trim_n)"]}


def collect(names):
    """Every finished run: {(sizing, bench, corner): {"marker", "rows", "figures"}}."""
    runs = {}
    for name in names:
        # the benches of the copy that made the runs, which may be older than the project's
        tree = BUILD / name / "tree"
        benches = config(root=tree if (tree / CONFIG).exists() else ROOT)["bench"]
        # signoff keeps a deck's output in run.log and a command's in command.log
        kinds = {b["name"]: "command.log" if "command" in b else "run.log" for b in benches}
        for marker in sorted((BUILD / name).glob("*/*/finished.json")):
            folder = marker.parent
            bench, corner = folder.parent.name, folder.name
            done = json.loads(marker.read_text())
            if bench not in kinds:
                raise RunError(f"{folder}: bench {bench} is not in {CONFIG}")
            if done["exit"] != 0 and not (folder / "spec" / "values.csv").exists():
                runs[(name, bench, corner)] = {"marker": done, "rows": {}, "figures": {}, "failed": True}
                continue
            rows = values(folder, done["samples"])
            figures = {}
            for where, text in logs(folder, bench, kinds[bench], done["exit"] == 0).items():
                found = log_figures(bench, text)
                missing = [f for f in EXPECTED.get(bench, []) if f not in found]
                if missing and done["exit"] == 0:
                    raise RunError(f"{folder / 'spec' / bench / where / kinds[bench]}: no line for {missing}")
                for label, v in found.items():
                    figures.setdefault((label, grouped(where, done["samples"])), []).append(v)
            runs[(name, bench, corner)] = {"marker": done, "rows": rows, "figures": figures}
    return runs


def offsets(names):
    found = {}
    for name in names:
        results = [json.loads(p.read_text()) for p in sorted((BUILD / name / "offset").glob("seed*.json"))]
        if results:
            found[name] = results
    return found


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def sizing_lines(all_sizings):
    lines = []
    for name, netlist in all_sizings.items():
        s = sizes(netlist)
        side = lambda d: f"{d['w'] * 1e6:g} x {d['l'] * 1e6:g}"
        caps = f"across {side(s['across'])}, to VSS {side(s['to_vss'])}"
        if s["neutralising"]:
            caps += ", input to opposite output " + " and ".join(sorted({side(d) for d in s["neutralising"]}))
        lines.append([name, str(netlist.relative_to(ROOT)), f"{s['tail'] * 1e6:.0f} uA",
                      f"W {s['pair'][0] * 1e6:g} L {s['pair'][1] * 1e6:g}", f"{s['load'] / 1e3:.1f} kohm", caps,
                      ", ".join(f"{w * 1e6:g}" for w in s["latch"])])
    return lines


def cell(runs, name, bench, corner, key, kind):
    run = runs.get((name, bench, corner))
    if run is None:
        return "not run"
    if run.get("failed"):
        return f"failed (exit {run['marker']['exit']}, no values)"
    found = run[kind].get(key)
    if found is None:
        return f"no value (exit {run['marker']['exit']})" if run["marker"]["exit"] != 0 else "no value"
    if kind == "figures":
        if len(found) == 1:
            return found[0]
        return "; ".join(f"{v} ({found.count(v)} of {len(found)})" for v in sorted(set(found)))
    numbers = [v for v, _ in found]
    if min(numbers) == max(numbers):
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def command_report(a):
    kept, all_sizings = sizings()
    names = list(all_sizings)
    runs = collect(names)
    specs = config()["spec"]
    out = []
    out.append("# Preamplifier sizing for the modes")
    out.append("")
    others = [n for n in names if n != kept]
    out.append(f"The comparator's noise sets the SNDR of every mode, so the preamplifier and latch were compared in"
               f" {len(names)} sizings before they are drawn. The kept sizing, {kept}, is circuits/comparator.spice;"
               f" the others are design/preamp/comparator_NAME.spice ({', '.join(others)}). Each sizing runs in"
               " its own copy of the project's tracked files (build/preamp/NAME/tree) with circuits/comparator.spice"
               " replaced, built by `make build layout` and simulated by `signoff sim` on signoff/huisarcal.toml,"
               " one run a bench and corner, with every other block as built (the extracted cdac, the other blocks"
               " as schematics).")
    out.append("")
    out.append(f"This record was printed by `design/preamp/compare.py report` on {datetime.date.today().isoformat()}"
               " (`make preamp-sizing` runs every bench and then the report).")
    stamps = {}
    for name in names:
        path = BUILD / name / "tree.json"
        if path.exists():
            tree = json.loads(path.read_text())
            key = (tree["commit"], tree["date"], tuple(tree["changed"]), tree["content"], tree["copied"])
            stamps.setdefault(key, []).append(name)
    for (commit, date, changed, content, copied), which in stamps.items():
        every = len(stamps) == 1 and len(which) == len(names)
        text = ("Every copy was" if every else f"The copy of {which[0]} was" if len(which) == 1
                else f"The copies of {', '.join(which)} were") \
            + f" made on {copied} from commit {commit} of {date}"
        text += f" and the working tree's changes to {', '.join(changed)}" if changed else ", with no tracked file changed"
        out.append(text + f" (content hash {content}).")
    # runs older than the copy they name
    stale = sorted({f"{n} {b} {c}" for (n, b, c), r in runs.items() if r["marker"]["tree"] != current_tree(n)})
    stale += sorted({f"{n} offset" for n, results in offsets(names).items()
                     if any(r["tree"] != current_tree(n) for r in results)})
    if stale:
        out.append(f"These runs come from an earlier copy than the one named above: {', '.join(stale)}.")
    out.append("")

    out.append("## Sizings")
    out.append("")
    out.append(f"The tail current comes from the preamplifier's own mirror (XMB1 a multiple of the bias diode XMB0 on"
               f" IB_CMP, {IBIAS * 1e6:.0f} uA). Loads are rppd at its typical sheet resistance, caps are cap_cmim"
               " (sides in um), and the last column gives the widths of the latch pair, its tail switch and MN3/MN4"
               " in um.")
    out.append("")
    out.append(table(["sizing", "netlist", "tail", "input pair, each (um)", "loads (typical)", "caps (um)",
                      "latch pair, tail switch, MN3/MN4"], sizing_lines(all_sizings)))
    out.append("")

    out.append("## Runs")
    out.append("")
    out.append("Each cell gives the exit status of `signoff sim` and its wall time (a run exits 1 when a row of its"
               " bench prints no value at that corner).")
    out.append("")
    benches = BENCH_ORDER + sorted({b for (_, b, _) in runs} - set(BENCH_ORDER))
    sampled = sampled_benches()
    usual = {b: ["tt"] if b in sampled else CORNERS for b in benches}
    lines = []
    for bench in benches:
        corners = sorted({c for (_, b, c) in runs if b == bench} | set(usual[bench]), key=corner_order)
        for corner in corners:
            row = [bench, corner]
            for name in names:
                r = runs.get((name, bench, corner))
                if r is None:
                    row.append("not run")
                else:
                    m = r["marker"]
                    row.append(("failed, no values: " if r.get("failed") else "")
                               + f"exit {m['exit']}, {m['seconds']} s"
                               + (f", {m['samples']} samples" if m["samples"] is not None else ""))
            lines.append(row)
    out.append(table(["bench", "corner"] + names, lines))
    out.append("")

    out.append("## Results")
    out.append("")
    out.append("Rows are the sign-off rows of each bench (signoff/huisarcal.toml and its limits) as `signoff sim`"
               " wrote them to spec/values.csv, at each corner that was run; a row with several values at a corner"
               " gives their range. The other lines are read from the benches' logs.")
    for bench in benches:
        rows = {}
        for spec in specs:
            if spec["figure"].split(".")[0] == bench:
                rows[spec["name"]] = spec
        found = {}
        for (n, b, c), r in runs.items():
            if b == bench:
                for (row, where) in r["rows"]:
                    found.setdefault(row, set()).add((where, c))
        figures = {}
        for (n, b, c), r in runs.items():
            if b == bench:
                for (label, where) in r["figures"]:
                    figures.setdefault(label, set()).add((where, c))
        lines = []
        for row in list(rows) + sorted(set(found) - set(rows)):
            wheres = found.get(row, set())
            spec = rows.get(row, {})
            if "samples" in spec:
                wheres = wheres or {(f"tt, {spec['samples']} samples", "tt")}
            else:
                wheres = wheres | {(c, c) for c in spec.get("corners", usual[bench])}
            wheres = sorted(wheres, key=lambda w: (corner_order(w[1]), w[0]))
            unit = next((u for r in runs.values() for (rw, _), vs in r["rows"].items() if rw == row
                         for _, u in vs if u), rows.get(row, {}).get("unit", ""))
            for where, corner in wheres:
                lines.append([f"{row} ({unit})" if unit else row, where]
                             + [cell(runs, n, bench, corner, (row, where), "rows") for n in names])
        for label in EXPECTED.get(bench, []) + sorted(set(figures) - set(EXPECTED.get(bench, []))):
            wheres = figures.get(label, set())
            if bench in sampled:
                wheres = wheres or {(f"tt, {sampled[bench]} samples", "tt")}
            else:
                wheres = wheres | {(c, c) for c in usual[bench]}
            wheres = sorted(wheres, key=lambda w: (corner_order(w[1]), w[0]))
            for where, corner in wheres:
                lines.append([label, where] + [cell(runs, n, bench, corner, (label, where), "figures") for n in names])
        if not lines:
            continue
        out.append("")
        out.append(f"### {bench}")
        out.append("")
        out.append(table(["figure", "corner"] + names, lines))

    out.append("")
    out.append("## The first comparison")
    out.append("")
    out.append("The same sizings were first compared on the model whose cp came from a 0.22 V step of TOP and whose"
               " trip point came from the comparator alone, stepped in 50 uV through 1 kohm (runs/preamp_sizing.md"
               " at commit 58aa74b). Its walk missed the transistors' by up to two codes, so the 40 uA sizing was"
               " kept then.")
    out.append("")
    out.append(table(["sizing", "SNDR at ff_hot: 10-bit / 11-bit / 12-bit / sub-ranged (dB)", "attenuation, cp at ff_hot",
                      "converter bench"], [[n, *FORMER[n]] for n in names if n in FORMER]))

    out.append("")
    out.append("## Comparator offset")
    out.append("")
    found = offsets(names)
    staircases = {(r["span_v"], r["step_v"]) for results in found.values() for r in results if "span_v" in r}
    steps = " or ".join(f"{step * 1e6:.0f} uV steps over +-{span * 1e3:g} mV" for span, step in sorted(staircases))
    out.append("The comparator's offset is the trip point of model/params.py on its schematic with the bias block,"
               " at tt with one mismatch seed a run (model/mc.py comparator_offset"
               + (f", {steps})" if steps else ")") + ", in each sizing's copy (`design/preamp/compare.py offset`).")
    out.append("")
    lines = []
    for name in names:
        results = found.get(name)
        if not results:
            lines.append([name, "not run", "not run", "not run", "not run"])
            continue
        good = [r["offset_v"] for r in results if "offset_v" in r]
        bad = [f"seed {r['seed']}: {r['error']}" for r in results if "error" in r]
        lines.append([name, str(len(results)),
                      f"{statistics.mean(good) * 1e6:+.0f}" if good else "none finished",
                      f"{statistics.stdev(good) * 1e3:.2f}" if len(good) >= 2 else "too few seeds",
                      "; ".join(bad) if bad else "none"])
    out.append(table(["sizing", "seeds", "mean (uV)", "sigma (mV)", "failed seeds"], lines))
    text = "\n".join(out) + "\n"
    if a.out:
        path = pathlib.Path(a.out)
        path.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def main():
    ap = argparse.ArgumentParser(description="the comparator's preamplifier sizings, each in its own copy")
    sub = ap.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="signoff sim of benches at corners for each sizing")
    offset = sub.add_parser("offset", help="the comparator's offset over mismatch seeds at tt")
    for p in (run, offset):
        p.add_argument("--sizings", default="all", help="names with commas between them, or all")
        p.add_argument("--kept", action="store_true", help="the kept sizing alone")
        p.add_argument("-j", "--jobs", type=int, default=2, help="cores to use")
        p.add_argument("--again", action="store_true", help="repeat runs that finished in the present copy")
        p.add_argument("--fresh", action="store_true",
                       help="copy the project afresh first, so that every run of these sizings is repeated")
    run.add_argument("--benches", required=True)
    run.add_argument("--corners", default=",".join(CORNERS))
    run.add_argument("--samples", type=int, help="samples of the rows that have any (calibration)")
    offset.add_argument("--seeds", type=int, default=30)
    report = sub.add_parser("report", help="print runs/preamp_sizing.md from the finished runs")
    report.add_argument("--out", help="write the record here, only when every finished run was read")
    a = ap.parse_args()
    try:
        return {"run": command_run, "offset": command_offset, "report": command_report}[a.command](a)
    except RunError as e:
        sys.exit(f"compare: {e}")


if __name__ == "__main__":
    sys.exit(main())
