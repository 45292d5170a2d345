"""Pin metal for the routed control logic."""
import sys

import klayout.db as db

METALS = range(67, 73)
PIN = 16
LABEL = 5
DRAWING = 20


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # copy each top-level pin shape onto the drawing layer of its metal
    added = 0
    for metal in METALS:
        pins = layout.find_layer(metal, PIN)
        if pins is None:
            continue
        drawing = layout.layer(metal, DRAWING)
        for shape in top.shapes(pins).each():
            top.shapes(drawing).insert(shape.polygon)
            added += 1

    # check that every port label now sits on drawn metal
    for metal in METALS:
        labels = layout.find_layer(metal, LABEL)
        if labels is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(metal, DRAWING)))
        for shape in top.shapes(labels).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if (probe & metal_region).is_empty():
                sys.exit(f"draw_pins: label {shape.text_string} on {metal}/{LABEL} has no metal under it")

    layout.write(target)
    print(f"draw_pins: {added} pin shapes drawn in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: draw_pins.py SOURCE.gds TARGET.gds")
    main(*sys.argv[1:])
