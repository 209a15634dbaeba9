"""Writes doc/dac_layout.png, a picture of the drawn dac array, from build/layout/dac.gds."""

import os
import sys

import klayout.lay as lay

# Layers shown, by GDS number: diffusion, poly, local interconnect and metals 1 to 5
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (64, 20)}
WIDTH = 1200


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"render: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)

    # Hide every layer but the drawing layers above, so the picture stays small and readable
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
        layers.next()
    if shown == 0:
        sys.exit("render: none of the drawing layers is in the layer table")

    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"render: no picture written to {png}")
    print(f"render: {png}, {WIDTH} x {height} pixels, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
