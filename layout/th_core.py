import dataclasses
import math

import gdstk

from kit import (ACTIV, BUILD, CONT, GATPOLY, LABEL_METAL3, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1,
                 TOPVIA1, VIA1, VIA2, VIA3, VIA4, cap_variant, flatten, generate_pcells, micron_text, microns, mos_variant,
                 parse_subcircuits,
                 tap_variant)

SCHEMATICS = ["cells/th_core.sp", "cells/bootstrap_switch.sp", "cells/top_switch.sp", "cells/hold_switch.sp"]

# routing grid
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.3
TRACK_GAP = 0.6
STRAP_DROP = 0.5
STRAP_WIDTH = 0.3
STUB_WIDTH = 0.2
STUB_LENGTH = 0.76
VIA = 0.19
ROW_GAP = 0.5
GROUP_GAP = 1.0
CAP_GAP = 2.0
WELL_MARGIN = 0.4
WELL_GAP = 2.0


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# placed items

@dataclasses.dataclass
class Item:
    kind: str                      # n, p, ntap, ptap, cap, gap
    x0: float
    x1: float
    top: float
    cell: str = None
    shapes: list = dataclasses.field(default_factory=list)    # (layer, x0, y0, x1, y1)
    terminals: list = dataclasses.field(default_factory=list)  # (net, x, y)
    well: str = None
    tall: bool = False
    offset: float = 0.0
    base: float = 0.0
    mirrored: bool = False
    parts: list = dataclasses.field(default_factory=list)     # (cell, x, y) placed beside the main cell

    def moved(self, dx):
        return dataclasses.replace(
            self, x0=self.x0 + dx, x1=self.x1 + dx, offset=self.offset + dx,
            shapes=[(layer, x0 + dx, y0, x1 + dx, y1) for layer, x0, y0, x1, y1 in self.shapes],
            terminals=[(net, x + dx, y) for net, x, y in self.terminals])

    def raised(self, dy):
        return dataclasses.replace(
            self, top=self.top + dy, base=self.base + dy,
            shapes=[(layer, x0, y0 + dy, x1, y1 + dy) for layer, x0, y0, x1, y1 in self.shapes],
            terminals=[(net, x, y + dy) for net, x, y in self.terminals])

    def reflected(self, rename):
        return dataclasses.replace(
            self, x0=-self.x1, x1=-self.x0, offset=-self.offset, mirrored=not self.mirrored,
            shapes=[(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in self.shapes],
            terminals=[(rename(net), -x, y) for net, x, y in self.terminals],
            well=rename(self.well) if self.well else None)


def via_pad(x, y, lower, via, upper, lower_half=0.145, upper_half=0.145):
    return [(lower, x - lower_half, y - lower_half, x + lower_half, y + lower_half),
            (via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2),
            (upper, x - upper_half, y - upper_half, x + upper_half, y + upper_half)]


def mos_item(cell, nets, strapped=False):
    """A transistor with a via on top of each source and drain strip and its gate contacted beside it.

    Strapped, the drain strips are joined by Metal1 below the device and the source strips by Metal2
    across their vias, each with one stub, so the two nets share no comb of stubs."""
    (active,) = [box for box in boxes(cell, ACTIV) if box[2] - box[0] > 0.31 or box[3] - box[1] > 0.31]
    strips = [box for box in boxes(cell, METAL1) if abs(box[3] - box[1] - (active[3] - active[1])) < 1e-3]
    fingers = boxes(cell, GATPOLY)
    height = active[3]
    drain, gate, source, bulk = nets
    shapes, terminals = [], []
    via_y = max(height - 0.155, 0.155)
    centres = [(strip[0] + strip[2]) / 2 for strip in strips]
    if strapped:
        if len(strips) < 3 or len(strips) % 2 == 0:
            raise SystemExit(f"{cell.name}: a strapped device needs drain strips at both ends")
        for strip in strips[::2]:
            shapes.append((METAL1, strip[0], -STRAP_DROP, strip[2], active[1]))
        shapes.append((METAL1, strips[0][0], -STRAP_DROP - STRAP_WIDTH, strips[-1][2], -STRAP_DROP))
        shapes += via_pad(centres[0], via_y, METAL1, VIA1, METAL2, lower_half=0.155)
        terminals.append((drain, centres[0], via_y))
        for x in centres[1::2]:
            shapes += via_pad(x, via_y, METAL1, VIA1, METAL2, lower_half=0.155)
        shapes.append((METAL2, centres[1] - 0.145, via_y - 0.145, centres[-2] + 0.145, via_y + 0.145))
        middle = len(centres) // 2
        terminals.append((source, centres[middle if middle % 2 else middle + 1], via_y))
    else:
        for index, x in enumerate(centres):
            shapes += via_pad(x, via_y, METAL1, VIA1, METAL2, lower_half=0.155)
            terminals.append((drain if index % 2 == 0 else source, x, via_y))
    pad_x, pad_y = active[2] + 0.35, height + 0.3
    shapes.append((GATPOLY, fingers[0][0], height + 0.15, pad_x + 0.15, height + 0.45))
    top = height + 0.45
    shapes.append((CONT, pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08))
    shapes += via_pad(pad_x, pad_y, METAL1, VIA1, METAL2, lower_half=0.155)
    terminals.append((gate, pad_x, pad_y))
    (x0, _), (x1, _) = cell.bounding_box()
    kind = "p" if cell.name.startswith("pmos") else "n"
    return Item(kind, x0, max(x1, pad_x + 0.155), top, cell=cell.name, shapes=shapes, terminals=terminals,
                well=bulk if kind == "p" else None)


def stack(x, y, top_layer):
    """Vias from top_layer (Metal5 or Metal3) down to a Metal2 stub start."""
    layers = [METAL5, VIA4, METAL4, VIA3, METAL3, VIA2]
    start = layers.index(top_layer)
    shapes = []
    for metal, via in zip(layers[start::2], layers[start + 1::2]):
        shapes.append((metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19))
        shapes.append((via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    return shapes


def cap_item(cell, nets):
    """A cap_cmim with its top plate led out on TopMetal1 to a Metal5 island, both plates dropped to Metal2."""
    plus, minus = nets
    (mim,) = boxes(cell, (36, 0))
    (plate,) = boxes(cell, TOPMETAL1)
    width, length = mim[2], mim[3]
    low = plate[1]
    island = (width + 1.2, low, width + 2.84, low + 1.64)
    shapes = [(TOPMETAL1, plate[2] - 1.0, low, island[2], low + 1.64), (METAL5, *island)]
    middle_x, middle_y = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    shapes.append((TOPVIA1, middle_x - 0.21, middle_y - 0.21, middle_x + 0.21, middle_y + 0.21))
    plus_x, plus_y = island[2] - 0.3, low + 0.3
    minus_x, minus_y = width + 0.3, low + 2.4
    shapes += stack(plus_x, plus_y, METAL5) + stack(minus_x, minus_y, METAL5)
    terminals = [(plus, plus_x, plus_y), (minus, minus_x, minus_y)]
    return Item("cap", -0.6, island[2], length + 0.6, cell=cell.name, shapes=shapes, terminals=terminals)


def tap_item(cell, kind, net):
    (active,) = boxes(cell, ACTIV)
    x, y = (active[0] + active[2]) / 2, (active[1] + active[3]) / 2
    (x0, _), (x1, y1) = cell.bounding_box()
    return Item(kind, x0, x1, y1, cell=cell.name, shapes=via_pad(x, y, METAL1, VIA1, METAL2),
                terminals=[(net, x, y)], well=net if kind == "ntap" else None)


def gap_item(width):
    return Item("gap", 0.0, width, 0.0)


def spacing(left, right):
    kinds = (left.kind, right.kind)
    if kinds == ("cap", "cap"):
        return CAP_GAP
    if "gap" in kinds or "cap" in kinds:
        return 1.0
    if "centre" in kinds:
        return GROUP_GAP
    wells = [item.well for item in (left, right) if item.kind in ("p", "ntap")]
    if len(wells) == 2:
        return ROW_GAP if wells[0] == wells[1] else 2 * WELL_MARGIN + WELL_GAP
    if len(wells) == 1:
        return WELL_MARGIN + GROUP_GAP
    return ROW_GAP


def place_leftward(items, right_edge):
    """Items listed outer first, placed from right_edge towards -x."""
    placed, edge, previous = [], right_edge, None
    for item in reversed(items):
        if previous is not None:
            edge -= spacing(item, previous)
        moved = item.moved(edge - item.x1)
        placed.append(moved)
        edge, previous = moved.x0, item
    return list(reversed(placed))


def place_rightward(items, left_edge):
    placed, edge, previous = [], left_edge, None
    for item in items:
        if previous is not None:
            edge += spacing(previous, item)
        moved = item.moved(edge - item.x0)
        placed.append(moved)
        edge, previous = moved.x1, item
    return placed


def wells(items):
    """One NWell over each run of PMOS and ntaps on the same bulk net."""
    runs, current = [], []
    for item in sorted(items, key=lambda item: item.x0):
        if item.kind in ("p", "ntap") and current and current[-1].well == item.well:
            current.append(item)
            continue
        if current:
            runs.append(current)
        current = [item] if item.kind in ("p", "ntap") else []
    if current:
        runs.append(current)
    shapes = []
    for run in runs:
        if not any(item.kind == "ntap" for item in run):
            raise SystemExit(f"the well of {run[0].well} has no tap")
        x0 = min(item.x0 for item in run) - WELL_MARGIN
        x1 = max(item.x1 for item in run) + WELL_MARGIN
        top = max(item.top for item in run) + WELL_MARGIN
        shapes.append((NWELL, x0, run[0].base - 0.31 - WELL_MARGIN, x1, top))
    return shapes


# channels

@dataclasses.dataclass
class Channel:
    tracks: dict        # net: (y, x0, x1)

    def y(self, net):
        return self.tracks[net][0]

    @property
    def top(self):
        return max(y for y, _, _ in self.tracks.values())


def left_edge(intervals):
    """Pack (net, x0, x1) onto the fewest tracks; returns {net: index}."""
    ends, chosen = [], {}
    for net, x0, x1 in sorted(intervals, key=lambda interval: interval[1]):
        for index, end in enumerate(ends):
            if end + TRACK_GAP + TRACK_WIDTH < x0:
                ends[index] = x1
                chosen[net] = index
                break
        else:
            ends.append(x1)
            chosen[net] = len(ends) - 1
    return chosen


def spans(points):
    found = {}
    for net, x in points:
        x0, x1 = found.get(net, (x, x))
        found[net] = (min(x0, x), max(x1, x))
    return found


def low_track(net, span, heights, placed, obstacles, ceiling):
    """The lowest free height at or above the median of the net's terminals."""
    heights = sorted(heights)
    y = max(heights[len(heights) // 2], 1.0)
    reach = TRACK_WIDTH / 2 + 0.145 + 0.21
    for _ in range(400):
        blocked = [other for other, (other_y, x0, x1) in placed.items()
                   if x0 - reach < span[1] and span[0] < x1 + reach and abs(other_y - y) < TRACK_PITCH]
        blocked += [other for other, x, pad_y in obstacles if other != net and span[0] - reach < x < span[1] + reach
                    and abs(pad_y - y) < 0.19 + 0.21 + TRACK_WIDTH / 2]
        if not blocked:
            break
        y += 0.05
    else:
        raise SystemExit(f"no room for the low track of {net}")
    if y > ceiling:
        raise SystemExit(f"the low track of {net} would enter the channel")
    return round(y, 3)


def assign_tracks(terminals, anchors, base, top_nets=(), low_nets=(), obstacles=(), mirror=None):
    """Tracks for the terminals (net, x, y) and anchors (net, x) of a band.

    Low nets run over the row near their own terminals, the others in the channel from base up,
    top_nets last. With mirror, nets right of the axis copy their left twins."""
    found = spans([(net, x) for net, x, _ in terminals] + list(anchors))
    if mirror:
        left = {net: span for net, span in found.items() if span[1] < 0}
        crossing = {net: span for net, span in found.items() if span[0] < 0 < span[1]}
        # each input reaches its own main switch and the other side's dummy, so the pair crosses together
        crossed_pairs = {net for net in crossing if mirror(net) != net and mirror(net) in crossing}
        for net, (x0, x1) in crossing.items():
            twin = crossing.get(mirror(net))
            if net in crossed_pairs and abs(x0 + twin[1]) < 1e-6 and abs(x1 + twin[0]) < 1e-6:
                continue
            if mirror(net) != net or abs(x0 + x1) > 1e-6:
                raise SystemExit(f"net {net} crosses the axis but is not its own mirror")
        chosen = {**left, **crossing}
    else:
        chosen, crossed_pairs = found, set()
    tracks = {}
    for net in low_nets:
        heights = [y for other, _, y in terminals if other == net]
        tracks[net] = (low_track(net, found[net], heights, tracks, obstacles, base - TRACK_PITCH), *found[net])
    packed = left_edge([(net, x0, x1) for net, (x0, x1) in chosen.items() if net not in top_nets + tuple(low_nets)])
    count = max(packed.values(), default=-1) + 1
    for index, net in enumerate(top_nets):
        packed[net] = count + index
    # a free track either side of each quiet track
    quiet = {packed[net] for net in QUIET if net in packed}
    for net, index in packed.items():
        position = index + sum((index >= other) + (index > other) for other in quiet)
        tracks[net] = (base + position * TRACK_PITCH, *found[net])
    if mirror:
        for net, (y, x0, x1) in list(tracks.items()):
            if mirror(net) != net and net not in crossed_pairs:
                tracks[mirror(net)] = (y, -x1, -x0)
    missing = set(found) - set(tracks)
    if missing:
        raise SystemExit(f"no track for {sorted(missing)}")
    return Channel(tracks)


def channel_shapes(channel, terminals, anchors=()):
    """Metal3 tracks, Metal2 stubs from each terminal to its track, and Via2 where they meet."""
    shapes = []
    for net, (y, x0, x1) in channel.tracks.items():
        shapes.append((METAL3, x0 - 0.145, y - TRACK_WIDTH / 2, x1 + 0.145, y + TRACK_WIDTH / 2))
    for net, x, y in terminals:
        track = channel.y(net)
        low, high = min(y, track) - 0.145, max(y, track) + 0.145
        short = max(0.0, STUB_LENGTH - (high - low)) / 2
        shapes.append((METAL2, x - STUB_WIDTH / 2, low - short, x + STUB_WIDTH / 2, high + short))
        shapes.append((VIA2, x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2))
    for net, x in anchors:
        track = channel.y(net)
        shapes.append((VIA2, x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2))
    return shapes


def riser(x, y0, y1):
    return (METAL2, x - STUB_WIDTH / 2, y0 - 0.145, x + STUB_WIDTH / 2, y1 + 0.145)


def check_columns(terminals, columns):
    """Risers must keep clear of every stub."""
    for net, x, _ in terminals:
        for column_net, column_x in columns:
            if abs(x - column_x) < STUB_WIDTH + 0.21:
                raise SystemExit(f"the stub of {net} at x={x:.3f} meets the riser of {column_net}")


# floorplan

class Floorplan:
    def __init__(self, blocks, cells):
        self.blocks = blocks
        self.cells = cells

    def device(self, block, name):
        model, nets, params = self.blocks[block][name]
        if model == "cap_cmim":
            return cap_item(self.cells[cap_variant(params).name], nets)
        return mos_item(self.cells[mos_variant(model, params).name], nets, strapped=name in STRAPPED)

    def tap(self, pcell, net):
        return tap_item(self.cells[tap_variant(pcell, 1, 1).name], pcell[:4], net)


# the two top-plate switches drawn as one interdigitated device
INTERDIGITATED = ("Xmain_p", "Xmain_n")

# input and bottom plate of the main switch, kept apart so that an input step reaches a floating plate only weakly
STRAPPED = ("Xmain", "Xdummy")

# nodes that their channel neighbours kicked past a rail (late_b between the pass gate and the boost
# capacitor's bottom, phase_b between the ground and delay2 nodes, the top switch's pass gate between
# its phase_b and late_b)
QUIET = ("xbsp/late_b", "xbsp/phase_b", "xtop/pass_gate")

# boosted nodes, routed low over their own devices to keep their stubs short
BOOSTED = {block: (f"{block}/boost", f"{block}/gate") for block in ("xbsp", "xtop")}

SWITCH_FRONT = ["Xground", "Xlink", "Xlink_cascode", "Xlink_release", "Xpass_on", "Xpass_start"]
SWITCH_LOGIC_P = ["Xdischarge_hold", "Xlink_hold", "Xpass_off", "Xpass_hold", "Xinv_p", "Xdelay_p", "Xdelay1_p", "Xdelay2_p", "Xdelay3_p",
                  "Xnor_pa", "Xnor_pb", "Xlate_p", "Xdrain_p", "Xdrain_pa", "Xdrain_pb", "Xnand_pa", "Xnand_pb"]
SWITCH_LOGIC_N = ["Xdischarge_park", "Xlink_park", "Xinv_n", "Xdelay_n", "Xdelay1_n", "Xdelay2_n", "Xdelay3_n", "Xnor_na", "Xnor_nb",
                  "Xlate_n", "Xdrain_n", "Xdrain_na", "Xdrain_nb", "Xnand_na", "Xnand_nb"]
SWITCH_LOADS = ["Xdelay_load", "Xdelay1_load", "Xphase_b_load", "Xdelay3_load", "Xlate_load", "Xlate_b_load", "Xdrain_load", "Xpass_gate_load", "Xnor_mid_load", "Xground_load"]


def variants_needed(blocks):
    found = [tap_variant("ptap1", 1, 1), tap_variant("ntap1", 1, 1)]
    for block, devices in blocks.items():
        for name, (model, nets, params) in devices.items():
            if model == "cap_cmim":
                found.append(cap_variant(params))
            elif name not in INTERDIGITATED or block != "xtop":
                found.append(mos_variant(model, params))
    return found


def present(blocks, block, names):
    """The two switches differ in their turn-off logic."""
    return [name for name in names if name in blocks[block]]


def drawn_devices(blocks):
    """Every schematic device must be placed by one of the row lists below."""
    listed = {("xtop", name) for name in INTERDIGITATED}
    for block in ("xbsp", "xbsn", "xtop"):
        listed |= {(block, name) for name in ["Xboost", "Xlink_feed", "Xcharge", "Xpass", "Xcascode", "Xdischarge"]
                   + present(blocks, block, SWITCH_FRONT + SWITCH_LOGIC_P + SWITCH_LOGIC_N + SWITCH_LOADS)}
    listed |= {(block, name) for block in ("xbsp", "xbsn") for name in ("Xmain", "Xdummy")}
    listed |= {("xhold", name) for name in ("xns", "xnp", "xnn", "xps", "xpp", "xpn")}
    schematic = {(block, name) for block, devices in blocks.items() for name in devices}
    if schematic != listed:
        raise SystemExit(f"devices drawn and in the schematic differ: {sorted(schematic ^ listed)}")


def bootstrap_row(plan, block):
    """The bootstrap switch left of the axis, outer end first."""
    device = lambda name: plan.device(block, name)
    boost = f"{block}/boost"
    items = [dataclasses.replace(device("Xboost"), tall=True), plan.tap("ptap1", "vss"),
             plan.tap("ntap1", boost), device("Xlink_feed"), device("Xcharge"), device("Xpass"),
             device("Xdummy"), device("Xmain"), device("Xcascode"), device("Xdischarge")]
    items += [device(name) for name in SWITCH_FRONT] + [plan.tap("ptap1", "vss")]
    logic_p, logic_n, loads = (present(plan.blocks, block, names)
                               for names in (SWITCH_LOGIC_P, SWITCH_LOGIC_N, SWITCH_LOADS))
    items += [plan.tap("ntap1", "vdd")] + [device(name) for name in logic_p] + [plan.tap("ntap1", "vdd")]
    items += [device(name) for name in logic_n] + [plan.tap("ptap1", "vss")] + [device(name) for name in loads]
    return items


def hold_row(plan):
    """The vcm ties of the hold switch left of the axis, outer end first."""
    return [plan.tap("ntap1", "vdd"), plan.device("xhold", "xpp"), plan.tap("ptap1", "vss"),
            plan.device("xhold", "xnp")]


def hold_centre(plan):
    """The bottom-plate short on the axis: xns below, xps above in its own well.

    Each is one finger centred on the axis, so it is its own mirror. The xns strips are led out
    sideways on Metal1 and its gate is contacted at both ends of a bar below it, so that its stubs
    climb past xps."""
    cells, blocks = plan.cells, plan.blocks
    low_model, (low_drain, low_gate, low_source, _), low_params = blocks["xhold"]["xns"]
    high_model, (high_drain, high_gate, high_source, high_bulk), high_params = blocks["xhold"]["xps"]
    low = cells[mos_variant(low_model, low_params).name]
    high = cells[mos_variant(high_model, high_params).name]
    shapes, terminals, references = [], [], []
    lead_x, low_gate_x, high_gate_x, tap_x = 1.5, 2.0, 0.95, 2.9

    (active,) = [box for box in boxes(low, ACTIV) if box[3] - box[1] > 0.31]
    (strip_left, strip_right) = [box for box in boxes(low, METAL1) if abs(box[3] - active[3]) < 1e-3]
    offset = -(active[0] + active[2]) / 2
    height = active[3]
    references.append((low.name, offset, 0.0))
    shapes.append((GATPOLY, -low_gate_x - 0.15, -0.6, low_gate_x + 0.15, -0.15))
    for sign, strip, net in ((-1, strip_left, low_drain), (1, strip_right, low_source)):
        inner, outer = sorted((strip[0] + offset, strip[2] + offset), key=abs)
        x0, x1 = sorted((inner, sign * (lead_x + 0.145)))
        shapes.append((METAL1, x0, height - 0.29, x1, height))
        shapes += via_pad(sign * lead_x, height - 0.145, METAL1, VIA1, METAL2)
        terminals.append((net, sign * lead_x, height - 0.145))
        x = sign * low_gate_x
        shapes.append((CONT, x - 0.08, -0.455, x + 0.08, -0.295))
        shapes += via_pad(x, -0.375, METAL1, VIA1, METAL2, lower_half=0.155)
        terminals.append((low_gate, x, -0.375))

    (active,) = [box for box in boxes(high, ACTIV) if box[3] - box[1] > 0.31]
    strips = [box for box in boxes(high, METAL1) if abs(box[3] - box[1] - active[3]) < 1e-3]
    (x_left, _, x_right, _) = active
    offset = -(x_left + x_right) / 2
    base = height + 1.3
    top = base + active[3]
    references.append((high.name, offset, base))
    shapes.append((GATPOLY, -high_gate_x - 0.15, top + 0.15, high_gate_x + 0.15, top + 0.45))
    for strip, net in zip(sorted(strips), (high_drain, high_source)):
        x = (strip[0] + strip[2]) / 2 + offset
        shapes += via_pad(x, top - 0.145, METAL1, VIA1, METAL2)
        terminals.append((net, x, top - 0.145))
    tap = cells[tap_variant("ntap1", 1, 1).name]
    for sign in (-1, 1):
        x = sign * high_gate_x
        shapes.append((CONT, x - 0.08, top + 0.22, x + 0.08, top + 0.38))
        shapes += via_pad(x, top + 0.3, METAL1, VIA1, METAL2, lower_half=0.155)
        terminals.append((high_gate, x, top + 0.3))
        references.append((tap.name, sign * tap_x - 0.5, base))
        shapes += via_pad(sign * tap_x, base + 0.5, METAL1, VIA1, METAL2)
        terminals.append((high_bulk, sign * tap_x, base + 0.5))
    reach = tap_x + 0.74 + WELL_MARGIN
    shapes.append((NWELL, -reach, base - 0.31 - WELL_MARGIN, reach, top + 0.45 + WELL_MARGIN))
    return Item("centre", -reach, reach, top + 0.45, shapes=shapes, terminals=terminals, parts=references)


def top_rows(plan):
    """The top switch helpers: left of its gate riser, outer end first, and right of it, inner end first."""
    device = lambda name: plan.device("xtop", name)
    left = [dataclasses.replace(device("Xboost"), tall=True), plan.tap("ptap1", "vss")]
    left += [device(name) for name in present(plan.blocks, "xtop", SWITCH_FRONT)] + [plan.tap("ptap1", "vss")]
    left += [plan.tap("ntap1", "xtop/boost"), device("Xlink_feed"), device("Xpass"), device("Xcharge")]
    right = [device("Xcascode"), device("Xdischarge"), plan.tap("ptap1", "vss"), plan.tap("ntap1", "vdd")]
    right += [device(name) for name in present(plan.blocks, "xtop", SWITCH_LOGIC_P)] + [plan.tap("ntap1", "vdd")]
    right += [device(name) for name in present(plan.blocks, "xtop", SWITCH_LOGIC_N)] + [plan.tap("ptap1", "vss")]
    right += [device(name) for name in present(plan.blocks, "xtop", SWITCH_LOADS)]
    return left, right


def mirror_net(net):
    pairs = {"inp": "inn", "bp": "bn", "topp": "topn"}
    pairs.update({value: key for key, value in pairs.items()})
    if net in pairs:
        return pairs[net]
    if net.startswith("xbsp/"):
        return "xbsn/" + net[5:]
    if net.startswith("xbsn/"):
        return "xbsp/" + net[5:]
    return net


def top_plate_switches(cell, base):
    """Strips vcm, topp, vcm, topn, ... so that the mirror about x = 0 swaps topp and topn.

    Both drains climb to the upper of their two tracks, so each crosses the other's track once per
    strip and the pair stays balanced although the tracks cannot be mirrors."""
    (active,) = [box for box in boxes(cell, ACTIV) if box[2] - box[0] > 0.31]
    strips = [box for box in boxes(cell, METAL1) if abs(box[3] - box[1] - (active[3] - active[1])) < 1e-3]
    fingers = boxes(cell, GATPOLY)
    if len(strips) % 4 != 1:
        raise SystemExit("the interdigitated switch needs a multiple of four fingers")
    offset = -(active[0] + active[2]) / 2
    height = active[3]
    xs = [(strip[0] + strip[2]) / 2 + offset for strip in strips]
    nets = [("vcm", "topp", "vcm", "topn")[index % 4] for index in range(len(strips))]
    shapes = []

    # gate bar below the fingers, contacted on the axis
    shapes.append((GATPOLY, fingers[0][0] + offset, base - 0.6, fingers[-1][2] + offset, base - 0.15))
    shapes.append((CONT, -0.08, base - 0.53, 0.08, base - 0.37))
    shapes += via_pad(0.0, base - 0.45, METAL1, VIA1, METAL2, lower_half=0.155)

    # tracks from the bottom: vcm, topp, topn, vcm
    via_y = base + height - 0.145
    track_y = [base + height + 0.9 + index * TRACK_PITCH for index in range(4)]
    reach = 2.0
    spans_x = [(xs[0], xs[-1]), (xs[0] - reach, max(x for x, net in zip(xs, nets) if net == "topp")),
               (min(x for x, net in zip(xs, nets) if net == "topn"), xs[-1] + reach), (xs[0], xs[-1])]
    for y, (x0, x1) in zip(track_y, spans_x):
        shapes.append((METAL3, x0 - 0.145, y - TRACK_WIDTH / 2, x1 + 0.145, y + TRACK_WIDTH / 2))
    for x, net in zip(xs, nets):
        shapes += via_pad(x, via_y, METAL1, VIA1, METAL2)
        climb = track_y[3] if net == "vcm" else track_y[2]
        shapes.append((METAL2, x - STUB_WIDTH / 2, via_y - 0.145, x + STUB_WIDTH / 2, climb + 0.145))
        for index in {"vcm": (0, 3), "topp": (1,), "topn": (2,)}[net]:
            y = track_y[index]
            shapes.append((VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    pins = {"topp": (spans_x[1][0], track_y[1]), "topn": (spans_x[2][1], track_y[2])}
    return shapes, offset, track_y, pins, xs[-1]


def extent_of(shapes, references, cells):
    x0 = min(shape[1] for shape in shapes)
    y0 = min(shape[2] for shape in shapes)
    x1 = max(shape[3] for shape in shapes)
    y1 = max(shape[4] for shape in shapes)
    for name, x, y, mirrored in references:
        (cx0, cy0), (cx1, cy1) = cells[name].bounding_box()
        if mirrored:
            cx0, cx1 = -cx1, -cx0
        x0, y0, x1, y1 = min(x0, x + cx0), min(y0, y + cy0), max(x1, x + cx1), max(y1, y + cy1)
    return x0, y0, x1, y1


def build():
    subcircuits = parse_subcircuits(SCHEMATICS)
    blocks = flatten(subcircuits, "th_core")
    drawn_devices(blocks)
    ports = subcircuits["th_core"]["ports"]
    _, pair_nets, pair_params = blocks["xtop"][INTERDIGITATED[0]]
    twin = blocks["xtop"][INTERDIGITATED[1]]
    if twin[2] != pair_params or twin[1][:2] != pair_nets[:2] or twin[1][3] != pair_nets[3]:
        raise SystemExit("the two top-plate switches must share their size, source, gate and bulk")
    paired = dict(pair_params, w=micron_text(2 * microns(pair_params["w"])), ng=str(2 * int(pair_params["ng"])))
    cells = generate_pcells(variants_needed(blocks) + [mos_variant("sg13_lv_nmos", paired)])
    plan = Floorplan(blocks, cells)
    shapes = []

    # band a: bootstrap switches and hold switch, mirrored about x = 0
    centre = hold_centre(plan)
    hold = place_leftward(hold_row(plan), centre.x0 - ROW_GAP)
    riser_gap = place_leftward([gap_item(2.6)], hold[0].x0 - spacing(gap_item(0), hold[0]))
    switch = place_leftward(bootstrap_row(plan, "xbsp"), riser_gap[0].x0 - 1.0)
    left = switch + riser_gap + hold
    band_a = left + [centre] + [item.reflected(mirror_net) for item in left]
    gap_x = riser_gap[0].x0
    risers = [("vdd", gap_x + 0.7), ("vss", gap_x + 1.3), ("vcm", gap_x + 1.9)]
    risers += [(net, -x) for net, x in risers]

    terminals_a = [terminal for item in band_a for terminal in item.terminals]
    obstacles_a = [terminal for item in band_a if item.kind == "cap" for terminal in item.terminals]
    channel_a = assign_tracks(terminals_a, risers, max(item.top for item in band_a if not item.tall) + 0.8,
                              top_nets=("vdd", "vss", "vcm"), low_nets=BOOSTED["xbsp"], obstacles=obstacles_a,
                              mirror=mirror_net)
    check_columns(terminals_a, risers)
    shapes += wells(band_a) + channel_shapes(channel_a, terminals_a, risers)

    # band b: top switch helpers either side of the column that carries risers
    keepout = max(abs(x) for _, x in risers) + 0.8
    band_b_base = channel_a.top + 2.0
    helpers_left, helpers_right = top_rows(plan)
    band_b = [item.raised(band_b_base) for item in
              place_leftward(helpers_left, -keepout) + place_rightward(helpers_right, keepout)]
    terminals_b = [terminal for item in band_b for terminal in item.terminals]
    anchors_b = risers + [("xtop/gate", 0.0)]
    obstacles_b = [terminal for item in band_b if item.kind == "cap" for terminal in item.terminals]
    channel_b = assign_tracks(terminals_b, anchors_b, max(item.top for item in band_b if not item.tall) + 0.8,
                              low_nets=BOOSTED["xtop"], obstacles=obstacles_b)
    check_columns(terminals_b, anchors_b)
    shapes += wells(band_b) + channel_shapes(channel_b, terminals_b, anchors_b)
    for net, x in risers:
        if net != "vcm":
            shapes.append(riser(x, channel_a.y(net), channel_b.y(net)))

    # band c: the two top-plate switches on their shared gate
    band_c_base = channel_b.top + 2.0
    pair_cell = cells[mos_variant("sg13_lv_nmos", paired).name]
    pair_shapes, pair_offset, track_y, pins, half_width = top_plate_switches(pair_cell, band_c_base)
    shapes += pair_shapes
    shapes.append(riser(0.0, channel_b.y("xtop/gate"), band_c_base - 0.45))
    for net, x in risers:
        if net == "vcm":
            shapes.append(riser(x, channel_a.y("vcm"), track_y[3]))
            shapes.append((VIA2, x - VIA / 2, track_y[3] - VIA / 2, x + VIA / 2, track_y[3] + VIA / 2))
    # both vcm tracks reach the risers, so that topp and topn see the same neighbours
    reach = max(abs(x) for net, x in risers if net == "vcm")
    for y in (track_y[0], track_y[3]):
        shapes.append((METAL3, -reach - 0.145, y - TRACK_WIDTH / 2, reach + 0.145, y + TRACK_WIDTH / 2))
    tie = tap_variant("ptap1", 1, 1).name
    tie_x = [half_width + 3.0, -half_width - 4.0]

    references = [(item.cell, item.offset, item.base, item.mirrored) for item in band_a + band_b if item.cell]
    references += [(cell, x, y, False) for item in band_a for cell, x, y in item.parts]
    references.append((pair_cell.name, pair_offset, band_c_base, False))
    references += [(tie, x, band_c_base, False) for x in tie_x]
    for item in band_a + band_b:
        shapes += item.shapes

    # substrate ring in two mirrored halves, each holding the ties of its own side
    x0, y0, x1, y1 = extent_of(shapes, references, cells)
    x1 = max(-x0, x1) + 2.0
    x0, y0, y1 = -x1, y0 - 2.0, y1 + 2.0
    width, height = round(x1 - x0, 2), round(y1 - y0, 2)
    across, along = tap_variant("ptap1", round(x1 - 0.25, 2), 1), tap_variant("ptap1", 1, round(height - 3.0, 2))
    cells.update(generate_pcells([across, along]))
    references += [(across.name, x0, y0, False), (across.name, x0, y1 - 1.0, False),
                   (across.name, 0.25, y0, False), (across.name, 0.25, y1 - 1.0, False),
                   (along.name, x0, y0 + 1.5, False), (along.name, x1 - 1.0, y0 + 1.5, False)]
    for box in ((x0, y0, x1, y0 + 1.0), (x0, y1 - 1.0, x1, y1), (x0, y0, x0 + 1.0, y1), (x1 - 1.0, y0, x1, y1)):
        shapes.append((METAL1, box[0] + 0.08, box[1] + 0.08, box[2] - 0.08, box[3] - 0.08))

    # row ties of band a down to the ring, those of band c up to it
    for item in band_a:
        if item.kind == "ptap":
            shapes.append((METAL1, item.x0 + 0.2, y0 + 0.5, item.x1 - 0.2, item.base + 0.5))
    for x in tie_x:
        shapes.append((METAL1, x + 0.2, band_c_base + 0.5, x + 0.8, y1 - 0.5))

    # ports, labelled on their tracks
    labels = dict(pins)
    for net in ports:
        if net in labels:
            continue
        channel = channel_a if net in channel_a.tracks else channel_b
        if net not in channel.tracks:
            raise SystemExit(f"the port {net} has no track")
        _, start, end = channel.tracks[net]
        labels[net] = (start if start < 0 else end, channel.y(net))

    library = gdstk.Library("th_core", unit=1e-6, precision=1e-9)
    used = {}
    top = gdstk.Cell("th_core")
    for name, x, y, mirrored in references:
        if name not in used:
            used[name] = cells[name].copy(name)
            library.add(used[name])
        top.add(gdstk.Reference(used[name], (x, y), rotation=math.pi if mirrored else 0, x_reflection=mirrored))
    for layer, sx0, sy0, sx1, sy1 in shapes:
        top.add(gdstk.rectangle((sx0, sy0), (sx1, sy1), layer=layer[0], datatype=layer[1]))
    for net in ports:
        top.add(gdstk.Label(net, labels[net], layer=LABEL_METAL3[0], texttype=LABEL_METAL3[1]))
    library.add(top)
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / "th_core.gds"))
    print(f"th_core: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2, {len(references)} pcell instances")


if __name__ == "__main__":
    build()
