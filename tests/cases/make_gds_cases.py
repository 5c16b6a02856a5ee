"""Writes small GDS cases for the layout rules tests into a given folder; no GDS is committed.

Every case holds the cell th_core at 1 nm grid. Unless a case says otherwise, it also holds a
legal corner far below the drawing under test (an NMOS-like N+ area beside its tie, and a
Metal1 strap), so that both rules have their layers to measure.
"""

import pathlib

import gdstk

ACTIV = (1, 0)
NSD = (7, 0)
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

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal2": TOPMETAL2}


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def nplus(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(NSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def legal_corner():
    return [*tie(0, -100, 1, -90), *nplus(2, -99, 5, -91), box(METAL1, 0, -110, 10, -109.5)]


def write(folder, name, shapes, corner=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("th_core")
    cell.add(*shapes)
    if corner:
        cell.add(*legal_corner())
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


# latch-up cases: a tie 1 um wide and 10 um tall at the origin, N+ to its right inside its height,
# so the distance of an N+ point from the tie is its x less 1 um

def nplus_reaching(folder, far_edge, near_edge=3.0):
    return write(folder, "nplus_reaching", [*tie(0, 0, 1, 10), *nplus(near_edge, 2, far_edge, 8)])


def far_nplus(folder, distances):
    """N+ strips whose far ends lie the given distances from the tie, drawn in that order."""
    shapes = tie(0, 0, 1, 10)
    for index, distance in enumerate(distances):
        y = 1 + 5 * index
        shapes += nplus(3, y, 1 + distance, y + 2)
    return write(folder, "far_nplus", shapes)


def nplus_in_nwell(folder, far_edge):
    shapes = [*tie(0, 0, 1, 10), *nplus(3, 2, far_edge, 8), box(NWELL, 2, 1, far_edge + 1, 9)]
    return write(folder, "nplus_in_nwell", shapes)


def tie_in_nwell(folder, far_edge):
    """The only tie lies in NWell, so the cell has no substrate tie at all."""
    shapes = [*tie(0, 0, 1, 10), box(NWELL, -1, -1, 2, 11), *nplus(3, 2, far_edge, 8)]
    return write(folder, "tie_in_nwell", shapes + [box(METAL1, 0, -110, 10, -109.5)], corner=False)


def nplus_under(folder, layer, x0, x1, far_edge=40.0):
    """An N+ strip from 3 um to far_edge with a box of the given layer from x0 to x1 over its height."""
    layers = {"PWell:block": PWELL_BLOCK, "nSD:block": NSD_BLOCK, "DigiSub": DIGISUB}
    shapes = [*tie(0, 0, 1, 10), *nplus(3, 2, far_edge, 8), box(layers[layer], x0, -1, x1, 11)]
    return write(folder, "nplus_under", shapes)


def no_tie(folder):
    return write(folder, "no_tie", [*nplus(3, 2, 8, 8), box(METAL1, 0, -10, 10, -9.5)], corner=False)


def metal_only(folder):
    return write(folder, "metal_only", [box(METAL1, 0, 0, 10, 0.5)], corner=False)


def activ_only(folder):
    return write(folder, "activ_only", [*tie(0, 0, 1, 10), *nplus(2, 1, 5, 9)], corner=False)


# wide-metal cases: a wide line at the origin and a narrow line beside it

def wide_pair(folder, metal, width, space, run, narrow=0.2):
    """The wide line overhangs the narrow one by 1 um at each end, so the run is the narrow line's length."""
    layer = METALS[metal]
    wide = box(layer, 0, -1, width, run + 1)
    other = box(layer, width + space, 0, width + space + narrow, run)
    return write(folder, f"wide_pair_{metal}", [wide, other])


def wide_beside_pads(folder, metal, width, space, run, narrow=0.2, pad=None, pitch=0.9):
    """wide_pair with square via pads of side pad centred on the narrow line every pitch along it."""
    layer = METALS[metal]
    x = width + space + narrow / 2
    shapes = [box(layer, 0, -1, width, run + 1), box(layer, x - narrow / 2, 0, x + narrow / 2, run)]
    if pad:
        count = int((run - pad) / pitch) + 1
        shapes += [box(layer, x - pad / 2, k * pitch, x + pad / 2, k * pitch + pad) for k in range(count)]
    return write(folder, f"wide_beside_pads_{metal}", shapes)


def jogged_wide(folder, metal, width, jog, step, space, run, narrow=0.2):
    """A wide line whose right edge steps out by jog and back every step, with a narrow line at
    the given space from the inner steps, so the outer steps lie space - jog from it."""
    layer = METALS[metal]
    outline = [(0, -1), (width, -1)]
    y, out = 0.0, False
    while y < run:
        edge = width + (jog if out else 0.0)
        outline += [(edge, y), (edge, min(y + step, run))]
        y, out = y + step, not out
    outline += [(width, run), (width, run + 1), (0, run + 1)]
    cleaned = [point for index, point in enumerate(outline) if point != outline[index - 1]]
    shapes = [gdstk.Polygon(cleaned, layer=layer[0], datatype=layer[1]),
              box(layer, width + space, 0, width + space + narrow, run)]
    return write(folder, f"jogged_wide_{metal}", shapes)


def wide_between(folder, metal, width, spaces, run=2.0, narrow=0.2):
    """A wide line with a narrow line at each side, at the two spaces given (left, right)."""
    layer = METALS[metal]
    left, right = spaces
    shapes = [box(layer, -left - narrow, 0, -left, run), box(layer, 0, 0, width, run),
              box(layer, width + right, 0, width + right + narrow, run)]
    return write(folder, "wide_between", shapes)


def wide_pairs_ordered(folder, metal, width, spaces, run=2.0, narrow=0.2):
    """One wide and narrow pair for each space, stacked 10 um apart and drawn in the order given."""
    layer = METALS[metal]
    shapes = []
    for index, space in enumerate(spaces):
        y = 10 * index
        shapes += [box(layer, 0, y, width, y + run), box(layer, width + space, y, width + space + narrow, y + run)]
    return write(folder, "wide_pairs_ordered", shapes)


def notch(folder, metal, width, gap, run=3.0, narrow=0.2):
    """A U: a wide arm and a narrow arm of one polygon with a gap between them."""
    layer = METALS[metal]
    a, b, c = width, width + gap, width + gap + narrow
    outline = [(0, 0), (c, 0), (c, run), (b, run), (b, 0.5), (a, 0.5), (a, run), (0, run)]
    return write(folder, "notch", [gdstk.Polygon(outline, layer=layer[0], datatype=layer[1])])


def two_wide_lines(folder, metal, width, space, run=2.0):
    layer = METALS[metal]
    return write(folder, "two_wide_lines",
                 [box(layer, 0, 0, width, run), box(layer, width + space, 0, 2 * width + space, run)])


def in_subcell(folder, metal, width, space, run):
    """The wide pair placed twice by reference, so the check must flatten."""
    layer = METALS[metal]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pair = library.new_cell("pair")
    pair.add(box(layer, 0, 0, width, run), box(layer, width + space, 0, width + space + 0.2, run))
    top = library.new_cell("th_core")
    top.add(gdstk.Reference(pair, (0, 0)), gdstk.Reference(pair, (0, 20)))
    top.add(*legal_corner())
    path = pathlib.Path(folder) / "in_subcell.gds"
    library.write_gds(path)
    return path
