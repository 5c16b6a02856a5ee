import math

import gdstk

from kit import (BUILD, LABEL_METAL1, LABEL_METAL5, LABEL_TOPMETAL2, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1,
                 TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, cap_variant, generate_pcells, micron_text, microns,
                 parse_subcircuits, tap_variant)

# Four units of 500 fF a side (2.00 pF at 1.5 fF/um2 and 40 aF/um) in one row, pnnpnppn, cancel linear and
# quadratic gradients along the row, and both sides share the row's centre line. Each plate keeps its
# strap or bus on its own side of the row, so no wire crosses a unit of the other capacitor. A 4 x 4 array
# of 250 fF units takes a little over half the area but couples about 25 fF between the top plates and as
# much between the bottom plates, where its buses cross units and its straps run side by side.
UNIT = 18.2

# bottom row first; p and n are the two capacitors, d a dummy tied to vss
PATTERN = [
    "dddddddddd",
    "dpnnpnppnd",
    "dddddddddd",
]

# above the row: the n strap, the p top-plate bus and the dummies; below it the same, turned
ENCLOSURE = 0.6
PLATE = UNIT + 2 * ENCLOSURE
COLUMN_GAP = 3.0
STRAP = 1.0
STRAP_SPACE = 3.0
BUS = 2.0
BUS_SPACE = 3.0
DUMMY_SPACE = 3.0
PITCH_X = PLATE + COLUMN_GAP
DUMMY_Y = PLATE + STRAP_SPACE + STRAP + BUS_SPACE + BUS + DUMMY_SPACE

# wiring
TAB = 1.0
STUB = 2.0
RING = 1.0
RING_GAP = 1.5
PAD = 0.4
VIA = 0.19
TOP_VIA = 0.42
TOP_VIA2 = 0.9

ROWS, COLUMNS = len(PATTERN), len(PATTERN[0])
HALF_X = (COLUMNS * PITCH_X - COLUMN_GAP) / 2
HALF_Y = DUMMY_Y + PLATE / 2
RING_X = HALF_X + RING_GAP + RING / 2
RING_Y = HALF_Y + RING_GAP + RING / 2


def centre(row, column):
    return -HALF_X + PLATE / 2 + column * PITCH_X, (row - 1) * DUMMY_Y


def origin(row, column):
    """Lower left corner of a unit's mim."""
    x, y = centre(row, column)
    return x - UNIT / 2, y - UNIT / 2


def box(layer, x0, y0, x1, y1):
    return layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def square(layer, x, y, side):
    return box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(x, y):
    """Metal5 down to the ring's Metal1."""
    shapes = [square(via, x, y, VIA) for via in (VIA4, VIA3, VIA2, VIA1)]
    return shapes + [square(metal, x, y, PAD) for metal in (METAL4, METAL3, METAL2, METAL1)]


def turned(shapes):
    return [(layer, -x1, -y1, -x0, -y0) for layer, x0, y0, x1, y1 in shapes]


def check_schematic():
    """The schematic must hold exactly the units drawn here."""
    devices = parse_subcircuits(["cells/sample_caps.sp"])["sample_caps"]["devices"]
    count = sum(row.count("p") for row in PATTERN)
    found = {"p": 0, "n": 0}
    for device in devices:
        side = {("topp", "bp"): "p", ("topn", "bn"): "n"}.get(tuple(device["nodes"]))
        width, length = (microns(device["params"][key]) for key in ("w", "l"))
        if device["model"] != "cap_cmim" or side is None or not math.isclose(width, UNIT) or not math.isclose(length, UNIT):
            raise SystemExit(f"cells/sample_caps.sp: {device['name']} is no {UNIT:g} um unit of either capacitor")
        found[side] += 1
    if found != {"p": count, "n": count}:
        raise SystemExit(f"cells/sample_caps.sp holds {found['p']} and {found['n']} units, the array {count} a side")


def check_pattern():
    """Turned by 180 degrees about the array's centre, every p unit lands on an n and every dummy on a dummy."""
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind, twin = PATTERN[row][column], PATTERN[ROWS - 1 - row][COLUMNS - 1 - column]
            if {"p": "n", "n": "p", "d": "d"}[kind] != twin:
                raise SystemExit(f"the pattern is not its own turned copy at row {row}, column {column}")
    for kind in "pn":
        places = [(row, column) for row in range(ROWS) for column in range(COLUMNS) if PATTERN[row][column] == kind]
        middle = [sum(place[axis] for place in places) / len(places) for axis in (0, 1)]
        if middle != [(ROWS - 1) / 2, (COLUMNS - 1) / 2]:
            raise SystemExit(f"the {kind} units are centred on {middle}, not on the array's centre")


