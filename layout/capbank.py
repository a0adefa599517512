import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coobiq import capbank  # noqa: E402

OUTPUT = os.environ.get("CAPBANK_GDS", "build/layout/capbank.gds")

LAYERS = {
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m2.label": (10, 25), "m4.label": (50, 25),
}

# unit grid, from the MIM's lower left corner, whose Metal5 plate reaches 0.6 um beyond it
SIDE = capbank.UNIT_SIDE_UM
PLATE = 0.6
# 4.23 um between Metal5 plates, because a top plate's edge reaches the next unit's bottom plate in
# extraction and CA and CB alternate along every row
PITCH_X = 11.2
PITCH_Y = 19.1  # a row and the channel above it
MIDDLE = SIDE / 2

# channel above each row, heights from the row's origin
# the top plate leaves upwards on TopMetal1 and drops to Metal4, clear of its own Metal5 plate
TOP_STRAP_FROM, TOP_STRAP_TO, TOP_VIA = 4.6, 8.22, 7.4
TOP_BUS = 8.3
SHIELD_FROM, SHIELD_TO = 12.6, 13.2
BOTTOM_BUS = 13.8
BOTTOM_VIA = 18.1  # the next row's plate comes down to here on Metal5
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
STRAP_WIDTH = 0.3
COVER_GAP = STRAP_WIDTH / 2 + 0.6  # wide Metal4 keeps 0.6 um from a strap
PAD = 0.4

# every array has one slot in each bus group, so every unit has the same strap
# a VSS line parts the first integrator's arrays from the second's, whose virtual grounds would
# otherwise couple along the whole bank, and a guard line parts each group from the plates beside it
ORDER = ["CA", "C1", "C3", "C4", None, "C2", "CB"]
SLOTS = {array: slot for slot, array in enumerate(ORDER) if array}
SPINE_PITCH = 0.8
SPINE_GAP = 2.0

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("capbank")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def fail(message):
    # klayout -zz exits with 0 on a SystemExit that carries a message, so exit with a code instead
    print(f"layout/capbank.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


rows = capbank.grid()
row_count, column_count = len(rows), len(rows[0])
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE}u", "l": f"{SIDE}u"})
# klayout goes on after a PCell fails, so an empty one stops the build here
if unit is None or unit.bbox().empty():
    fail("the PCell cmim drew nothing")


def origin(row, column):
    return column * PITCH_X, row * PITCH_Y


def top_bus_y(row, array):
    return origin(row, 0)[1] + TOP_BUS + SLOTS[array] * BUS_PITCH


def bottom_bus_y(row, array):
    return origin(row - 1, 0)[1] + BOTTOM_BUS + SLOTS[array] * BUS_PITCH


left = -PLATE
right = origin(0, column_count - 1)[0] + SIDE + PLATE

# units, one PCell instance each
for row, column, array in capbank.units():
    x, y = origin(row, column)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
    centre = x + MIDDLE

    # top plate: TopMetal1 up past the plate, TopVia1 and Via4 to a Metal4 strap across the top buses
    # the TopMetal1 strap crosses 1 um2 of its own bottom plate's rim, the same for every unit, so
    # the 0.5 fF it adds scales with the unit count and leaves the ratios alone
    box("tm1", centre - 0.82, y + TOP_STRAP_FROM, centre + 0.82, y + TOP_STRAP_TO)
    via("topvia1", centre, y + TOP_VIA, 0.42)
    via("m5", centre, y + TOP_VIA, 2 * PAD)
    via("via4", centre, y + TOP_VIA, 0.19)
    last_top = y + TOP_BUS + (len(ORDER) - 1) * BUS_PITCH + 0.25
    # a dummy's straps run on into the VSS shields
    vline("m4", centre, y + TOP_VIA - 0.25, y + SHIELD_FROM + 0.3 if array is None else last_top, STRAP_WIDTH)

    # bottom plate: Metal5 down from the plate, Via4 to a Metal4 strap across the bottom buses below
    box("m5", centre - PAD, y - PITCH_Y + BOTTOM_VIA - PAD, centre + PAD, y - PLATE)
    via("via4", centre, y - PITCH_Y + BOTTOM_VIA, 0.19)
    first_bottom = y - PITCH_Y + BOTTOM_BUS - 0.25
    vline("m4", centre, y - PITCH_Y + SHIELD_TO - 0.3 if array is None else first_bottom, y - PITCH_Y + BOTTOM_VIA + 0.25,
          STRAP_WIDTH)

    if array is not None:
        via("via3", centre, top_bus_y(row, array), 0.19)
        via("via3", centre, bottom_bus_y(row, array), 0.19)

