"""Largest terminal voltages of every MOS device over a transient.

Vgs, Vgd and Vds of every device, and gate to bulk of a device while it is off
(its gate drive below OFF_DRIVE_V), each as an absolute value at every time point.
"""

import argparse
import dataclasses
import os
import pathlib
import sys

import numpy as np

from sulfurhold.netlist import NetlistError, devices_of, includes_of
from sulfurhold.rawfile import read_raw
from sulfurhold.waveform import RecordError

OFF_DRIVE_V = 0.4


@dataclasses.dataclass
class Worst:
    volts: float
    device: str
    quantity: str
    time: float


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="device overstress over a transient")
    parser.add_argument("--raw", default=None, help="raw file (default $SIGNOFF_DIR/stress.raw)")
    parser.add_argument("--deck", default=None, help="deck whose includes hold the netlist")
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    parser.add_argument("--top", type=int, default=10, help="devices listed before the worst")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = pathlib.Path(args.raw) if args.raw else folder / "stress.raw"
    deck = pathlib.Path(args.deck) if args.deck else folder / "run.sp"
    try:
        if not deck.is_file():
            raise NetlistError(f"{deck}: no such deck")
        devices = devices_of([*includes_of(deck), deck])
        worst, every = worst_of(devices, read_raw(raw))
    except (RecordError, NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not args.keep and args.raw is None:
        raw.unlink()
    ranked = sorted(every, key=lambda item: item.volts, reverse=True)
    for item in ranked[:args.top]:
        print(f"device {item.device}: {item.quantity} {item.volts:.4f} V at {item.time * 1e9:.3f} ns")
    print(f"worst device {worst.device}: {worst.quantity} {worst.volts:.4f} V at "
          f"{worst.time * 1e9:.3f} ns, {len(every)} devices")
    print(f"max_stress_v = {worst.volts:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
