"""Logic bench of th_ctrl: the self-checking testbench and the reset test in Icarus.

Usage: python3 -m sulfurhold.logic [--out build/logic] [--seed 1] [--episodes 400]

Both run on rtl/th_ctrl.sv and on the routed netlist of the stock flow, as cells/th_ctrl.sp
holds it, written back into Verilog over the kit's cell models. The sums over both are printed
as failures and reset_unknowns, with checks beside them. A missing tool, a failed compile or
simulation, a log without its summary, or a bench that made no check exits non-zero.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOLS = ["iverilog", "vvp"]
BENCH = ["tests/logic/th_ctrl_tb.sv", "tests/logic/th_ctrl_model.sv"]
RESET = ["tests/logic/th_ctrl_reset_tb.sv"]
RTL = "rtl/th_ctrl.sv"
ROUTED = "cells/th_ctrl.sp"
POWER_PINS = {"VDD", "VSS"}
OUTPUT_PINS = {"Y", "X", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
SIMULATION_SECONDS = 600
LISTED_CASES = 20
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
INTEGER = re.compile(r"^\d+$")


class LogicError(RuntimeError):
    pass


def kit_folder():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_models():
    folder = kit_folder() / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"missing kit model {path}")
    return models


def kit_pins(path):
    """Pin order of every cell in the kit's SPICE library."""
    if not path.is_file():
        raise LogicError(f"missing kit netlist {path}")
    pins = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def gate_view(netlist_text, pins, module="th_ctrl"):
    """Verilog of a SPICE netlist of kit cells: one instance a cell, supplies left out.

    Wire capacitors are dropped, since the cell models carry no load."""
    header, instances, wires, driven = None, [], set(), set()
    for number, line in enumerate(netlist_text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != module or header is not None:
                raise LogicError(f"line {number}: unexpected subcircuit {fields[1]}")
            header = fields[2:]
        elif keyword == ".ends":
            break
        elif keyword.startswith("c"):
            continue
        elif keyword.startswith("x"):
            name, nodes, cell = fields[0], fields[1:-1], fields[-1]
            if cell not in pins:
                raise LogicError(f"line {number}: {cell} is not a kit cell")
            if len(nodes) != len(pins[cell]):
                raise LogicError(f"line {number}: {name} has {len(nodes)} nodes, {cell} has {len(pins[cell])} pins")
            connections = [(pin, node) for pin, node in zip(pins[cell], nodes) if pin not in POWER_PINS]
            instances.append((cell, name, connections))
            wires.update(node for _, node in connections)
            driven.update(node for pin, node in connections if pin in OUTPUT_PINS)
        else:
            raise LogicError(f"line {number}: not a cell or a wire load: {line.strip()}")
    if header is None:
        raise LogicError(f"no subcircuit {module}")
    if not instances:
        raise LogicError(f"subcircuit {module} holds no cell")

    ports = [port for port in header if port not in ("vdd", "vss")]
    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  {'output' if port in driven else 'input'} {port};" for port in ports]
    lines += [f"  wire {wire};" for wire in sorted(wires - set(ports))]
    for cell, name, connections in instances:
        bound = ", ".join(f".{pin}({node})" for pin, node in connections)
        lines.append(f"  {cell} {name} ({bound});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def routed_view(out):
    netlist = out / "th_ctrl_routed.v"
    pins = kit_pins(kit_folder() / "spice" / "sg13g2_stdcell.spice")
    source = ROOT / ROUTED
    if not source.is_file():
        raise LogicError(f"missing routed netlist {source}")
    netlist.write_text(gate_view(source.read_text(), pins))
    return netlist


def read_figures(text, names, done_marker):
    """The named integer figures of one simulation log, each printed exactly once."""
    if done_marker not in text:
        raise LogicError(f"the log has no line '{done_marker}', so the run did not finish")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not INTEGER.match(value):
            raise LogicError(f"line {number}: {name} is not a count ({value})")
        if name in found:
            raise LogicError(f"line {number}: {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("the log prints no " + ", ".join(missing))
    unexpected = sorted(set(found) - set(names))
    if unexpected:
        raise LogicError("the log prints unexpected figures " + ", ".join(unexpected))
    if "checks" in found and found["checks"] == 0:
        raise LogicError("the bench made no check")
    return found


def run(command, log, env=None, timeout=None):
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                                timeout=timeout, check=False)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(out, name, sources, plusargs):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "logic"), "-o", str(image), *map(str, sources)], out / f"{name}.compile.log")
    return run(["vvp", "-n", str(image), *plusargs], out / f"{name}.log",
               timeout=SIMULATION_SECONDS)


def failed_cases(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("case ") and not re.search(r": 0 failures", line):
            lines.append(line)
        elif line.startswith("reset case ") and not line.endswith(" 0 unknown"):
            lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=None, help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--episodes", type=int, default=400)
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise LogicError(f"missing tool {tool}")
        models = kit_models()
        netlist = routed_view(out)

        views = {"rtl": [ROOT / RTL], "routed": [netlist, *models]}
        totals = {"failures": 0, "reset_unknowns": 0, "checks": 0}
        for view, design in views.items():
            text = simulate(out, f"bench_{view}", [*BENCH, *design],
                            [f"+seed={args.seed}", f"+episodes={args.episodes}"])
            bench = read_figures(text, ["failures", "checks"], "th_ctrl_tb:")
            text_reset = simulate(out, f"reset_{view}", [*RESET, *design], [])
            reset = read_figures(text_reset, ["reset_unknowns"], "reset case")

            print(f"{view}: {bench['failures']} failures in {bench['checks']} checks, "
                  f"{reset['reset_unknowns']} unknown outputs after the reset window")
            listed = failed_cases(text) + failed_cases(text_reset)
            for line in listed[:LISTED_CASES]:
                print(f"  {view} {line}")
            if len(listed) > LISTED_CASES:
                print(f"  {view}: {len(listed) - LISTED_CASES} more failed cases in its log")
            totals["failures"] += bench["failures"]
            totals["checks"] += bench["checks"]
            totals["reset_unknowns"] += reset["reset_unknowns"]
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
