# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Hide the cut layers, because the via arrays over the MIM units turn the picture grey at this scale.
HIDDEN = {"66/44", "67/44", "68/44", "69/44", "70/44"}

gds, png = sys.argv[1], sys.argv[2]
print(f"plot: {gds} to {png}")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for layer in view.each_layer():
    source = f"{layer.source_layer}/{layer.source_datatype}"
    layer.visible = source not in HIDDEN and not layer.source_datatype in (5, 16)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image_with_options(png, 900, 720, 0, 0, 0, db.DBox(), False)
print(f"plot: wrote {png}, {os.path.getsize(png) // 1024} kB")
