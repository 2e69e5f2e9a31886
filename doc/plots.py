#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import adc  # noqa: E402
from model import params as blocks  # noqa: E402
from model.run import SINE_POINTS  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def need(path):
    if not path.exists():
        sys.exit(f"plots: missing {path}; run `make signoff` first")
    return path


def trim_tables(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        p = blocks.read(need(spec / "model" / corner / "model_params.txt"))
        lsb = (p["vrefp1"] - p["vrefn1"]) / 1024
        codes = np.arange(32)
        for axis, name, ideal in ((axes[0], "vp2", p["vrefp1"] - 32 * lsb), (axes[1], "vn2", p["vrefn1"] - 32 * lsb)):
            error = [(p[f"{name}_{k}"] - ideal) / lsb for k in codes]
            axis.plot(codes, error, ".-", color=COLOURS[corner], label=corner, markersize=3)
    for axis, title in zip(axes, ("VREFP2", "VREFN2")):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"{title} against its ideal level", fontsize=9)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (LSB)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "trim_tables.png", dpi=90)


def spectrum_and_dnl(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    folder = spec / "model" / "tt"
    codes = [int(l.split()[1]) for l in need(folder / "model_codes.txt").read_text().splitlines()
             if l.startswith("code")]
    sine, ramp = np.array(codes[:SINE_POINTS], dtype=float), codes[SINE_POINTS:]
    power = np.abs(np.fft.rfft(sine - sine.mean())) ** 2
    power[0] = 0.0
    full_scale = (512.0 * SINE_POINTS / 2) ** 2
    axes[0].plot(np.arange(power.size) / SINE_POINTS, 10 * np.log10(power / full_scale + 1e-20), linewidth=0.6)
    axes[0].set_ylim(-120, 5)
    axes[0].set_xlabel("frequency (fs)")
    axes[0].set_ylabel("dBFS")
    axes[0].set_title(f"model at tt: SNDR {adc.sndr_db(sine):.1f} dB", fontsize=9)
    dnl = adc.dnl(ramp)
    axes[1].plot(np.arange(1, 1 + dnl.size), dnl, linewidth=0.6)
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_title(f"model at tt: DNL {dnl.min():+.2f} to {dnl.max():+.2f} LSB", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "model_tt.png", dpi=90)


def kick(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    edges = ((axes[0], 1, 1.5125e-6, "VREFP2, E9: C6 onto VREFP2, C1 back"),
             (axes[1], 3, 0.8125e-6, "VREFN2, E9: C6 onto VREFN2, C1 back"))
    for corner in CORNERS:
        data = np.loadtxt(need(spec / "ref_settling" / corner / "ref_settling.txt"))
        for axis, column, edge, _ in edges:
            time, level = data[:, column - 1], data[:, column]
            before = level[(time > edge - 5e-9) & (time < edge - 0.2e-9)].mean()
            window = (time > edge - 5e-9) & (time < edge + 40e-9)
            axis.plot((time[window] - edge) * 1e9, (level[window] - before) * 1e3, color=COLOURS[corner], label=corner)
    for axis, _, _, title in edges:
        axis.axvspan(25, 31.25, color="grey", alpha=0.15)
        for limit in (-0.2, 0.2):
            axis.axhline(limit, color="grey", linewidth=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after E9 (ns)")
        axis.set_ylim(-1, 1)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (mV)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "ref_kick.png", dpi=90)


def transfer(spec, out):
    fig, axis = plt.subplots(figsize=(8, 3.2))
    pattern = re.compile(r"(\d+)->(\d+|None)")
    for corner in CORNERS:
        log = need(spec / "converter" / corner / "command.log").read_text().splitlines()
        for prefix, style in (("codes:", "o-"), ("model:", "x--")):
            lines = [l for l in log if l.startswith(prefix) and "->" in l]
            if not lines:
                sys.exit(f"plots: no '{prefix}' line in the converter log at {corner}")
            pairs = [(int(a), int(b)) for a, b in pattern.findall(lines[-1]) if b != "None"]
            axis.plot([a for a, _ in pairs], [b - a for a, b in pairs], style, color=COLOURS[corner], markersize=4,
                      label=f"{corner} {'transistors' if prefix == 'codes:' else 'model'}")
    axis.set_xlabel("ideal code of the input")
    axis.set_ylabel("code - ideal (LSB)")
    axis.set_title("16-input transfer after calibration", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=90)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "huisarcal" / "spec"))
    a = ap.parse_args()
    spec, out = pathlib.Path(a.spec), ROOT / "doc"
    trim_tables(spec, out)
    spectrum_and_dnl(spec, out)
    kick(spec, out)
    transfer(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
