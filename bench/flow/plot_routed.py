# ----------------------------------------------------------------------------
# plot_routed: PNG of the routed sb_ctrl from the flow's GDS
# ----------------------------------------------------------------------------
"""Generates doc/plots/flow_routed.png: python (with the klayout module, e.g. $PYTHON_EXE)
bench/flow/plot_routed.py RUN/results/asap7/sb_ctrl/base/6_final.gds OUT.png
Draws the final GDS in batch mode with the platform's layer properties (asap7.lyp): the routing metals
M2 to M7 (drawing purpose) in colours of their own, the rest hidden."""
import os
import sys

import klayout.lay as lay

# GDS layers shown (drawing purpose) and their colours: M2 (with the rails) pale, upper metals strong
SHOWN = {(20, 0): 0xd8d8d8, (30, 0): 0x3060c0, (40, 0): 0xc03030, (50, 0): 0x30a040, (60, 0): 0xe08000,
         (70, 0): 0x8040a0}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_routed.py 6_final.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot_routed: {gds} missing")
    lyp = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/asap7/KLayout/asap7.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_routed: {lyp} missing (FLOW_HOME)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if props.visible:
            props.fill_color = props.frame_color = SHOWN[key]
            props.dither_pattern = 0
            props.transparent = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_routed: {png} not written")


if __name__ == "__main__":
    main()