# top buses run left to their spines, bottom buses right to theirs, so the two never meet
top_spine = {array: left - SPINE_GAP - SPINE_PITCH * slot for array, slot in SLOTS.items()}
bottom_spine = {array: right + SPINE_GAP + SPINE_PITCH * slot for array, slot in SLOTS.items()}
top_heights, bottom_heights = {}, {}
for row, line in enumerate(rows):
    for array in set(line) - {None}:
        columns = [column for column, name in enumerate(line) if name == array]
        height = top_bus_y(row, array)
        hline("m3", top_spine[array] - BUS_WIDTH / 2, origin(row, columns[-1])[0] + MIDDLE + BUS_WIDTH / 2, height, BUS_WIDTH)
        via("via3", top_spine[array], height, 0.19)
        top_heights.setdefault(array, []).append(height)
        height = bottom_bus_y(row, array)
        hline("m3", origin(row, columns[0])[0] + MIDDLE - BUS_WIDTH / 2, bottom_spine[array] + BUS_WIDTH / 2, height, BUS_WIDTH)
        via("via3", bottom_spine[array], height, 0.19)
        bottom_heights.setdefault(array, []).append(height)

# spines on Metal4, labelled with the ports
for array in capbank.COUNTS:
    for spines, heights, plate in ((top_spine, top_heights, "T"), (bottom_spine, bottom_heights, "B")):
        x, low, high = spines[array], min(heights[array]), max(heights[array])
        vline("m4", x, low - BUS_WIDTH / 2 - 0.05, high + BUS_WIDTH / 2 + 0.05, BUS_WIDTH)
        top.shapes(index["m4.label"]).insert(db.DText(f"{array}_{plate}", db.DTrans(x, (low + high) / 2)))

# VSS shields between every channel's top and bottom buses, on Metal3 and Metal4
# Metal4 stops short of the spines, Metal3 runs on to the Metal2 join on the far left
join = min(top_spine.values()) - 1.5
shield_heights = []
for row in range(-1, row_count):
    low = origin(row, 0)[1] + SHIELD_FROM
    shield_heights.append(low + 0.3)
    box("m3", join - 0.3, low, right + 1.0, low + 0.6)
    box("m4", left - 1.0, low, right + 1.0, low + 0.6)
    for x in [left - 0.5, right + 0.5] + [origin(0, column)[0] - (PITCH_X - SIDE) / 2 for column in range(1, column_count)]:
        via("via3", x, low + 0.3, 0.19)
    via("via2", join, low + 0.3, 0.19)

    # guard and parting lines of the bus groups in the channels that carry buses
    base = origin(row, 0)[1]
    lines = []
    if 0 < row < row_count - 1:
        lines += [base + TOP_BUS - BUS_PITCH, base + TOP_BUS + ORDER.index(None) * BUS_PITCH]
    if 0 <= row < row_count - 2:
        lines += [base + BOTTOM_BUS + ORDER.index(None) * BUS_PITCH, base + BOTTOM_BUS + len(ORDER) * BUS_PITCH]
    for height in lines:
        hline("m3", join - 0.3, right + 1.0, height, BUS_WIDTH)
        via("via2", join, height, 0.19)
        shield_heights.append(height)

# Metal4 covers over the bus groups, tied to the shields, between the straps
# a plate's edge reaches 8 um in extraction, which takes in the buses of both groups
for row in range(-1, row_count):
    base = origin(row, 0)[1]
    spans = []
    if 0 < row < row_count - 1:
        spans.append((base + TOP_BUS - BUS_PITCH - BUS_WIDTH / 2, base + SHIELD_FROM))
    if 0 <= row < row_count - 2:
        spans.append((base + SHIELD_TO, base + BOTTOM_BUS + len(ORDER) * BUS_PITCH + BUS_WIDTH / 2))
    edges = [left - 1.0] + [x for column in range(column_count) for x in
                            (origin(0, column)[0] + MIDDLE - COVER_GAP, origin(0, column)[0] + MIDDLE + COVER_GAP)] + [right + 1.0]
    for low, high in spans:
        for start, end in zip(edges[::2], edges[1::2]):
            box("m4", start, low, end, high)

# substrate ties below the bank, joined to the shields by a Metal2 line
tie_y = min(shield_heights) - 3.0
tie_width = right - join + 0.6
tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{tie_width:.3f}u", "l": "0.78u"})
if tie is None or tie.bbox().empty():
    fail("the PCell ptap1 drew nothing")
top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(snap(join - 0.3), snap(tie_y))))
via("via1", join, tie_y + 0.39, 0.19)
via("m1", join, tie_y + 0.39, 0.5)
vline("m2", join, tie_y + 0.39 - 0.3, max(shield_heights) + 0.3, 0.6)
top.shapes(index["m2.label"]).insert(db.DText("VSS", db.DTrans(join, (tie_y + max(shield_heights)) / 2)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"capbank: {size.width():.2f} x {size.height():.2f} um, {size.area():.0f} um2 in {OUTPUT}")
