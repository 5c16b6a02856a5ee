"""Held samples of the whole macro, and the figures of the transient benches.

Samples are counted from the falling edges of phi1e after PD falls. A sample's held
value is read just before phi2 falls, at the end of its hold phase. Every figure
refuses a record in which READY never rises or a needed sample is missing.
"""

import argparse
import dataclasses
import os
import pathlib
import sys

import numpy as np

from sulfurhold import spectrum
from sulfurhold.waveform import RecordError, crossings, read_table, require, value_at

READ_BEFORE_PHI2_FALL = 0.2e-9
DRIFT_FROM_PHI2_RISE = 3e-9


@dataclasses.dataclass
class Sample:
    index: int          # 1 for the first sampling edge after PD falls
    sampled_at: float   # phi1e falling, s
    read_at: float      # end of hold, s
    held: float         # topp - topn, V
    common: float       # (topp + topn) / 2, V
    vin: float          # inp - inn at the sampling edge, V


@dataclasses.dataclass
class Record:
    pd_fall: float
    ready_rise: float
    samples: list

    def after_ready(self, skip=0):
        later = [sample for sample in self.samples if sample.sampled_at > self.ready_rise]
        return later[skip:]


def samples(table, vdd):
    time, topp, topn, phi1e, phi2, ready, pd, inp, inn = require(
        table, "time", "topp", "topn", "phi1e", "phi2", "ready", "pd", "inp_src", "inn_src")
    half = vdd / 2

    pd_falls = crossings(time, pd, half, -1)
    if len(pd_falls) == 0:
        raise RecordError("PD never falls")
    pd_fall = pd_falls[0]
    ready_rises = crossings(time, ready, half, +1)
    ready_rises = ready_rises[ready_rises > pd_fall]
    if len(ready_rises) == 0:
        raise RecordError("READY never rises after PD falls")

    edges = crossings(time, phi1e, half, -1)
    edges = edges[edges > pd_fall]
    hold_ends = crossings(time, phi2, half, -1)
    result = []
    for index, edge in enumerate(edges, start=1):
        later = hold_ends[hold_ends > edge]
        if len(later) == 0:
            break
        read_at = later[0] - READ_BEFORE_PHI2_FALL
        if index < len(edges) and read_at > edges[index]:
            raise RecordError(f"sample {index}: no hold phase before the next sampling edge")
        p, n = value_at(time, topp, read_at), value_at(time, topn, read_at)
        vin = value_at(time, inp, edge) - value_at(time, inn, edge)
        result.append(Sample(index, edge, read_at, p - n, (p + n) / 2, vin))
    if not result:
        raise RecordError("no held sample after PD falls")
    return Record(pd_fall, ready_rises[0], result)


def need(found, count, what):
    if len(found) < count:
        raise RecordError(f"{what}: {len(found)} held samples, {count} needed")
    return found[:count]


def function_figures(record, levels=8):
    found = need(record.after_ready(), levels, "function")
    vin = np.array([sample.vin for sample in found])
    held = np.array([sample.held for sample in found])
    if np.ptp(vin) < 0.1:
        raise RecordError("function: the input staircase spans less than 0.1 V")
    slope, _offset = np.polyfit(vin, held, 1)
    return {
        "held_gain": -slope,
        "hold_cm_v": float(np.mean([sample.common for sample in found])),
        "ready_ns": (record.ready_rise - record.pd_fall) * 1e9,
    }


def sfdr_samples(record, count=64, what="sfdr"):
    """The sfdr record: count samples after READY, the first one skipped."""
    return need(record.after_ready(skip=1), count, what)


def sfdr_figures(record, count=64, cycles=31):
    found = sfdr_samples(record, count)
    result = spectrum.analyze(np.array([sample.held for sample in found]), cycles)
    return {
        "sfdr_dbc": result.sfdr_dbc,
        "hd2_dbc": result.harmonic_dbc[2],
        "hd3_dbc": result.harmonic_dbc[3],
        "sndr_db": result.sndr_db,
        "amplitude_vpp": 2 * result.amplitude,
    }


