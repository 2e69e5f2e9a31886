import math
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["benches/model_run.sv", "model/huisarcal_analog.sv", "rtl/huisarcal_ctrl.sv"]
SINE_POINTS, SINE_CYCLES, SINE_DBFS = 4096, 127, -0.5
RAMP_HITS, RAMP_OVERDRIVE = 16, 4

# mode: name, conversions a result, result codes, result codes an LSB of the 10-bit scale
MODES = {0: ("10-bit", 1, 1024, 1), 1: ("11-bit", 2, 2047, 2), 2: ("12-bit", 4, 4093, 4),
         3: ("12-bit sub-ranged", 1, 4096, 4)}

# -Og gave the least CPU for a model bench's build and run (about 12 s and 2 s). -O0 runs five times
# slower, and -O1 takes 4 s more to compile.
VERILATOR_OPT = "-Og"

# executables built by this process, by workdir and simulator
built = {}


def build_verilator(workdir):
    objdir = workdir / "model_run_obj"
    shutil.rmtree(objdir, ignore_errors=True)
    r = subprocess.run(["verilator", "--cc", "--exe", "--main", "--timing", "--top-module", "model_run",
                        "--Mdir", str(objdir), "-o", "model_run", str(ROOT / "benches" / "model_run.vlt")]
                       + [str(ROOT / s) for s in SOURCES], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"verilator failed:\n{r.stderr}")

    # Verilator's makefile compiles its runtime as five more units that parse the same headers again.
    # Listing the runtime with the model's own files puts everything in one unit, at half the CPU.
    classes = (objdir / "Vmodel_run_classes.mk").read_text()
    names = []
    for group in ("VM_SUPPORT_FAST", "VM_GLOBAL_FAST", "VM_GLOBAL_SLOW"):
        for block in re.findall(rf"^{group} \+= \\\n((?:[ \t]+\S+ \\\n)*)", classes, re.M):
            names += block.replace("\\", " ").split()
    if "verilated" not in names:
        raise RuntimeError(f"no runtime sources found in {objdir / 'Vmodel_run_classes.mk'}")
    r = subprocess.run(["make", "-s", "-C", str(objdir), "-f", "Vmodel_run.mk", "VM_GLOBAL_FAST=",
                        "VM_GLOBAL_SLOW=", f"VM_SUPPORT_FAST={' '.join(names)}", f"OPT_FAST={VERILATOR_OPT}"],
                       capture_output=True, text=True)
    binary = objdir / "model_run"
    if r.returncode != 0 or not binary.exists():
        raise RuntimeError(f"C++ build of the model run failed:\n{r.stdout}{r.stderr}")
    return [str(binary)]


def build_icarus(workdir):
    vvp = workdir / "model_run.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_run"]
                       + [str(ROOT / s) for s in SOURCES], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{r.stderr}")
    return ["vvp", "-n", str(vvp)]


def compile_run(workdir, simulator="verilator"):
    """The command that runs the model in workdir, built once a process."""
    key = (pathlib.Path(workdir).resolve(), simulator)
    if key not in built or not pathlib.Path(built[key][-1]).exists():
        if simulator == "verilator":
            built[key] = build_verilator(key[0])
        elif simulator == "icarus":
            built[key] = build_icarus(key[0])
        else:
            raise ValueError(f"unknown simulator {simulator}")
    return built[key]


def simulate(workdir, params_file, inputs, *options, simulator="verilator", tag=""):
    """Controller and model in one run (Verilator, or Icarus on request); returns the walks and the codes
    in input order. The run's files in workdir carry the tag, so that runs of one bench keep their own."""
    command = compile_run(workdir, simulator)
    inputs_file = workdir / f"model_inputs{tag}.txt"
    inputs_file.write_text("".join(f"{v:.9f}\n" for v in inputs))
    out = workdir / f"model_codes{tag}.txt"
    out.unlink(missing_ok=True)
    r = subprocess.run(command + [f"+params={params_file}", f"+inputs={inputs_file}", f"+out={out}"]
                       + list(options), capture_output=True, text=True, cwd=workdir)
    log = r.stdout + r.stderr
    (workdir / f"model_run{tag}.log").write_text(log)
    text = out.read_text() if out.exists() else ""
    if r.returncode != 0 or re.search(r"FATAL|%Fatal|%Error", log) or not text.rstrip().endswith("done"):
        raise RuntimeError(f"model run failed (exit {r.returncode}), see {workdir / f'model_run{tag}.log'}")
    walks, codes = [], []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "walk":
            walks.append({"trim_p": int(words[1]), "trim_n": int(words[2]), "cal_fail": int(words[3]),
                          "refp2": float(words[5]), "refn2": float(words[6]), "us": float(words[7])})
        elif words[0] == "code":
            codes.append(int(words[1]))
    if len(codes) != len(inputs):
        raise RuntimeError(f"model run delivered {len(codes)} codes for {len(inputs)} inputs")
    return walks, codes


def sine(p):
    middle = (p["vrefp1"] + p["vrefn1"]) / 2
    amplitude = (p["vrefp1"] - p["vrefn1"]) / 2 * 10 ** (SINE_DBFS / 20)
    return [middle + amplitude * math.sin(2 * math.pi * SINE_CYCLES * k / SINE_POINTS) for k in range(SINE_POINTS)]


def ramp(p, mode=0, hits=RAMP_HITS):
    """A ramp that overdrives both ends, with about `hits` results a code of the mode."""
    lsb = (p["vrefp1"] - p["vrefn1"]) / 1024
    low, high = p["vrefn1"] - RAMP_OVERDRIVE * lsb, p["vrefp1"] + RAMP_OVERDRIVE * lsb
    count = hits * MODES[mode][3] * (1024 + 2 * RAMP_OVERDRIVE)
    return [low + (high - low) * k / (count - 1) for k in range(count)]
