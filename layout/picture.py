"""A picture of a drawn cell from its GDS, in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, li, met1 to met4
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 13), (94, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"picture: no GDS at {args.gds}")
    if not os.path.isfile(properties):
        sys.exit(f"picture: no layer properties at {properties} (is PDK_ROOT set?)")

    # Load the cell with the kit's colours and hide what the picture does not need
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    print(f"picture: {args.png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
