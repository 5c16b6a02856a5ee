"""The sfdr record at the tolerances of the configuration that runs it, for make tolerance.

Runs as a signoff command bench (benches/blocks/tolerance.toml). benches/sfdr.sp loosens reltol
for the row's records with an .options line of its own, which would override the tight
configuration's header, so the deck is written here with the header's options placed again after
the deck's own. The figures of the record are printed as the sfdr bench prints them.
"""

import pathlib
import re
import sys

from sulfurhold import held, model_bench

OPTION = re.compile(r"^\.options?\s+(.*\S)\s*$", re.IGNORECASE)


def header_options(header):
    """Every .option line of the corner's header, joined in order."""
    found = [OPTION.match(line.strip()) for line in pathlib.Path(header).read_text().splitlines()]
    options = " ".join(match.group(1) for match in found if match)
    if not options:
        raise model_bench.BenchError(f"{header}: no .option line")
    return options


def main():
    try:
        env = model_bench.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        options = header_options(env["SIGNOFF_HEADER"])
        deck = model_bench.write_deck(model_bench.SFDR_DECK, folder, env["SIGNOFF_HEADER"],
                                      env["SIGNOFF_NETLIST"], options=options)
        model_bench.finish(*model_bench.start(deck))
    except (model_bench.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"options after the deck's own: {options}")
    return held.main(["sfdr", "--record", str(folder / "wave.txt"), "--vdd", env["SIGNOFF_VDD"]])


if __name__ == "__main__":
    sys.exit(main())
