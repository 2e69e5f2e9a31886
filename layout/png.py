import os

import pya

# klayout -zz -rd cell=NAME -r layout/png.py draws doc/NAME_layout.png
try:
    block = cell  # noqa: F821
except NameError:
    block = "cdac"

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(f"build/layout/{block}.gds", 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# pins, text and marker layers only clutter a picture this small
hidden = {63, 51, 40, 189}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if props.source_layer in hidden or props.source_datatype not in (0,):
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
os.makedirs("doc", exist_ok=True)
box = view.active_cellview().layout().top_cell().dbbox()
width = 560
view.save_image(f"doc/{block}_layout.png", width, max(200, min(900, round(width * box.height() / box.width()))))
