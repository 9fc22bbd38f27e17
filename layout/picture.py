"""Generates doc/layout.png from the GDS that `make layout` writes (build/gds/CELL.gds), one panel per cell."""

import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["esd_diodes", "esd_tanks", "esd_section", "rail_clamp", "lna_core", "bias_mirror", "enable_ctl", "gate_diodes"]
COLUMNS = 3
PANEL_WIDTH = 400
PANEL_HEIGHT = 300
MARGIN = 12    # pixels
TITLE_HEIGHT = 14    # pixels
TITLE_LAYER = db.LayerInfo(255, 0)
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(cell, gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    else:
        view.add_missing_layers()
    view.max_hier()

    # scale and frame, with a strip above the cell for its title
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    strip = 2 * TITLE_HEIGHT
    scale = min((PANEL_WIDTH - 2 * MARGIN) / box.width(),
                (PANEL_HEIGHT - 2 * MARGIN - strip) / box.height())    # pixels per um
    left = box.center().x - PANEL_WIDTH / scale / 2
    bottom = box.bottom - (PANEL_HEIGHT - strip - box.height() * scale) / scale / 2
    frame = db.DBox(left, bottom, left + PANEL_WIDTH / scale, bottom + PANEL_HEIGHT / scale)

    # title as polygons, because the view draws texts at a fixed small size
    generator = db.TextGenerator.default_generator()
    text = f"{cell}   {box.width():.0f} x {box.height():.0f} um"
    glyphs = generator.text(text, layout.dbu, TITLE_HEIGHT / scale / generator.dheight())
    corner = db.DPoint(frame.left + MARGIN / scale, frame.top - (MARGIN + TITLE_HEIGHT) / scale)
    glyphs.move(db.DVector(corner.x, corner.y).to_itype(layout.dbu))
    top.shapes(layout.layer(TITLE_LAYER)).insert(glyphs)
    title = lay.LayerProperties()
    title.source = f"{TITLE_LAYER.layer}/{TITLE_LAYER.datatype}@{index + 1}"
    title.fill_color = 0x000000
    title.frame_color = 0x000000
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)

    return view.get_pixels_with_options(PANEL_WIDTH, PANEL_HEIGHT, 1, 1, 0, frame)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "doc/layout.png"
    rows = (len(CELLS) + COLUMNS - 1) // COLUMNS
    width = COLUMNS * PANEL_WIDTH
    height = rows * PANEL_HEIGHT
    pixels = bytearray(b"\xff" * (4 * width * height))

    # panels into one ARGB32 buffer, after the 8-byte header of to_bytes
    row_bytes = 4 * PANEL_WIDTH
    for k, cell in enumerate(CELLS):
        gds = f"build/gds/{cell}.gds"
        if not os.path.exists(gds):
            sys.exit(f"no {gds}, run make layout first")
        panel = render(cell, gds).to_bytes()[8:]
        x0 = (k % COLUMNS) * PANEL_WIDTH
        y0 = (k // COLUMNS) * PANEL_HEIGHT
        for y in range(PANEL_HEIGHT):
            start = 4 * ((y0 + y) * width + x0)
            pixels[start:start + row_bytes] = panel[y * row_bytes:(y + 1) * row_bytes]

    picture = lay.PixelBuffer.from_bytes(struct.pack("<II", width, height) + bytes(pixels))
    picture.write_png(output)


if __name__ == "__main__":
    main()
