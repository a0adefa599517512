import itertools
import os
import sys

import klayout.db as db

# device sizes in um, copied from circuits/ota.spice (ng is the finger count)
SIZES = {
    "xm1": dict(w=54.84, l=1.0, ng=4),
    "xm2": dict(w=54.84, l=1.0, ng=4),
    "xm3": dict(w=17.9, l=2.0, ng=2),
    "xm4": dict(w=17.9, l=2.0, ng=2),
    "xm5": dict(w=31.4, l=1.0, ng=5),
    "xm7": dict(w=69.08, l=1.0, ng=11),
    "xm6": dict(w=42.91, l=1.0, ng=7),
    "xm9": dict(w=10.0, l=0.13, ng=1),
    "xm10": dict(w=24.0, l=0.13, ng=2),
    "xrz": dict(w=0.5, l=3.05),
    "xcc": dict(w=39.2, l=39.2),
}

OUTPUT = os.environ.get("OTA_GDS", "build/layout/ota.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m5": (67, 0), "tm1": (126, 0),
    "m1.label": (8, 25), "m3.label": (30, 25),
}

# trunk order from the core outwards, with n2 and OUT on the side of the resistor and capacitor
LEFT = ["VSS", "EN", "ns", "nd", "n1", "INN", "INP", "VBP", "VDD"]
RIGHT = ["n2", "tail", "OUT"]
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
BUS_WIDTH = 0.36  # under 0.39 um, so Metal2's wide-line spacing never applies
PAD = 0.145  # half a via pad, 0.19 um cut with 0.05 um of metal around it
STRAP_NEAR, STRAP_FAR = 0.40, 0.70  # gate strap from the diffusion edge, clear of the other side's poly ends
GAP = 1.2

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
taps = {}
reach = {}
labels = []


def fail(message):
    # klayout -zz exits with 0 on a SystemExit that carries a message, so exit with a code instead
    print(f"layout/ota.py: {message}", file=sys.stderr)
    sys.exit(1)


def um(value):
    return f"{value:.4f}u"


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    x, y = snap(x), snap(y)
    box("m1", x - PAD, y - PAD, x + PAD, y + PAD)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - PAD, y - PAD, x + PAD, y + PAD)


def via2(x, y):
    x, y = snap(x), snap(y)
    box("m2", x - PAD, y - PAD, x + PAD, y + PAD)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m3", x - PAD, y - PAD, x + PAD, y + PAD)


def contacts(centres, y):
    for x in centres:
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(net, x1, x2, y):
    """A Metal2 end between x1 and x2 at height y that is wired to the net's trunk."""
    taps.setdefault(net, []).append((x1, x2, y))


def pcell(name, x, y, **params):
    x, y = snap(x), snap(y)
    cell = layout.create_cell(name, "SG13_dev", params)
    # klayout goes on after a PCell fails, so an empty one stops the build here
    if cell is None or cell.bbox().empty():
        fail(f"the PCell {name} {params} drew nothing")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell, x, y


def shapes(cell, layer, dx, dy):
    """A PCell's boxes on one layer where it is placed, each once."""
    found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.shapes(layout.layer(*LAYERS[layer])).each()}
    return sorted(db.DBox(*b).moved(dx, dy) for b in found)


def unique(boxes):
    return sorted({(b.left, b.right): b for b in boxes}.values(), key=lambda b: b.left)


def plan_roles(fingers, nets):
    """Source or drain for each column, so that neighbouring devices meet on a shared source."""
    count = len(fingers)
    active = [c for c, key in enumerate(fingers) if key]
    for first in ("S", "D"):
        other = "D" if first == "S" else "S"
        roles = [first if (c - active[0]) % 2 == 0 else other for c in range(count + 1)]
        if all(roles[c] == "S" and nets[fingers[c - 1]][2] == nets[fingers[c]][2]
               for c in range(1, count) if fingers[c - 1] and fingers[c] and fingers[c - 1] != fingers[c]):
            return roles
    fail(f"no order of sources and drains fits the fingers {fingers}")


