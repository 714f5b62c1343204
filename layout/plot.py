"""Picture of a drawn cell"""

import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py CELL.gds PICTURE.png LAYERS.lyp")
    gds, png, properties = (Path(argument) for argument in sys.argv[1:])
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"plot: no file {path}")

    # draw every level of the hierarchy in the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # frame the cell at a fixed width and its own aspect ratio
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    width = 1000
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    print(f"plot: wrote {png}, {width} x {height} px")


if __name__ == "__main__":
    main()
