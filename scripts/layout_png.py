# ============================================================================
# layout_png.py  picture of the column layout for the datasheet
# ============================================================================
# Usage: $PYTHON_EXE scripts/layout_png.py GDS PNG
# The whole column is shown lying down, NAND end on the left, and below it
# the NAND end with cells 0 and 1 at five times the scale.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
HEIGHT_PX = 440
ZOOM = 5.0
DETAIL_UM = 12.4
GAP_UM = 4.0


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    column = layout.cell("lobrf_column")
    if column is None:
        sys.exit(f"{gds}: no cell lobrf_column")
    bbox = column.dbbox()

    # NAND end and cells 0 and 1, clipped for the magnified view
    detail_box = db.DBox(bbox.left, bbox.bottom, bbox.right, bbox.bottom + DETAIL_UM)
    detail = layout.clip(column.cell_index(), detail_box.to_itype(layout.dbu))

    # both lie down with the NAND end on the left, the detail below
    picture = layout.create_cell("picture")
    whole = db.DCplxTrans(1.0, 270.0, False, 0.0, 0.0)
    picture.insert(db.DCellInstArray(column.cell_index(), whole))
    top = picture.dbbox()
    magnified = db.DCplxTrans(ZOOM, 270.0, False, 0.0, 0.0)
    placed = magnified * detail_box
    offset = db.DVector(top.left - placed.left, top.bottom - GAP_UM - placed.top)
    picture.insert(db.DCellInstArray(detail, db.DCplxTrans(offset) * magnified))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.active_cellview().cell = picture
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_box(picture.dbbox().enlarged(1.5, 1.5))
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
