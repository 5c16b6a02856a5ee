"""The kit's side of a drawn block: its drawing layers, a schematic read into devices, and the
kit's PCells generated one at a time in KLayout into build/layout/pcells."""

import dataclasses
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELLS = BUILD / "pcells"

# drawing layers of the kit (layers_def.drc of its DRC deck)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# pin labels
LABEL_METAL1 = (8, 25)
LABEL_METAL2 = (10, 25)
LABEL_METAL3 = (30, 25)
LABEL_METAL5 = (67, 25)
LABEL_TOPMETAL2 = (134, 25)


# schematic

def parse_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "devices": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["devices"].append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
            elif current is not None:
                raise SystemExit(f"{path}: cannot place the line '{line}'")
    return subcircuits


def flatten(subcircuits, top):
    """{instance: {device name: (model, nets, params)}} for the subcircuits that th_core places."""
    blocks = {}
    for instance in subcircuits[top]["devices"]:
        child = subcircuits[instance["model"]]
        binding = dict(zip(child["ports"], instance["nodes"]))
        devices = {}
        for device in child["devices"]:
            nets = [binding.get(node, f"{instance['name']}/{node}") for node in device["nodes"]]
            devices[device["name"]] = (device["model"], nets, device["params"])
        blocks[instance["name"]] = devices
    return blocks


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def micron_text(value):
    return f"{value:g}u"


# pcells

@dataclasses.dataclass
class Variant:
    name: str
    pcell: str
    params: dict


def mos_variant(model, params):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    width = microns(params["w"])
    length = microns(params["l"])
    fingers = int(params.get("ng", "1"))
    name = f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")
    return Variant(name, kind, {"w": micron_text(width), "l": micron_text(length), "ng": str(fingers)})


def cap_variant(params):
    width, length = microns(params["w"]), microns(params["l"])
    name = f"cmim_w{width:g}_l{length:g}".replace(".", "p")
    return Variant(name, "cmim", {"w": micron_text(width), "l": micron_text(length)})


def tap_variant(kind, width, length):
    name = f"{kind}_w{width:g}_l{length:g}".replace(".", "p")
    return Variant(name, kind, {"w": micron_text(width), "l": micron_text(length)})


def generate_pcells(variants, folder=None):
    """{name: gdstk cell} of each variant, generated into folder (build/layout/pcells unless named)."""
    folder = folder or PCELLS
    folder.mkdir(parents=True, exist_ok=True)
    wanted = sorted({variant.name: variant for variant in variants}.values(), key=lambda variant: variant.name)
    (folder / "request.json").write_text(json.dumps([dataclasses.asdict(variant) for variant in wanted], indent=1))
    for variant in wanted:
        (folder / f"{variant.name}.gds").unlink(missing_ok=True)
    # the kit's pcell library writes its preprocessed modules to fixed names in the temporary folder
    # and removes them after loading, so two layout runs at once (signoff's faults) must not share one
    with tempfile.TemporaryDirectory(prefix="pcells-") as private:
        environment = dict(os.environ, PCELL_FOLDER=str(folder), TMPDIR=private,
                           KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py")], env=environment, check=True)
    cells = {}
    for variant in wanted:
        path = folder / f"{variant.name}.gds"
        if not path.exists():
            raise SystemExit(f"klayout wrote no {path}")
        found = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == variant.name]
        if len(found) != 1:
            raise SystemExit(f"{path} holds no cell {variant.name}")
        cells[variant.name] = found[0]
    return cells
