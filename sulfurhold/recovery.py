"""Recovery of the macro from PD episodes.

A case is a PD episode that begins after READY has first risen in a run. The macro has
recovered when READY rises again after PD falls, and the held differential of the first
holds that end after that (one by default) lies within TOLERANCE_V of the steady value, the
last one held before the run's first case. A run with cases must hold the differential of
its input sources constant.
"""

import dataclasses

import numpy as np

from sulfurhold.held import READ_BEFORE_PHI2_FALL
from sulfurhold.waveform import RecordError, crossings

TOLERANCE_V = 146e-6
INPUT_SPREAD_V = 1e-3


@dataclasses.dataclass
class Case:
    run: str
    pd_rise: float
    pd_fall: float          # nan when the record ends with PD high
    ready_rise: float       # nan when READY never rises again
    error_v: float          # worst held error after READY, nan when no hold was read
    holds: int              # holds read after READY

    @property
    def recovered(self):
        return np.isfinite(self.ready_rise) and np.isfinite(self.error_v) and self.error_v <= TOLERANCE_V


def vector(table, names):
    for name in names:
        for key in (f"v({name})", name):
            if key in table:
                values = np.asarray(table[key], dtype=float)
                if not np.all(np.isfinite(values)):
                    raise RecordError(f"{name} holds values that are not finite")
                return values
    raise RecordError(f"record lacks {names[0]}")


def held_values(time, topp, topn, hold_ends):
    read_at = hold_ends - READ_BEFORE_PHI2_FALL
    return np.interp(read_at, time, topp) - np.interp(read_at, time, topn)


def cases_of(table, vdd, run="", holds=1):
    """The PD cases of one run, empty when PD never rises after READY."""
    if "time" not in table:
        raise RecordError("record has no time vector")
    time = np.asarray(table["time"], dtype=float)
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise RecordError("time vector is short or runs backwards")
    half = vdd / 2
    pd = vector(table, ["pd"])
    ready = vector(table, ["ready"])
    ready_rises = crossings(time, ready, half, +1)
    if len(ready_rises) == 0:
        return []
    pd_rises = crossings(time, pd, half, +1)
    pd_rises = pd_rises[pd_rises > ready_rises[0]]
    if len(pd_rises) == 0:
        return []

    topp, topn = vector(table, ["topp"]), vector(table, ["topn"])
    phi2 = vector(table, ["xdut.phi2", "phi2"])
    differential = vector(table, ["inp_src"]) - vector(table, ["inn_src"])
    if np.ptp(differential) > INPUT_SPREAD_V:
        raise RecordError(f"{run}: the input moves by {np.ptp(differential) * 1e3:.1f} mV in a run with PD cases")
    hold_ends = crossings(time, phi2, half, -1)
    hold_ends = hold_ends[hold_ends - READ_BEFORE_PHI2_FALL > time[0]]
    before = hold_ends[(hold_ends > ready_rises[0]) & (hold_ends < pd_rises[0])]
    if len(before) == 0:
        raise RecordError(f"{run}: no hold between READY and the first PD case")
    steady = held_values(time, topp, topn, before[-1:])[0]

    pd_falls = crossings(time, pd, half, -1)
    found = []
    for index, rise in enumerate(pd_rises):
        following = pd_falls[pd_falls > rise]
        fall = following[0] if len(following) else np.nan
        next_rise = pd_rises[index + 1] if index + 1 < len(pd_rises) else np.inf
        later = ready_rises[ready_rises > fall] if np.isfinite(fall) else np.array([])
        ready_rise = later[0] if len(later) and later[0] < next_rise else np.nan
        error, count = np.nan, 0
        if np.isfinite(ready_rise):
            ends = hold_ends[(hold_ends > ready_rise) & (hold_ends < next_rise)][:holds]
            count = len(ends)
            if count == holds:
                error = float(np.max(np.abs(held_values(time, topp, topn, ends) - steady)))
        found.append(Case(run, float(rise), float(fall), float(ready_rise), error, count))
    return found


def summary(cases):
    """Figures over every case, as {name: value}."""
    if not cases:
        raise RecordError("no PD case after READY in any run")
    errors = [case.error_v for case in cases if np.isfinite(case.error_v)]
    delays = [case.ready_rise - case.pd_fall for case in cases if np.isfinite(case.ready_rise)]
    return {
        "recovery_cases": len(cases),
        "recovered": sum(case.recovered for case in cases),
        "recovery_error_uv": max(errors) * 1e6 if errors else float("nan"),
        "recovery_ready_ns": max(delays) * 1e9 if delays else float("nan"),
    }


def describe(case):
    state = "recovered" if case.recovered else "not recovered"
    ready = (f"READY {(case.ready_rise - case.pd_fall) * 1e9:.1f} ns after PD falls"
             if np.isfinite(case.ready_rise) else "READY never rises")
    error = f"held error {case.error_v * 1e6:.1f} uV" if np.isfinite(case.error_v) else \
        f"{case.holds} holds after READY"
    fall = f"{case.pd_fall * 1e9:.3f}" if np.isfinite(case.pd_fall) else "end"
    return f"case {case.run} PD {case.pd_rise * 1e9:.3f} to {fall} ns: {ready}, {error}, {state}"
