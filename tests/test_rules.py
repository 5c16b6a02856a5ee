import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_gds_cases as cases  # noqa: E402

spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

RULE_NAMES = ["LU.b", "M1.wide", "M2.wide", "M3.wide", "M4.wide", "M5.wide", "TM2.wide"]
LINE = re.compile(r"^(\S+): (\d+) violations?(?:, worst ([\d.]+) um (?:from a tie|space beside a wide line"
                  r" \(([\d.]+) um needed\)) at \(([-\d.]+), ([-\d.]+)\))?")


def check(path, capsys):
    status = rules.main([str(path), "--cell", "th_core"])
    output = capsys.readouterr()
    found = {}
    lines = output.out.splitlines()
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        name, count, worst, needed, x, y = match.groups()
        found[name] = {"count": int(count), "worst": worst and float(worst),
                       "needed": needed and float(needed), "at": x and (float(x), float(y)),
                       "line": line}
    assert list(found) == RULE_NAMES
    total = sum(entry["count"] for entry in found.values())
    assert lines[-1] == f"rules: {total} violation{'' if total == 1 else 's'}"
    assert status == (1 if total else 0)
    return found


def only(found, rule):
    assert all(entry["count"] == 0 for name, entry in found.items() if name != rule)
    return found[rule]


# latch-up

def test_nplus_just_inside_the_tie_distance_passes(tmp_path, capsys):
    found = check(cases.nplus_reaching(tmp_path, far_edge=20.99), capsys)
    assert found["LU.b"]["count"] == 0


def test_nplus_just_beyond_the_tie_distance_fails(tmp_path, capsys):
    found = check(cases.nplus_reaching(tmp_path, far_edge=21.01), capsys)
    result = only(found, "LU.b")
    assert result["count"] == 1
    assert result["worst"] == pytest.approx(20.01, abs=0.005)
    assert result["at"][0] == pytest.approx(21.01, abs=0.01)


def test_nplus_partly_near_a_tie_still_fails(tmp_path, capsys):
    # the kit's LU.b passes this shape, since its near end is 2 um from the tie
    found = check(cases.nplus_reaching(tmp_path, far_edge=30.0), capsys)
    assert found["LU.b"]["count"] == 1
    assert found["LU.b"]["worst"] == pytest.approx(29.0, abs=0.005)


@pytest.mark.parametrize("distances, far_y", [((25.0, 30.0), 7.0), ((30.0, 25.0), 2.0)])
def test_worst_tie_distance_in_both_orders(tmp_path, capsys, distances, far_y):
    found = check(cases.far_nplus(tmp_path, distances), capsys)
    result = only(found, "LU.b")
    assert result["count"] == 2
    assert result["worst"] == pytest.approx(30.0, abs=0.005)
    assert result["at"] == pytest.approx((31.0, far_y), abs=0.01)


def test_nplus_in_nwell_is_not_checked(tmp_path, capsys):
    found = check(cases.nplus_in_nwell(tmp_path, far_edge=40.0), capsys)
    assert found["LU.b"]["count"] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    found = check(cases.tie_in_nwell(tmp_path, far_edge=8.0), capsys)
    assert found["LU.b"]["count"] == 1
    assert "no substrate tie in th_core" in found["LU.b"]["line"]


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    result = only(check(cases.no_tie(tmp_path), capsys), "LU.b")
    assert result["count"] == 1
    assert "no substrate tie in th_core" in result["line"]


# an N+ strip reaching 39 um from its tie, and a box of one layer over part of it
@pytest.mark.parametrize("layer, x0, x1, count", [
    ("PWell:block", 15.0, 41.0, 0),
    ("PWell:block", 2.0, 15.0, 1),
    ("nSD:block", 15.0, 41.0, 0),
    ("nSD:block", 2.0, 15.0, 1),
    ("DigiSub", -1.0, 41.0, 1),
    ("DigiSub", 25.0, 41.0, 2),
])
def test_layers_that_remove_or_keep_nplus(tmp_path, capsys, layer, x0, x1, count):
    # DigiSub takes only its rim out of the pwell, so N+ inside it stays checked, and its
    # edge at 25 um cuts the far part of the strip in two
    found = check(cases.nplus_under(tmp_path, layer, x0, x1), capsys)
    result = only(found, "LU.b")
    assert result["count"] == count
    if count:
        assert result["worst"] == pytest.approx(39.0, abs=0.005)


