"""Makes doc/plots/logic_layout.png: the routed logic (the flow's 6_final.gds) drawn by KLayout.

    $PYTHON_EXE flow/plot_layout.py [GDS] [PNG]

GDS defaults to build/flow/orfs/results/asap7/akitap_logic/base/6_final.gds (flow/run.py's run folder), PNG to
doc/plots/logic_layout.png. M2-M7 in solid colours over the cells' outlines (M1 left out: it fills the
rows); 640 x 640 pixels.
"""

import os
import sys

import klayout.lay as klay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "orfs", "results", "asap7", "akitap_logic", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "plots", "logic_layout.png")
LAYERS = [(100, 0, 0x9e9e9e, 1),   # the cells' outlines, hollow
          (20, 0, 0x4e79a7, 0),    # M2
          (30, 0, 0x59a14f, 0),    # M3
          (40, 0, 0xf28e2b, 0),    # M4
          (50, 0, 0xe15759, 0),    # M5
          (60, 0, 0xb07aa1, 0),    # M6
          (70, 0, 0x76b7b2, 0)]    # M7  (layer, datatype, colour, dither: 0 solid, 1 hollow)
PIXELS = 640


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        print("plot_layout: no GDS at %s (run flow/run.py first)" % gds, file=sys.stderr)
        return 1
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        node = klay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, PIXELS, PIXELS)
    print("plot_layout: %s (%d bytes)" % (png, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
