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
