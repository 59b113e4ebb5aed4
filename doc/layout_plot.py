# ============================================================================
# layout_plot.py      Plot of the drawn core from its built GDS
# ============================================================================
# Run with the klayout module of $PYTHON_EXE:
#   $PYTHON_EXE doc/layout_plot.py build/layout/rect_core.gds doc/rect_core_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers drawn, bottom first: GDS layer, datatype, colour
# ----------------------------------------------------------------------------
LAYERS = (
    (64, 20, 0x9fbfdf),   # nwell
    (65, 20, 0x40a040),   # diffusion
    (65, 44, 0x80c080),   # tap
    (66, 20, 0xd04040),   # poly
    (67, 20, 0xc0a060),   # li
    (68, 20, 0x4060d0),   # metal1
    (69, 20, 0xd060d0),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (71, 20, 0xe0a020),   # metal4
    (89, 44, 0x606060),   # MIM capacitor
)


def main(argv):
    if len(argv) != 3:
        print("usage: layout_plot.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        print(f"layout_plot: no top cell in {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = top.dbbox()
    width = 1200
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"{png}: {top.name}, {box.width():.1f} um by {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
