import sys

import klayout.db as db

BOUNDARY = (235, 4)
LI1 = (67, 20)
LI1_LABEL = [(67, 5), (67, 16)]
MCON = (67, 44)
MET1 = (68, 20)

# um
PITCH = 2.72
SITE = 0.46
FIRST_COLUMN = 0.23
TRACKS = [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]
HALF_STRIP = 0.085
HALF_OPENING = 0.255
LI1_SPACE = 0.17
MCON_SPACE = 0.19
MET1_SPACE = 0.14
HALF_WIRE = 0.07
PADS = [(0.145, 0.115), (0.115, 0.145)]
STEP = 0.005


def fail(message):
    sys.exit(message)


def to_dbu(value):
    return round(value / layout.dbu)


def to_um(value):
    return f"{value * layout.dbu:.3f}"


def box(x1, y1, x2, y2):
    return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def clear(shape, obstacles, space):
    return (shape & obstacles).is_empty() and shape.separation_check(obstacles, space).is_empty()


# the last step of 0..steps for which test holds, or -1; test must only turn false as it grows
def last_true(steps, test):
    if not test(0):
        return -1
    low, high = 0, steps
    while low < high:
        middle = (low + high + 1) // 2
        if test(middle):
            low = middle
        else:
            high = middle - 1
    return low


def read_cell(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS file")
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} holds {len(tops)} top cells, not one")
    return tops[0]


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(cell):
    found = []
    for layer in LI1_LABEL:
        for shape in cell.begin_shapes_rec(layout.layer(*layer)).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, db.Point(text.x, text.y)))
    return found


def survey(path):
    global layout
    layout = db.Layout()
    cell = read_cell(path)
    name = cell.name
    outline = region(cell, BOUNDARY).bbox()
    if outline.empty():
        fail(f"{name} has no prBoundary")
    width = outline.width()
    if outline.left != 0 or outline.bottom != 0 or outline.height() != to_dbu(PITCH):
        fail(f"{name} boundary {outline} is not a slice frame of height {PITCH}")
    sites = width / to_dbu(SITE)
    if abs(sites - round(sites)) > 1e-9 or round(sites) < 1:
        fail(f"{name} is {to_um(width)} um wide, not a whole number of sites")
    sites = round(sites)

    li1 = region(cell, LI1)
    mcon = region(cell, MCON)
    met1 = region(cell, MET1)
    half_band = to_dbu(HALF_STRIP)
    rails = {"VGND": 0, "VPWR": to_dbu(PITCH)}
    for rail, y in rails.items():
        band = box(0, y - half_band, width, y + half_band)
        if not (band - li1).is_empty():
            fail(f"{name} has no li1 rail strip along {rail}")

    owners = {}
    for text, point in labels(cell):
        found = [polygon for polygon in li1.each() if polygon.inside(point)]
        if not found:
            fail(f"{name} label {text} lies on no li1")
        owners.setdefault(text, found[0])
    pins = sorted(owners.items())

    half = to_dbu(HALF_STRIP)
    opening = to_dbu(HALF_OPENING)
    li1_space = to_dbu(LI1_SPACE)
    step = to_dbu(STEP)
    lines = []
    for rail, rail_y in rails.items():
        upward = rail == "VGND"
        outside = rail_y - to_dbu(0.3) if upward else rail_y + to_dbu(0.3)
        far = rails["VPWR"] + half_band if upward else rails["VGND"] - half_band
        steps = abs(far - outside) // step
        for k in range(sites):
            x = to_dbu(FIRST_COLUMN + k * SITE)
            window = box(x - opening, rail_y - half_band, x + opening, rail_y + half_band)
            obstacles = li1 - window
            own_mcons = mcon - window

            def strip(count):
                end = outside + count * step if upward else outside - count * step
                return box(x - half, outside, x + half, end)

            def reach(others):
                return last_true(steps, lambda n: clear(strip(n), others, li1_space))

            count = reach(obstacles)
            kind = "edge" if k in (0, sites - 1) else "inner"
            stop = "none" if count == steps else blockers(strip(count + 1), obstacles, rails, width, pins)
            end = None
            if count >= 0:
                span = strip(count).bbox()
                end = span.top if upward else span.bottom
            if end is None or (end <= rail_y + half_band if upward else end >= rail_y - half_band):
                lines.append(f"{name} {rail} {to_um(x)} {kind} reach none stop {stop} pins - tracks -")
                continue

            joined = []
            for text, polygon in pins:
                how = joins(strip, steps, db.Region(polygon), obstacles, li1_space)
                if how is not None:
                    joined.append(text + ("*" if how == "fill" else ""))

            landed = []
            for track in TRACKS:
                y = to_dbu(track)
                if (upward and y + half > end) or (not upward and y - half < end):
                    continue
                route = land(x, y, own_mcons, met1, width, pins)
                if route is not None:
                    landed.append(f"{track:.2f}:{route}")
            lines.append(f"{name} {rail} {to_um(x)} {kind} reach {to_um(end)} stop {stop} "
                         f"pins {','.join(joined) or '-'} tracks {','.join(landed) or '-'}")
    return lines


