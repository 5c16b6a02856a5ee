import pathlib
import subprocess
import sys

import pytest

from sulfurhold import extracted
from sulfurhold.netlist import NetlistError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
KNOWN = {"bp": 12.45, "bn": 12.0, "topp": 1.9, "topn": 2.0}
PORTS = "inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd vss"
SWITCH_NETS = [f"{switch}_{net}" for switch in extracted.SWITCHES
               for net in extracted.BOOSTED + extracted.LOGIC]


def core(folder, couplings=(), leave_out=()):
    """A th_core whose every net is a device terminal, each plate with 1 pF to vss, and the given
    couplings (first, second, aF) on top."""
    nets = [net for net in PORTS.split() + SWITCH_NETS if net not in leave_out]
    lines = [f".subckt th_core {PORTS}"]
    lines += [f"X{index} {net} vss cap_cmim w=1u l=1u" for index, net in enumerate(nets)]
    lines += [f"Cplate{index} {plate} vss 1p" for index, plate in enumerate(extracted.PLATES)
              if plate not in leave_out]
    lines += [f"C{index} {first} {second} {attofarads}a" for index, (first, second, attofarads)
              in enumerate(couplings)]
    path = pathlib.Path(folder) / "th_core.spice"
    path.write_text("\n".join(lines + [".ends th_core", ""]))
    return path


def run_cli(*netlists):
    return subprocess.run([sys.executable, "-m", "sulfurhold.extracted", *map(str, netlists)],
                          cwd=ROOT, capture_output=True, text=True)


def rows(stdout):
    """(verdict, figures) of each bound line, and the closing verdict line."""
    lines = stdout.splitlines()
    found = []
    for line in lines[:-1]:
        verdict, figures = line.split(None, 1)
        assert verdict in ("met", "missed"), f"unparsed line: {line}"
        found.append((verdict, figures))
    assert lines[-1].startswith("match: ")
    return found, lines[-1]


def row(found, start):
    matches = [item for item in found if item[1].startswith(start)]
    assert len(matches) == 1, start
    return matches[0]


# reading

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


@pytest.mark.parametrize("netlists", [["extracted_known.spice"],
                                      ["extracted_split_cells.spice", "extracted_split_core.spice"]])
def test_known_totals(netlists):
    paths = [CASES / name for name in netlists]
    couplings = extracted.Couplings(*extracted.flatten(extracted.read(paths, "th_core"), "th_core"))
    for net, femtofarads in KNOWN.items():
        assert couplings.total(net) == pytest.approx(femtofarads * 1e-15, rel=1e-9)
    assert couplings.between("bp", "bn") == pytest.approx(0.25e-15, rel=1e-9)
    assert couplings.between("x1_boost", "bp") == pytest.approx(0.2e-15, rel=1e-9)


def test_capacitors_outside_th_core_do_not_count():
    subcircuits = extracted.read([CASES / "extracted_known.spice"], "th_core")
    found, _nets = extracted.flatten(subcircuits, "th_core")
    assert len(found) == 12
    assert ("bn", "vsubs", pytest.approx(0.35e-15)) in found


def test_device_terminal_is_a_net_without_coupling():
    couplings = extracted.Couplings(*extracted.flatten(
        extracted.read([CASES / "extracted_known.spice"], "th_core"), "th_core"))
    assert couplings.between("inp", "bp") == 0.0
    with pytest.raises(NetlistError, match="net phi1e is not in the netlist"):
        couplings.between("phi1e", "bp")


@pytest.mark.parametrize("netlists, message", [
    (["nothere.spice"], "no such netlist"),
    (["extracted_bad_value.spice"], "unreadable value 11000x"),
    (["extracted_no_value.spice"], "capacitor without a value"),
    (["extracted_truncated.spice"], "has no .ends"),
    (["extracted_split_cells.spice"], "no .subckt th_core"),
    (["extracted_known.spice", "extracted_split_core.spice"], "th_core is defined twice"),
    (["extracted_known.spice"], "is not in the netlist"),
])
def test_bad_netlists_are_refused(netlists, message):
    result = run_cli(*(CASES / name for name in netlists))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


# matching

def test_symmetric_core_meets_every_bound(tmp_path):
    result = run_cli(core(tmp_path, [("phi1", "bp", 150), ("phi1", "bn", 150)]))
    assert result.returncode == 0, result.stderr
    found, verdict = rows(result.stdout)
    assert all(item[0] == "met" for item in found)
    assert verdict.startswith(f"match: all {len(found)} bounds met")
    assert row(found, "C(phi1,bp) 150.0 aF against C(phi1,bn) 150.0 aF, difference 0.0 aF")


