#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py: PNG view of a GDS layout
# ----------------------------------------------------------------------------
"""Usage: plot_layout.py GDS OUT_PNG [WIDTH_PX]

Needs the klayout module ($PYTHON_EXE on this machine)."""

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# SKY130 layer, colour
LAYERS = [
    ((64, 20), 0x80C080),   # nwell
    ((65, 20), 0x40A040),   # diff
    ((65, 44), 0xA0A040),   # tap
    ((66, 20), 0xD04040),   # poly
    ((67, 20), 0x8080FF),   # li1
    ((68, 20), 0x4060FF),   # met1
    ((69, 20), 0xFF60FF),   # met2
    ((70, 20), 0x40D0D0),   # met3
    ((89, 44), 0xE0A060),   # capm
    ((71, 20), 0xC0C040),   # met4
]


def mark_generated(png, gds):
    """Put a tEXt chunk after IHDR naming the source and this script."""
    with open(png, "rb") as file:
        data = file.read()
    text = f"Generated from {gds} by tools/plot_layout.py".encode("latin-1")
    body = b"Comment\0" + text
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 8 + 13 + 4
    with open(png, "wb") as file:
        file.write(data[:end_of_header] + chunk + data[end_of_header:])


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    mark_generated(png, gds)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:4]))
