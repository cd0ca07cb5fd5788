# slice layout picture
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
LAYERS = {
    (31, 0): ("#a0c8a0", 0), (14, 0): ("#e8d0a0", 0), (1, 0): ("#30a030", 0),
    (5, 0): ("#d03030", 0), (6, 0): ("#000000", 0), (8, 0): ("#3060d0", 5),
    (10, 0): ("#d0a000", 9), (30, 0): ("#9030c0", 9),
}

# draw the layers with fills that survive the scaling
view = lay.LayoutView()
view.load_layout(source, False)
view.max_hier()
for (layer, datatype), (color, pattern) in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 860)
print(f"layout: drew {target}")