@pytest.mark.parametrize("difference, verdict, status", [(19.5, "met", 0), (20.5, "missed", 1)])
def test_aggressor_pair_at_20_af(tmp_path, difference, verdict, status):
    path = core(tmp_path, [("xbsp_gate", "bp", 300), ("xbsn_gate", "bn", 300 + difference)])
    result = run_cli(path)
    assert result.returncode == status, result.stderr
    found, _verdict = rows(result.stdout)
    assert row(found, "C(xbsp_gate,bp)") == (
        verdict, f"C(xbsp_gate,bp) 300.0 aF against C(xbsn_gate,bn) {300 + difference:.1f} aF, "
                 f"difference {difference:.1f} aF (at most 20 aF)")


@pytest.mark.parametrize("couplings, line", [
    ([("xtop_gate", "topn", 25)], "C(xtop_gate,topp) 0.0 aF against C(xtop_gate,topn) 25.0 aF"),
    ([("xbsp_boost", "bn", 25)], "C(xbsp_boost,bn) 25.0 aF against C(xbsn_boost,bp) 0.0 aF"),
    ([("xbsn_bottom", "topn", 25)], "C(xbsp_bottom,topp) 0.0 aF against C(xbsn_bottom,topn) 25.0 aF"),
    ([("phi2b", "bp", 25)], "C(phi2b,bp) 25.0 aF against C(phi2b,bn) 0.0 aF"),
])
def test_each_side_against_its_mirror(tmp_path, couplings, line):
    result = run_cli(core(tmp_path, couplings))
    assert result.returncode == 1
    found, _verdict = rows(result.stdout)
    assert found[0] == ("missed", f"{line}, difference 25.0 aF (at most 20 aF)")


@pytest.mark.parametrize("couplings", [
    [("phi1e", "topp", 30), ("xtop_link_gate", "bn", 40)],
    [("xtop_link_gate", "bn", 40), ("phi1e", "topp", 30)],
])
def test_worst_pair_first_in_both_orders(tmp_path, couplings):
    result = run_cli(core(tmp_path, couplings))
    assert result.returncode == 1
    found, verdict = rows(result.stdout)
    worst = "C(xtop_link_gate,bp) 0.0 aF against C(xtop_link_gate,bn) 40.0 aF, difference 40.0 aF"
    assert found[0] == ("missed", f"{worst} (at most 20 aF)")
    assert found[1][1].startswith("C(phi1e,topp) 30.0 aF")
    assert verdict == f"match: 2 of {len(found)} bounds missed, worst {worst} (at most 20 aF)"


@pytest.mark.parametrize("difference, status", [(49.5, 0), (50.5, 1)])
@pytest.mark.parametrize("first, second", [("bp", "bn"), ("bn", "bp"), ("topp", "topn"), ("topn", "topp")])
def test_input_pairs_at_50_af(tmp_path, first, second, difference, status):
    path = core(tmp_path, [("inp", first, 12000), ("inn", second, 12000 + difference)])
    result = run_cli(path)
    assert result.returncode == status, result.stdout
    found, _verdict = rows(result.stdout)
    verdict, figures = row(found, f"C(inp,{first})")
    assert verdict == ("met" if status == 0 else "missed")
    assert figures.endswith(f"difference {difference:.1f} aF (at most 50 aF)")


@pytest.mark.parametrize("attofarads, status", [(990, 0), (1010, 1)])
@pytest.mark.parametrize("node, victim", [("xbsp_late_b", "xbsp_pass_gate"), ("xtop_delay", "topn"),
                                          ("xbsn_link_release", "xtop_gate")])
def test_logic_node_at_1_ff(tmp_path, node, victim, attofarads, status):
    # a smaller coupling into bp beside it, so the row must show the largest
    path = core(tmp_path, [(node, victim, attofarads), (node, "bp", 10), ("bn", "vss", 10)])
    result = run_cli(path)
    assert result.returncode == status, result.stdout
    found, _verdict = rows(result.stdout)
    assert row(found, f"C({node},") == (
        "met" if status == 0 else "missed", f"C({node},{victim}) {attofarads:.1f} aF (at most 1000 aF)")


def test_logic_node_that_a_switch_lacks_is_left_out(tmp_path):
    result = run_cli(core(tmp_path, leave_out=["xtop_drain", "xtop_delay1", "xbsp_delay"]))
    assert result.returncode == 0, result.stderr
    found, _verdict = rows(result.stdout)
    assert not [item for item in found if item[1].startswith(("C(xtop_drain,", "C(xbsp_delay,"))]
    assert row(found, "C(xbsn_delay,")


