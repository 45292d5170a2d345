"""Draw the built pump core GDS to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=900):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: no GDS at {gds}; run make layout first")

    # load the layout with the kit's layer properties
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # fit the longer side of the core to the image size
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(100, round(box.width() * scale)), max(100, round(box.height() * scale))
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height} pixels, {box.width():.1f} um x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png [PIXELS]")
    main(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:]))
