import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import spectrum

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def run_cli(name):
    return subprocess.run([sys.executable, "-m", "sulfurhold.spectrum", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


def tone_with_spurs(spurs, cycles=31, size=64, noise=0.0):
    n = np.arange(size)
    record = 0.55 * np.sin(2 * np.pi * cycles * n / size + 0.4)
    for bin_index, dbc in spurs:
        record += 0.55 * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_index * n / size + 0.7)
    rng = np.random.default_rng(7)
    return record + noise * rng.standard_normal(size)


def test_harmonics_recovered_from_case():
    result = spectrum.analyze(spectrum.read_samples(CASES / "tone_hd2_75_hd3_80.txt"), 31, 64)
    assert result.harmonic_dbc[2] == pytest.approx(-75.0, abs=0.5)
    assert result.harmonic_dbc[3] == pytest.approx(-80.0, abs=0.5)
    assert result.sfdr_dbc == pytest.approx(75.0, abs=0.5)
    assert result.spur_bin == 2
    assert 2 * result.amplitude == pytest.approx(1.1, rel=1e-3)


def test_harmonics_recovered_with_noise():
    n = np.arange(64)
    phase = 2 * np.pi * 31 * n / 64
    record = 0.55 * (np.sin(phase) + 10 ** (-70 / 20) * np.sin(2 * phase + 1)
                     + 10 ** (-66 / 20) * np.sin(3 * phase + 2))
    record += 1e-6 * np.random.default_rng(3).standard_normal(64)
    result = spectrum.analyze(record, 31)
    assert result.harmonic_dbc[2] == pytest.approx(-70.0, abs=0.5)
    assert result.harmonic_dbc[3] == pytest.approx(-66.0, abs=0.5)
    assert result.sfdr_dbc == pytest.approx(66.0, abs=0.5)


@pytest.mark.parametrize("first, second", [((5, -70.0), (11, -76.0)), ((5, -76.0), (11, -70.0))])
def test_larger_spur_is_picked_in_both_orders(first, second):
    result = spectrum.analyze(tone_with_spurs([first, second]), 31)
    larger = first if first[1] > second[1] else second
    assert result.spur_bin == larger[0]
    assert result.sfdr_dbc == pytest.approx(-larger[1], abs=0.05)


def test_half_amplitude_tone_is_6_db_lower_sfdr():
    full = spectrum.analyze(tone_with_spurs([(9, -70.0)]), 31)
    record = tone_with_spurs([(9, -70.0)])
    n = np.arange(64)
    halved = record - 0.275 * np.sin(2 * np.pi * 31 * n / 64 + 0.4)
    assert spectrum.analyze(halved, 31).sfdr_dbc == pytest.approx(full.sfdr_dbc - 6.02, abs=0.05)


def test_cli_prints_figures():
    result = run_cli("tone_hd2_75_hd3_80.txt")
    assert result.returncode == 0, result.stderr
    assert "sfdr_dbc = 75.0" in result.stdout


@pytest.mark.parametrize("name, words", [
    ("tone_off_bin.txt", "not on bin"),
    ("tone_truncated.txt", "63 samples"),
    ("tone_garbled.txt", "not a number"),
])
def test_bad_records_are_refused(name, words):
    result = run_cli(name)
    assert result.returncode != 0
    assert words in result.stderr
    assert "sfdr_dbc" not in result.stdout


def test_missing_record_is_refused():
    result = run_cli("no_such_record.txt")
    assert result.returncode != 0


def test_non_finite_sample_is_refused():
    record = tone_with_spurs([])
    record[3] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(record, 31)


def test_incoherent_cycle_count_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(tone_with_spurs([], cycles=32), 32)
