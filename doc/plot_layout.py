# ------------------------------------------------------------------------------
# plot_layout.py   picture of a drawn cell for the README
# ------------------------------------------------------------------------------
# Generates doc/level_shifter.png, doc/output_stage.png and doc/leeward_drive.png
# (make datasheet).

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay
from PIL import Image, PngImagePlugin

# drawn layers only; implants, markers and PCell pins stay hidden
SHOWN = ["1/0", "5/0", "8/0", "19/0", "10/0", "31/0"]

# a whole driver shows its upper metals and MIM as well
UPPER = ["30/0", "50/0", "67/0", "36/0", "126/0"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the top cell of a GDS file to a PNG")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900, help="pixels")
    parser.add_argument("--upper", action="store_true", help="show Metal3 to TopMetal1 and the MIM")
    arguments = parser.parse_args(argv)

    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for needed in (Path(arguments.gds), properties):
        if not needed.is_file():
            sys.exit(f"plot_layout.py: {needed} not found")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN + (UPPER if arguments.upper else [])
        layers.next()

    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = round(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.out, arguments.width, height, 0, 0, 0, box, False)

    # tag the file with its generator
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Software", f"doc/plot_layout.py from {arguments.gds}")
    Image.open(arguments.out).save(arguments.out, pnginfo=notes, optimize=True)
    print(f"plot_layout.py: wrote {arguments.out}, {arguments.width} x {height} px")


if __name__ == "__main__":
    main()
