# ota_core layout picture

"""Writes doc/ota_core_layout.png (or the path given) from the GDS that make layout builds."""

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"picture: reading {gds}")

# Show the drawn layers, top cell expanded
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Keep the picture small
view.save_image(png, 900, 900)
print(f"picture: wrote {png}")
