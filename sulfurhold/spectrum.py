"""Spectrum of a coherent record of held samples: SFDR, harmonics and SNDR.

The record must hold exactly a whole number of input cycles (coherent sampling),
so no window is used and every tone falls on one bin.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

OFF_BIN_LIMIT = 0.005     # bins of frequency error a coherent tone may show
HARMONICS = range(2, 10)


class SpectrumError(ValueError):
    """A record that is not a coherent, complete tone."""


@dataclasses.dataclass
class Result:
    amplitude: float
    sfdr_dbc: float
    spur_bin: int
    harmonic_dbc: dict
    sndr_db: float


def alias(bin_index, size):
    folded = bin_index % size
    return min(folded, size - folded)


def fitted_frequency(record, cycles, iterations=8):
    """Four-parameter sine fit (IEEE 1057), frequency in bins."""
    size = len(record)
    n = np.arange(size)
    omega = 2 * np.pi * cycles / size
    for _ in range(iterations):
        basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(size)])
        a, b, _c = np.linalg.lstsq(basis, record, rcond=None)[0]
        derivative = n * (-a * np.sin(omega * n) + b * np.cos(omega * n))
        full = np.column_stack([basis, derivative])
        step = np.linalg.lstsq(full, record, rcond=None)[0][3]
        omega += step
        if abs(step) < 1e-12:
            break
    return omega * size / (2 * np.pi)


def bin_power(record):
    """Power of each bin of a real record as the mean square of its tone, DC left out."""
    spectrum = np.abs(np.fft.rfft(record)) / len(record)
    power = 2 * spectrum ** 2
    power[0] = 0.0
    power[-1] = spectrum[-1] ** 2
    return power


def analyze(record, cycles, expected_size=None):
    record = np.asarray(record, dtype=float)
    size = len(record)
    if expected_size is not None and size != expected_size:
        raise SpectrumError(f"record holds {size} samples, {expected_size} expected")
    if size < 16 or size % 2:
        raise SpectrumError(f"record of {size} samples is too short or odd")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    if not 0 < cycles < size / 2 or math.gcd(int(cycles), size) != 1:
        raise SpectrumError(f"{cycles} cycles in {size} samples is not coherent")

    frequency = fitted_frequency(record, cycles)
    if abs(frequency - cycles) > OFF_BIN_LIMIT:
        raise SpectrumError(f"tone at {frequency:.4f} bins, not on bin {cycles}")

    power = bin_power(record)
    fundamental = power[cycles]
    if fundamental <= 0:
        raise SpectrumError("no tone in the record")

    spurs = power.copy()
    spurs[cycles] = 0.0
    spur_bin = int(np.argmax(spurs))
    floor = np.finfo(float).tiny
    harmonic_dbc = {
        order: 10 * math.log10(max(power[alias(order * cycles, size)], floor) / fundamental)
        for order in HARMONICS
    }
    return Result(
        amplitude=math.sqrt(2 * fundamental),
        sfdr_dbc=10 * math.log10(fundamental / max(spurs[spur_bin], floor)),
        spur_bin=spur_bin,
        harmonic_dbc=harmonic_dbc,
        sndr_db=10 * math.log10(fundamental / max(spurs.sum(), floor)),
    )


def read_samples(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise SpectrumError(f"{path}:{number}: value not finite")
            values.append(value)
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent record, one sample a line")
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--samples", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        result = analyze(read_samples(args.record), args.cycles, args.samples)
    except (OSError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"hd2_dbc = {result.harmonic_dbc[2]:.3f}")
    print(f"hd3_dbc = {result.harmonic_dbc[3]:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
