import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import recovery
from sulfurhold.rawfile import read_raw
from sulfurhold.waveform import RecordError

VDD = 1.32
PERIOD = 50e-9
STEADY = -0.4


def level(time, edges, start_high):
    """A logic signal that toggles at each time in edges, with 100 ps ramps."""
    signal = np.full_like(time, VDD if start_high else 0.0)
    state = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 100e-12 + 0.5, 0.0, 1.0)
        signal = np.where(time >= edge - 50e-12, VDD * ramp if not state else VDD * (1 - ramp), signal)
        state = not state
    return signal


def record(episodes, ready_edges, held, stop=1000e-9):
    """pd high over each episode, READY toggling at ready_edges, and held(t) on the top plates."""
    time = np.arange(0.0, stop, 10e-12)
    pd = level(time, [edge for episode in episodes for edge in episode], False)
    ready = level(time, ready_edges, False)
    phase = np.mod(time, PERIOD)
    phi2 = np.where((phase > 26e-9) & (phase < 49e-9), VDD, 0.0)
    differential = np.array([held(t) for t in time])
    return {"time": time, "v(pd)": pd, "v(ready)": ready, "v(xdut.phi2)": phi2,
            "v(topp)": 0.6 + differential / 2, "v(topn)": 0.6 - differential / 2,
            "v(inp_src)": np.full_like(time, 0.8), "v(inn_src)": np.full_like(time, 0.4)}


def steady(_time):
    return STEADY


def test_known_answer():
    disturbed = STEADY + 100e-6

    def held(time):
        return disturbed if 500e-9 < time < 560e-9 else STEADY

    table = record([(310e-9, 312e-9), (420e-9, 460e-9)], [200e-9, 310.1e-9, 312.1e-9, 420.1e-9, 510e-9], held)
    cases = recovery.cases_of(table, VDD, "known")
    assert len(cases) == 2
    assert cases[0].ready_rise - cases[0].pd_fall == pytest.approx(0.1e-9, abs=20e-12)
    assert cases[0].error_v == pytest.approx(0.0, abs=1e-9)
    assert cases[1].ready_rise - cases[1].pd_fall == pytest.approx(50e-9, abs=20e-12)
    assert cases[1].error_v == pytest.approx(100e-6, rel=1e-6)
    figures = recovery.summary(cases)
    assert figures == {"recovery_cases": 2, "recovered": 2,
                       "recovery_error_uv": pytest.approx(100.0, rel=1e-6),
                       "recovery_ready_ns": pytest.approx(50.0, abs=0.02)}


def test_held_value_off_by_a_factor_of_two_is_caught():
    table = record([(310e-9, 330e-9)], [200e-9, 310.1e-9, 400e-9],
                   lambda time: STEADY * 2 if time > 400e-9 else STEADY)
    (case,) = recovery.cases_of(table, VDD, "double")
    assert case.error_v == pytest.approx(abs(STEADY), rel=1e-6)
    assert not case.recovered
    assert recovery.summary([case])["recovered"] == 0


def test_ready_that_never_rises_again_is_caught():
    table = record([(310e-9, 330e-9)], [200e-9, 310.1e-9], steady)
    (case,) = recovery.cases_of(table, VDD, "stuck")
    assert np.isnan(case.ready_rise)
    assert not case.recovered
    assert "READY never rises" in recovery.describe(case)


def test_record_that_ends_before_the_held_samples_is_caught():
    table = record([(310e-9, 330e-9)], [200e-9, 310.1e-9, 999.5e-9], steady)
    (case,) = recovery.cases_of(table, VDD, "short")
    assert case.holds == 0
    assert not case.recovered
    (case,) = recovery.cases_of(record([(310e-9, 330e-9)], [200e-9, 310.1e-9, 960e-9], steady),
                                VDD, "two", holds=2)
    assert case.holds == 1
    assert not case.recovered


def test_run_without_a_case_after_ready_gives_none():
    table = record([(20e-9, 40e-9)], [200e-9], steady)
    assert recovery.cases_of(table, VDD, "none") == []
    with pytest.raises(RecordError, match="no PD case"):
        recovery.summary([])


@pytest.mark.parametrize("damage, message", [
    (lambda table: table.pop("v(ready)"), "lacks ready"),
    (lambda table: table.pop("v(xdut.phi2)"), "lacks xdut.phi2"),
    (lambda table: table["v(topp)"].__setitem__(5, np.nan), "not finite"),
    (lambda table: table["v(inp_src)"].__setitem__(slice(50000, None), 0.2), "input moves"),
])
def test_missing_or_garbled_input_is_refused(damage, message):
    table = record([(310e-9, 330e-9)], [200e-9, 310.1e-9, 400e-9], steady)
    damage(table)
    with pytest.raises(RecordError, match=message):
        recovery.cases_of(table, VDD, "damaged")


def test_garbled_raw_file_is_refused(tmp_path):
    path = tmp_path / "stress_pd.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 4\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(pd)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(RecordError, match="truncated"):
        read_raw(path)
    result = subprocess.run([sys.executable, "-m", "sulfurhold.stress", "--recovery", "--vdd", "1.32",
                             "--raw", str(path), "--deck", "tests/cases/stress_deck.sp"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "recovered" not in result.stdout
