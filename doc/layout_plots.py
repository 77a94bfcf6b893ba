# ==============================================================================
# layout_plots.py -- datasheet pictures of the drawn blocks
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
PIXELS     = 600

# Routing and supply metals of a placed-and-routed block: the standard cells'
# inner layers hide its wiring
METALS = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def render(gds, png, bounds, metals_only=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if metals_only else "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    if metals_only:
        for layer in view.each_layer():
            layer.visible = (layer.source_layer, layer.source_datatype) in METALS
    height = max(200, int(PIXELS * bounds.height() / bounds.width()))
    view.save_image(png, PIXELS, min(height, 2 * PIXELS))


def main(paths, folder):
    metals_only = "--metals" in paths
    paths = [path for path in paths if path != "--metals"]
    for gds in paths:
        if not os.path.isfile(gds):
            sys.exit("missing layout: %s" % gds)
        layout = db.Layout()
        layout.read(gds)
        name = layout.top_cell().name
        render(gds, os.path.join(folder, "layout_%s.png" % name),
               layout.top_cell().dbbox(), metals_only)
        print("layout_%s.png" % name)


if __name__ == "__main__":
    main(sys.argv[1:], "doc/img")
