# Layout picture
#
# Run inside KLayout: klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/npn_pair.gds -rd png=doc/npn_pair.png
# (-rd size=PIXELS sets the longer side, 1200 by default, and -rd only=8/22,10/22 shows those layers alone)
import os
import sys

import pya

gds = globals().get("gds", "")
png = globals().get("png", "")
longest = int(globals().get("size", "1200"))
if not gds or not os.path.isfile(gds):
    sys.exit(f"layout_picture: no layout at '{gds}'")
if not png:
    sys.exit("layout_picture: give -rd png=FILE")

# Load with the kit's layer colours
root = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"layout_picture: no layer properties at {properties}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Show only the layers asked for
only = {item.strip() for item in globals().get("only", "").split(",") if item.strip()}
if only:
    shown = 0
    for entry in view.each_layer():
        visible = f"{entry.source_layer}/{entry.source_datatype}" in only
        entry.visible = visible
        shown += visible
    if not shown:
        sys.exit(f"layout_picture: none of the layers {', '.join(sorted(only))} is in the layer properties")

# Keep the aspect of the cell, its longer side the size asked for
box = view.active_cellview().cell.bbox()
scale = longest / max(box.width(), box.height(), 1)
width, height = max(100, round(box.width() * scale)), max(100, round(box.height() * scale))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"layout_picture: wrote {png}, {width} x {height} pixels, cell {box.width() / 1000:.2f} x "
      f"{box.height() / 1000:.2f} um", flush=True)
