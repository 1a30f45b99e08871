"""PNG of a drawn cell for the documents.

Usage: python3 layout/picture.py build/cdac.gds doc/cdac_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN, BOTTOM FIRST
SHOWN = [
    ((64, 20), "nwell", 0x80c080, 0),
    ((65, 20), "diff", 0x30b030, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((67, 20), "li", 0xa0a0ff, 0),
    ((68, 20), "met1", 0x4060ff, 0),
    ((69, 20), "met2", 0xc040c0, 0),
    ((70, 20), "met3", 0x30c0c0, 0),
    ((89, 44), "capm", 0xe0a020, 0),
    ((71, 20), "met4", 0x808080, 0),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), name, color, _ in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # The longer side gets 1400 pixels
    box = view.cellview(index).layout().top_cell().dbbox()
    scale = 1400 / max(box.width(), box.height())
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
