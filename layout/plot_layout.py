# =============================================================================
# plot_layout.py  PNG picture of a drawn layout
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers drawn, GDS number, datatype and colour
# -----------------------------------------------------------------------------
LAYERS = [
    (64, 20, 0x40a040, "nwell"),
    (65, 20, 0xc0c000, "diff"),
    (66, 20, 0xd02020, "poly"),
    (67, 20, 0x8080ff, "li"),
    (68, 20, 0x2040ff, "met1"),
    (69, 20, 0xff40ff, "met2"),
    (70, 20, 0x00c0c0, "met3"),
    (89, 44, 0x606060, "capm"),
    (71, 20, 0xff8000, "met4"),
    (72, 20, 0x808000, "met5"),
]


def plot(gds, png, cell=None, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.save_image(png, width, max(height, 100))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png [CELL]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
