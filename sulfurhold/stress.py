"""Largest terminal voltages of every MOS device over one or more transient runs.

Vgs, Vgd and Vds of every device, and gate to bulk of a device while it is off
(its gate drive below OFF_DRIVE_V), each as an absolute value at every time point.
A deck may hold several runs, each written to its own raw file; every device takes
its worst over all of them. Devices inside the kit's standard cells (subcircuits
named KIT_PREFIX*) are ranked apart from the hand-written ones.
"""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

from sulfurhold import recovery
from sulfurhold.netlist import NetlistError, devices_of, includes_of
from sulfurhold.rawfile import read_raw
from sulfurhold.waveform import RecordError

OFF_DRIVE_V = 0.4
KIT_PREFIX = "sg13g2_"


@dataclasses.dataclass
class Worst:
    volts: float
    device: str
    quantity: str
    time: float
    run: str = ""


def is_kit(device):
    return any(cell.startswith(KIT_PREFIX) for cell in device.cells)


def node_voltage(table, node, length):
    if node == "0":
        return np.zeros(length)
    for key in (f"v({node})", node):
        if key in table:
            return table[key]
    raise RecordError(f"raw file lacks node {node}")


def device_stress(device, table, time):
    def v(node):
        return node_voltage(table, node, len(time))

    d, g, s, b = v(device.drain), v(device.gate), v(device.source), v(device.bulk)
    if device.polarity == "n":
        drive = g - np.minimum(d, s)
    else:
        drive = np.maximum(d, s) - g
    off = drive < OFF_DRIVE_V
    quantities = {
        "vgs": np.abs(g - s),
        "vgd": np.abs(g - d),
        "vds": np.abs(d - s),
        "vgb_off": np.where(off, np.abs(g - b), 0.0),
    }
    worst = None
    for quantity, values in quantities.items():
        index = int(np.argmax(values))
        if worst is None or values[index] > worst.volts:
            worst = Worst(float(values[index]), device.name, quantity, float(time[index]))
    return worst


def worst_of(devices, table):
    if not devices:
        raise NetlistError("no MOS device in the netlist")
    if "time" not in table:
        raise RecordError("raw file has no time vector")
    time = table["time"]
    every = [device_stress(device, table, time) for device in devices]
    return max(every, key=lambda worst: worst.volts), every


def worst_of_runs(devices, runs):
    """Each device's worst over every run, as {run name: table}, in device order."""
    if not runs:
        raise RecordError("no run to read")
    every = None
    for name, table in runs.items():
        _, found = worst_of(devices, table)
        for item in found:
            item.run = name
        if every is None:
            every = found
        else:
            every = [later if later.volts > earlier.volts else earlier
                     for earlier, later in zip(every, found)]
    return every


def split(devices, every):
    """Worst of the hand-written devices and worst of the kit's, None where a group is empty."""
    def worst(kit):
        group = [item for device, item in zip(devices, every) if is_kit(device) == kit]
        return max(group, key=lambda item: item.volts) if group else None

    return worst(False), worst(True)


def block_worst(every):
    """Worst device under each instance of the top level's subcircuit, in name order."""
    worst = {}
    for item in every:
        parts = item.device.split(".")
        block = ".".join(parts[:2]) if len(parts) > 2 else parts[0]
        if block not in worst or item.volts > worst[block].volts:
            worst[block] = item
    return sorted(worst.items())


def raw_names(deck):
    """Raw files that a deck's control block writes, in order."""
    names = []
    for line in pathlib.Path(deck).read_text(errors="replace").splitlines():
        match = re.match(r"\s*write\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.append(match.group(1).strip("'\""))
    return names


def describe(item):
    return (f"{item.device}: {item.quantity} {item.volts:.4f} V at {item.time * 1e9:.3f} ns"
            f" in {item.run}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="device overstress over transient runs")
    parser.add_argument("--raw", action="append", default=None,
                        help="raw file, repeated for several runs (default: those the deck writes)")
    parser.add_argument("--deck", default=None, help="deck whose includes hold the netlist")
    parser.add_argument("--keep", action="store_true", help="keep the raw files")
    parser.add_argument("--top", type=int, default=10, help="devices listed before the worst")
    parser.add_argument("--recovery", action="store_true",
                        help="also judge the recovery from every PD case after READY")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = pathlib.Path(args.deck) if args.deck else folder / "run.sp"
    try:
        if not deck.is_file():
            raise NetlistError(f"{deck}: no such deck")
        if args.raw:
            paths = [pathlib.Path(raw) for raw in args.raw]
        else:
            paths = [deck.parent / name for name in raw_names(deck)]
            if not paths:
                raise RecordError(f"{deck} writes no raw file")
        devices = devices_of([*includes_of(deck), deck])
        runs = {path.name: read_raw(path) for path in paths}
        every = worst_of_runs(devices, runs)
        cases = []
        if args.recovery:
            vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not np.isfinite(vdd):
                raise RecordError("supply unknown: give --vdd or set SIGNOFF_VDD")
            for name, table in runs.items():
                cases += recovery.cases_of(table, vdd, name)
            figures = recovery.summary(cases)
    except (RecordError, NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # raw files are large, so those of a signoff run go once read
    if not args.keep and not args.raw and "SIGNOFF_DIR" in os.environ:
        for path in paths:
            path.unlink()

    worst = max(every, key=lambda item: item.volts)
    hand, kit = split(devices, every)
    ranked = sorted(every, key=lambda item: item.volts, reverse=True)
    for item in ranked[:args.top]:
        print(f"device {describe(item)}")
    print(f"worst device {describe(worst)}, {len(every)} devices, {len(runs)} runs")
    print(f"max_stress_v = {worst.volts:.5g}")
    for label, name, item in (("hand-written", "hand", hand), ("kit", "kit", kit)):
        if item is None:
            print(f"no {label} device")
            continue
        print(f"worst {label} device {describe(item)}")
        print(f"{name}_max_v = {item.volts:.5g}")
    for block, item in block_worst(every):
        print(f"worst device of {block}: {describe(item)}")
    if args.recovery:
        for case in cases:
            print(recovery.describe(case))
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