@pytest.mark.parametrize("leave_out", ["phi1e", "xbsn_pass_gate", "xtop_bottom", "inn", "topn"])
def test_missing_net_is_refused(tmp_path, leave_out):
    result = run_cli(core(tmp_path, leave_out=[leave_out]))
    assert result.returncode == 2
    assert f"net {leave_out} is not in the netlist" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("extra, status", [(9900, 0), (10100, 1)])
def test_plate_totals_at_1_percent(tmp_path, extra, status):
    # 1 pF and 1.0099 pF differ by 0.985 % of their mean, 1.0101 pF by 1.005 %
    result = run_cli(core(tmp_path, [("topn", "vdd", extra)]))
    assert result.returncode == status, result.stdout
    found, _verdict = rows(result.stdout)
    verdict, figures = row(found, "C(topp) ")
    assert verdict == ("met" if status == 0 else "missed")
    assert figures.endswith("(at most 1 %)")


# pending list

@pytest.mark.parametrize("attofarads, listed, status, last", [
    (25, True, 0, "th_core_match is open in"),
    (25, False, 1, "match: 1 of"),
    (5, True, 1, "th_core_match is met but still stands in"),
    (5, False, 0, "match: all"),
])
def test_miss_passes_only_while_pending(tmp_path, attofarads, listed, status, last):
    pending = tmp_path / "pending"
    pending.write_text("th_core_match  reason\n" if listed else "other_key  reason\n")
    path = core(tmp_path, [("phi2", "topp", attofarads)])
    result = run_cli(path, "--pending", pending, "--key", "th_core_match")
    assert result.returncode == status, result.stderr
    assert result.stdout.splitlines()[-1].startswith(last)


def test_missing_pending_list_is_refused(tmp_path):
    result = run_cli(core(tmp_path), "--pending", tmp_path / "none", "--key", "th_core_match")
    assert result.returncode == 2
    assert "no such pending list" in result.stderr


# sampling capacitors

def capacitors(folder, units=4, extra=(), unit="10u"):
    """Two capacitors of equal cap_cmim units, a dummy on vss, and the given wiring (first, second, aF)."""
    lines = [".subckt sample_caps bp bn topp topn vss"]
    for index in range(units):
        lines += [f"X{2 * index} topp bp cap_cmim l={unit} w={unit}", f"X{2 * index + 1} topn bn cap_cmim l={unit} w={unit}"]
    lines += [f"X{2 * units} vss vss cap_cmim l={unit} w={unit}", "Cw0 topp vss 20f", "Cw1 topn vss 20f"]
    lines += [f"Cx{index} {first} {second} {attofarads}a" for index, (first, second, attofarads) in enumerate(extra)]
    path = pathlib.Path(folder) / "sample_caps.spice"
    path.write_text("\n".join(lines + [".ends sample_caps", ""]))
    return path


def run_capacitors(path):
    return subprocess.run([sys.executable, "-m", "sulfurhold.extracted", str(path), "--subckt", "sample_caps"],
                          cwd=ROOT, capture_output=True, text=True)


def test_unit_capacitance_from_area_and_fringe(tmp_path):
    # 4 units of 10 um: 4 x (150 fF + 1.6 fF) a side
    done = run_capacitors(capacitors(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "C(topp,bp) 606.400 fF against C(topn,bn) 606.400 fF" in done.stdout
    assert "topp parasitic 20.000 fF" in done.stdout


# 0.1 % of 606.4 fF is 606.4 aF
@pytest.mark.parametrize("attofarads, status", [(600, 0), (612, 1)])
def test_capacitors_at_a_tenth_of_a_percent(tmp_path, attofarads, status):
    done = run_capacitors(capacitors(tmp_path, extra=[("topp", "bp", attofarads)]))
    assert done.returncode == status, done.stdout + done.stderr
    assert done.stdout.splitlines()[0].startswith("missed" if status else "met")


def test_wiring_to_other_nets_is_parasitic_not_capacitor(tmp_path):
    done = run_capacitors(capacitors(tmp_path, extra=[("topp", "vss", 5000), ("topp", "bn", 700)]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "topp parasitic 25.700 fF" in done.stdout


def test_capacitor_without_units_is_refused(tmp_path):
    path = capacitors(tmp_path)
    path.write_text(path.read_text().replace("topn bn cap_cmim", "topn vss cap_cmim"))
    done = run_capacitors(path)
    assert done.returncode == 2 and "no cap_cmim between topn and bn" in done.stderr


def test_unit_without_size_is_refused(tmp_path):
    path = capacitors(tmp_path)
    path.write_text(path.read_text().replace("X0 topp bp cap_cmim l=10u w=10u", "X0 topp bp cap_cmim w=10u"))
    done = run_capacitors(path)
    assert done.returncode == 2 and "unparsed cap_cmim line" in done.stderr
