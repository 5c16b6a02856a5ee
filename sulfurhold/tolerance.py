"""Error of the sfdr record's own simulation, from a rerun of the same record at tighter tolerances.

The two records hold the same 64 held samples. Their difference is the error of the looser
run, and its largest bin away from DC and the tone is the bench's own spur.
"""

import argparse
import math
import sys

import numpy as np

from sulfurhold import held, spectrum
from sulfurhold.waveform import RecordError, read_table

CYCLES = 31
SIZE = 64


def error_figures(reference, tight, cycles=CYCLES):
    reference = np.asarray(reference, dtype=float)
    tight = np.asarray(tight, dtype=float)
    if reference.shape != tight.shape:
        raise spectrum.SpectrumError(f"records of {len(reference)} and {len(tight)} samples")
    loose = spectrum.analyze(reference, cycles)
    fine = spectrum.analyze(tight, cycles)

    power = spectrum.bin_power(tight - reference)
    fundamental = loose.amplitude ** 2 / 2
    gain_change = power[cycles]
    power[cycles] = 0.0
    spur_bin = int(np.argmax(power))
    floor = np.finfo(float).tiny
    return {
        "reference_sfdr_dbc": loose.sfdr_dbc,
        "tight_sfdr_dbc": fine.sfdr_dbc,
        "sfdr_change_db": fine.sfdr_dbc - loose.sfdr_dbc,
        "reference_hd3_dbc": loose.harmonic_dbc[3],
        "tight_hd3_dbc": fine.harmonic_dbc[3],
        "error_spur_dbc": 10 * math.log10(max(power[spur_bin], floor) / fundamental),
        "error_spur_bin": spur_bin,
        "error_tone_dbc": 10 * math.log10(max(gain_change, floor) / fundamental),
    }


def held_record(path, vdd):
    return held.sfdr_samples(held.samples(read_table(path), vdd), SIZE, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sfdr record against its rerun at tighter tolerances")
    parser.add_argument("reference", help="wave.txt of the sfdr bench as signed off")
    parser.add_argument("tight", help="wave.txt of the same bench at tighter tolerances")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        reference = held_record(args.reference, args.vdd)
        tight = held_record(args.tight, args.vdd)
        if [sample.index for sample in reference] != [sample.index for sample in tight]:
            raise RecordError("the two records hold different samples after READY")
        figures = error_figures([sample.held for sample in reference], [sample.held for sample in tight])
    except (RecordError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