# The strip joins a pin once it overlaps the pin's li1, clear of every other li1. Spacing
# counts against the pin's own li1 too, because a notch of one net still breaks li.3, so a
# notch is filled with li1 of the net where the fill keeps clear of the rest.
def joins(strip, steps, own, obstacles, space):
    others = obstacles - own
    limit = last_true(steps, lambda n: clear(strip(n), others, space))
    if limit < 0 or (strip(limit) & own).is_empty():
        return None
    first = last_true(limit, lambda n: (strip(n) & own).is_empty()) + 1
    filled = None
    for count in range(first, min(limit, first + round(0.5 / STEP)) + 1):
        union = (strip(count) + own).merged()
        if union.space_check(space).is_empty():
            return "direct"
        closed = union.sized(space // 2).sized(-(space // 2))
        if filled is None and closed.space_check(space).is_empty() and clear(closed - union, others, space):
            filled = "fill"
    return filled


# the obstacles within li1 spacing of a strip: pins by name, rail nets, or inner
def blockers(shape, obstacles, rails, width, pins):
    half_band = to_dbu(HALF_STRIP)
    names = set()
    close = shape.separation_check(obstacles, to_dbu(LI1_SPACE)).second_edges()
    for polygon in (obstacles.interacting(shape) + obstacles.interacting(close)).each():
        touched = db.Region(polygon)
        owner = [text for text, pin in pins if not (db.Region(pin) & touched).is_empty()]
        rail = [name for name, y in rails.items()
                if not (touched & box(0, y - half_band, width, y + half_band)).is_empty()]
        names.update(owner or rail or ["inner"])
    return ",".join(sorted(names)) or "none"


# an mcon at (x, y) whose met1 pad keeps clear; returns the reach along the track
def land(x, y, mcons, met1, width, pins):
    half = to_dbu(HALF_STRIP)
    cut = box(x - half, y - half, x + half, y + half)
    if not clear(cut, mcons, to_dbu(MCON_SPACE)):
        return None
    space = to_dbu(MET1_SPACE)
    pads = [box(x - to_dbu(a), y - to_dbu(b), x + to_dbu(a), y + to_dbu(b)) for a, b in PADS]
    pads = [pad for pad in pads if clear(pad, met1, space)]
    if not pads:
        return None
    wire = to_dbu(HALF_WIRE)
    step = to_dbu(STEP)

    def run(direction):
        limit = x if direction < 0 else width - x
        count = last_true(limit // step, lambda n: clear(
            box(x, y - wire, x + direction * n * step, y + wire), met1, space))
        return x + direction * count * step

    left, right = run(-1), run(1)
    ends = ("L" if left <= 0 else "") + ("R" if right >= width else "")
    reached = []
    for text, polygon in pins:
        for k in range(round(width / to_dbu(SITE))):
            column = to_dbu(FIRST_COLUMN + k * SITE)
            square = db.Region(db.Box(column - half, y - half, column + half, y + half))
            if not (square - db.Region(polygon)).is_empty():
                continue
            across, up = (to_dbu(value) for value in PADS[0])
            if left <= column <= right and clear(box(column - across, y - up, column + across, y + up), met1, space):
                reached.append(text)
                break
    return (ends or "-") + ("+" + "+".join(reached) if reached else "")


layout = None

if len(sys.argv) < 2:
    fail("usage: rail_crossing_survey.py SLICE.gds ...")
for argument in sys.argv[1:]:
    for line in survey(argument):
        print(line)
