"""Picture of the drawn fine array for the design notes."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layers shown, bottom to top
SHOWN = {(10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/fine_array.gds")
    parser.add_argument("--out", default="doc/fine_array.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"error: {gds} is missing, run make layout first", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    # Load the layout with the kit's colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Keep the array's own layers, with TopMetal1 hollow so that the plates show through
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        if layer.source_layer == 126:
            layer.dither_pattern = 1
    view.zoom_fit()

    # Write a small picture
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    print(f"wrote {out}, {out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
