#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on one flattened cell of a GDS."""

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

# drawing layers of the kit's DRC deck (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256
MAX_DOUBLINGS = 12
MAX_HALVINGS = 48

# (width above, run above, space) of each layer, in um
WIDE_RULES = [
    ("M1.wide", METAL1, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("M2.wide", METAL2, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("M3.wide", METAL3, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("M4.wide", METAL4, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("M5.wide", METAL5, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TM2.wide", TOPMETAL2, [(5.0, 50.0, 5.0)]),
]


class RuleError(Exception):
    pass


@dataclasses.dataclass
class Outcome:
    rule: str
    count: int
    worst: str = ""

    def line(self):
        text = f"{self.rule}: {self.count} violation{'' if self.count == 1 else 's'}"
        return f"{text}, {self.worst}" if self.worst else text


class Cell:
    def __init__(self, path, name):
        path = pathlib.Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except (RuntimeError, OSError) as error:
            raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
        if self.layout.cells() == 0:
            raise RuleError(f"{path}: no cell in the GDS")
        if name is None:
            tops = [cell.name for cell in self.layout.top_cells()]
            if len(tops) != 1:
                raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), give --cell")
            name = tops[0]
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise RuleError(f"{path}: no cell {name}")
        self.name = name
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def at(self, point):
        return f"({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f})"


def circle(radius):
    """Polygon with its vertices on the circle, so growth by it never reaches beyond the radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(area, ties, radius):
    """Parts of area farther than radius from every tie."""
    near = ties & db.Region(area.bbox().enlarged(radius, radius))
    return area - near.minkowski_sum(circle(radius))


def latchup(cell):
    activ = cell.region(ACTIV)
    if activ.is_empty():
        raise RuleError(f"LU.b cannot be measured: no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}")

    # N+ area is the kit's nact_fet, Activ less pSD and nSD:block inside its pwell, which is the cell's
    # extent less NWell, PWell:block and the rim of DigiSub. A substrate tie is its ptap, Activ and pSD
    # inside that pwell. Both come from the common derivations of ihp-sg13g2.drc.
    chip = db.Region(cell.cell.bbox())
    digisub = cell.region(DIGISUB)
    pwell = chip - cell.region(PWELL_BLOCK) - cell.region(NWELL) - (digisub - digisub.sized(-1))
    psd = cell.region(PSD)
    nplus = (activ - (psd + cell.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return Outcome("LU.b", 0, f"no N+ Activ outside NWell in {cell.name}")
    if ties.is_empty():
        return Outcome("LU.b", nplus.merged().count(), f"no substrate tie in {cell.name}")

    # unlike the kit's LU.b, which passes a shape that is partly near a tie, any far part fails
    limit = cell.to_dbu(TIE_DISTANCE)
    far = beyond(nplus, ties, limit)
    if far.is_empty():
        return Outcome("LU.b", 0)

    # largest distance, bracketed by doubling, then bisected to one database unit
    low, high, remaining = limit, 2 * limit, far
    for _ in range(MAX_DOUBLINGS):
        left = beyond(remaining, ties, high)
        if left.is_empty():
            break
        low, high, remaining = high, 2 * high, left
    else:
        raise RuleError(f"LU.b: N+ lies beyond {low * cell.dbu:.0f} um from every tie")
    for _ in range(MAX_HALVINGS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = beyond(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    spot = remaining.bbox().center()
    return Outcome("LU.b", far.merged().count(), f"worst {low * cell.dbu:.2f} um from a tie at {cell.at(spot)}")


def line_of(edge):
    """(direction, offset) of the directed line through an edge, and the edge's interval along it."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy) or 1
    dx, dy = dx // step, dy // step
    along = sorted(((dx * point.x + dy * point.y, point) for point in (edge.p1, edge.p2)),
                   key=lambda item: item[0])
    return ((dx, dy), dy * edge.p1.x - dx * edge.p1.y), along


def runs(pairs, jogs):
    """Groups of edge pairs whose first edges form one run along the wide outline.

    First edges on one line that overlap or touch belong together, and so do parallel pieces
    joined end to end by a jog of the outline.
    """
    parent = list(range(len(pairs)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(first, second):
        parent[root(first)] = root(second)

    lines, ends = {}, {}
    for index, pair in enumerate(pairs):
        key, along = line_of(pair.first)
        lines.setdefault(key, []).append((along[0][0], along[1][0], index))
        for _position, point in along:
            ends.setdefault((point.x, point.y), []).append((key[0], index))

    for members in lines.values():
        members.sort()
        reach, last = None, None
        for start, end, index in members:
            if reach is not None and start <= reach:
                join(index, last)
            if reach is None or end > reach:
                reach, last = end, index

    for jog in jogs:
        for direction, index in ends.get((jog.p1.x, jog.p1.y), []):
            for other_direction, other in ends.get((jog.p2.x, jog.p2.y), []):
                if direction == other_direction:
                    join(index, other)

    groups = {}
    for index in range(len(pairs)):
        groups.setdefault(root(index), []).append(pairs[index])
    return list(groups.values())


def wide_spacing(cell, rule, metal, tiers):
    edges = metal.edges()
    marks = db.Region()
    found = []
    for width, run, space in tiers:
        # wide parts by an opening as in the kit's M1.e and Mn.e, then their edges against every
        # metal edge, which also catches notches inside one polygon that the kit's check misses
        half = cell.to_dbu(width / 2)
        wide = metal.sized(-half).sized(half)
        outline = wide.edges()
        pairs = list(outline.separation_check(edges, cell.to_dbu(space), False, db.Edges.Projection,
                                              None, None, None).each())

        # the run is the length of wide edge within the space, summed along the outline across
        # jogs shorter than the space, so via pads on the other line or jogs of the wide line
        # cannot split it into pieces under the run
        jogs = [edge for edge in outline.each() if edge.length() < cell.to_dbu(space)]
        for group in runs(pairs, jogs):
            if db.Edges([pair.first for pair in group]).length() <= cell.to_dbu(run):
                continue
            for pair in group:
                marks.insert(pair.polygon(1))
                found.append((space - pair.distance() * cell.dbu, space, pair))

    marks.merge()
    if marks.is_empty():
        return Outcome(rule, 0)
    found.sort(key=lambda item: (-item[0], item[2].bbox().center().x, item[2].bbox().center().y))
    _shortfall, space, pair = found[0]
    return Outcome(rule, marks.count(),
                   f"worst {pair.distance() * cell.dbu:.2f} um space beside a wide line "
                   f"({space:.2f} um needed) at {cell.at(pair.bbox().center())}")


def measure(cell):
    outcomes = [latchup(cell)]
    metals = [(rule, cell.region(layer), tiers) for rule, layer, tiers in WIDE_RULES]
    if all(region.is_empty() for _rule, region, _tiers in metals):
        raise RuleError(f"wide-metal spacing cannot be measured: no Metal1 to TopMetal2 in {cell.name}")
    for rule, region, tiers in metals:
        outcomes.append(wide_spacing(cell, rule, region, tiers))
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, flattened (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        cell = Cell(args.gds, args.cell)
        outcomes = measure(cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for outcome in outcomes:
        print(outcome.line())
    total = sum(outcome.count for outcome in outcomes)
    print(f"rules: {total} violation{'' if total == 1 else 's'}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
