"""Model bench: block runs for the parameters, the sfdr record on the transistors, the model.

Runs as a signoff command bench. Every deck is written into $SIGNOFF_DIR behind the corner's
header and the configured netlist, so th_core is its extraction once it has a layout key.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from sulfurhold import held, model, spectrum
from sulfurhold.waveform import RecordError, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK_DECKS = ["benches/model/switch.sp", "benches/model/plates.sp", "benches/model/pedestal.sp"]
SFDR_DECK = "benches/sfdr.sp"

# The record's HD3 moved with the truncation error on the earlier design (whole macro, top switch still
# conducting after phi1e): -100.2 dBc at the default trtol, -102.8 at 1, -103.2 at 0.3 and -103.5 at 0.1.
# The model is compared with the record at trtol = 0.1, which costs about 1.4 times the CPU time of trtol = 1,
# and at the configuration's reltol of 1e-4, which the sfdr deck loosens for the row's records.
SFDR_OPTIONS = "trtol=0.1 reltol=1e-4"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^(error|fatal)|simulation interrupted|aborted|timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that failed or printed no figures."""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_deck(source, folder, header, netlist, options=None):
    """The deck behind the header and netlist, its own includes made absolute.

    The options go in after the deck's own lines, just ahead of its control section, so that they
    override any .options of the deck as well as the header's.
    """
    lines = (ROOT / source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {ROOT / words[1]}"
        if options and words and words[0].lower() in (".control", ".end"):
            body.append(f".options {options}")
            options = None
        body.append(line)
    if options:
        raise BenchError(f"{source}: no .control or .end line to place the options before")
    deck = folder / pathlib.Path(source).name
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n")
    return deck


def start(deck):
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(process, handle, log):
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    failures = [line for line in text.splitlines() if FAILURE.search(line.strip())]
    if code != 0 or failures:
        detail = failures[0] if failures else f"exit code {code}"
        raise BenchError(f"{log.name}: simulation failed: {detail}")
    return text


def stop(process, handle, log):
    process.kill()
    process.wait()
    handle.close()


def block_figures(text, source):
    found = [FIGURE.match(line.strip()) for line in text.splitlines()]
    found = [match.groups() for match in found if match]
    if not found:
        raise BenchError(f"{source}: no figures printed")
    return found


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])

        # the long record runs beside the block runs, two simulations at most
        sfdr = start(write_deck(SFDR_DECK, folder, header, netlist, options=SFDR_OPTIONS))
        lines = [f"vdd = {vdd}", f"vcm = {env['SIGNOFF_VCM']}", f"temp_c = {env['SIGNOFF_TEMP']}"]
        try:
            for source in BLOCK_DECKS:
                text = finish(*start(write_deck(source, folder, header, netlist)))
                lines += [f"{name} = {value}" for name, value in block_figures(text, source)]
        except BenchError:
            stop(*sfdr)
            raise
        finish(*sfdr)

        parameters = folder / "parameters.txt"
        parameters.write_text("\n".join(lines) + "\n")
        network = model.load(parameters)

        record = held.samples(read_table(folder / "wave.txt"), vdd)
        transistors = held.sfdr_figures(record)
        figures = {**model.figures(network), **model.mechanism_figures(network)}
    except (BenchError, RecordError, spectrum.SpectrumError, model.ParameterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {
        "sfdr_error_db": abs(figures["model_sfdr_dbc"] - transistors["sfdr_dbc"]),
        "transistor_sfdr_dbc": transistors["sfdr_dbc"],
        "transistor_hd3_dbc": transistors["hd3_dbc"],
        "transistor_sndr_db": transistors["sndr_db"],
        "transistor_amplitude_vpp": transistors["amplitude_vpp"],
        **figures,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