def mos_row(kind, x, y, finger_width, length, fingers, nets, dummies=True):
    """One PCell whose fingers are shared out among devices; nets maps a device key to (drain, gate, source)."""
    if dummies:
        fingers = [None] + list(fingers) + [None]
    count = len(fingers)
    cell, x, y = pcell(kind, x, y, w=um(finger_width * count), l=um(length), ng=str(count))
    columns = unique(c for c in shapes(cell, "m1", x, y) if c.width() < 0.2)
    gates = unique(shapes(cell, "poly", x, y))
    diffusion = max(shapes(cell, "activ", x, y), key=lambda b: b.area())
    if len(columns) != count + 1 or len(gates) != count:
        fail(f"{kind} with {count} fingers drew {len(columns)} columns and {len(gates)} gates")
    bottom, top_edge = diffusion.bottom, diffusion.top

    # column nets, a dummy's outer column on its inner column's net
    roles = plan_roles(fingers, nets)
    column_nets = []
    for c in range(count + 1):
        key = fingers[c] if c < count and fingers[c] else (fingers[c - 1] if c > 0 else None)
        column_nets.append(nets[key][0 if roles[c] == "D" else 2] if key else None)
    column_nets[0] = column_nets[0] or column_nets[1]
    column_nets[-1] = column_nets[-1] or column_nets[-2]

    # gate straps, the first gate net above the row and a second one below
    gate_nets = []
    for key in fingers:
        if key and nets[key][1] not in gate_nets:
            gate_nets.append(nets[key][1])
    straps = []
    for side, net in zip((1, -1), gate_nets):
        edge = top_edge if side > 0 else bottom
        near, far = edge + side * STRAP_NEAR, edge + side * STRAP_FAR
        members = [g for g, key in zip(gates, fingers) if key and nets[key][1] == net]
        centres = [g.center().x for g in members]
        for g in members:
            box("poly", g.left, edge, g.right, far)
        box("poly", min(members[0].left, centres[0] - 0.15), near, max(members[-1].right, centres[-1] + 0.15), far)
        contacts(centres, (near + far) / 2)
        box("m1", centres[0] - 0.15, near, centres[-1] + 0.15, far)
        straps.append((net, (near + far) / 2, centres[0], centres[-1]))

    # dummies: gate and outer column on the inner column's net, so that LVS drops them
    for end, outer in ((0, columns[0]), (count - 1, columns[-1])):
        if fingers[end]:
            continue
        centre = gates[end].center().x
        box("poly", gates[end].left, top_edge, gates[end].right, top_edge + STRAP_FAR)
        box("poly", min(centre - 0.15, gates[end].left), top_edge + STRAP_NEAR, max(centre + 0.15, gates[end].right), top_edge + STRAP_FAR)
        contacts([centre], top_edge + (STRAP_NEAR + STRAP_FAR) / 2)
        box("m1", outer.left, top_edge, outer.right, top_edge + STRAP_FAR)
        box("m1", min(outer.left, centre - 0.15), top_edge + STRAP_NEAR, max(outer.right, centre + 0.15), top_edge + STRAP_FAR)

    # source and drain buses on Metal2 across the fingers
    bus_nets = list(dict.fromkeys(column_nets))
    pitch = (top_edge - bottom) / len(bus_nets)
    if pitch < BUS_WIDTH + 0.24:
        fail(f"{kind} fingers of {finger_width} um are too narrow for {len(bus_nets)} buses")
    for k, net in enumerate(bus_nets):
        height = snap(bottom + pitch * (k + 0.5))
        xs = [column.center().x for column, n in zip(columns, column_nets) if n == net]
        for xc in xs:
            via1(xc, height)
        box("m2", xs[0] - PAD, height - BUS_WIDTH / 2, xs[-1] + PAD, height + BUS_WIDTH / 2)
        tap(net, xs[0], xs[-1], height)
    for net, height, first, last in straps:
        end = first if net in LEFT else last
        via1(end, height)
        tap(net, end, end, height)

    outline = cell.dbbox().moved(x, y)
    return db.DBox(outline.left, min(outline.bottom, bottom - STRAP_FAR), outline.right, max(outline.top, top_edge + STRAP_FAR))


def tiled(pattern, count):
    return [pattern[k % len(pattern)] for k in range(count)]


def spread(major, minor):
    """Minor's fingers (A) among major's (B) in pairs, odd ones at the ends, with both centroids at the middle if they can be."""
    pairs, count = major // 2 + minor // 2, minor // 2
    best = None
    for slots in itertools.combinations(range(pairs), count):
        body = [key for p in range(pairs) for key in (("A", "A") if p in slots else ("B", "B"))]
        order = ["A"] * (minor % 2) + body + ["B"] * (major % 2)
        where = [k for k, key in enumerate(order) if key == "A"]
        offset = abs(sum(where) / len(where) - (len(order) - 1) / 2)
        gaps = [b - a for a, b in zip([-1, *slots], [*slots, pairs])]
        score = (round(offset, 6), max(gaps) - min(gaps))
        if best is None or score < best[0]:
            best = (score, order)
    return best[1]


