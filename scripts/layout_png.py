# layout_png.py -- a small PNG of one drawn block, for the documents (generated: `make layout-png` writes
# doc/layout_NAME.png with this script; do not edit the PNGs by hand).
# usage: klayout -zz -r scripts/layout_png.py -rd gds=build/layout/NAME.gds -rd png=doc/layout_NAME.png [-rd lyp=FILE]
# Draws every layer of the whole hierarchy with the kit's layer colours (lyp), zoomed to fit, 800 x 600 pixels on
# white. Fails (exit 1) when the GDS is missing or the image was not written.
import os
import sys
import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp")
if not gds or not png:
    sys.stderr.write("layout_png: -rd gds=... and -rd png=... are needed\n")
    sys.exit(1)
if not os.path.isfile(gds):
    sys.stderr.write("layout_png: %s: missing\n" % gds)
    sys.exit(1)
view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    if not os.path.isfile(lyp):
        sys.stderr.write("layout_png: %s: missing\n" % lyp)
        sys.exit(1)
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.stderr.write("layout_png: %s was not written\n" % png)
    sys.exit(1)
