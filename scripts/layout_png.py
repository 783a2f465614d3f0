"""Render a GDS layout to a PNG for the documents"""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]

    # Show every level, fitted on a white page
    print(f"layout_png: rendering {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 700, 1000)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
