"""Flattening of SPICE subcircuits into a list of MOS devices with their nets."""

import dataclasses
import pathlib
import re

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
GROUNDS = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    polarity: str       # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    cells: tuple = dataclasses.field(default=(), compare=False)   # subcircuits it sits in, outermost first


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits {name: (ports, element lines)} and top-level element lines."""
    subcircuits, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("."):
                continue
            elif current is not None:
                current[2].append(words)
            else:
                top.append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    devices = []

    def net(prefix, mapping, node):
        if node in GROUNDS:
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    def walk(lines, prefix, mapping, depth, cells):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"unreadable instance {' '.join(words)}")
            model, pins = nodes[-1], nodes[:-1]
            name = prefix + words[0]
            if model in MOS_MODELS:
                if len(pins) != 4:
                    raise NetlistError(f"{name}: a MOS needs four pins")
                d, g, s, b = (net(prefix, mapping, pin) for pin in pins)
                devices.append(Device(name, MOS_MODELS[model], d, g, s, b, cells))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(pins):
                    raise NetlistError(f"{name}: {len(pins)} pins for {model} of {len(ports)} ports")
                inner = {port: net(prefix, mapping, pin) for port, pin in zip(ports, pins)}
                walk(body, name + ".", inner, depth + 1, (*cells, model))

    walk(top, "", {}, 0, ())
    return devices


def devices_of(paths):
    texts = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        texts.append(path.read_text(errors="replace"))
    return flatten(*parse(texts))


def includes_of(deck_path):
    """Files that a deck includes, in order, as paths relative to the deck."""
    base = pathlib.Path(deck_path).parent
    found = []
    for line in pathlib.Path(deck_path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            path = pathlib.Path(match.group(1))
            found.append(path if path.is_absolute() else base / path)
    return found
