"""Write a PNG of a GDS layout with KLayout: snapshot.py LAYOUT.gds IMAGE.png."""

import sys

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, li and the metals, in SKY130 GDS numbers
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(layout, image, width=1600):
    view = lay.LayoutView()
    view.load_layout(layout)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(image, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
