# Kit PCells for one drawn block: every MOS, cap_cmim and rppd size in circuits/CELL.spice, each made
# once by the kit's KLayout library into build/layout/pcells_CELL.gds, for layout/CELL.py to place.
#   klayout -zz -rd cell=comparator -r layout/pcells.py
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import schematic

try:
    block = cell  # noqa: F821  (set by klayout -rd cell=NAME)
except NameError:
    block = "cdac"

library = pya.Library.library_by_name("SG13_dev")
output = pya.Layout()
output.dbu = 0.001


def make(name, pcell, params):
    declaration = library.layout().pcell_declaration(pcell)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(params)
    variant = library.layout().add_pcell_variant(declaration.id(), [values[p.name] for p in declaration.get_parameters()])
    made_cell = output.create_cell(name)
    made_cell.copy_tree(library.layout().cell(variant))


made = set()
for device in schematic.devices_all(f"circuits/{block}.spice").values():
    params = device["params"]
    model = device["model"]
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"):
        continue                      # subcircuits and wire-load estimates
    w, l = schematic.microns(params["w"]), schematic.microns(params["l"])
    if model == "cap_cmim":
        name, pcell, values = schematic.cap_cell(w, l), "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}
    elif model == "rppd":
        b = int(params.get("b", "0"))
        name, pcell = schematic.res_cell(model, w, l, b), "rppd"
        values = {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(b)}
    else:
        ng = int(params.get("ng", "1"))
        name = schematic.mos_cell(model, w, l, ng)
        pcell = "pmos" if model.endswith("pmos") else "nmos"
        values = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
    if name not in made:
        make(name, pcell, values)
        made.add(name)

os.makedirs("build/layout", exist_ok=True)
output.write(f"build/layout/pcells_{block}.gds")
print(f"pcells: {len(made)} cells in build/layout/pcells_{block}.gds")
