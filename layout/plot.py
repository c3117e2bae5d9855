import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# drawing layers shown, bottom to top
layers = [
    ("64/20", "#c8c8f0", "nwell"),
    ("65/20", "#4caf50", "diff"),
    ("65/44", "#8bc34a", "tap"),
    ("66/20", "#e53935", "poly"),
    ("67/20", "#8e6bbf", "li1"),
    ("68/20", "#1e88e5", "met1"),
    ("69/20", "#d81b60", "met2"),
    ("70/20", "#00897b", "met3"),
    ("89/44", "#6d4c41", "capm"),
    ("71/20", "#f9a825", "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("default-text-size", "3")
view.set_config("text-color", "#000000")
index = view.load_layout(gds, False)
view.max_hier()
for spec, color, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{spec}@{index + 1}"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1 if name in ("met3", "met4", "nwell") else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
bbox = view.cellview(index).layout().top_cell().dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
