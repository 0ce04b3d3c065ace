import sys

import klayout.lay as lay

# Drawn layers only, with the text labels of the ports
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 660)
