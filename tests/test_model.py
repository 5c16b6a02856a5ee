import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import model, spectrum

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
FS = 1 / model.PERIOD


@pytest.fixture(scope="module")
def flat():
    return model.load(CASES / "model_flat.txt")


def kt_c_uv(network):
    return math.sqrt(2 * model.BOLTZMANN * (network.temp_c + 273.15) / network.sampling_f) * 1e6


def test_kt_c_recovered_over_long_record(flat):
    generator = np.random.default_rng(3)
    noise = model.kt_c_noise(200_000, flat, generator)
    assert np.std(noise) * 1e6 == pytest.approx(kt_c_uv(flat), rel=0.01)


def test_kt_c_in_held_samples(flat):
    assert model.noise_uv(flat, size=2048) == pytest.approx(kt_c_uv(flat), rel=0.03)


def test_half_sampling_capacitor_adds_3_db_of_noise(flat):
    half = flat.scaled(sampling_f=0.5)
    ratio_db = 20 * math.log10(model.noise_uv(half, size=1024) / model.noise_uv(flat, size=1024))
    assert ratio_db == pytest.approx(3.01, abs=0.05)


def jitter_limit_db(frequency, rms_s):
    return -20 * math.log10(2 * math.pi * frequency * rms_s)


def test_jitter_limited_snr_of_clean_tone(flat):
    cycles, size, rms_s = 1983, 4096, 1e-12
    tone = model.Tone(1.0, cycles / size * FS)
    nominal = model.sampling_instants(size, flat)
    generator = np.random.default_rng(5)
    record = tone.value(nominal + model.aperture_jitter(size, rms_s, generator))
    result = spectrum.analyze(record, cycles, size)
    assert result.sndr_db == pytest.approx(jitter_limit_db(tone.frequency, rms_s), abs=0.5)


def test_jitter_limited_snr_through_network(flat):
    cycles, size, rms_s = 991, 2048, 1e-12
    tone = model.Tone(0.55, cycles / size * FS)
    record = model.held_samples(flat, tone, size, jitter_s=rms_s, seed=5)
    result = spectrum.analyze(record, cycles, size)
    assert result.sndr_db == pytest.approx(jitter_limit_db(tone.frequency, rms_s), abs=0.5)


def cubic_hd3_dbc(network, square):
    resistance = lambda x: 60 + 30 * x + square * x ** 2 + 200 * x ** 3
    cycles, size, amplitude = 31, 64, 0.55
    tone = model.Tone(amplitude, cycles / size * FS)
    instants = model.sampling_instants(size, network)
    positive, _ = model.track_mode_rc(lambda t: tone.value(t) / 2, instants, network, resistance)
    negative, _ = model.track_mode_rc(lambda t: -tone.value(t) / 2, instants, network, resistance)
    return spectrum.analyze(positive - negative, cycles, size).harmonic_dbc[3]


def closed_form_hd3_dbc(network, square, amplitude=0.55, frequency=31 / 64 * FS):
    """First order in omega R C: the square term of Ron gives omega (Cs + Cb) R2 A^2 / 4, A a side."""
    side = amplitude / 2
    capacitance = network.sampling_f + network.bottom_f
    return 20 * math.log10(2 * math.pi * frequency * capacitance * square * side ** 2 / 4)


def test_cubic_ron_gives_closed_form_hd3(flat):
    assert cubic_hd3_dbc(flat, 400) == pytest.approx(closed_form_hd3_dbc(flat, 400), abs=0.5)


def test_twice_the_square_term_is_caught(flat):
    doubled = cubic_hd3_dbc(flat, 800)
    assert doubled == pytest.approx(closed_form_hd3_dbc(flat, 800), abs=0.5)
    assert abs(doubled - closed_form_hd3_dbc(flat, 400)) > 5


def test_linear_network_has_no_distortion(flat):
    result = model.sfdr_record(flat)
    assert result.sfdr_dbc > 150
    assert 2 * result.amplitude == pytest.approx(1.1 * model.held_gain(flat), rel=2e-3)


def test_held_gain_from_plate_load(flat):
    assert model.held_gain(flat) == pytest.approx(2000 / 2036, rel=1e-6)
    assert model.held_gain(flat.scaled(plate_f=2)) == pytest.approx(2000 / 2072, rel=1e-6)


def test_held_top_plate_conserves_charge(flat):
    vc = np.array([-0.3, 0.0, 0.25])
    top = model.held_top_plate(vc, np.zeros(3), np.zeros(3), np.zeros(3), flat)
    assert top == pytest.approx(-vc * 2000 / 2036, abs=1e-9)


def test_linear_network_injects_nothing(flat):
    assert flat.injected_p == pytest.approx(np.zeros(4), abs=1e-20)
    assert model.pedestal_uv(flat) == pytest.approx(0.0, abs=1e-6)