def hold_drift(table, found, vdd, settle=DRIFT_FROM_PHI2_RISE):
    """Largest peak-to-peak motion of the held differential within one hold, and its sample.

    Each window runs from settle after phi2 rises to the instant the sample is read."""
    time, topp, topn, phi2 = require(table, "time", "topp", "topn", "phi2")
    held = topp - topn
    rises = crossings(time, phi2, vdd / 2, +1)
    worst, worst_index = -1.0, None
    for sample in found:
        rise = rises[(rises > sample.sampled_at) & (rises < sample.read_at)]
        if len(rise) == 0:
            raise RecordError(f"hold drift: sample {sample.index} has no phi2 rise in its hold")
        start = rise[0] + settle
        if start >= sample.read_at:
            raise RecordError(f"hold drift: sample {sample.index} holds for less than {settle * 1e9:g} ns")
        inside = (time > start) & (time < sample.read_at)
        values = np.concatenate(([value_at(time, held, start)], held[inside],
                                 [value_at(time, held, sample.read_at)]))
        drift = float(np.ptp(values))
        if drift > worst:
            worst, worst_index = drift, sample.index
    if worst_index is None:
        raise RecordError("hold drift: no held sample")
    return worst, worst_index


def stepped_pair(found):
    """The samples either side of the first full-scale input step."""
    pair = next(((earlier, later) for earlier, later in zip(found, found[1:])
                 if abs(later.vin - earlier.vin) > 0.6), None)
    if pair is None:
        raise RecordError("step: no full-scale input step between two samples after READY")
    return pair


def step_figures(record):
    """First sample after a full-scale step against the last, long-track sample."""
    found = record.after_ready()
    _, stepped = stepped_pair(found)
    settled = found[-1]
    if settled is stepped or abs(stepped.vin - settled.vin) > 1e-3:
        raise RecordError("step: no long-track sample at the stepped input")
    return {"settle_error_uv": abs(stepped.held - settled.held) * 1e6,
            "held_v": settled.held}


def settling_trace(table, record, points=40):
    """Bottom-plate differential after the step against its long-track value, log-spaced in time."""
    time, bp, bn = require(table, "time", "bp", "bn")
    found = record.after_ready()
    previous, stepped = stepped_pair(found)
    start = crossings(time, table["inp_src"] - table["inn_src"], 0.0, +1 if stepped.vin > 0 else -1)
    start = start[start > previous.sampled_at][0]
    differential = bp - bn
    final = value_at(time, differential, found[-1].sampled_at)
    offsets = np.geomspace(10e-12, stepped.sampled_at - start, points)
    return [(offset, value_at(time, differential, start + offset) - final) for offset in offsets]


def wake_figures(record, third=3, steady=8):
    found = need(record.samples, steady, "wake")
    return {"settle_error_uv": abs(found[third - 1].held - found[steady - 1].held) * 1e6,
            "ready_ns": (record.ready_rise - record.pd_fall) * 1e9}


def pedestal_figures(record, count=3):
    found = need(record.after_ready(), count, "pedestal")
    if max(abs(sample.vin) for sample in found) > 1e-3:
        raise RecordError("pedestal: the input is not zero differential")
    return {"pedestal_uv": float(np.mean([sample.held for sample in found])) * 1e6}


def power_figures(table, record, vdd, periods=10, period=50e-9):
    time, current = require(table, "time", "ivdd")
    start = record.ready_rise + period
    stop = start + periods * period
    if stop > time[-1]:
        raise RecordError(f"power: record ends before {periods} periods after READY")
    window = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[window], time[window])
    return {"supply_uw": -charge / (stop - start) * vdd * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a transient bench")
    parser.add_argument("bench", choices=["function", "sfdr", "step", "wake", "pedestal", "power"])
    parser.add_argument("--record", default=None, help="wrdata table (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    record_path = args.record or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt"
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise RecordError("supply unknown: give --vdd or set SIGNOFF_VDD")
        table = read_table(record_path)
        record = samples(table, vdd)
        if args.bench == "function":
            figures = function_figures(record)
        elif args.bench == "sfdr":
            figures = sfdr_figures(record)
            drift, index = hold_drift(table, sfdr_samples(record), vdd)
            figures["hold_drift_uv"] = drift * 1e6
            figures["hold_drift_sample"] = index
        elif args.bench == "step":
            figures = step_figures(record)
        elif args.bench == "wake":
            figures = wake_figures(record)
        elif args.bench == "pedestal":
            figures = pedestal_figures(record)
        else:
            figures = power_figures(table, record, vdd)
    except (RecordError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # curves for the datasheet, read back from the run's log
    if args.bench == "sfdr":
        for sample in sfdr_samples(record):
            print(f"held sample {sample.index}: {sample.held:.9f} V")
    if args.bench == "step" and "bp" in table:
        for offset, error in settling_trace(table, record):
            print(f"settling {offset * 1e9:.4f} ns: {error * 1e6:.3f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
