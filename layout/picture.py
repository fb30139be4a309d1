# PNG of a built GDS through the kit's KLayout layer properties
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the sky130A layer colours.")
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    parser.add_argument("--window", help="x1,y1,x2,y2 in um, a part of the cell to draw (default: all of it)")
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs left out, e.g. 64/20,66/44")
    arguments = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("picture: PDK_ROOT is not set")
    properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"picture: no layer properties at {properties}")
    if not os.path.isfile(arguments.gds):
        sys.exit(f"picture: no layout at {arguments.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(arguments.gds, True)
    except RuntimeError as error:
        sys.exit(f"picture: {arguments.gds} is not a readable layout: {error}")
    layout = view.cellview(index).layout()
    if arguments.cell:
        cell = layout.cell(arguments.cell)
        if cell is None:
            sys.exit(f"picture: {arguments.gds} has no cell {arguments.cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"picture: {arguments.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(properties)

    hidden = {tuple(int(part) for part in pair.split("/")) for pair in arguments.hide.split(",") if pair}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        iterator.next()

    view.max_hier()
    box = cell.dbbox()
    if arguments.window:
        try:
            x1, y1, x2, y2 = (float(part) for part in arguments.window.split(","))
        except ValueError:
            sys.exit(f"picture: --window {arguments.window} is not x1,y1,x2,y2")
        box = db.DBox(x1, y1, x2, y2)
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            sys.exit(f"picture: --window {arguments.window} is empty")
        view.zoom_box(box)
    else:
        view.zoom_fit()
    height = max(1, int(arguments.width * box.height() / max(box.width(), 1e-9)))
    partial = arguments.png + ".partial.png"
    view.save_image(partial, arguments.width, height)
    os.replace(partial, arguments.png)
    print(f"picture: {arguments.png} ({arguments.width} x {height}) from {arguments.gds}")


if __name__ == "__main__":
    main()
