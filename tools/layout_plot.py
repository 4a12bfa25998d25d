#!/usr/bin/env python3
"""Render a drawn block's GDS to a PNG for the documents with KLayout's own layout view."""

import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
ARRAY_LAYERS = ["MIM.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing",
                "Metal3.text", "TopMetal1.text"]


def text_chunk(key, value):
    data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def stamp(path, source):
    # KLayout writes no text chunks, so the generator is named after the header here.
    image = Path(path).read_bytes()
    header_end = 8 + 8 + struct.unpack(">I", image[8:12])[0] + 4
    chunks = text_chunk("Software", "tools/layout_plot.py with KLayout")
    chunks += text_chunk("Description", f"Generated from {source}; do not edit.")
    Path(path).write_bytes(image[:header_end] + chunks + image[header_end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("--output", required=True)
    parser.add_argument("--layers", nargs="+", default=ARRAY_LAYERS,
                        help="layer names of the kit's layer properties that are shown")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--margin", type=float, default=6.0, help="um around the cell")
    args = parser.parse_args()

    shown = set(args.layers)
    view = lay.LayoutView()
    view.load_layout(args.layout, True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = layer.name in shown
    view.max_hier()
    view.zoom_fit()

    # A margin keeps the labels on the straps at the cell's top edge in the picture
    box = view.active_cellview().cell.dbbox().enlarged(args.margin, args.margin)
    height = int(args.width * box.height() / box.width()) + 1
    options = {"width": args.width, "height": height, "linewidth": 0, "oversampling": 1, "resolution": 0,
               "target": box, "monochrome": False}
    view.save_image_with_options(args.output, **options)
    stamp(args.output, args.layout)


if __name__ == "__main__":
    main()
