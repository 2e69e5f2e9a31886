import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout("build/layout/cdac.gds", 0)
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
view.save_image("doc/cdac_layout.png", 560, 760)
