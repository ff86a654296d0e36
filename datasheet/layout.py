import sys

import klayout.lay as lay

gds, properties, image = sys.argv[1:4]
longest = int(sys.argv[4]) if len(sys.argv) > 4 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# the picture takes the aspect of the cell, 800 pixels on its longer side unless told
box = view.active_cellview().cell.dbbox()
scale = longest / max(box.width(), box.height())
view.save_image(image, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print(f"{box.width():.2f} {box.height():.2f}")
