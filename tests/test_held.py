import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import held
from sulfurhold.waveform import RecordError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
VDD = 1.2
PERIOD = 50e-9


def square(time, rise, fall, period=PERIOD):
    """High from rise to fall within each period, 100 ps edges."""
    phase = np.mod(time, period)
    up = np.clip((phase - rise) / 100e-12, 0, 1)
    down = np.clip((phase - fall) / 100e-12, 0, 1)
    return VDD * (up - down)


def macro_table(vin_of, gain=0.97, pedestal=0.0, ready_at=400e-9, pd_fall=212.5e-9,
                stop=1000e-9, supply_amps=0.0):
    """A record of an ideal macro: track while phi1e is high, hold what was sampled."""
    time = np.arange(0, stop, 50e-12)
    phi1e = square(time, 0.5e-9, 25.5e-9)
    phi2 = square(time, 28e-9, 49.5e-9)
    phi1e[time < 250e-9] = 0
    phi2[time < 225e-9] = 0
    pd = np.where(time < pd_fall, VDD, 0.0)
    ready = np.where(time > ready_at, VDD, 0.0)
    vin = np.array([vin_of(t) for t in time])
    held_value = np.zeros_like(time)
    current = 0.0
    for index, t in enumerate(time):
        if phi1e[index] > VDD / 2 or t < 250e-9:
            current = -gain * vin[index] + pedestal
        held_value[index] = current
    return {
        "time": time, "topp": 0.6 + held_value / 2, "topn": 0.6 - held_value / 2,
        "phi1e": phi1e, "phi2": phi2, "ready": ready, "pd": pd,
        "inp_src": 0.6 + vin / 2, "inn_src": 0.6 - vin / 2,
        "ivdd": np.full_like(time, -supply_amps),
    }


