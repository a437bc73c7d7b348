# Layout picture
#
# Run as: klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png

import sys

import pya

PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Keep the drawn layers, not the implants and markers that Magic adds
shown = {64, 65, 66, 67, 68, 69, 70, 71, 89, 95}
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown

# Fit the cell into a picture of its own shape
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = 1400
width = int(height * box.width() / box.height())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} pixels)")
sys.stdout.flush()
