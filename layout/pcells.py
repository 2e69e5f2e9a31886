import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import schematic

library = pya.Library.library_by_name("SG13_dev")
output = pya.Layout()
output.dbu = 0.001


def make(name, pcell, params):
    declaration = library.layout().pcell_declaration(pcell)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(params)
    variant = library.layout().add_pcell_variant(declaration.id(), [values[p.name] for p in declaration.get_parameters()])
    cell = output.create_cell(name)
    cell.copy_tree(library.layout().cell(variant))


ports, devices = schematic.read()
made = set()
for device in devices.values():
    params = device["params"]
    w, l = schematic.microns(params["w"]), schematic.microns(params["l"])
    if device["model"] == "cap_cmim":
        name, pcell, values = schematic.cap_cell(w, l), "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}
    else:
        ng = int(params.get("ng", "1"))
        name = schematic.mos_cell(device["model"], w, l, ng)
        pcell = "pmos" if device["model"].endswith("pmos") else "nmos"
        values = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
    if name not in made:
        make(name, pcell, values)
        made.add(name)

os.makedirs("build/layout", exist_ok=True)
output.write("build/layout/pcells.gds")
print(f"pcells: {len(made)} cells in build/layout/pcells.gds")
