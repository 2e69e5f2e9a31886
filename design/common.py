import csv, math, pathlib, sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
LSB = 0.6 / 1024
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def table(name: str) -> list[dict]:
    path = TABLES / f"{name}.csv"
    if not path.exists():
        sys.exit(f"missing table {path}: run `make tables` first")
    with open(path) as f:
        rows = [{k: float(v) for k, v in r.items()} for r in csv.DictReader(f)]
    if not rows:
        sys.exit(f"empty table {path}")
    return rows


def ron(dev: str, corner: str, vdd: float, vs: float) -> float:
    """Switch on-resistance times width (ohm.um) at the pass voltage vs, nearest table point."""
    rows = [r for r in table(f"ron_{dev}_{corner}") if abs(r["vdd"] - vdd) < 1e-6]
    if not rows:
        sys.exit(f"ron_{dev}_{corner}: no rows at vdd={vdd}")
    return min(rows, key=lambda r: abs(r["vs"] - vs))["ron_ohm_um"]


def gmid_point(dev: str, corner: str, L: float, vds: float, gm_id: float) -> dict:
    """Table row at length L and |VDS| vds whose gm/ID is nearest the asked value (strong side first)."""
    rows = [r for r in table(f"gmid_{dev}_{corner}") if abs(r["L_um"] - L) < 1e-6 and abs(r["vds"] - vds) < 1e-6]
    if not rows:
        sys.exit(f"gmid_{dev}_{corner}: no rows at L={L} vds={vds}")
    return min(rows, key=lambda r: abs(r["gm_id"] - gm_id))


def inv_delay(corner: str, cload_ff: float) -> float:
    rows = table(f"inv_delay_{corner}")
    r = min(rows, key=lambda r: abs(r["cload_ff"] - cload_ff))
    return max(r["tphl_ps"], r["tplh_ps"])


def point(dev: str, corner: str, L: float, vds: float, id_per_um: float) -> dict:
    """Table row nearest the current density id_per_um (A/um) for length L (um) at |VDS| vds.
    Lengths above the table's 2 um are read at 2 um with the density scaled by L/2 (same W/L)."""
    lt = min(2.0, L)
    Lt = max(x for x in (0.13, 0.2, 0.3, 0.5, 1.0, 2.0) if x <= lt + 1e-9)
    j = id_per_um * L / Lt
    rows = [r for r in table(f"gmid_{dev}_{corner}") if abs(r["L_um"] - Lt) < 1e-6 and abs(r["vds"] - vds) < 1e-6]
    if not rows:
        sys.exit(f"gmid_{dev}_{corner}: no rows at L={Lt} vds={vds}")
    return min(rows, key=lambda r: abs(math.log(max(r["id_per_um"], 1e-15) / j)))


def line(name: str, size: str, why: str, width: int = 28) -> None:
    """One printed sizing line: device, size, reason."""
    print(f"{name:6} {size:{width}} {why}")
