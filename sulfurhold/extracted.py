"""Matching of the drawn blocks' extracted netlists: the core's couplings between its two halves,
and the two sampling capacitors."""

import argparse
import pathlib
import re
import sys

from sulfurhold.bound import FigureError, listed
from sulfurhold.netlist import NetlistError, parse

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f?)")
VALUE_KEYS = {"c", "cap", "value"}

# nets of th_core, instance nets flattened as xbsp_gate
PLATES = ["bp", "bn", "topp", "topn"]
PHASES = ["phi1", "phi1e", "phi2", "phi2b"]
INPUTS = ["inp"]
SWITCHES = ["xbsp", "xbsn", "xtop"]
BOOSTED = ["boost", "gate", "pass_gate", "link_gate", "bottom"]
LOGIC = ["phase_b", "delay", "delay1", "delay2", "delay3", "late", "late_b", "nor_mid", "nand_mid",
         "ground", "drain", "discharge", "link_release"]
MIRROR = {"bp": "bn", "topp": "topn", "inp": "inn", "xbsp": "xbsn"}
MIRROR.update({second: first for first, second in MIRROR.items()})

# the kit's cap_cmim at typical: area and fringe capacitance
MIM_AREA = 1.5e-15
MIM_FRINGE = 40e-18

# bounds
CAPACITOR_PCT = 0.1
AGGRESSOR_AF = 20.0
INPUT_AF = 50.0
TOTAL_PCT = 1.0
LOGIC_AF = 1000.0


def value_of(word):
    # a trailing unit other than farad is refused, where SPICE would ignore it, so that a
    # garbled value is never read as a number
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise NetlistError(f"unreadable value {word}")
    number, scale, _farad = match.groups()
    return float(number) * SCALES.get(scale, 1.0)


def capacitor(words):
    """(node, node, farads) of one capacitor line, split into lowercase words."""
    if len(words) < 4:
        raise NetlistError(f"capacitor without a value: {' '.join(words)}")
    value, multiplier = None, 1.0
    for word in words[3:]:
        key, equals, text = word.partition("=")
        if not equals and value is None:
            value = value_of(word)
        elif key in VALUE_KEYS and value is None:
            value = value_of(text)
        elif key == "m":
            multiplier = value_of(text)
        else:
            raise NetlistError(f"unparsed word {word} in {' '.join(words)}")
    if value is None:
        raise NetlistError(f"capacitor without a value: {' '.join(words)}")
    return words[1], words[2], value * multiplier


def flatten(subcircuits, name, prefix="", mapping=None, depth=0):
    """Every capacitor of a subcircuit and the set of nets that a capacitor or device touches,
    those of its instances included, on the subcircuit's nets."""
    if depth > 20:
        raise NetlistError("subcircuits nest too deep")
    mapping = mapping or {}
    _ports, lines = subcircuits[name]

    def net(node):
        return mapping.get(node, prefix + node)

    found, nets = [], set()
    for words in lines:
        if words[0].startswith("c"):
            first, second, farads = capacitor(words)
            found.append((net(first), net(second), farads))
            nets.update(found[-1][:2])
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                continue
            if nodes[-1] not in subcircuits:
                nets.update(net(node) for node in nodes[:-1])
                continue
            ports, _body = subcircuits[nodes[-1]]
            pins = nodes[:-1]
            if len(pins) != len(ports):
                raise NetlistError(f"{words[0]}: {len(pins)} pins for {nodes[-1]} of {len(ports)} ports")
            inner = {port: net(pin) for port, pin in zip(ports, pins)}
            below, below_nets = flatten(subcircuits, nodes[-1], f"{prefix}{words[0]}_", inner, depth + 1)
            found += below
            nets |= below_nets
    return found, nets


