# ============================================================================
# core_image.py  PNG of the drawn core from its GDS
# ============================================================================
# Run with the Python that has the klayout module:
#   $PYTHON_EXE scripts/core_image.py build/layout/wetick_core.gds doc/core_layout.png

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers drawn, bottom first: GDS layer, datatype, colour
# ----------------------------------------------------------------------------
LAYERS = [
    ("nwell", 64, 20, 0xd0d0ff),
    ("diff",  65, 20, 0x40b040),
    ("tap",   65, 44, 0x90d090),
    ("poly",  66, 20, 0xd04040),
    ("li1",   67, 20, 0xa060d0),
    ("met1",  68, 20, 0x4070e0),
    ("via",   68, 44, 0x202020),
    ("met2",  69, 20, 0xe0a020),
    ("met3",  70, 20, 0x20a0a0),
    ("capm",  89, 44, 0xa02060),
    ("met4",  71, 20, 0x806040),
]

WIDTH = 1400


def add_text_chunk(path, key, text):
    with open(path, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    # after the IHDR chunk, which is 8 + 25 bytes into the file
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: core_image.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"core_image.py: no drawn top cell in {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "met2") else 0
        props.transparent = name == "nwell"
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(target, WIDTH, height)
    add_text_chunk(target, "Software",
                   f"scripts/core_image.py (KLayout) from {source}")
    print(f"core_image.py: {target} {WIDTH} x {height} px, core "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
