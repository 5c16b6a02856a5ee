"""Bounds on figures printed as "name = number" lines, over one or more logs.

Each bound names a figure that every log must print. The worst value over the logs is
reported against the bound, and a missing log, a missing figure or a line whose value is
not a number fails the check instead of passing it. A bound that is missed while its key
stands in the pending list is reported as open, the way signoff treats a pending item, and
a key that stands there while every bound holds is refused.
"""

import argparse
import math
import pathlib
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def figures_of(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not a number ({text})") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite")
        found.setdefault(name, []).append(value)
    return found


def bound(text):
    name, equals, value = text.partition("=")
    if not equals or not name:
        raise argparse.ArgumentTypeError(f"a bound is NAME=VALUE, not {text}")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value} is not a number") from None


def judge(logs, maxima, minima):
    """(lines, met) over every log and every bound."""
    tables = [(path, figures_of(path)) for path in logs]
    lines, met = [], True
    for name, limit, sign in [(n, v, 1) for n, v in maxima] + [(n, v, -1) for n, v in minima]:
        values = []
        for path, table in tables:
            if name not in table:
                raise FigureError(f"{path}: no figure {name}")
            values += [(value, path) for value in table[name]]
        worst, where = max(values, key=lambda item: sign * item[0])
        held = sign * worst <= sign * limit
        met = met and held
        relation = "at most" if sign > 0 else "at least"
        lines.append(f"{name}: worst {worst:.6g} in {where} ({relation} {limit:g}), "
                     f"{'met' if held else 'missed'}")
    return lines, met


def listed(pending, key):
    path = pathlib.Path(pending)
    if not path.is_file():
        raise FigureError(f"{path}: no such pending list")
    return any(line.split()[:1] == [key] for line in path.read_text().splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description="bounds on printed figures")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--max", action="append", type=bound, default=[], metavar="NAME=VALUE")
    parser.add_argument("--min", action="append", type=bound, default=[], metavar="NAME=VALUE")
    parser.add_argument("--expect", type=int, default=1, help="logs that must be given")
    parser.add_argument("--pending", help="pending list that may hold the key of these bounds")
    parser.add_argument("--key", help="the key of these bounds in the pending list")
    args = parser.parse_args(argv)
    if not args.max and not args.min:
        parser.error("give at least one --max or --min")
    if (args.pending is None) != (args.key is None):
        parser.error("--pending and --key go together")
    try:
        if len(args.logs) != args.expect:
            raise FigureError(f"{len(args.logs)} logs given, {args.expect} expected")
        lines, met = judge(args.logs, args.max, args.min)
        open_item = args.key is not None and listed(args.pending, args.key)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if met and open_item:
        print(f"{args.key} is met but still stands in {args.pending}")
        return 1
    if not met and open_item:
        print(f"{args.key} is open in {args.pending}")
        return 0
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