def test_pedestal_from_dc_holds(flat):
    values = model.read_parameters(CASES / "model_flat.txt")
    for index in range(1, 6):
        values[f"transfer_p_v_{index}"] += 75e-6
        values[f"transfer_n_v_{index}"] -= 75e-6
    shifted = model.Network.from_parameters(values)
    assert model.pedestal_uv(shifted) == pytest.approx(150.0, abs=0.01)
    assert model.sfdr_record(shifted).sfdr_dbc > 150


def test_injected_cubic_gives_hd3(flat):
    """A cubic in the dc holds of each side shows as HD3 of a quarter of it at full swing."""
    values = model.read_parameters(CASES / "model_flat.txt")
    cubic = 20e-6 / 0.275 ** 3
    for index in range(1, 6):
        side = values[f"transfer_input_v_{index}"] / 2
        values[f"transfer_p_v_{index}"] += cubic * side ** 3
        values[f"transfer_n_v_{index}"] -= cubic * side ** 3
    network = model.Network.from_parameters(values)
    expected = 20 * math.log10(2 * 20e-6 / 4 / (0.55 * model.held_gain(network)))
    assert model.sfdr_record(network).harmonic_dbc[3] == pytest.approx(expected, abs=0.5)


def edge_network(offset_v):
    """The linear network with a cubic in the slope added to its ramp holds, offset_v at full slope."""
    values = model.read_parameters(CASES / "model_flat.txt")
    full = max(abs(values[f"ramp_slope_v_ns_{index}"]) for index in range(1, 16))
    for index in range(1, 16):
        share = (values[f"ramp_slope_v_ns_{index}"] / full) ** 3
        values[f"ramp_p_v_{index}"] += offset_v * share
        values[f"ramp_n_v_{index}"] -= offset_v * share
    return model.Network.from_parameters(values)


def test_linear_network_leaves_no_edge_charge(flat):
    assert flat.edge_charge == pytest.approx(np.zeros(len(model.EDGE_TERMS)), abs=1e-20)


def test_slope_cubic_of_ramp_holds_gives_closed_form_hd3():
    """The full-scale sine's largest slope is the ramps' full slope, so a cubic of d a side at
    full slope gives a differential HD3 of d / 2."""
    for offset in (10e-6, 20e-6):
        network = edge_network(offset)
        expected = 20 * math.log10(offset / 2 / (0.55 * model.held_gain(network)))
        assert model.sfdr_record(network).harmonic_dbc[3] == pytest.approx(expected, abs=0.5)


def test_ramp_hold_without_flat_reference_is_refused():
    values = model.read_parameters(CASES / "model_flat.txt")
    for index in range(1, 16):
        if values[f"ramp_slope_v_ns_{index}"] == 0 and values[f"ramp_level_v_{index}"] == 0:
            values[f"ramp_slope_v_ns_{index}"] = 0.004
    with pytest.raises(model.ParameterError, match="no hold without slope"):
        model.Network.from_parameters(values)


def test_ramp_holds_of_one_slope_are_refused():
    values = model.read_parameters(CASES / "model_flat.txt")
    for index in range(1, 16):
        if values[f"ramp_slope_v_ns_{index}"] != 0:
            values[f"ramp_slope_v_ns_{index}"] = 0.01674
    with pytest.raises(model.ParameterError, match="do not span"):
        model.Network.from_parameters(values)


def test_switch_resistance_interpolates_gate_drive(flat):
    values = model.read_parameters(CASES / "model_flat.txt")
    for index in range(1, 10):
        values[f"main_low_ohm_{index}"] = 25.0
    network = model.Network.from_parameters(values)
    share = (1.11 / 1.2 - 0.89) / (0.96 - 0.89)
    expected = 1 / (1 / 25 + share * (1 / 20 - 1 / 25))
    assert model.switch_resistance(np.array([-0.2, 0.0, 0.2]), network) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("model_missing.txt", "sampling_ff"),
    ("model_garbled.txt", "sampling_ff is not a number"),
    ("model_short_series.txt", "plate_ff_13 missing"),
    ("model_not_a_line.txt", "not a 'name = value' line"),
    ("model_negative.txt", "sampling_ff must be positive"),
    ("no_such_parameters.txt", "no such parameter file"),
])
def test_bad_parameter_files_refused(name, message):
    with pytest.raises(model.ParameterError, match=message):
        model.load(CASES / name)
    run = subprocess.run([sys.executable, "-m", "sulfurhold.model", str(CASES / name)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert message in run.stderr
    assert " = " not in run.stdout


def test_hold_residue_decays_with_short(flat):
    plate = 100e-15 + 2000e-15 * 36e-15 / 2036e-15
    hold = (24.6 - 3.5) * 1e-9
    slow = flat.scaled(short_ohm=1000)
    expected = math.exp(-hold / (2e6 * plate / 2))
    assert model.hold_residue(0.5, slow) == pytest.approx(0.5 * expected, rel=1e-9)
    assert model.hold_residue(0.5, flat) < 1e-30
