import sys

import klayout.db as db


def main(argv):
    if len(argv) < 3:
        print("usage: layers.py GDS LAYER/DATATYPE ...", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"layers.py: {error}", file=sys.stderr)
        return 1
    top = layout.top_cell()
    if top is None:
        print(f"layers.py: {argv[1]} has no top cell", file=sys.stderr)
        return 1
    for spec in argv[2:]:
        layer, datatype = (int(part) for part in spec.split("/"))
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            box = polygon.bbox()
            kind = "box" if polygon.is_box() else "polygon"
            print(top.name, spec, kind, *(f"{value * layout.dbu:.3f}" for value in
                                         (box.left, box.bottom, box.right, box.top)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