def ptap_strip(x1, x2, y):
    cell, x1, y = pcell("ptap1", x1, y, w=um(x2 - x1), l=um(0.78))
    metal = max(shapes(cell, "m1", x1, y), key=lambda b: b.area())
    via1(metal.left + 0.3, metal.center().y)
    tap("VSS", metal.left + 0.3, metal.left + 0.3, metal.center().y)


def ntap_strip(x, y, width, height):
    cell, x, y = pcell("ntap1", x, y, w=um(width), l=um(height))
    return max(shapes(cell, "m1", x, y), key=lambda b: b.area())


def finger(name):
    return SIZES[name]["w"] / SIZES[name]["ng"]


if SIZES["xm1"] != SIZES["xm2"] or SIZES["xm3"] != SIZES["xm4"]:
    fail("the pair and the mirror must each be two equal devices")
if abs(finger("xm5") - finger("xm7")) > 0.005:
    fail("xm5 and xm7 must share one unit finger width")

rows = {}
y = 0.0

# substrate ties below the nmos rows and above them, drawn once the core's width is known
tie_rows = [y]
y += 0.78 + GAP

# power-down switches
size = SIZES["xm10"]
rows["xm10"] = mos_row("nmos", 0, y + STRAP_FAR, finger("xm10"), size["l"], ["A"] * size["ng"], {"A": ("nd", "EN", "VSS")}, dummies=False)
y = rows["xm10"].top + GAP
size = SIZES["xm9"]
rows["xm9"] = mos_row("nmos", 0, y + STRAP_FAR, finger("xm9"), size["l"], ["A"] * size["ng"], {"A": ("ns", "EN", "VSS")}, dummies=False)
y = rows["xm9"].top + GAP

# a third tie row, because the wide switch rows put the stack's middle beyond 20 um of both ends (LU.b)
tie_rows.append(y)
y += 0.78 + GAP

# second stage, drains inside so that OUT carries the least junction
size = SIZES["xm6"]
rows["xm6"] = mos_row("nmos", 0, y + STRAP_FAR, finger("xm6"), size["l"], ["A"] * size["ng"], {"A": ("OUT", "n2", "nd")}, dummies=False)
y = rows["xm6"].top + GAP

# mirror load interdigitated ABBA, a dummy at each end
size = SIZES["xm3"]
rows["mirror"] = mos_row("nmos", 0, y + STRAP_FAR, finger("xm3"), size["l"], tiled("ABBA", 2 * size["ng"]),
                         {"A": ("n1", "n1", "ns"), "B": ("n2", "n1", "ns")})
y = rows["mirror"].top + GAP
tie_rows.append(y)
y += 0.78 + 1.5

# input pair, ABBA over BAAB so that a gradient along either axis cancels, a dummy at each end
size = SIZES["xm1"]
pair_nets = {"A": ("n1", "INN", "tail"), "B": ("n2", "INP", "tail")}
ring_bottom = y
rows["pair_low"] = mos_row("pmos", 1.6, ring_bottom + 1.6 + STRAP_FAR, finger("xm1"), size["l"], tiled("BAAB", size["ng"]), pair_nets)
rows["pair_high"] = mos_row("pmos", 1.6, rows["pair_low"].top + 0.6 + STRAP_FAR, finger("xm1"), size["l"], tiled("ABBA", size["ng"]), pair_nets)

# guard ring of ntaps on the tail, which is the pair's well and bulk; 1 um wide for NBL.a
ring_right = max(rows["pair_low"].right, rows["pair_high"].right) + 0.6
ring_top = rows["pair_high"].top + 0.6
ntap_strip(0.0, ring_bottom, ring_right + 1.0, 1.0)
ntap_strip(0.0, ring_top, ring_right + 1.0, 1.0)
ntap_strip(0.0, ring_bottom + 1.0, 1.0, ring_top - ring_bottom - 1.0)
ntap_strip(ring_right, ring_bottom + 1.0, 1.0, ring_top - ring_bottom - 1.0)
box("m1", 0.08, ring_bottom + 0.18, 0.92, ring_top + 0.82)
box("m1", ring_right + 0.08, ring_bottom + 0.18, ring_right + 0.92, ring_top + 0.82)
box("m1", 0.08, ring_bottom + 0.18, ring_right + 0.92, ring_bottom + 0.82)
box("m1", 0.08, ring_top + 0.18, ring_right + 0.92, ring_top + 0.82)
box("nwell", -0.24, ring_bottom - 0.24, ring_right + 1.24, ring_top + 1.24)
via1(ring_right + 0.5, ring_bottom + 0.5)
tap("tail", ring_right + 0.5, ring_right + 0.5, ring_bottom + 0.5)

