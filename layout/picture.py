"""Picture of a drawn GDS with the kit's layer colours, through KLayout's LayoutView."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# active, poly, contact, metal 1 to TopMetal1 and vias; implants and wells hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0)}
# the kit's pale TopMetal1 hardly shows on white
DARKER_FRAME = {(126, 0): 0xd07a00}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=1000)
    arguments = parser.parse_args(argv)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES
    if not Path(arguments.gds).is_file() or not properties.is_file():
        sys.exit(f"picture: missing {arguments.gds if not Path(arguments.gds).is_file() else properties}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        if source in DARKER_FRAME:
            layer.frame_color = DARKER_FRAME[source]
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.pixels, arguments.pixels)
    print(f"picture: {arguments.png}, {Path(arguments.png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
