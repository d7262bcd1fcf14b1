"""Draw a block's GDS as a small PNG for docs/ (KLayout's module, with the kit's layer colours).

    $PYTHON_EXE scripts/layout_png.py build/layout/lna_mirror.gds docs/layout_lna_mirror.png

The top cell is the one named like the file. Markers and implants are hidden so that diffusion,
poly, contacts and metals read; the image is 640 pixels wide at most.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layers left out of the picture: implants, blocks and markers (pSD, nSD, SalBlock,
# EXTBlock, PolyRes, HeatRes, text and pin purposes are drawn by the metals they label).
HIDDEN = {(14, 0), (7, 0), (28, 0), (111, 0), (128, 0), (52, 0), (189, 4), (63, 0)}


def main(gds, png, width=640):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    top = os.path.splitext(os.path.basename(gds))[0]
    layout = view.cellview(0).layout()
    cell = layout.cell(top) or layout.top_cell()
    view.cellview(0).cell = cell
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