# wide-metal spacing: (rule, metal, width above, run above, space, narrow line)
TIERS = [("M1.wide", "Metal1", 0.3, 1.0, 0.22, 0.2), ("M1.wide", "Metal1", 10.0, 10.0, 0.6, 0.2)]
TIERS += [(f"M{n}.wide", f"Metal{n}", width, run, space, 0.2)
          for n in range(2, 6) for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
TIERS += [("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0, 2.0)]
STEP = 0.01


@pytest.mark.parametrize("rule, metal, width, run, space, narrow", TIERS)
def test_space_just_short_fails(tmp_path, capsys, rule, metal, width, run, space, narrow):
    path = cases.wide_pair(tmp_path, metal, width + STEP, space - STEP, run + STEP, narrow)
    result = only(check(path, capsys), rule)
    assert result["count"] == 1
    assert result["worst"] == pytest.approx(space - STEP, abs=0.001)
    assert result["needed"] == pytest.approx(space, abs=0.001)
    assert result["at"][0] == pytest.approx(width + STEP + (space - STEP) / 2, abs=0.01)


@pytest.mark.parametrize("rule, metal, width, run, space, narrow", TIERS)
def test_space_at_limit_passes(tmp_path, capsys, rule, metal, width, run, space, narrow):
    path = cases.wide_pair(tmp_path, metal, width + STEP, space, run + STEP, narrow)
    assert check(path, capsys)[rule]["count"] == 0


@pytest.mark.parametrize("rule, metal, width, run, space, narrow", TIERS)
def test_line_at_width_limit_is_not_wide(tmp_path, capsys, rule, metal, width, run, space, narrow):
    path = cases.wide_pair(tmp_path, metal, width, space - STEP, run + STEP, narrow)
    assert check(path, capsys)[rule]["count"] == 0


@pytest.mark.parametrize("rule, metal, width, run, space, narrow", TIERS)
def test_run_at_limit_is_not_checked(tmp_path, capsys, rule, metal, width, run, space, narrow):
    path = cases.wide_pair(tmp_path, metal, width + STEP, space - STEP, run, narrow)
    assert check(path, capsys)[rule]["count"] == 0


@pytest.mark.parametrize("spaces, worst_y", [((0.20, 0.23), 1.0), ((0.23, 0.20), 11.0)])
def test_worst_space_in_both_orders(tmp_path, capsys, spaces, worst_y):
    result = only(check(cases.wide_pairs_ordered(tmp_path, "Metal2", 0.5, spaces), capsys), "M2.wide")
    assert result["count"] == 2
    assert result["worst"] == pytest.approx(0.20, abs=0.001)
    assert result["at"][1] == pytest.approx(worst_y, abs=0.01)


@pytest.mark.parametrize("spaces, worst_x", [((0.20, 0.23), -0.10), ((0.23, 0.20), 0.60)])
def test_worst_side_of_one_line(tmp_path, capsys, spaces, worst_x):
    result = only(check(cases.wide_between(tmp_path, "Metal4", 0.5, spaces), capsys), "M4.wide")
    assert result["count"] == 2
    assert result["worst"] == pytest.approx(0.20, abs=0.001)
    assert result["at"][0] == pytest.approx(worst_x, abs=0.01)


def test_wider_tier_wins_on_the_same_gap(tmp_path, capsys):
    path = cases.wide_pair(tmp_path, "Metal5", 10.01, 0.3, 10.01)
    result = only(check(path, capsys), "M5.wide")
    assert result["count"] == 1
    assert result["needed"] == pytest.approx(0.6, abs=0.001)


def test_notch_inside_one_polygon_fails(tmp_path, capsys):
    result = only(check(cases.notch(tmp_path, "Metal1", 1.0, 0.2), capsys), "M1.wide")
    assert result["count"] == 1


def test_two_wide_lines_count_once(tmp_path, capsys):
    result = only(check(cases.two_wide_lines(tmp_path, "Metal3", 1.0, 0.2), capsys), "M3.wide")
    assert result["count"] == 1


def test_cell_is_flattened(tmp_path, capsys):
    result = only(check(cases.in_subcell(tmp_path, "Metal2", 1.0, 0.2, 2.0), capsys), "M2.wide")
    assert result["count"] == 2


# pads every 0.9 um leave no piece of the narrow line's edge as long as the 1 um run
@pytest.mark.parametrize("pad, worst", [(None, 0.23), (0.29, 0.185)])
def test_via_pads_do_not_split_the_run(tmp_path, capsys, pad, worst):
    path = cases.wide_beside_pads(tmp_path, "Metal2", 0.5, 0.23, 10.0, pad=pad)
    result = only(check(path, capsys), "M2.wide")
    assert result["count"] == 1
    assert result["worst"] == pytest.approx(worst, abs=0.006)


def test_jogs_do_not_split_the_run(tmp_path, capsys):
    path = cases.jogged_wide(tmp_path, "Metal2", 0.5, 0.05, 0.8, 0.23, 10.0)
    result = only(check(path, capsys), "M2.wide")
    assert result["count"] == 1
    assert result["worst"] == pytest.approx(0.18, abs=0.001)


def test_jogs_do_not_join_pieces_outside_the_space(tmp_path, capsys):
    # every other step lies 0.25 um from the narrow line, so each piece within the space is 0.8 um
    path = cases.jogged_wide(tmp_path, "Metal2", 0.5, 0.05, 0.8, 0.25, 10.0)
    assert check(path, capsys)["M2.wide"]["count"] == 0


# refusals, through the command line

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_clean_case_exits_zero(tmp_path):
    result = run_cli(cases.nplus_reaching(tmp_path, far_edge=10.0), "--cell", "th_core")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "rules: 0 violations"


def test_missing_gds_is_refused(tmp_path):
    result = run_cli(tmp_path / "th_core.gds", "--cell", "th_core")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_garbled_gds_is_refused(tmp_path, garble):
    path = cases.nplus_reaching(tmp_path, far_edge=10.0)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] if garble == "truncated" else b"not a layout\n")
    result = run_cli(path, "--cell", "th_core")
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr
    assert result.stdout == ""


def test_missing_cell_is_refused(tmp_path):
    result = run_cli(cases.nplus_reaching(tmp_path, far_edge=10.0), "--cell", "th_top")
    assert result.returncode == 2
    assert "no cell th_top" in result.stderr


@pytest.mark.parametrize("make, message", [
    (cases.metal_only, "LU.b cannot be measured: no Activ 1/0"),
    (cases.activ_only, "wide-metal spacing cannot be measured: no Metal1 to TopMetal2"),
])
def test_absent_layers_are_refused(tmp_path, make, message):
    result = run_cli(make(tmp_path), "--cell", "th_core")
    assert result.returncode == 2
    assert message in result.stderr
