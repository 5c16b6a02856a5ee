import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import spectrum, tolerance

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def tone(spurs=(), size=64, cycles=31):
    n = np.arange(size)
    record = 0.55 * np.sin(2 * np.pi * cycles * n / size + 0.4)
    for bin_index, dbc in spurs:
        record = record + 0.55 * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_index * n / size + 1.1)
    return record


def test_error_spur_recovered():
    reference = tone([(29, -95)])
    tight = reference - tone([(29, -110)]) + tone()
    figures = tolerance.error_figures(reference, tight)
    assert figures["error_spur_dbc"] == pytest.approx(-110, abs=0.1)
    assert figures["error_spur_bin"] == 29
    assert figures["reference_hd3_dbc"] == pytest.approx(-95, abs=0.1)


def test_larger_error_spur_picked_in_both_orders():
    for first, second in ((-104, -112), (-112, -104)):
        reference = tone()
        tight = reference + tone([(29, first), (6, second)]) - tone()
        figures = tolerance.error_figures(reference, tight)
        assert figures["error_spur_dbc"] == pytest.approx(-104, abs=0.1)
        assert figures["error_spur_bin"] == (29 if first > second else 6)


def test_gain_change_is_not_a_spur():
    reference = tone()
    tight = 1.001 * reference
    figures = tolerance.error_figures(reference, tight)
    assert figures["error_tone_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["error_spur_dbc"] < -250


def test_sfdr_change_has_its_sign():
    figures = tolerance.error_figures(tone([(29, -90)]), tone([(29, -100)]))
    assert figures["sfdr_change_db"] == pytest.approx(10, abs=0.1)


def test_records_of_unequal_length_are_refused():
    with pytest.raises(spectrum.SpectrumError, match="64 and 62"):
        tolerance.error_figures(tone(), tone()[:62])


def test_garbled_record_is_refused():
    garbled = tone()
    garbled[5] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        tolerance.error_figures(tone(), garbled)


def run_cli(*names):
    return subprocess.run([sys.executable, "-m", "sulfurhold.tolerance", *[str(CASES / name) for name in names],
                           "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True)


def test_missing_record_fails():
    result = run_cli("wave_missing.txt", "wave_truncated.txt")
    assert result.returncode == 2
    assert "no such record" in result.stderr


def test_truncated_record_fails():
    result = run_cli("wave_truncated.txt", "wave_truncated.txt")
    assert result.returncode == 2
    assert "error:" in result.stderr
