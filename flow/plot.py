#!/usr/bin/env python3
# ==============================================================================
# plot.py -- picture of the routed calibration logic
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/flow/results/ihp-sg13g2/nevtal_cal/base/6_final.gds"
PNG = "doc/img/layout_nevtal_cal.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
PIXELS = 600

# Routing and supply metals only: the cells' inner layers hide the wiring
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"missing layout: {GDS}; run flow/run.py first")
    layout = db.Layout()
    layout.read(GDS)
    bounds = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    height = max(200, int(PIXELS * bounds.height() / bounds.width()))
    view.save_image(PNG, PIXELS, min(height, 2 * PIXELS))
    print(PNG)


if __name__ == "__main__":
    main()
