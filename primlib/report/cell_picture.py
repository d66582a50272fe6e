# ----------------------------------------------------------------------------
# cell_picture.py    a PNG of a cell's layout, drawn by KLayout
# ----------------------------------------------------------------------------

import sys

WIDTH = 640


def draw(gds, png, width=WIDTH):
    from klayout import lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, width)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m primlib.report.cell_picture CELL.gds OUT.png", file=sys.stderr)
        return 2
    try:
        draw(*argv)
    except (ImportError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
