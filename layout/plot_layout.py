# BEARF column layout pictures
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/bearf_column.gds"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown in the pictures
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)]


def open_view(path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)

    # Hide every layer that is not in the list
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    return view


def save(view, box, path, width, height):
    view.zoom_box(box)
    view.save_image(path, width, height)
    print("plot_layout: wrote %s, %d bytes" % (path, os.path.getsize(path)))


def picture_block(gds, png, width):
    # Picture one drawn block whole
    print("plot_layout: reading %s" % gds)
    view = open_view(gds)
    top = view.cellview(0).layout().top_cell()
    whole = top.dbbox().enlarged(0.5, 0.5)
    save(view, whole, png, width, max(1, int(width * whole.height() / whole.width())))
    return view


def picture_column(gds):
    view = picture_block(gds, "doc/bearf_column_layout.png", 280)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # Zoom on the sense amplifier tile
    sense = layout.cell("bearf_sense_tile")
    tile_box = None
    for instance in top.each_inst():
        if instance.cell_index == sense.cell_index():
            tile_box = instance.dbbox()
    if tile_box is None:
        sys.exit("plot_layout: no bearf_sense_tile in %s" % gds)
    tile_box = tile_box.enlarged(0.3, 0.3)
    save(view, tile_box, "doc/bearf_sense_group.png", 560, int(560 * tile_box.height() / tile_box.width()))


def main(args):
    os.makedirs("doc", exist_ok=True)
    if not args:
        picture_column(GDS)
    elif len(args) == 3:
        picture_block(args[0], args[1], int(args[2]))
    else:
        sys.exit("usage: plot_layout.py [GDS PNG WIDTH]")


if __name__ == "__main__":
    main(sys.argv[1:])
