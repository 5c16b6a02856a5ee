"""Datasheet curves from the logs of the last signoff run, the block runs and the model sweep."""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sulfurhold import spectrum  # noqa: E402

CORNERS = ["tt", "slow", "cold", "fast"]
FS = 20e6
SIZE = (5.0, 3.2)
DPI = 100
SAMPLE_LINE = re.compile(r"^held sample (\d+): (\S+) V$")
SETTLING_LINE = re.compile(r"^settling (\S+) ns: (\S+) uV$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class MissingRun(RuntimeError):
    """A run whose log the datasheet needs is missing or unreadable."""


def read_lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MissingRun(f"{path}: no such log; run make signoff and make blocks first")
    return path.read_text().splitlines()


def figures_of(path):
    found = {}
    for line in read_lines(path):
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def held_samples(path, count=64):
    values = [float(match[2]) for match in map(SAMPLE_LINE.match, read_lines(path)) if match]
    if len(values) != count:
        raise MissingRun(f"{path}: {len(values)} held samples, {count} needed")
    return np.array(values)


def settling(path):
    rows = [(float(match[1]), float(match[2])) for match in map(SETTLING_LINE.match, read_lines(path)) if match]
    if len(rows) < 10:
        raise MissingRun(f"{path}: no settling trace")
    return np.array(rows)


def ron_curve(path):
    text = " ".join(read_lines(path))
    pairs = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
    points = sorted(int(name[3:]) for name in pairs if re.fullmatch(r"vin\d+", name))
    if len(points) < 3:
        raise MissingRun(f"{path}: no Ron points")
    return (np.array([float(pairs[f"vin{index}"]) for index in points]),
            np.array([float(pairs[f"ron{index}"]) for index in points]))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = pathlib.Path(path).stat().st_size
    if size > 200_000:
        raise SystemExit(f"{path}: {size} bytes, over 200 kB")
    print(f"{path}: {size} bytes")


def plot_spectrum(run, out):
    record = held_samples(run / "sfdr" / "tt" / "post.log")
    result = spectrum.analyze(record, 31)
    bins = np.abs(np.fft.rfft(record)) / len(record) * 2
    level = 20 * np.log10(np.maximum(bins, 1e-12) / result.amplitude)
    frequency = np.arange(len(bins)) * FS / len(record) / 1e6
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequency[1:], -160, level[1:], linewidth=1.5)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"held samples at tt, 64 points, SFDR {result.sfdr_dbc:.1f} dBc", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum_tt.png")


def plot_sweep(run, sweep, out):
    rows = list(csv.DictReader(line for line in read_lines(sweep) if not line.startswith("#")))
    if not rows:
        raise MissingRun(f"{sweep}: empty sweep")
    try:
        computed = [row for row in rows if row["status"] == "computed"]
        frequency = np.array([float(row["frequency_mhz"]) for row in computed])
        sndr = np.array([float(row["sndr_db"]) for row in computed])
        sfdr = np.array([float(row["sfdr_dbc"]) for row in computed])
    except (KeyError, ValueError) as error:
        raise MissingRun(f"{sweep}: {error}") from None
    if len(computed) < 2:
        raise MissingRun(f"{sweep}: fewer than two computed points")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, sfdr, "-", label="SFDR, model")
    axis.plot(frequency, sndr, "--", label="SNDR, model, 200 fs jitter")
    for corner, marker in zip(CORNERS, "osv^"):
        figures = figures_of(run / "sfdr" / corner / "post.log")
        axis.plot([FS * 31 / 64 / 1e6], [figures["sfdr_dbc"]], marker, label=f"SFDR, extracted, {corner}")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("dB")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out / "sweep_tt.png")


def plot_ron(blocks, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        vin, ron = ron_curve(blocks / f"core_ron.{corner}.txt")
        axis.plot(vin, ron, "o-", label=corner)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("bootstrap switch Ron (ohm)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "ron_corners.png")


def plot_settling(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        trace = settling(run / "step" / corner / "post.log")
        axis.semilogy(trace[:, 0], np.maximum(np.abs(trace[:, 1]), 1e-3), label=corner)
    axis.axhline(146, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("|BP - BN| error (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "step_settling.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--run", default=ROOT / "build/signoff/sulfur_hold/spec", type=pathlib.Path)
    parser.add_argument("--blocks", default=ROOT / "build/blocks", type=pathlib.Path)
    parser.add_argument("--sweep", default=ROOT / "doc/sweep_tt.csv", type=pathlib.Path)
    parser.add_argument("--out", default=ROOT / "doc", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        plot_spectrum(args.run, args.out)
        plot_sweep(args.run, args.sweep, args.out)
        plot_ron(args.blocks, args.out)
        plot_settling(args.run, args.out)
    except (MissingRun, spectrum.SpectrumError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
