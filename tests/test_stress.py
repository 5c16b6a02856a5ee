import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sulfurhold import stress
from sulfurhold.netlist import Device, NetlistError, devices_of, flatten, parse
from sulfurhold.rawfile import read_raw
from sulfurhold.waveform import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def run_cli(raw):
    return subprocess.run([sys.executable, "-m", "sulfurhold.stress", "--keep",
                           "--raw", str(CASES / raw), "--deck", str(CASES / "stress_deck.sp")],
                          cwd=ROOT, capture_output=True, text=True)


def test_netlist_is_flattened_with_hierarchical_nets():
    devices = devices_of([CASES / "stress_cells.sp", CASES / "stress_deck.sp"])
    assert [device.name for device in devices] == ["xdut.xn", "xdut.xp"]
    assert devices[0] == Device("xdut.xn", "n", "na", "ng", "xdut.mid", "0")
    assert devices[1].bulk == "nb"


@pytest.mark.parametrize("raw, device, quantity, volts", [
    ("stress_a.raw.txt", "xdut.xn", "vds", 1.3),
    ("stress_b.raw.txt", "xdut.xp", "vgd", 1.35),
])
def test_worst_device_is_picked_in_both_orders(raw, device, quantity, volts):
    result = run_cli(raw)
    assert result.returncode == 0, result.stderr
    assert f"worst device {device}: {quantity}" in result.stdout
    assert f"max_stress_v = {volts:g}" in result.stdout


def test_gate_to_bulk_counts_only_while_off():
    on = Device("x1", "n", "d", "g", "s", "b")
    time = np.array([0.0, 1e-9])
    table = {"time": time, "v(d)": np.array([0.3, 0.3]), "v(g)": np.array([1.6, 0.1]),
             "v(s)": np.array([0.3, 0.3]), "v(b)": np.array([0.0, 1.5])}
    worst = stress.device_stress(on, table, time)
    assert worst.quantity == "vgb_off"
    assert worst.volts == pytest.approx(1.4)
    assert worst.time == pytest.approx(1e-9)


def test_truncated_raw_is_refused():
    result = run_cli("stress_truncated.raw.txt")
    assert result.returncode != 0
    assert "max_stress_v" not in result.stdout


def test_missing_node_is_refused():
    table = read_raw(CASES / "stress_a.raw.txt")
    del table["v(ng)"]
    with pytest.raises(RecordError, match="lacks node ng"):
        stress.worst_of(devices_of([CASES / "stress_cells.sp", CASES / "stress_deck.sp"]), table)


def test_missing_raw_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sulfurhold.stress", "--raw", str(tmp_path / "x.raw"),
                             "--deck", str(CASES / "stress_deck.sp")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_subcircuit_without_ends_is_refused():
    with pytest.raises(NetlistError):
        parse([".subckt open a b\nxn a b a b sg13_lv_nmos w=1u l=0.13u\n"])


def test_pin_count_mismatch_is_refused():
    subcircuits, top = parse([(CASES / "stress_cells.sp").read_text(), "xdut na nb 0 pair\n"])
    with pytest.raises(NetlistError, match="pins"):
        flatten(subcircuits, top)


def run_deck(deck, *raws):
    command = [sys.executable, "-m", "sulfurhold.stress", "--keep", "--deck", str(CASES / deck)]
    for raw in raws:
        command += ["--raw", str(CASES / raw)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_kit_devices_are_those_inside_kit_cells():
    devices = devices_of([CASES / "stress_cells.sp", CASES / "stress_split.sp"])
    assert [(device.name, stress.is_kit(device)) for device in devices] == [
        ("xdut.xn", False), ("xdut.xp", False), ("xkit.xn0", True), ("xkit.xp0", True)]


@pytest.mark.parametrize("raw, hand, kit, worst", [
    ("stress_split_hand.raw.txt", ("xdut.xn", "vds", 1.4, 1.0), ("xkit.xp0", "vds", 1.2, 1.0), 1.4),
    ("stress_split_kit.raw.txt", ("xdut.xp", "vds", 1.25, 2.0), ("xkit.xn0", "vds", 1.45, 2.0), 1.45),
])
def test_hand_and_kit_worst_are_picked_apart_in_both_orders(raw, hand, kit, worst):
    result = run_deck("stress_split.sp", raw)
    assert result.returncode == 0, result.stderr
    for label, name, (device, quantity, volts, ns) in (("hand-written", "hand", hand), ("kit", "kit", kit)):
        assert (f"worst {label} device {device}: {quantity} {volts:.4f} V at {ns:.3f} ns in {raw}"
                in result.stdout)
        assert f"{name}_max_v = {volts:g}" in result.stdout
    assert f"max_stress_v = {worst:g}" in result.stdout


def test_a_netlist_without_kit_cells_prints_no_kit_figure():
    result = run_cli("stress_a.raw.txt")
    assert result.returncode == 0, result.stderr
    assert "no kit device" in result.stdout
    assert "kit_max_v" not in result.stdout
    assert "hand_max_v = 1.3" in result.stdout


def test_every_run_of_the_deck_is_read():
    result = run_deck("stress_runs.sp")
    assert result.returncode == 0, result.stderr
    assert "device xdut.xn: vds 1.3000 V at 1.000 ns in stress_a.raw.txt" in result.stdout
    assert "worst device xdut.xp: vgd 1.3500 V at 2.000 ns in stress_b.raw.txt, 2 devices, 2 runs" in result.stdout
    assert "max_stress_v = 1.35" in result.stdout


def test_runs_in_either_order_give_the_same_worst():
    forward = run_deck("stress_runs.sp", "stress_a.raw.txt", "stress_b.raw.txt")
    backward = run_deck("stress_runs.sp", "stress_b.raw.txt", "stress_a.raw.txt")
    for result in (forward, backward):
        assert result.returncode == 0, result.stderr
        assert "worst device xdut.xp: vgd 1.3500 V" in result.stdout
        assert "device xdut.xn: vds 1.3000 V" in result.stdout


@pytest.mark.parametrize("deck", ["stress_runs_missing.sp", "stress_runs_truncated.sp"])
def test_a_missing_or_truncated_run_is_refused(deck):
    result = run_deck(deck)
    assert result.returncode != 0
    assert "max_stress_v" not in result.stdout
    assert "error:" in result.stderr


def test_a_deck_that_writes_no_run_is_refused():
    result = run_deck("stress_deck.sp")
    assert result.returncode != 0
    assert "writes no raw file" in result.stderr
