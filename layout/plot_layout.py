#!/usr/bin/env python3
"""Plot a GDS layout to a small PNG."""

import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    # rerun under the EDA Python, which carries the klayout module
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if os.path.realpath(sys.executable) == os.path.realpath(exe):
        raise
    os.execv(exe, [exe] + sys.argv)

WIDTH = 800

# layers drawn, bottom to top, with everything else hidden
SHOWN = {(65, 20), (65, 44), (66, 20), (64, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)

    # show the main drawing layers only
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    print(f"plotting {gds} ({box.width():.1f} x {box.height():.1f} um) to {png}")
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
