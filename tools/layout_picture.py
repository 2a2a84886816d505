"""A picture of a GDS layout, all levels shown: layout_picture.py LAYOUT PNG [WIDTH]."""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: layout_picture.py LAYOUT PNG [WIDTH]", file=sys.stderr)
        return 2
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(sys.argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
