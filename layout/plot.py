#-------------------------------------------------------------------------------
# plot.py  PNG of a GDS with the kit's layer colours
#-------------------------------------------------------------------------------
# Run: klayout -zz -rd gds=build/gds/ota3.gds -rd png=doc/plots/ota3_layout.png -r layout/plot.py
import os
import sys
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    sys.exit("plot.py: no GDS (set -rd gds=... -rd png=...)")
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 700)
print("plot.py: %s" % png)