def p_side():
    """The p capacitor: bottom plates tabbed down onto a Metal5 strap below the row, top plates led up on
    TopMetal2 stubs to a bus above the row, over the n strap. The n capacitor is the same drawing
    turned by 180 degrees."""
    shapes, units = [], []
    columns = [column for column, kind in enumerate(PATTERN[1]) if kind == "p"]
    strap = (-PLATE / 2 - STRAP_SPACE - STRAP, -PLATE / 2 - STRAP_SPACE)
    bus = (PLATE / 2 + STRAP_SPACE + STRAP + BUS_SPACE, PLATE / 2 + STRAP_SPACE + STRAP + BUS_SPACE + BUS)
    vias = (UNIT / 2 - 1.6, UNIT / 2 - 3.6)
    for column in columns:
        units.append(origin(1, column))
        x, _ = centre(1, column)
        shapes.append(box(METAL5, x - TAB / 2, -UNIT / 2, x + TAB / 2, strap[0]))
        shapes += [square(TOPVIA2, x, y, TOP_VIA2) for y in vias]
        shapes.append(box(TOPMETAL2, x - STUB / 2, vias[1] - STUB / 2, x + STUB / 2, bus[1]))
    first, last = centre(1, columns[0])[0], centre(1, columns[-1])[0]
    shapes.append(box(METAL5, first - TAB / 2, strap[0], last + TAB / 2, strap[1]))
    shapes.append(box(TOPMETAL2, first - STUB / 2, bus[0], last + STUB / 2, bus[1]))
    labels = [("bp", LABEL_METAL5, first, sum(strap) / 2), ("topp", LABEL_TOPMETAL2, first, sum(bus) / 2)]
    return shapes, units, labels


def dummy(row, column):
    """A dummy unit with its top plate tied to its bottom plate and a tab out to the ring."""
    x, y = centre(row, column)
    if row == 1:
        direction, reach = (-1, 0) if column == 0 else (1, 0), RING_X - abs(x)
    else:
        direction, reach = (0, -1) if row == 0 else (0, 1), RING_Y - abs(y)

    def along(layer, near, far, half_width):
        dx, dy = direction
        return box(layer, x + dx * near - dy * half_width, y + dy * near - dx * half_width,
                   x + dx * far + dy * half_width, y + dy * far + dx * half_width)

    edge = PLATE / 2
    via = edge + ENCLOSURE
    shapes = [along(METAL5, edge - ENCLOSURE, reach + PAD, 1.0),
              along(TOPMETAL1, UNIT / 2 - 1.0, via + TOP_VIA / 2 + 0.42, 0.9),
              along(TOPVIA1, via - TOP_VIA / 2, via + TOP_VIA / 2, TOP_VIA / 2)]
    dx, dy = direction
    return shapes + stack(x + dx * reach, y + dy * reach)


def ring_half(across, along):
    """Bottom and left sides of the substrate ring; the turned copy gives the others."""
    x0, y0 = -RING_X - RING / 2, -RING_Y - RING / 2
    references = [(across, x0, y0), (along, x0, y0 + RING + 0.5)]
    shapes = [box(METAL1, x0 + 0.08, y0 + 0.08, -x0 - 0.08, y0 + RING - 0.08),
              box(METAL1, x0 + 0.08, y0 + 0.08, x0 + RING - 0.08, -y0 - 0.08)]
    return shapes, references


def build():
    check_schematic()
    check_pattern()
    unit = cap_variant({"w": micron_text(UNIT), "l": micron_text(UNIT)})
    width, height = round(2 * (RING_X + RING / 2), 3), round(2 * (RING_Y + RING / 2), 3)
    across = tap_variant("ptap1", width, RING)
    along = tap_variant("ptap1", RING, round(height - 2 * (RING + 0.5), 3))
    cells = generate_pcells([unit, across, along], BUILD / "pcells_sample_caps")

    # one half: the p capacitor, the first half of the dummies and two sides of the ring
    shapes, units, labels = p_side()
    references = [(unit.name, x, y) for x, y in units]
    for row in range(ROWS):
        for column in range(COLUMNS):
            if PATTERN[row][column] == "d" and row * COLUMNS + column < ROWS * COLUMNS / 2:
                shapes += dummy(row, column)
                references.append((unit.name, *origin(row, column)))
    ring_shapes, ring_references = ring_half(across.name, along.name)
    shapes += ring_shapes
    references += ring_references

    # the other half, turned
    twins = {"bp": "bn", "topp": "topn"}
    placed = [(name, x, y, 0) for name, x, y in references] + [(name, -x, -y, math.pi) for name, x, y in references]
    shapes += turned(shapes)
    labels += [(twins[text], layer, -x, -y) for text, layer, x, y in labels]
    labels.append(("vss", LABEL_METAL1, -RING_X, 0.0))

    library = gdstk.Library("sample_caps", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("sample_caps")
    used = {}
    for name, x, y, rotation in placed:
        if name not in used:
            used[name] = cells[name].copy(name)
            library.add(used[name])
        top.add(gdstk.Reference(used[name], (round(x, 3), round(y, 3)), rotation=rotation))
    for layer, x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), layer=layer[0], datatype=layer[1]))
    for text, layer, x, y in labels:
        top.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=layer[0], texttype=layer[1]))
    library.add(top)
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / "sample_caps.gds"))
    print(f"sample_caps: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2, "
          f"{sum(row.count('p') for row in PATTERN)} units a side of {UNIT:g} um, {len(placed) - 4} mim units in all")


if __name__ == "__main__":
    build()
