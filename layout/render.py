"""Layout picture of fgcomp."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Draw every layer from the kit's colour table, fitted to the cell
print(f"render: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1100, 680)
print(f"render: wrote {png} ({os.path.getsize(png) // 1024} kB)")