# current sources from one unit finger, xm5's fingers spread among xm7's, a dummy at each end
# the VDD well keeps 1.8 um from the tail well (NW.b1)
y = ring_top + 1.24 + 1.8 + 0.5
size = SIZES["xm5"]
rows["sources"] = mos_row("pmos", 0.6, y + STRAP_FAR, finger("xm5"), size["l"], spread(SIZES["xm7"]["ng"], size["ng"]),
                          {"A": ("tail", "VBP", "VDD"), "B": ("OUT", "VBP", "VDD")})
sources = rows["sources"]
well_tie = ntap_strip(0.0, sources.top + 0.6, sources.right + 0.6, 1.0)
via1(well_tie.left + 0.4, well_tie.center().y)
tap("VDD", well_tie.left + 0.4, well_tie.left + 0.4, well_tie.center().y)
box("nwell", -0.24, sources.bottom - 0.5, sources.right + 0.84, sources.top + 1.84)

# every nmos lies within 20 um of one of the two tie rows (LU.b)
# the right trunks pass under the current sources, whose buses cross them on Metal2
left_edge = min(row.left for row in rows.values()) - 0.6
right_edge = max(max(row.right for name, row in rows.items() if name != "sources"), ring_right + 1.24) + 0.6
for tie_y in tie_rows:
    ptap_strip(left_edge + 0.6, right_edge - 0.6, tie_y)

trunk_x = {net: snap(left_edge - TRUNK_PITCH * (k + 0.5)) for k, net in enumerate(LEFT)}
trunk_x |= {net: snap(right_edge + TRUNK_PITCH * (k + 0.5)) for k, net in enumerate(RIGHT)}

# zero resistor and miller capacitor right of the second stage, away from the pair
resistor, resistor_x, resistor_y = pcell("rppd", right_edge + TRUNK_PITCH * len(RIGHT) + 1.0, rows["xm10"].bottom + 1.0,
                                         w=um(SIZES["xrz"]["w"]), l=um(SIZES["xrz"]["l"]))
heads = sorted(shapes(resistor, "m1", resistor_x, resistor_y), key=lambda b: b.bottom)
low, high = heads[0], heads[-1]
via1(low.center().x, low.center().y)
tap("n2", low.center().x, low.center().x, low.center().y)
box("m1", high.left, high.bottom, high.right, high.top)
labels.append(("nz", "m1.label", high.center().x, high.center().y))

capacitor, capacitor_x, capacitor_y = pcell("cmim", resistor_x + 5.0, resistor_y, w=um(SIZES["xcc"]["w"]), l=um(SIZES["xcc"]["l"]))
bottom_plate = max(shapes(capacitor, "m5", capacitor_x, capacitor_y), key=lambda b: b.area())
top_plate = max(shapes(capacitor, "tm1", capacitor_x, capacitor_y), key=lambda b: b.area())

# top plate (TopMetal1) to nz, bottom plate (Metal5) to OUT
stack_x, stack_y = resistor_x + SIZES["xrz"]["w"] / 2 + 1.6, high.center().y
pcell("via_stack", stack_x, stack_y, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
box("m1", high.left, high.bottom, stack_x, high.top)
box("tm1", stack_x - 0.82, stack_y - 0.82, top_plate.left + 2.0, stack_y + 0.82)
out_y = bottom_plate.bottom - 1.2
pcell("via_stack", bottom_plate.left + 1.0, out_y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
box("m5", bottom_plate.left + 0.65, out_y - 0.305, bottom_plate.left + 1.35, bottom_plate.bottom + 0.5)
box("m3", trunk_x["OUT"] - PAD, out_y - 0.305, bottom_plate.left + 1.35, out_y + 0.305)
reach["OUT"] = [snap(out_y)]

# Metal2 to the trunks, Metal3 trunks labelled with their nets
for net, points in taps.items():
    x = trunk_x[net]
    for x1, x2, height in points:
        height = snap(height)
        end = x1 if net in LEFT else x2
        if abs(x - end) > 1e-6:
            box("m2", x, height - BUS_WIDTH / 2, end, height + BUS_WIDTH / 2)
        via2(x, height)
    heights = [snap(p[2]) for p in points] + reach.get(net, [])
    # a trunk with a single tap is lengthened to Metal3's minimum area
    box("m3", x - TRUNK_WIDTH / 2, min(heights) - PAD, x + TRUNK_WIDTH / 2, max(max(heights) + PAD, min(heights) + 1.0))
    labels.append((net, "m3.label", x, snap((min(heights) + max(heights)) / 2)))

for text, layer, x, y in labels:
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"ota: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um in {OUTPUT}")
