"""Draws a SKY130 GDS into a small PNG with a legend. Runs under $PYTHON_EXE, which has KLayout's module."""

import argparse
import pathlib
import sys

# name, GDS layers, colour, KLayout dither pattern (0 solid, 1 hollow)
LAYERS = (
    ("diffusion", ("65/20", "65/44"), 0x2ca02c, 5),
    ("poly", ("66/20",), 0xd62728, 9),
    ("metal 1", ("68/20",), 0x1f5fbf, 13),
    ("metal 2", ("69/20",), 0xc71fbf, 14),
    ("metal 3", ("70/20",), 0x17a6b5, 15),
    ("metal 4", ("71/20",), 0xe08a00, 16),
    ("MIM", ("89/44",), 0x6b3d1f, 1),
)
LABEL_LAYERS = tuple(f"{layer}/{purpose}" for layer in range(64, 72) for purpose in (5, 16))
LABEL_COLOUR = 0x000000
LEGEND_LAYER = (255, 0)
MAX_BYTES = 150_000


class PlotError(RuntimeError):
    pass


def add_legend(layout, top, db):
    """A column of swatches, each with its layer's name, to the right of the drawing."""
    box = top.dbbox()
    if box.empty():
        raise PlotError("the top cell holds no shapes")
    size = max(box.height(), box.width() / 2) / (2.5 * (len(LAYERS) + 1))
    left = box.right + size
    legend = layout.layer(*LEGEND_LAYER)
    for row, (name, sources, _, _) in enumerate((*LAYERS, ("labels", LABEL_LAYERS[:1], 0, 0))):
        y = box.top - (row + 1) * 1.5 * size
        layer, purpose = (int(part) for part in sources[0].split("/"))
        target = layout.layer(layer, purpose)
        if name == "labels":
            top.shapes(target).insert(db.DText("ck", db.DTrans(db.DVector(left + size / 2, y + size / 2))))
        else:
            top.shapes(target).insert(db.DBox(left, y, left + size, y + size))
        top.shapes(legend).insert(db.DText(name, db.DTrans(db.DVector(left + 1.5 * size, y + size / 2))))


def plot(gds, png, width, height):
    import klayout.db as db
    import klayout.lay as lay

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    if cellview.cell is None:
        raise PlotError(f"{gds} has no top cell")
    add_legend(cellview.layout(), cellview.cell, db)

    # Only the layers below are drawn, so implants, wells and vias stay out of the picture.
    view.clear_layers()
    for name, sources, colour, pattern in LAYERS:
        for source in sources:
            node = lay.LayerPropertiesNode()
            node.name = name
            node.source = f"{source}@1"
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = pattern
            view.insert_layer(view.end_layers(), node)
    for source in (*LABEL_LAYERS, "/".join(map(str, LEGEND_LAYER))):
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = LABEL_COLOUR
        node.frame_color = LABEL_COLOUR
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.1")
    view.max_hier()
    view.zoom_fit()
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, db.DBox(), False)
    if not png.is_file():
        raise PlotError(f"KLayout wrote no {png}")
    if png.stat().st_size > MAX_BYTES:
        raise PlotError(f"{png} is {png.stat().st_size} bytes, over {MAX_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout, such as build/layout/vco.gds")
    parser.add_argument("png", help="picture, such as doc/plots/vco_layout.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    plot(args.gds, args.png, args.width, args.height)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"ERROR: plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
