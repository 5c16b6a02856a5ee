import math

import gdstk

from kit import (ACTIV, BUILD, CONT, GATPOLY, LABEL_METAL1, LABEL_METAL2, LABEL_METAL3, METAL1, METAL2, METAL3, METAL4,
                 METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, cap_variant, flatten, generate_pcells,
                 micron_text, microns, mos_variant, parse_subcircuits, tap_variant)

SCHEMATICS = ["cells/th_core.sp", "cells/bootstrap_switch.sp", "cells/top_switch.sp", "cells/hold_switch.sp"]

VIA = 0.19
STUB = 0.29
RISER = 0.2
LANE = 0.2
TRACK = 0.3


def stub_width(length):
    """Long stubs narrow, to keep them apart; short ones as wide as the pads they join, which
    leaves no notch between two pads."""
    return STUB if abs(length) < 0.8 else RISER


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Drawing:
    """Shapes and pcell references of one half or of the axis, in um."""

    def __init__(self, cells):
        self.cells = cells
        self.shapes = []
        self.references = []
        self.taps = {}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, name, x, y):
        self.references.append((name, x, y, False))

    def via1(self, x, y, tall=False):
        """tall: a Metal2 pad long enough to stand alone."""
        self.box(METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        reach = 0.25 if tall else 0.145
        self.box(METAL2, x - 0.145, y - reach, x + 0.145, y + reach)

    def column(self, x, y, top=METAL4, narrow=False):
        """Vias from Metal1 up to Metal3 or Metal4, with pads large enough to stand alone (narrow:
        a Metal2 pad as narrow as a stub's, where Metal2 continues anyway)."""
        self.box(METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)):
            self.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            half = 0.145 if narrow and metal == METAL2 else 0.19
            self.box(metal, x - half, y - half, x + half, y + half)
            if metal == top:
                break

    def via2(self, x, y):
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via3(self, x, y):
        self.box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(METAL4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def wire(self, layer, points, width):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def lane(self, y, pins, reach=()):
        """An M1 link at height y, with an M2 stub and a via from each pin (x, y) to it."""
        xs = [x for x, _ in pins] + list(reach)
        for x, pin_y in pins:
            if abs(pin_y - y) > 1e-6:
                self.wire(METAL2, [(x, pin_y), (x, y)], stub_width(pin_y - y))
            self.via1(x, y)
        self.box(METAL1, min(xs) - 0.1, y - LANE / 2, max(xs) + 0.1, y + LANE / 2)

    def track(self, y, x0, x1):
        self.box(METAL3, x0 - 0.15, y - TRACK / 2, x1 + 0.15, y + TRACK / 2)

    def drop(self, x, pin_y, y):
        """An M2 stub from a pin up or down to an M3 track."""
        self.wire(METAL2, [(x, pin_y), (x, y)], stub_width(pin_y - y))
        self.via2(x, y)

    def stack(self, x, y, top):
        """Vias from Metal5 or Metal3 down to a Metal2 pad."""
        layers = [METAL5, VIA4, METAL4, VIA3, METAL3, VIA2]
        start = layers.index(top)
        for metal, via in zip(layers[start::2], layers[start + 1::2]):
            self.box(metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            self.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def tap(self, kind, x, y, width=1.0, height=1.0, rail=True):
        """A tap pcell with its lower left corner at (x, y); its metal is drawn apart so that it
        stays when the tap is left out."""
        variant = tap_variant(kind, round(width, 3), round(height, 3))
        self.taps[variant.name] = variant
        self.place(variant.name, x, y)
        if rail:
            self.box(METAL1, x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08)
        return variant

    def mos(self, device, x, y, ends, gate="top", side="right"):
        """A transistor with its active's lower left corner at (x, y).

        ends gives each of d and s one of: "top" or "bottom" (a via on that end of each strip, strips
        of one terminal joined on Metal2), a height (each strip drawn on in Metal1 to that height), or
        None. The gate is contacted beside the active, above or below it."""
        cell, nets = device
        (active,) = [box for box in boxes(cell, ACTIV) if box[2] - box[0] > 0.31 or box[3] - box[1] > 0.31]
        strips = [box for box in boxes(cell, METAL1) if abs(box[3] - box[1] - (active[3] - active[1])) < 1e-3]
        fingers = boxes(cell, GATPOLY)
        height = active[3]
        self.place(cell.name, x, y)
        pins = {}
        for term, first in (("d", 0), ("s", 1)):
            chosen = strips[first::2]
            end = ends.get(term)
            centres = [x + (strip[0] + strip[2]) / 2 for strip in chosen]
            if end in ("top", "bottom"):
                pad_y = y + height - 0.155 if end == "top" else y + 0.155
                if height < 0.62:
                    pad_y = y + height / 2
                for centre in centres:
                    self.via1(centre, pad_y)
                if len(centres) > 1:
                    self.box(METAL2, centres[0] - 0.145, pad_y - 0.145, centres[-1] + 0.145, pad_y + 0.145)
                pins[term] = (centres[len(centres) // 2], pad_y)
            elif end is not None:
                for strip in chosen:
                    self.box(METAL1, x + strip[0], y + (height if end > y else 0), x + strip[2], end)
        right = x + active[2]
        if gate is None:
            return pins
        pad_x = right + 0.35 if side == "right" else x - 0.35
        pad_y = y + height + 0.3 if gate == "top" else y - 0.3
        bar_x0 = x + fingers[0][0] if side == "right" else pad_x - 0.15
        bar_x1 = pad_x + 0.15 if side == "right" else x + fingers[-1][2]
        self.box(GATPOLY, bar_x0, pad_y - 0.15, bar_x1, pad_y + 0.15)
        self.box(CONT, pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08)
        self.box(METAL1, pad_x - 0.155, pad_y - 0.155, pad_x + 0.155, pad_y + 0.155)
        self.via1(pad_x, pad_y)
        pins["g"] = (pad_x, pad_y)
        return pins

    def cap(self, device, x, y, plus_at=None, minus_at=None, island="right"):
        """A cap_cmim with its MIM's lower left corner at (x, y), its top plate led out on TopMetal1
        to a Metal5 island beside it (right at plus_at above y, or below or above it), and its plates
        dropped to Metal2 pads; the bottom plate's drop sits just inside its right edge at minus_at."""
        cell, _ = device
        (mim,) = boxes(cell, (36, 0))
        (plate,) = boxes(cell, TOPMETAL1)
        width, length = mim[2], mim[3]
        self.place(cell.name, x, y)
        if island == "right":
            low = y + plus_at
            box = (x + width + 1.2, low, x + width + 2.84, low + 1.64)
            self.box(TOPMETAL1, x + plate[2] - 1.0, low, box[2], low + 1.64)
            plus = (box[2] - 0.3, low + 0.3)
        elif island == "below":
            box = (x + plate[2] - 1.64, y - 2.84, x + plate[2], y - 1.2)
            self.box(TOPMETAL1, box[0], box[1], box[2], y + plate[1] + 1.0)
            plus = (box[2] - 0.3, box[1] + 0.3)
        else:
            box = (x + plate[2] - 1.64, y + length + 1.2, x + plate[2], y + length + 2.84)
            self.box(TOPMETAL1, box[0], y + plate[3] - 1.0, box[2], box[3])
            plus = (box[0] + 0.3, box[1] + 0.3)
        self.box(METAL5, *box)
        middle_x, middle_y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.box(TOPVIA1, middle_x - 0.21, middle_y - 0.21, middle_x + 0.21, middle_y + 0.21)
        self.stack(*plus, METAL5)
        found = {"plus": plus}
        if minus_at is not None:
            found["minus"] = (x + width + 0.3, y + minus_at)
            self.stack(*found["minus"], METAL5)
        return found

    def mirrored(self):
        """The same drawing reflected about x = 0."""
        other = Drawing(self.cells)
        other.shapes = [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in self.shapes]
        other.references = [(name, -x, y, not mirrored) for name, x, y, mirrored in self.references]
        other.taps = self.taps
        return other


# heights of the bands, shared by both halves
INP_Y, INN_Y = 1.4, 2.2
MAIN_Y = 3.8
MAIN_TOP = MAIN_Y + 5.0
STRAP_Y = MAIN_TOP - 0.155
MAIN_GATE_Y = MAIN_TOP + 0.45
BOOSTED_TOP = 23.8
LOGIC_N_TOP = 30.8
LOGIC_P_Y = 35.1
SWITCH_TIE_Y = 27.8
LOGIC_RAIL_Y = 37.6
CAP_ROW_Y = 43.4
VDD_Y = 12.9
PHI1_Y = 33.0
RING_X = -72.0
TOP_TIE_Y = 57.0
TOP_N_Y = 58.2


def main_switch(drawing, device, x, tap_x):
    """Xmain or Xdummy: drains combed on Metal1 below, sources on the bottom-plate strap above, the
    gate contacted on a bar above the strap. Returns the comb's via and the gate pad."""
    cell, _ = device
    (active,) = [box for box in boxes(cell, ACTIV) if box[2] - box[0] > 0.31]
    strips = [box for box in boxes(cell, METAL1) if abs(box[3] - box[1] - active[3]) < 1e-3]
    fingers = boxes(cell, GATPOLY)
    y = MAIN_Y
    drawing.place(cell.name, x, y)
    for strip in strips[::2]:
        drawing.box(METAL1, x + strip[0], y - 0.5, x + strip[2], y)
    drawing.box(METAL1, x + strips[0][0], y - 0.8, x + strips[-1][2], y - 0.5)
    for strip in strips[1::2]:
        drawing.via1(x + (strip[0] + strip[2]) / 2, STRAP_Y)
    for finger in fingers:
        drawing.box(GATPOLY, x + finger[0], MAIN_TOP, x + finger[2], MAIN_TOP + 0.6)
    drawing.box(GATPOLY, x + fingers[0][0], MAIN_TOP + 0.3, x + fingers[-1][2], MAIN_TOP + 0.6)
    gate_x = x + tap_x
    drawing.box(CONT, gate_x - 0.08, MAIN_GATE_Y - 0.08, gate_x + 0.08, MAIN_GATE_Y + 0.08)
    drawing.box(METAL1, gate_x - 0.155, MAIN_GATE_Y - 0.155, gate_x + 0.155, MAIN_GATE_Y + 0.155)
    drawing.via1(gate_x, MAIN_GATE_Y, tall=True)
    drawing.via1(gate_x, y - 0.65)
    return (gate_x, y - 0.65), (gate_x, MAIN_GATE_Y), x + strips[0][0], x + strips[-1][2]


def bootstrap_half(drawing, device):
    """The P bootstrap switch left of the axis; the N one is its mirror image."""
    d = drawing

    # boost capacitor, outermost, with its plates led out beside row b
    boost_cap = d.cap(device("Xboost"), -69.0, 4.0, plus_at=17.7, minus_at=7.7)
    pass_load = d.cap(device("Xpass_gate_load"), -32.6, 4.0, minus_at=3.5, island="above")

    # row a: main switch and its dummy on the bottom-plate strap
    comb_main, gate_main, main_x0, _ = main_switch(d, device("Xmain"), -26.0, 2.19)
    comb_dummy, gate_dummy, _, _ = main_switch(d, device("Xdummy"), -20.6, 2.19)
    d.box(METAL2, main_x0 - 0.07, STRAP_Y - 0.145, -0.295, STRAP_Y + 0.145)
    d.drop(*comb_main, INP_Y)
    d.drop(*comb_dummy, INN_Y)
    d.track(INP_Y, -27.14, -0.8)
    d.track(INN_Y, comb_dummy[0], -0.8)
    # dummy gate to the tie strip below on Metal1, clear of the strap
    d.wire(METAL1, [gate_dummy, (-15.7, MAIN_GATE_Y), (-15.7, 0.3)], 0.2)

    # row b: boosted devices, their boosted terminals below and logic ones above
    top = BOOSTED_TOP
    d.tap("ntap1", -32.2, top - 2.4)
    link_feed = d.mos(device("Xlink_feed"), -30.6, top - 1.0, {"d": "top", "s": "bottom"}, gate="bottom")
    charge = d.mos(device("Xcharge"), -28.9, top - 2.0, {"d": "bottom", "s": "top"}, gate="bottom")
    pass_device = d.mos(device("Xpass"), -27.2, top - 6.0, {"d": "top", "s": "bottom"}, gate="bottom")
    d.box(NWELL, -32.5, top - 7.3 + 0.1, -25.5, top + 0.4)
    cascode = d.mos(device("Xcascode"), -25.0, top - 4.0, {"d": "bottom", "s": "top"}, gate="bottom")
    pass_on = d.mos(device("Xpass_on"), -23.3, top - 10.0, {"d": "bottom", "s": "bottom"}, gate="bottom")
    link = d.mos(device("Xlink"), -21.6, top - 10.0, {"d": "bottom", "s": "bottom"}, gate="bottom")
    link_cascode = d.mos(device("Xlink_cascode"), -19.9, top - 3.0, {"d": "bottom", "s": "top"}, gate="bottom")
    link_release = d.mos(device("Xlink_release"), -18.2, top - 3.0, {"d": "top", "s": "bottom"})
    pass_start = d.mos(device("Xpass_start"), -16.5, top - 1.0, {"d": "bottom", "s": "bottom"})
    pass_off = d.mos(device("Xpass_off"), -14.9, top - 1.0, {"d": "top", "s": "bottom"})
    link_hold = d.mos(device("Xlink_hold"), -13.2, top - 1.0, {"d": "top", "s": "top"})
    discharge_hold = d.mos(device("Xdischarge_hold"), -11.5, top - 2.0, {"d": "top", "s": "top"})
    d.tap("ntap1", -9.9, top - 1.2)
    d.box(NWELL, -15.3, top - 2.4, -8.6, top + 0.4)
    discharge = d.mos(device("Xdischarge"), -8.1, top - 6.0, {"d": "top", "s": "top"})
    ground = d.mos(device("Xground"), -6.4, top - 10.0, {"d": "bottom", "s": "top"})

    # links below row b
    d.lane(9.9, [gate_main, pass_device["s"], cascode["d"], charge["g"]])
    d.lane(12.3, [(-27.14, 12.3), link["d"]])
    d.drop(-27.14, 12.3, INP_Y)
    d.lane(11.1, [pass_load["plus"], pass_device["g"], link_feed["g"], pass_on["d"], pass_start["d"], pass_off["s"]])
    d.lane(11.7, [boost_cap["minus"], pass_load["minus"], pass_on["s"], link["s"], link_release["s"],
                  pass_start["s"], ground["d"]])
    d.lane(10.5, [link_feed["s"], pass_on["g"], link["g"], link_cascode["d"]])
    for x, y in (charge["d"], cascode["g"], link_cascode["g"]):
        d.drop(x, y, VDD_Y)
    d.track(VDD_Y, -29.2, 0.0)

    # boost node on Metal2 along the top of row b, from the capacitor's island to the well tie
    boost_y = top - 0.155
    d.wire(METAL2, [boost_cap["plus"], (boost_cap["plus"][0], boost_y), (link_feed["d"][0], boost_y)], 0.29)
    d.wire(METAL2, [charge["s"], pass_device["d"]], 0.29)
    d.wire(METAL2, [(link_feed["d"][0], boost_y), charge["s"]], 0.29)
    d.wire(METAL2, [(-31.7, top - 1.9), (-31.7, boost_y)], 0.29)
    d.via1(-31.7, top - 1.9)

    # links above row b, up to the switch's tie strip
    d.lane(24.8, [pass_off["d"], link_hold["d"], discharge_hold["d"], (-9.4, top - 0.7)])
    d.via1(-9.4, top - 0.7)
    d.drop(-9.4, top - 0.7, VDD_Y)
    d.lane(25.4, [link_cascode["s"], link_release["d"], link_hold["s"]])
    d.lane(26.0, [cascode["s"], discharge_hold["s"], discharge["d"]])
    for x, y in (discharge["s"], ground["s"]):
        d.wire(METAL2, [(x, y), (x, SWITCH_TIE_Y + 0.3)], STUB)
        d.via1(x, SWITCH_TIE_Y + 0.3)
    d.tap("ptap1", -31.0, SWITCH_TIE_Y, width=26.5, height=0.6)
    d.box(METAL1, RING_X - 0.3, SWITCH_TIE_Y + 0.1, -30.5, SWITCH_TIE_Y + 0.5)

    # row c: logic nmos, top aligned, sources down on the tie strip
    rail = SWITCH_TIE_Y + 0.3
    n = {}
    for name, x, width, ends in (("Xinv_n", -24.0, 1.0, None), ("Xdelay1_n", -22.4, 0.6, None),
                                 ("Xdelay2_n", -20.8, 0.3, None), ("Xdelay3_n", -19.2, 1.0, None),
                                 ("Xnor_na", -17.6, 0.5, None), ("Xnor_nb", -16.0, 1.0, None),
                                 ("Xlate_n", -14.4, 1.0, None), ("Xdrain_n", -12.8, 1.0, None),
                                 ("Xnand_nb", -11.2, 2.0, None), ("Xnand_na", -9.6, 2.0, {"d": "top", "s": "top"})):
        n[name] = d.mos(device(name), x, LOGIC_N_TOP - width, ends or {"d": "top", "s": rail})

    # row d: logic pmos, bottom aligned, sources up on the supply rail
    p = {}
    rail = LOGIC_RAIL_Y + 0.5
    for name, x, ends in (("Xinv_p", -24.0, None), ("Xdelay1_p", -22.4, None), ("Xdelay2_p", -20.8, None),
                          ("Xdelay3_p", -19.2, None), ("Xnor_pa", -17.6, None),
                          ("Xnor_pb", -16.0, {"d": "bottom", "s": "bottom"}), ("Xlate_p", -14.4, None),
                          ("Xdrain_p", -12.8, None), ("Xnand_pa", -11.2, None), ("Xnand_pb", -9.6, None)):
        p[name] = d.mos(device(name), x, LOGIC_P_Y, ends or {"d": "bottom", "s": rail}, gate="bottom")
    d.tap("ntap1", -24.0, LOGIC_RAIL_Y, width=15.2, height=1.0)
    d.box(NWELL, -24.4, LOGIC_P_Y - 0.4, -8.0, LOGIC_RAIL_Y + 1.3)

    # logic links between rows c and d
    d.lane(31.8, [n["Xdelay1_n"]["d"], p["Xdelay1_p"]["d"], n["Xdelay2_n"]["g"], p["Xdelay2_p"]["g"]])
    d.lane(31.8, [n["Xnor_na"]["d"], n["Xnor_nb"]["d"], p["Xnor_pb"]["d"], n["Xlate_n"]["g"], p["Xlate_p"]["g"]])
    d.lane(31.8, [n["Xdrain_n"]["d"], p["Xdrain_p"]["d"], (-12.14, 31.8)])
    d.lane(32.4, [n["Xinv_n"]["d"], p["Xinv_p"]["d"], n["Xdelay1_n"]["g"], p["Xdelay1_p"]["g"], (-23.34, 32.4)])
    d.lane(32.4, [n["Xdelay2_n"]["d"], p["Xdelay2_p"]["d"], n["Xdelay3_n"]["g"], p["Xdelay3_p"]["g"]])
    d.lane(32.4, [n["Xlate_n"]["d"], p["Xlate_p"]["d"], n["Xdrain_n"]["g"], p["Xdrain_p"]["g"], (-13.74, 32.4)])
    d.lane(32.4, [n["Xnand_nb"]["d"], n["Xnand_na"]["s"]])
    d.lane(33.6, [n["Xdelay3_n"]["d"], p["Xdelay3_p"]["d"], n["Xnor_nb"]["g"], p["Xnor_pb"]["g"],
                  n["Xnand_na"]["g"], p["Xnand_pb"]["g"]])
    d.lane(34.2, [p["Xnor_pa"]["d"], p["Xnor_pb"]["s"]])
    d.lane(34.2, [n["Xnand_na"]["d"], p["Xnand_pa"]["d"], p["Xnand_pb"]["d"], ground["g"]])
    for name in ("Xinv_n", "Xnor_na", "Xnand_nb"):
        d.drop(*n[name]["g"], PHI1_Y)
    for name in ("Xinv_p", "Xnor_pa", "Xnand_pa"):
        d.drop(*p[name]["g"], PHI1_Y)
    d.track(PHI1_Y, n["Xinv_n"]["g"][0], 0.0)

    # logic nets down to row b, along the sources of row c
    d.lane(26.6, [(-23.34, 32.4), link_release["g"], link_hold["g"]])
    d.lane(27.2, [(-13.74, 32.4), pass_start["g"], pass_off["g"]])
    d.lane(27.2, [(-12.14, 31.8), discharge_hold["g"], discharge["g"]])
    d.lane(24.8, [(-21.74, LOGIC_RAIL_Y + 0.5)], reach=[-14.75])
    d.via1(-21.74, LOGIC_RAIL_Y + 0.5)

    # the first two logic loads left of rows c and d, on the switch's tie strip
    load = d.cap(device("Xdelay1_load"), -33.3, 25.6, plus_at=3.3, minus_at=2.5)
    d.via1(*load["minus"])
    d.lane(31.8, [load["plus"], n["Xdelay1_n"]["d"]])
    load = d.cap(device("Xphase_b_load"), -31.9, 32.4, plus_at=0.54)
    d.lane(32.4, [load["plus"], n["Xinv_n"]["d"]])
    d.box(METAL5, -33.0, 31.0, -32.0, 32.0)

    # the others above row d in the order of their drains, top plates down on them
    loads = [("Xdelay3_load", -35.4, "Xdelay3_p", 39.5), ("Xnor_mid_load", -28.1, "Xnor_pa", 40.1),
             ("Xlate_load", -23.9, "Xnor_pb", 40.7), ("Xlate_b_load", -18.04, "Xlate_p", 40.1),
             ("Xdrain_load", -12.04, "Xdrain_p", 39.5), ("Xground_load", -6.84, "Xnand_pa", 40.1)]
    for name, x, drain, lane_y in loads:
        plates = d.cap(device(name), x, CAP_ROW_Y, island="below")
        d.lane(lane_y, [plates["plus"], p[drain]["d"]])

    # bottom plates of the loads joined on Metal5 and taken down to the ring
    d.box(METAL5, -36.0, CAP_ROW_Y - 0.6, -2.64, CAP_ROW_Y - 0.2)
    d.stack(-35.7, CAP_ROW_Y - 0.4, METAL5)
    d.via1(-35.7, CAP_ROW_Y - 0.4, tall=True)
    d.wire(METAL1, [(-35.7, CAP_ROW_Y - 0.4), (RING_X - 0.3, CAP_ROW_Y - 0.4)], 0.3)

    # supply up to the logic of the top switch, between the drains of row d
    d.wire(METAL2, [(-13.45, LOGIC_RAIL_Y + 0.5), (-13.45, 50.5)], STUB)
    d.via1(-13.45, LOGIC_RAIL_Y + 0.5)
    d.via1(-13.45, 50.5)


def axis(drawing, device):
    """The hold switch on the axis between the bottom-plate straps, the input crossover below it,
    and the tie strip of the main switches."""
    d = drawing
    d.tap("ptap1", -27.5, 0.0, width=55.0, height=0.6)
    d.box(METAL1, RING_X - 0.3, 0.1, -RING_X + 0.3, 0.5)

    # inputs cross under the axis: inp on Metal3 with a jog, inn on Metal2 beneath it
    d.box(METAL3, -0.8, INP_Y - TRACK / 2, 0.15, INP_Y + TRACK / 2)
    d.box(METAL3, -0.15, INP_Y - TRACK / 2, 0.15, INN_Y + TRACK / 2)
    d.box(METAL3, -0.15, INN_Y - TRACK / 2, 0.8, INN_Y + TRACK / 2)
    d.via2(-0.8, INN_Y)
    d.via2(0.8, INP_Y)
    d.wire(METAL2, [(-0.8, INN_Y), (-0.8, 1.8), (0.8, 1.8), (0.8, INP_Y)], STUB)

    # bottom-plate short: nmos below on the strap, pmos above, each one finger on the axis
    d.mos(device("xns"), -0.59, MAIN_TOP - 4.0, {"d": "top", "s": "top"}, gate=None)
    d.box(GATPOLY, -0.25, MAIN_TOP - 4.45, 0.25, MAIN_TOP - 4.15)
    d.box(CONT, -0.08, MAIN_TOP - 4.38, 0.08, MAIN_TOP - 4.22)
    d.via1(0.0, MAIN_TOP - 4.3, tall=True)
    d.mos(device("xps"), -0.47, 9.6, {"d": "bottom", "s": "bottom"}, gate=None)
    d.box(GATPOLY, -0.15, 15.78, 0.15, 16.15)
    d.box(CONT, -0.08, 15.92, 0.08, 16.08)
    d.via1(0.0, 16.0, tall=True)
    for sign in (-1, 1):
        d.wire(METAL2, [(sign * 0.44, STRAP_Y), (sign * 0.44, 9.2), (sign * 0.32, 9.2), (sign * 0.32, 9.755)], STUB)

    # vcm ties either side, mirror images
    for sign, side_n, side_p in ((-1, "xnp", "xpp"), (1, "xnn", "xpn")):
        part = Drawing(d.cells)
        tie_n = part.mos(device(side_n), -3.2, MAIN_TOP - 0.5, {"d": "top", "s": 7.0}, gate="bottom")
        part.via1(-2.17, 7.0, tall=True)
        tie_p = part.mos(device(side_p), -2.6, 9.6, {"d": "bottom", "s": "top"})
        part.wire(METAL2, [tie_p["d"], (tie_p["d"][0], STRAP_Y)], STUB)
        part.lane(MAIN_TOP - 4.3, [tie_n["g"], (0.0, MAIN_TOP - 4.3)])
        part.lane(16.0, [tie_p["g"], (0.0, 16.0)])
        part.wire(METAL1, [(-2.17, 7.0), (-3.9, 7.0), (-3.9, 11.45), (-1.81, 11.45)], 0.2)
        part.via1(-1.81, 11.45)
        part.wire(METAL2, [tie_p["s"], (-1.81, 16.8)], STUB)
        part.lane(16.8, [(-1.81, 16.8), (0.0, 16.8)])
        part.tap("ntap1", -3.0, 12.0)
        part.via1(-2.5, 12.5)
        part.drop(-2.5, 12.5, VDD_Y)
        if sign > 0:
            part = part.mirrored()
        d.shapes += part.shapes
        d.references += part.references
    d.box(NWELL, -3.3, 9.2, 3.3, 16.3)

    # vcm up the axis on Metal4 to the top switch
    d.column(0.0, 16.8)


def top_switch(drawing, device, pair_device):
    """The top-plate switch above the input switches: its helpers left of the axis in a row of nmos
    between a row of logic pmos below and a row of boosted pmos above, and the two plate switches
    interdigitated on the axis under their shared gate."""
    d = drawing
    cap = d.cap(device("Xboost"), -58.0, 61.8, plus_at=9.0, minus_at=1.1)
    load = d.cap(device("Xdelay_load"), -13.5, 50.6, minus_at=0.4, island="above")

    # logic pmos, sources down on the supply rail
    rail = 50.5
    low = {}
    for name, x, ends in (("Xinv_p", -25.5, None), ("Xlate_p", -23.8, None), ("Xdelay_p", -22.1, None),
                          ("Xnand_pa", -20.4, None), ("Xnand_pb", -18.7, None)):
        low[name] = d.mos(device(name), x, 51.5, ends or {"d": "top", "s": rail})
    d.tap("ntap1", -30.0, 50.0, width=15.5, height=1.0)
    d.box(NWELL, -30.3, 49.7, -14.2, 53.0)

    # the top switch's own tie strip, a link of vss between the logic rows
    d.tap("ptap1", -42.0, TOP_TIE_Y, width=28.0, height=0.6)
    d.box(METAL1, RING_X - 0.3, TOP_TIE_Y + 0.1, -41.5, TOP_TIE_Y + 0.5)
    tie = TOP_TIE_Y + 0.3

    # nmos row: boosted terminals up, logic and vss terminals down
    y = TOP_N_Y
    n = {}
    rows = (("Xground", -41.0, {"d": "top", "s": "bottom"}, "bottom"),
            ("Xlink", -38.5, {"d": "top", "s": "top"}, "top"),
            ("Xpass_start", -36.9, {"d": "top", "s": "top"}, "bottom"),
            ("Xlink_cascode", -34.8, {"d": "top", "s": "bottom"}, "top"),
            ("Xcascode", -33.1, {"d": "top", "s": "bottom"}, "bottom"),
            ("Xlink_release", -31.4, {"d": "bottom", "s": "top"}, "bottom"),
            ("Xlink_park", -28.9, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xdischarge_park", -27.2, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xinv_n", -25.5, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xlate_n", -23.8, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xdelay_n", -22.1, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xnand_nb", -20.4, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xnand_na", -18.7, {"d": "bottom", "s": "bottom"}, "bottom"),
            ("Xdischarge", -17.0, {"d": "bottom", "s": "bottom"}, "bottom"))
    for name, x, ends, gate in rows:
        n[name] = d.mos(device(name), x, y, ends, gate=gate)
    for name in ("Xground", "Xinv_n", "Xdelay_n", "Xlate_n", "Xnand_nb", "Xdischarge"):
        x, pin_y = n[name]["s"]
        d.wire(METAL2, [(x, pin_y), (x, tie)], STUB)
        d.via1(x, tie)

    # logic links below the nmos row
    d.lane(53.5, [n["Xground"]["g"], n["Xnand_na"]["d"], low["Xnand_pa"]["d"], low["Xnand_pb"]["d"]])
    d.lane(54.1, [n["Xlink_park"]["d"], n["Xdischarge_park"]["d"], (-24.84, rail)])
    d.via1(-24.84, rail)
    d.lane(54.1, [n["Xdelay_n"]["d"], low["Xdelay_p"]["d"], n["Xnand_na"]["g"], low["Xnand_pb"]["g"],
                  load["plus"]])
    d.lane(54.7, [n["Xlink_cascode"]["s"], n["Xlink_release"]["d"], n["Xlink_park"]["s"]])
    d.lane(54.7, [n["Xnand_nb"]["d"], n["Xnand_na"]["s"]])
    late_x = -29.6
    d.lane(55.3, [n["Xlate_n"]["d"], low["Xlate_p"]["d"], (late_x, 55.3)])
    # phase_b kept a link away from late, whose weak driver it would kick past vdd as phi1e falls
    d.lane(56.5, [n["Xlink_release"]["g"], n["Xinv_n"]["d"], n["Xdelay_n"]["g"], n["Xlate_n"]["g"],
                  n["Xdischarge"]["g"], low["Xinv_p"]["d"], low["Xdelay_p"]["g"], low["Xlate_p"]["g"]])
    d.lane(55.9, [n["Xcascode"]["s"], n["Xdischarge_park"]["s"], n["Xdischarge"]["d"]])
    phi_y = 54.7
    for pin in (n["Xpass_start"]["g"], n["Xlink_park"]["g"], n["Xdischarge_park"]["g"], n["Xinv_n"]["g"],
                n["Xnand_nb"]["g"], low["Xinv_p"]["g"], low["Xnand_pa"]["g"]):
        d.drop(*pin, phi_y)
    d.track(phi_y, n["Xpass_start"]["g"][0], n["Xnand_nb"]["g"][0])
    d.wire(METAL2, [load["minus"], (load["minus"][0], tie)], STUB)
    d.via1(load["minus"][0], tie)
    d.box(METAL1, -14.3, TOP_TIE_Y + 0.1, load["minus"][0] + 0.2, TOP_TIE_Y + 0.5)

    # boosted pmos above: the boost well, then the vdd well of the pass gate's pull-ups
    top_y = 66.2
    d.tap("ntap1", -44.4, top_y + 1.0)
    link_feed = d.mos(device("Xlink_feed"), -42.8, top_y, {"d": "top", "s": "bottom"}, gate="bottom")
    pass_device = d.mos(device("Xpass"), -41.1, top_y, {"d": "top", "s": "bottom"}, gate="bottom")
    charge = d.mos(device("Xcharge"), -39.0, top_y, {"d": "bottom", "s": "top"}, gate="bottom")
    d.box(NWELL, -44.7, top_y - 0.4, -37.8, top_y + 4.4)
    hold_rail = top_y + 4.5
    pass_hold = d.mos(device("Xpass_hold"), -35.2, top_y, {"d": hold_rail, "s": "bottom"}, gate="top")
    pass_off = d.mos(device("Xpass_off"), -33.1, top_y, {"d": hold_rail, "s": "bottom"}, gate="top")
    d.tap("ntap1", -35.2, hold_rail - 0.5, width=4.0, height=1.0)
    d.box(METAL1, -31.4, hold_rail - 0.4, -28.8, hold_rail + 0.4)
    d.box(NWELL, -35.6, top_y - 0.4, -30.9, hold_rail + 0.8)

    # boosted links between the nmos row and the pmos above
    d.lane(62.9, [cap["minus"], n["Xground"]["d"], n["Xlink"]["s"], n["Xpass_start"]["s"], n["Xlink_release"]["s"]])
    d.lane(63.5, [n["Xlink"]["g"], n["Xlink_cascode"]["d"], link_feed["s"]])
    d.lane(64.1, [n["Xpass_start"]["d"], link_feed["g"], pass_device["g"], pass_hold["s"], pass_off["s"]])
    d.lane(64.7, [n["Xcascode"]["d"], pass_device["s"], charge["g"], (0.0, 64.7)])
    d.lane(65.3, [n["Xlink"]["d"], (1.02, 65.3)])
    d.column(1.02, 65.3)
    for pin in (n["Xlink_cascode"]["g"], n["Xcascode"]["g"], charge["d"]):
        d.drop(*pin, 61.7)
    d.track(61.7, charge["d"][0], -29.0)

    # supply of the top switch, up from the vdd track of the input switches on Metal4
    d.box(METAL4, -29.15, rail, -28.85, hold_rail)
    d.via3(-29.0, 61.7)
    d.box(METAL1, -15.0, rail - 0.4, -13.2, rail + 0.4)
    for y in (rail, hold_rail):
        d.column(-29.0, y)

    # boost node along the top of the boost well
    boost_y = top_y + 4.0 - 0.155
    d.wire(METAL2, [cap["plus"], (cap["plus"][0], boost_y)], 0.29)
    d.wire(METAL2, [(-43.9, boost_y), (charge["s"][0], boost_y)], 0.29)
    d.wire(METAL2, [link_feed["d"], (link_feed["d"][0], boost_y)], 0.29)
    d.wire(METAL2, [charge["s"], (charge["s"][0], boost_y)], 0.29)
    d.via1(-43.9, top_y + 1.5)
    d.wire(METAL2, [(-43.9, top_y + 1.5), (-43.9, boost_y)], 0.29)

    # late and phi on the gates of the pull-ups, from above
    d.lane(71.6, [pass_hold["g"], (late_x, 71.6)])
    d.wire(METAL2, [(late_x, 55.3), (late_x, 71.6)], STUB)
    d.drop(*pass_off["g"], 72.1)
    d.track(72.1, pass_off["g"][0], -28.2)
    d.box(METAL3, -28.35, phi_y - 0.15, -28.05, 72.1 + 0.15)

    # the two plate switches, strips vcm, topp, vcm, topn, ... so that the mirror swaps topp and topn
    cell, _ = pair_device
    (active,) = [box for box in boxes(cell, ACTIV) if box[2] - box[0] > 0.31]
    strips = [box for box in boxes(cell, METAL1) if abs(box[3] - box[1] - active[3]) < 1e-3]
    fingers = boxes(cell, GATPOLY)
    offset = -(active[0] + active[2]) / 2
    base = 66.2
    height = active[3]
    d.place(cell.name, offset, base)
    d.box(GATPOLY, fingers[0][0] + offset, base - 0.6, fingers[-1][2] + offset, base - 0.15)
    d.box(CONT, -0.08, base - 0.53, 0.08, base - 0.37)
    d.box(METAL1, -0.155, base - 0.605, 0.155, base - 0.295)
    d.via1(0.0, base - 0.45)
    d.wire(METAL2, [(0.0, base - 0.45), (0.0, 64.7)], STUB)
    xs = [(strip[0] + strip[2]) / 2 + offset for strip in strips]
    nets = [("vcm", "topp", "vcm", "topn")[index % 4] for index in range(len(strips))]
    via_y = base + height - 0.155
    lanes = [base + height + 0.7 + index * 0.6 for index in range(4)]
    spans = [(xs[0], xs[-1]), (xs[0] - 1.5, max(x for x, net in zip(xs, nets) if net == "topp")),
             (min(x for x, net in zip(xs, nets) if net == "topn"), xs[-1] + 1.5), (xs[0], xs[-1])]
    for lane_y, (x0, x1) in zip(lanes, spans):
        d.box(METAL1, x0 - 0.1, lane_y - LANE / 2, x1 + 0.1, lane_y + LANE / 2)
    for x, net in zip(xs, nets):
        d.via1(x, via_y)
        climb = lanes[3] if net == "vcm" else lanes[2]
        d.wire(METAL2, [(x, via_y), (x, climb)], STUB)
        for index in {"vcm": (0, 3), "topp": (1,), "topn": (2,)}[net]:
            d.via1(x, lanes[index])
    pins = {"topp": (spans[1][0], lanes[1]), "topn": (spans[2][1], lanes[2])}

    # vcm up the axis on Metal4, stepping aside below the pair
    d.wire(METAL4, [(0.0, 16.8), (0.0, 60.0), (1.02, 60.0), (1.02, lanes[0])], 0.3)
    d.column(1.02, lanes[0], narrow=True)
    return {"pins": pins, "vcm_lane": lanes[0], "pair_x": xs[-1]}


# the two top-plate switches drawn as one interdigitated device
INTERDIGITATED = ("Xmain_p", "Xmain_n")


def variants_needed(blocks):
    found = []
    for block, devices in blocks.items():
        for name, (model, _, params) in devices.items():
            if model == "cap_cmim":
                found.append(cap_variant(params))
            elif not (block == "xtop" and name in INTERDIGITATED):
                found.append(mos_variant(model, params))
    return found


def extent(drawing, cells):
    """The drawing's box, leaving out the supply links that run into the ring."""
    shapes = [shape for shape in drawing.shapes if shape[1] > RING_X and shape[3] < -RING_X]
    x0 = min(shape[1] for shape in shapes)
    y0 = min(shape[2] for shape in shapes)
    x1 = max(shape[3] for shape in shapes)
    y1 = max(shape[4] for shape in shapes)
    for name, x, y, mirrored in drawing.references:
        if name not in cells:
            continue
        (cx0, cy0), (cx1, cy1) = cells[name].bounding_box()
        if mirrored:
            cx0, cx1 = -cx1, -cx0
        x0, y0, x1, y1 = min(x0, x + cx0), min(y0, y + cy0), max(x1, x + cx1), max(y1, y + cy1)
    return x0, y0, x1, y1


def build():
    subcircuits = parse_subcircuits(SCHEMATICS)
    blocks = flatten(subcircuits, "th_core")
    ports = subcircuits["th_core"]["ports"]
    _, pair_nets, pair_params = blocks["xtop"][INTERDIGITATED[0]]
    twin = blocks["xtop"][INTERDIGITATED[1]]
    if twin[2] != pair_params or twin[1][:2] != pair_nets[:2] or twin[1][3] != pair_nets[3]:
        raise SystemExit("the two top-plate switches must share their size, source, gate and bulk")
    paired = dict(pair_params, w=micron_text(2 * microns(pair_params["w"])), ng=str(2 * int(pair_params["ng"])))
    pair_variant = mos_variant("sg13_lv_nmos", paired)
    cells = generate_pcells(variants_needed(blocks) + [pair_variant])

    def devices_of(block):
        def device(name):
            model, nets, params = blocks[block][name]
            variant = cap_variant(params) if model == "cap_cmim" else mos_variant(model, params)
            return cells[variant.name], nets
        return device

    drawn = set()

    def tracked(block):
        inner = devices_of(block)

        def device(name):
            drawn.add((block, name))
            return inner(name)
        return device

    # left half, mirrored into the right one
    left = Drawing(cells)
    bootstrap_half(left, tracked("xbsp"))
    for name in blocks["xbsn"]:
        drawn.add(("xbsn", name))
    whole = Drawing(cells)
    for part in (left, left.mirrored()):
        whole.shapes += part.shapes
        whole.references += part.references
        whole.taps.update(part.taps)
    axis(whole, tracked("xhold"))
    top = top_switch(whole, tracked("xtop"), (cells[pair_variant.name], None))
    drawn |= {("xtop", name) for name in INTERDIGITATED}
    schematic = {(block, name) for block, devices in blocks.items() for name in devices}
    if schematic != drawn:
        raise SystemExit(f"devices drawn and in the schematic differ: {sorted(schematic ^ drawn)}")

    # substrate ring, its metal drawn apart
    x0, y0, x1, y1 = extent(whole, cells)
    if max(-x0, x1) > -RING_X + 0.3:
        raise SystemExit("the drawing reaches into the ring")
    x1 = -RING_X + 0.65
    x0, y0, y1 = -x1, y0 - 2.0, y1 + 2.0
    width, height = x1 - x0, y1 - y0
    across = round(width, 2)
    whole.tap("ptap1", x0, y0, width=across, height=1.0)
    whole.tap("ptap1", x0, y1 - 1.0, width=across, height=1.0)
    whole.tap("ptap1", x0, y0 + 1.5, width=1.0, height=round(height - 3.0, 2))
    whole.tap("ptap1", x1 - 1.0, y0 + 1.5, width=1.0, height=round(height - 3.0, 2))
    for box in ((x0, y0 + 0.5, x0 + 1.0, y1 - 0.5), (x1 - 1.0, y0 + 0.5, x1, y1 - 0.5)):
        whole.box(METAL1, box[0] + 0.08, box[1], box[2] - 0.08, box[3])
    cells.update(generate_pcells(list(whole.taps.values()), BUILD / "pcells" / "taps"))

    # ports, labelled on their metal
    labels = {"inp": (LABEL_METAL3, (-27.14, INP_Y)), "inn": (LABEL_METAL3, (-18.0, INN_Y)),
              "vcm": (LABEL_METAL1, (0.0, 16.8)), "phi1e": (LABEL_METAL3, (-28.2, 72.1)),
              "phi1": (LABEL_METAL3, (0.0, PHI1_Y)), "phi2": (LABEL_METAL1, (0.0, MAIN_TOP - 4.3)),
              "phi2b": (LABEL_METAL1, (0.0, 16.0)), "bp": (LABEL_METAL2, (-10.0, STRAP_Y)),
              "bn": (LABEL_METAL2, (10.0, STRAP_Y)), "topp": (LABEL_METAL1, top["pins"]["topp"]),
              "topn": (LABEL_METAL1, top["pins"]["topn"]), "vdd": (LABEL_METAL3, (-10.0, VDD_Y)),
              "vss": (LABEL_METAL1, (0.0, 0.3))}
    if set(labels) != set(ports):
        raise SystemExit(f"ports and labels differ: {sorted(set(labels) ^ set(ports))}")

    library = gdstk.Library("th_core", unit=1e-6, precision=1e-9)
    used = {}
    cell = gdstk.Cell("th_core")
    for name, x, y, mirrored in whole.references:
        if name not in used:
            used[name] = cells[name].copy(name)
            library.add(used[name])
        cell.add(gdstk.Reference(used[name], (x, y), rotation=math.pi if mirrored else 0, x_reflection=mirrored))
    for layer, sx0, sy0, sx1, sy1 in whole.shapes:
        cell.add(gdstk.rectangle((sx0, sy0), (sx1, sy1), layer=layer[0], datatype=layer[1]))
    for net in ports:
        layer, point = labels[net]
        cell.add(gdstk.Label(net, point, layer=layer[0], texttype=layer[1]))
    library.add(cell)
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / "th_core.gds"))
    print(f"th_core: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2, {len(whole.references)} pcell instances")


if __name__ == "__main__":
    build()
