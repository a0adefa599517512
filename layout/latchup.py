#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

LIMIT = 20.0  # um, LU.b
DECK_STEP = 0.5  # um, the kit deck grows its ties in steps of this size
SIDES = 256

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class LatchupError(Exception):
    pass


def drawn_cells(arguments):
    cells = {}
    for argument in arguments:
        if argument.endswith(".toml"):
            try:
                config = tomllib.loads(Path(argument).read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise LatchupError(f"cannot read {argument}: {error}")
            for cell in config.get("cell", []):
                if "layout" in cell:
                    cells[(cell["name"], cell["layout"])] = None
        elif "=" in argument:
            name, path = argument.split("=", 1)
            cells[(name, path)] = None
        else:
            raise LatchupError(f"{argument} is neither a sign-off configuration nor CELL=GDS")
    if not cells:
        raise LatchupError(f"no drawn cell in {' '.join(arguments)}")
    return list(cells)


def read_regions(name, path):
    if not Path(path).is_file():
        raise LatchupError(f"{name}: {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"{name}: cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        raise LatchupError(f"{name}: {path} has no cell {name}")

    def drawn(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # the kit deck's pwell, nact_fet and ptap
    activ = drawn(ACTIV)
    digisub = drawn(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell = db.Region(top.bbox()) - drawn(PWELL_BLOCK) - drawn(NWELL) - digisub_gap
    nplus = ((activ - (drawn(PSD) + drawn(NSD_BLOCK))) & pwell).merged()
    ties = ((activ & drawn(PSD)) & pwell).merged()
    return layout.dbu, nplus, ties


def grown(ties, distance):
    # the circle is a polygon with its corners on the circle, so a point up to 2 nm inside 20 um
    # can be counted beyond, which errs on the safe side
    if distance <= 0:
        return ties.dup()
    corners = [db.Point(int(distance * math.cos(2 * math.pi * k / SIDES)), int(distance * math.sin(2 * math.pi * k / SIDES)))
               for k in range(SIDES)]
    return ties.minkowski_sum(db.Polygon(corners)).merged()


def deck_grown(ties, dbu):
    step = round(DECK_STEP / dbu)
    region = ties.dup()
    for _ in range(math.ceil(LIMIT / DECK_STEP)):
        region = region.sized(step, 1)
    return region


def worst_distance(nplus, ties):
    """Distance in dbu from the ties to the farthest point of nplus, by bisection on the grow."""
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 2
    if not (nplus - grown(ties, high)).is_empty():
        raise LatchupError("the grown ties do not cover the N+ areas at the cell's diagonal")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def corners(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})"


def check(name, path):
    dbu, nplus, ties = read_regions(name, path)
    if nplus.is_empty():
        print(f"{name}: no N+ area outside NWell")
        return []
    if ties.is_empty():
        raise LatchupError(f"{name}: N+ areas outside NWell at {corners(nplus.bbox(), dbu)} and no substrate tie")

    worst = worst_distance(nplus, ties) * dbu
    print(f"{name}: worst N+ distance to a substrate tie {worst:.2f} um, limit {LIMIT:g} um")

    beyond = nplus - grown(ties, round(LIMIT / dbu))
    if beyond.is_empty():
        return []
    deck = deck_grown(ties, dbu)
    problems = []
    for polygon in nplus.each():
        area = db.Region(polygon)
        part = area & beyond
        if part.is_empty():
            continue
        distance = worst_distance(area, ties) * dbu
        verdict = "the kit LU.b flags it too" if area.not_interacting(deck).count() else \
            "the kit LU.b misses it because the area touches the grown tie"
        problems.append(f"{name}: the N+ area {corners(area.bbox(), dbu)} lies up to {distance:.2f} um from a substrate tie, "
                        f"beyond {LIMIT:g} um in {corners(part.bbox(), dbu)}, and {verdict}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every part of an N+ area outside NWell lies within 20 um of a substrate tie.")
    parser.add_argument("cells", nargs="+", metavar="CONFIG.toml|CELL=GDS",
                        help="a sign-off configuration, whose [[cell]] entries with a layout are checked, or one cell and its GDS")
    arguments = parser.parse_args(argv)

    status = 0
    try:
        cells = drawn_cells(arguments.cells)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1
    for name, path in cells:
        try:
            problems = check(name, path)
        except LatchupError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"latchup: {problem}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
