import pathlib
import subprocess
import sys

import pytest

from sulfurhold import extracted
from sulfurhold.netlist import NetlistError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
KNOWN = {"bp": 12.45, "bn": 12.0, "topp": 1.9, "topn": 2.0}


def run_cli(netlists, *pairs):
    words = [str(CASES / name) for name in netlists]
    for pair in pairs:
        words += ["--pair", *pair]
    return subprocess.run([sys.executable, "-m", "sulfurhold.extracted", *words],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line: {line}"
        found[name] = float(value)
    return found


def mismatch(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


@pytest.mark.parametrize("word, farads", [
    ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("1.5F", 1.5e-15), ("2p", 2e-12), ("300a", 3e-16),
    ("0.5n", 5e-10), ("1u", 1e-6), ("1m", 1e-3), ("1meg", 1e6), ("1MEG", 1e6), ("2e-15", 2e-15),
    ("2.5E-16", 2.5e-16), (".5f", 5e-16), ("3", 3.0),
])
def test_spice_units(word, farads):
    assert extracted.value_of(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["1.2x", "1.2fx", "f", "1e", "1..2f", "1.2 f"])
def test_garbled_values_are_refused(word):
    with pytest.raises(NetlistError, match="unreadable value"):
        extracted.value_of(word)


def test_known_answer():
    result = run_cli(["extracted_known.spice"], ("bp", "bn"), ("topp", "topn"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["bp_ff", "bn_ff", "bp_bn_mismatch_pct",
                           "topp_ff", "topn_ff", "topp_topn_mismatch_pct"]
    for net, femtofarads in KNOWN.items():
        assert found[f"{net}_ff"] == pytest.approx(femtofarads, rel=1e-5)
    assert found["bp_bn_mismatch_pct"] == pytest.approx(mismatch(12.45, 12.0), rel=1e-5)
    assert found["topp_topn_mismatch_pct"] == pytest.approx(mismatch(1.9, 2.0), rel=1e-5)


@pytest.mark.parametrize("pair", [("bp", "bn"), ("bn", "bp"), ("BN", "BP")])
def test_unequal_pair_in_both_orders(pair):
    result = run_cli(["extracted_known.spice"], pair)
    assert result.returncode == 0, result.stderr
    first, second = (net.lower() for net in pair)
    found = figures(result.stdout)
    assert found[f"{first}_{second}_mismatch_pct"] == pytest.approx(3.680982, rel=1e-5)
    assert found[f"{first}_ff"] == pytest.approx(KNOWN[first], rel=1e-5)


def test_several_files():
    result = run_cli(["extracted_split_cells.spice", "extracted_split_core.spice"], ("topn", "topp"), ("bp", "bn"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bn_ff"] == pytest.approx(KNOWN["bn"], rel=1e-5)
    assert found["topn_topp_mismatch_pct"] == pytest.approx(mismatch(2.0, 1.9), rel=1e-5)


def test_capacitors_outside_th_core_do_not_count():
    subcircuits = extracted.read([CASES / "extracted_known.spice"], "th_core")
    found = extracted.capacitors(subcircuits, "th_core")
    assert len(found) == 12
    assert ("bn", "vsubs", pytest.approx(0.35e-15)) in found


@pytest.mark.parametrize("netlists, message", [
    (["nothere.spice"], "no such netlist"),
    (["extracted_bad_value.spice"], "unreadable value 11000x"),
    (["extracted_no_value.spice"], "capacitor without a value"),
    (["extracted_truncated.spice"], "has no .ends"),
    (["extracted_split_cells.spice"], "no .subckt th_core"),
    (["extracted_known.spice", "extracted_split_core.spice"], "th_core is defined twice"),
])
def test_bad_netlists_are_refused(netlists, message):
    result = run_cli(netlists, ("bp", "bn"))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_net_without_capacitor_is_refused():
    result = run_cli(["extracted_known.spice"], ("bp", "inp"))
    assert result.returncode != 0
    assert "net inp has no capacitor" in result.stderr
    assert result.stdout == ""

