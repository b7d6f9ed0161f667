"""Makes doc/plots/logic_layout.png: the routed logic (the flow's 6_final.gds) drawn by KLayout, metals M1-M7 over the cells' outlines.

    $PYTHON_EXE flow/plot_layout.py [GDS] [PNG]

GDS defaults to build/flow/orfs/results/asap7/akitap_logic/base/6_final.gds (flow/run.py's run folder), PNG to
doc/plots/logic_layout.png. Layer colours come from the kit's asap7.lyp; the image is 900 x 900 pixels.
"""

import os
import sys

import klayout.db as kdb
import klayout.lay as klay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "orfs", "results", "asap7", "akitap_logic", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "plots", "logic_layout.png")
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (100, 0)}   # M1-M7 and the cells' outline
PIXELS = 900


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        print("plot_layout: no GDS at %s (run flow/run.py first)" % gds, file=sys.stderr)
        return 1
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7", "KLayout", "asap7.lyp")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(it, node)
        it.next()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, PIXELS, PIXELS)
    print("plot_layout: %s (%d bytes)" % (png, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
