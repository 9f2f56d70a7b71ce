import sys

import klayout.db as db

HVTP = (78, 44)
CELL_AREA = (81, 4)
BAND = (1.25, 2.72)

if len(sys.argv) != 2:
    sys.exit("usage: kit_hvtp.py LIBRARY.gds")

# klayout also reads OASIS, CIF and DXF, so the file must open with a GDS header record
try:
    with open(sys.argv[1], "rb") as stream:
        header = stream.read(4)
except OSError as error:
    sys.exit(f"cannot read {sys.argv[1]}: {error.strerror}")
if header != b"\x00\x06\x00\x02":
    sys.exit(f"{sys.argv[1]} is not a GDS file")

layout = db.Layout()
layout.read(sys.argv[1])
cells = sorted(layout.each_cell(), key=lambda cell: cell.name)
if not cells:
    sys.exit(f"no cells in {sys.argv[1]}")

hvtp = layout.layer(*HVTP)
cell_area = layout.layer(*CELL_AREA)
to_um = layout.dbu
band = tuple(round(edge / to_um) for edge in BAND)
banded = 0
for cell in cells:
    outline = db.Region(cell.begin_shapes_rec(cell_area)).bbox()
    if outline.empty():
        sys.exit(f"{cell.name} has no areaid.standardc outline")
    region = db.Region(cell.begin_shapes_rec(hvtp)).merged()
    boxes = [polygon.bbox() for polygon in region.each()]

    # the band must be one rectangle across the cell outline
    if (len(boxes) == 1 and region.is_box()
            and boxes[0].left == outline.left and boxes[0].right == outline.right
            and (boxes[0].bottom, boxes[0].top) == band):
        banded += 1
    else:
        shapes = " ".join(f"({box.left * to_um:.3f} {box.bottom * to_um:.3f} "
                          f"{box.right * to_um:.3f} {box.top * to_um:.3f})" for box in boxes)
        print(f"other {cell.name} {shapes or 'no hvtp'}")

print(f"cells {len(cells)} band {banded} other {len(cells) - banded}")
