#!/usr/bin/env python3
import csv, os, subprocess, sys, pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
WORK = OUT / "work"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
MODELS = PDK + "/libs.tech/ngspice/models"
OSDI = PDK + "/libs.tech/ngspice/osdi"
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", 0), "ff_hot": ("mos_ff", 85)}
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
VDS = [0.15, 0.3, 0.6]
W = 5.0  # um, avoids narrow-width effects

SPICEINIT = "".join(f"osdi {OSDI}/{f}\n" for f in ("psp103.osdi", "r3_cmc.osdi")) + "set num_threads=1\nset ngbehavior=hsa\n"


def run(deck: str, name: str) -> list[list[float]]:
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(SPICEINIT)
    sp = WORK / f"{name}.sp"
    sp.write_text(deck)
    res = subprocess.run(["ngspice", "-b", sp.name], cwd=WORK, capture_output=True, text=True, timeout=600)
    data = WORK / f"{name}.txt"
    if res.returncode != 0 or not data.exists():
        sys.exit(f"tables: ngspice failed on {name}:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
    rows = []
    for line in data.read_text().split("\n"):
        parts = line.split()
        if parts:
            rows.append([float(x) for x in parts])
    if not rows:
        sys.exit(f"tables: {name} wrote no data")
    return rows


def gmid(dev: str, corner: str) -> None:
    lib, temp = CORNERS[corner]
    pol = 1 if dev == "nmos" else -1
    inst = f"n.xm1.nsg13_lv_{dev}"
    out = []
    for L in LENGTHS:
        for vds in VDS:
            name = f"gmid_{dev}_{corner}_{L}_{vds}"
            deck = f"""gm/ID sweep {dev} L={L}u VDS={vds}
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
VG g 0 0
VD d 0 {pol * vds}
XM1 d g 0 0 sg13_lv_{dev} w={W}u l={L}u ng=1 as={W * 0.34}p ad={W * 0.34}p ps={2 * (W + 0.34)}u pd={2 * (W + 0.34)}u
.control
save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth] @{inst}[vdss]
dc VG 0 {pol * 1.2} {pol * 0.01}
wrdata {name}.txt abs(@{inst}[ids]) @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth] @{inst}[vdss]
.endc
.end
"""
            for r in run(deck, name):
                vgs, ids, gm, gds, cgg, vth, vdss = abs(r[0]), r[1], r[3], r[5], r[7], abs(r[9]), abs(r[11])
                if ids <= 0 or gm <= 0:
                    continue
                ft = gm / (2 * 3.14159265 * cgg) / 1e9 if cgg > 0 else 0.0
                out.append([L, vds, round(vgs, 4), ids / W, gm / ids, gm / gds if gds > 0 else 0, ft, vth, vdss, cgg / W])
    with open(OUT / f"gmid_{dev}_{corner}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["L_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth", "vdsat", "cgg_per_um"])
        w.writerows(out)


def ron(dev: str, corner: str) -> None:
    """Switch on-resistance x width: gate at the rail, source and drain at VS, tiny VDS."""
    lib, temp = CORNERS[corner]
    inst = f"n.xm1.nsg13_lv_{dev}"
    out = []
    for vdd in (1.08, 1.2, 1.32):
        gate = vdd if dev == "nmos" else 0
        body = 0 if dev == "nmos" else vdd
        name = f"ron_{dev}_{corner}_{vdd}"
        deck = f"""switch on-resistance {dev}
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
VS s 0 0
VD d s 1m
VG g 0 {gate}
VB b 0 {body}
XM1 d g s b sg13_lv_{dev} w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
save @{inst}[ids]
dc VS 0 {vdd} 0.01
wrdata {name}.txt abs(@{inst}[ids])
.endc
.end
"""
        for r in run(deck, name):
            ids = r[1]
            out.append([vdd, round(r[0], 4), 1e-3 / ids if ids > 1e-15 else 1e12])
    with open(OUT / f"ron_{dev}_{corner}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["vdd", "vs", "ron_ohm_um"])
        w.writerows(out)


def inv_delay(corner: str) -> None:
    lib, temp = CORNERS[corner]
    vdd = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}[corner]
    out = []
    for cl in (5, 10, 20, 50, 100, 200):
        name = f"inv_{corner}_{cl}"
        deck = f"""inverter delay into {cl} fF
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
VDD vdd 0 {vdd}
VIN a 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CL y 0 {cl}f
.control
tran 2p 12n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "$&tphl $&tplh" > {name}.txt
.endc
.end
"""
        r = run(deck, name)[0]
        out.append([cl, r[0] * 1e12, r[1] * 1e12])
    with open(OUT / f"inv_delay_{corner}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cload_ff", "tphl_ps", "tplh_ps"])
        w.writerows(out)


def rppd() -> None:
    """rppd resistance against drawn length at widths 1 and 4 um, at each resistor corner and 0/27/85 C."""
    out = []
    for rc in ("res_typ", "res_bcs", "res_wcs"):
        for temp in (0, 27, 85):
            for w in (1.0, 4.0):
                for l in (3.0, 30.0, 300.0, 3000.0):
                    name = f"rppd_{rc}_{temp}_{w}_{l}"
                    deck = f"""rppd resistance
.lib {MODELS}/cornerRES.lib {rc}
.temp {temp}
V1 a 0 1
XR1 a 0 0 rppd w={w}u l={l}u
.control
op
let r = -1/i(V1)
echo "$&r" > {name}.txt
.endc
.end
"""
                    out.append([rc, temp, w, l, run(deck, name)[0][0]])
    with open(OUT / "rppd.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "temp", "w_um", "l_um", "r_ohm"])
        w.writerows(out)


def main() -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        for dev in ("nmos", "pmos"):
            gmid(dev, corner)
            ron(dev, corner)
        inv_delay(corner)
    rppd()
    print(f"tables: written to {OUT}")


if __name__ == "__main__":
    main()