def staircase(t):
    return -0.5 + 1.0 / 11 * min(11, max(0, int((t - 337.5e-9) // PERIOD) + 1))


def test_held_gain_recovered():
    record = held.samples(macro_table(staircase, gain=0.97, pedestal=0.002), VDD)
    figures = held.function_figures(record)
    assert figures["held_gain"] == pytest.approx(0.97, abs=1e-3)
    assert figures["hold_cm_v"] == pytest.approx(0.6, abs=1e-6)


def test_inverted_hold_gives_negative_gain():
    record = held.samples(macro_table(staircase, gain=-0.97), VDD)
    assert held.function_figures(record)["held_gain"] == pytest.approx(-0.97, abs=1e-3)


def test_samples_counted_from_pd_fall():
    record = held.samples(macro_table(staircase), VDD)
    assert record.samples[0].index == 1
    assert record.samples[0].sampled_at == pytest.approx(275.5e-9, abs=0.1e-9)
    assert record.ready_rise == pytest.approx(400e-9, abs=0.1e-9)


def test_ready_never_rising_is_refused():
    with pytest.raises(RecordError, match="READY never rises"):
        held.samples(macro_table(staircase, ready_at=2e-6), VDD)


def test_too_few_samples_after_ready_are_refused():
    record = held.samples(macro_table(staircase, ready_at=700e-9), VDD)
    with pytest.raises(RecordError, match="8 needed"):
        held.function_figures(record)


def test_wake_error_of_third_sample():
    def settling(t):
        return 0.5

    table = macro_table(settling)
    record = held.samples(table, VDD)
    assert held.wake_figures(record)["settle_error_uv"] == pytest.approx(0.0, abs=1e-3)
    third_read = record.samples[2].read_at
    window = np.abs(table["time"] - third_read) < 0.2e-9
    table["topp"][window] += 100e-6
    record = held.samples(table, VDD)
    assert held.wake_figures(record)["settle_error_uv"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("late_error, step_error", [(0.0, 300e-6), (300e-6, 0.0)])
def test_step_error_compares_stepped_and_last_sample(late_error, step_error):
    def step(t):
        return -0.6 if t < 500e-9 else 0.6

    table = macro_table(step, stop=850e-9)
    record = held.samples(table, VDD)
    stepped = next(s for s in record.samples if s.vin > 0)
    for sample, error in ((stepped, step_error), (record.samples[-1], late_error)):
        window = np.abs(table["time"] - sample.read_at) < 0.2e-9
        table["topp"][window] += error
    figures = held.step_figures(held.samples(table, VDD))
    assert figures["settle_error_uv"] == pytest.approx(300.0, abs=1.0)


def test_step_without_step_is_refused():
    record = held.samples(macro_table(lambda t: 0.3), VDD)
    with pytest.raises(RecordError, match="no full-scale input step"):
        held.step_figures(record)


def test_power_of_known_current():
    table = macro_table(staircase, supply_amps=100e-6)
    record = held.samples(table, VDD)
    assert held.power_figures(table, record, VDD)["supply_uw"] == pytest.approx(120.0, rel=1e-3)


def test_pedestal_needs_zero_input():
    record = held.samples(macro_table(lambda t: 0.0, pedestal=-250e-6), VDD)
    assert held.pedestal_figures(record)["pedestal_uv"] == pytest.approx(-250.0, abs=0.5)
    with pytest.raises(RecordError, match="not zero"):
        held.pedestal_figures(held.samples(macro_table(lambda t: 0.1), VDD))


def write_table(path, table):
    names = ["time", "topp", "topn", "phi1e", "phi2", "ready", "pd", "inp_src", "inn_src"]
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" if name != "time" else name for name in names[1:]])
    np.savetxt(path, rows, header=header, comments="")


def test_cli_reads_wrdata_table(tmp_path):
    write_table(tmp_path / "wave.txt", macro_table(staircase))
    result = subprocess.run([sys.executable, "-m", "sulfurhold.held", "function", "--vdd", "1.2",
                             "--record", str(tmp_path / "wave.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "held_gain = 0.97" in result.stdout


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_truncated.txt", "wave_no_ready.txt"])
def test_cli_refuses_bad_tables(name):
    result = subprocess.run([sys.executable, "-m", "sulfurhold.held", "function", "--vdd", "1.2",
                             "--record", str(CASES / name)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "held_gain" not in result.stdout


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(RecordError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("tau", [0.5e-9, 1.0e-9])
def test_settling_trace_follows_known_exponential(tau):
    def step(t):
        return 0.6 * float(np.clip((t - 500e-9) / 50e-12, -1, 1))

    table = macro_table(step, stop=850e-9)
    time = table["time"]
    after = np.clip(time - 500e-9, 0, None)
    differential = np.where(time < 500e-9, -0.6, 0.6 - 1.2 * np.exp(-after / tau))
    table["bp"], table["bn"] = 0.6 + differential / 2, 0.6 - differential / 2
    trace = held.settling_trace(table, held.samples(table, VDD))
    offsets = np.array([offset for offset, _ in trace])
    errors = np.array([error for _, error in trace])
    assert np.all(np.diff(offsets) > 0)
    expected = -1.2 * np.exp(-offsets / tau)
    assert np.allclose(errors, expected, rtol=0.02, atol=1e-6)


def test_settling_trace_needs_the_bottom_plates():
    def step(t):
        return -0.6 if t < 500e-9 else 0.6

    table = macro_table(step, stop=850e-9)
    with pytest.raises(RecordError, match="bp, bn"):
        held.settling_trace(table, held.samples(table, VDD))


HOLD_WINDOW = (49.5e-9 - held.READ_BEFORE_PHI2_FALL) - (28e-9 + 50e-12 + held.DRIFT_FROM_PHI2_RISE)


def drifting_table(slopes, kick=0.0):
    """A sine record whose held differential ramps by slopes[i] V/s in the hold of the i-th period.

    kick adds a step 1 ns after phi2 rises, inside the settling time that the figure leaves out."""
    table = macro_table(lambda t: 0.5 * np.sin(2 * np.pi * 31 / 64 * 20e6 * t), stop=5000e-9)
    time = table["time"]
    phase = np.mod(time, PERIOD)
    in_hold = (phase > 28e-9) & (phase < 49.5e-9) & (time > 250e-9)
    period = np.floor(time / PERIOD).astype(int)
    slope = np.array([slopes[index % len(slopes)] for index in period])
    motion = np.where(in_hold, slope * (phase - 28e-9) + kick * (phase > 29e-9), 0.0)
    table["topp"] = table["topp"] + motion / 2
    table["topn"] = table["topn"] - motion / 2
    return table


def sfdr_drift(table):
    record = held.samples(table, VDD)
    return held.hold_drift(table, held.sfdr_samples(record), VDD)


def test_hold_drift_of_a_known_ramp():
    drift, _ = sfdr_drift(drifting_table([10e3]))
    assert drift == pytest.approx(10e3 * HOLD_WINDOW, rel=0.02)


def test_hold_drift_doubles_with_the_slope():
    single, _ = sfdr_drift(drifting_table([10e3]))
    double, _ = sfdr_drift(drifting_table([20e3]))
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_hold_drift_leaves_out_the_short_settling():
    drift, _ = sfdr_drift(drifting_table([0.0], kick=1e-3))
    assert drift < 1e-9


@pytest.mark.parametrize("slopes", [[2e3, 8e3], [8e3, 2e3]])
def test_hold_drift_picks_the_largest_hold(slopes):
    table = drifting_table(slopes)
    drift, index = sfdr_drift(table)
    assert drift == pytest.approx(8e3 * HOLD_WINDOW, rel=0.02)
    record = held.samples(table, VDD)
    worst = next(sample for sample in record.samples if sample.index == index)
    period = int(worst.read_at // PERIOD)
    assert slopes[period % 2] == 8e3


def test_hold_drift_refuses_a_record_with_no_phi2_edge():
    table = drifting_table([10e3])
    record = held.samples(table, VDD)
    found = held.sfdr_samples(record)
    table["phi2"] = np.zeros_like(table["phi2"])
    with pytest.raises(RecordError, match="no phi2 rise"):
        held.hold_drift(table, found, VDD)


def test_cli_prints_the_hold_drift(tmp_path):
    write_table(tmp_path / "wave.txt", drifting_table([10e3]))
    result = subprocess.run([sys.executable, "-m", "sulfurhold.held", "sfdr", "--vdd", "1.2",
                             "--record", str(tmp_path / "wave.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["hold_drift_uv"]) == pytest.approx(10e3 * HOLD_WINDOW * 1e6, rel=0.02)