def read(paths, name):
    """Subcircuits of every file, refusing a missing file or a subcircuit that is defined twice."""
    subcircuits = {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        found, _top = parse([path.read_text(errors="replace")])
        for key in found:
            if key in subcircuits:
                raise NetlistError(f"{path}: .subckt {key} is defined twice")
        subcircuits.update(found)
    if name not in subcircuits:
        raise NetlistError(f"no .subckt {name} in {', '.join(map(str, paths))}")
    return subcircuits


class Couplings:
    def __init__(self, found, nets):
        if not found:
            raise NetlistError("no capacitor in the netlist")
        self.nets = nets
        self.pairs = {}
        self.totals = {}
        for first, second, farads in found:
            if first == second:
                continue
            key = frozenset((first, second))
            self.pairs[key] = self.pairs.get(key, 0.0) + farads
            for net in key:
                self.totals[net] = self.totals.get(net, 0.0) + farads

    def check(self, *names):
        for name in names:
            if name not in self.nets:
                raise NetlistError(f"net {name} is not in the netlist")

    def between(self, first, second):
        self.check(first, second)
        return self.pairs.get(frozenset((first, second)), 0.0)

    def total(self, name):
        self.check(name)
        return self.totals.get(name, 0.0)


def mirror(net):
    head, underscore, tail = net.partition("_")
    return MIRROR.get(head, head) + underscore + tail


def mismatch_pct(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def bounds(couplings):
    """(ratio to its bound, figures, bound) of every bound."""
    rows = []

    def pair(aggressor, victim, limit):
        first = couplings.between(aggressor, victim) * 1e18
        second = couplings.between(mirror(aggressor), mirror(victim)) * 1e18
        rows.append((abs(first - second) / limit,
                     f"C({aggressor},{victim}) {first:.1f} aF against "
                     f"C({mirror(aggressor)},{mirror(victim)}) {second:.1f} aF, "
                     f"difference {abs(first - second):.1f} aF", f"at most {limit:g} aF"))

    # each aggressor into the plates of its own side and of the other; a shared net is its own mirror
    aggressors = PHASES + [f"{switch}_{net}" for switch in ("xtop", "xbsp") for net in BOOSTED]
    for aggressor in aggressors + INPUTS:
        limit = INPUT_AF if aggressor in INPUTS else AGGRESSOR_AF
        victims = ["bp", "topp"] if mirror(aggressor) == aggressor else PLATES
        for victim in victims:
            pair(aggressor, victim, limit)

    for first, second in (("bp", "bn"), ("topp", "topn")):
        first_af, second_af = couplings.total(first) * 1e18, couplings.total(second) * 1e18
        if first_af + second_af <= 0:
            raise NetlistError(f"nets {first} and {second} have no capacitor")
        difference = mismatch_pct(first_af, second_af)
        rows.append((difference / TOTAL_PCT,
                     f"C({first}) {first_af:.1f} aF against C({second}) {second_af:.1f} aF, "
                     f"difference {difference:.3f} %", f"at most {TOTAL_PCT:g} %"))

    # logic nodes that a switch lacks are left out; each is shown with its largest coupling
    victims = PLATES + [f"{switch}_{net}" for switch in SWITCHES for net in BOOSTED]
    for node in [f"{switch}_{net}" for switch in SWITCHES for net in LOGIC]:
        if node in couplings.nets:
            worst = max(victims, key=lambda victim: couplings.between(node, victim))
            farads = couplings.between(node, worst) * 1e18
            rows.append((farads / LOGIC_AF, f"C({node},{worst}) {farads:.1f} aF",
                         f"at most {LOGIC_AF:g} aF"))

    return rows


def mim(words):
    """(plus, minus, farads) of an instance line of the kit's cap_cmim, None of another line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not words[0].startswith("x") or not nodes or nodes[-1] != "cap_cmim":
        return None
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 3 or set(params) != {"w", "l"}:
        raise NetlistError(f"unparsed cap_cmim line: {' '.join(words)}")
    width, length = value_of(params["w"]) * 1e6, value_of(params["l"]) * 1e6
    return nodes[0], nodes[1], MIM_AREA * width * length + MIM_FRINGE * 2 * (width + length)


def capacitor_bounds(subcircuits, name):
    """The two sampling capacitors, each its mim units and the wiring between its plates, within
    0.1 %; the plates' parasitics are printed beside them."""
    _ports, lines = subcircuits[name]
    units = [unit for unit in map(mim, lines) if unit]
    couplings = Couplings(*flatten(subcircuits, name))
    sides = {}
    for top, bottom in (("topp", "bp"), ("topn", "bn")):
        drawn = [farads for plus, minus, farads in units if {plus, minus} == {top, bottom}]
        if not drawn:
            raise NetlistError(f"no cap_cmim between {top} and {bottom}")
        sides[top] = sum(drawn) + couplings.between(top, bottom)
    difference = mismatch_pct(sides["topp"], sides["topn"])
    rows = [(difference / CAPACITOR_PCT,
             f"C(topp,bp) {sides['topp'] * 1e15:.3f} fF against C(topn,bn) {sides['topn'] * 1e15:.3f} fF, "
             f"difference {difference:.4f} %", f"at most {CAPACITOR_PCT:g} %")]
    notes = []
    for top, bottom in (("topp", "bp"), ("topn", "bn")):
        between = couplings.between(top, bottom)
        notes.append(f"{top} parasitic {(couplings.total(top) - between) * 1e15:.3f} fF, "
                     f"{bottom} parasitic {(couplings.total(bottom) - between) * 1e15:.3f} fF")
    return rows, notes


def core_bounds(subcircuits, name):
    return bounds(Couplings(*flatten(subcircuits, name))), []


BLOCKS = {"th_core": core_bounds, "sample_caps": capacitor_bounds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    parser.add_argument("--subckt", default="th_core", choices=sorted(BLOCKS))
    parser.add_argument("--pending", help="pending list that may hold the key of these bounds")
    parser.add_argument("--key", help="the key of these bounds in the pending list")
    args = parser.parse_args(argv)
    if (args.pending is None) != (args.key is None):
        parser.error("--pending and --key go together")
    try:
        subcircuits = read(args.netlists, args.subckt.lower())
        rows, notes = BLOCKS[args.subckt](subcircuits, args.subckt)
        open_item = args.key is not None and listed(args.pending, args.key)
    except (NetlistError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # the worst first, in proportion to its bound
    rows = sorted(rows, key=lambda row: -row[0])
    for ratio, figures, limit in rows:
        print(f"{'missed' if ratio > 1 else 'met':6}  {figures} ({limit})")
    for note in notes:
        print(f"{'note':6}  {note}")
    missed = sum(ratio > 1 for ratio, _figures, _limit in rows)
    _ratio, worst, limit = rows[0]
    if missed:
        print(f"match: {missed} of {len(rows)} bounds missed, worst {worst} ({limit})")
    else:
        print(f"match: all {len(rows)} bounds met, closest {worst} ({limit})")

    # a miss passes while the pending list holds its key, as in make budgets
    if open_item:
        print(f"{args.key} is {'open' if missed else 'met but still stands'} in {args.pending}")
        return 0 if missed else 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
