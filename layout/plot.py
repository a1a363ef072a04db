import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
window = [float(v) for v in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

layers = [
    ("64/18", "#b0b0b0", 0), ("64/20", "#d8c8f0", 0), ("65/20", "#40b040", 1),
    ("66/20", "#d03030", 1), ("67/20", "#6080ff", 3), ("68/20", "#3060c0", 5),
    ("68/44", "#000000", 1), ("69/20", "#e0a030", 7), ("69/5", "#000000", 0),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
for spec, colour, pattern in layers:
    layer, datatype = spec.split("/")
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = db.DBox(*window) if window else view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
