"""Extracted capacitance of named nets, and the mismatch within pairs of them."""

import argparse
import pathlib
import re
import sys

from sulfurhold.netlist import NetlistError, parse

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f?)")
VALUE_KEYS = {"c", "cap", "value"}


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


def capacitors(subcircuits, name, prefix="", mapping=None, depth=0):
    """Every capacitor of a subcircuit, those of its instances included, on the subcircuit's nets."""
    if depth > 20:
        raise NetlistError("subcircuits nest too deep")
    mapping = mapping or {}
    _ports, lines = subcircuits[name]

    def net(node):
        return mapping.get(node, prefix + node)

    found = []
    for words in lines:
        if words[0].startswith("c"):
            first, second, farads = capacitor(words)
            found.append((net(first), net(second), farads))
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes or nodes[-1] not in subcircuits:
                continue
            ports, _body = subcircuits[nodes[-1]]
            pins = nodes[:-1]
            if len(pins) != len(ports):
                raise NetlistError(f"{words[0]}: {len(pins)} pins for {nodes[-1]} of {len(ports)} ports")
            inner = {port: net(pin) for port, pin in zip(ports, pins)}
            found += capacitors(subcircuits, nodes[-1], f"{prefix}{words[0]}_", inner, depth + 1)
    return found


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


def net_capacitance(found, nets):
    totals = {}
    for name in nets:
        touching = [farads for first, second, farads in found
                    if name in (first, second) and first != second]
        if not touching:
            raise NetlistError(f"net {name} has no capacitor")
        totals[name] = sum(touching)
        if totals[name] <= 0:
            raise NetlistError(f"net {name} sums to {totals[name]:g} F")
    return totals


def mismatch_pct(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("NET", "NET"))
    parser.add_argument("--subckt", default="th_core")
    args = parser.parse_args(argv)
    pairs = [(first.lower(), second.lower()) for first, second in args.pair]
    nets = list(dict.fromkeys(net for pair in pairs for net in pair))
    try:
        subcircuits = read(args.netlists, args.subckt.lower())
        totals = net_capacitance(capacitors(subcircuits, args.subckt.lower()), nets)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    printed = set()
    for first, second in pairs:
        for net in (first, second):
            if net not in printed:
                print(f"{net}_ff = {totals[net] * 1e15:.6g}")
                printed.add(net)
        print(f"{first}_{second}_mismatch_pct = {mismatch_pct(totals[first], totals[second]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
