import subprocess
import sys

import pytest

from sulfurhold import bound

ROOT = __import__("pathlib").Path(__file__).parent.parent


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run_cli(*words):
    return subprocess.run([sys.executable, "-m", "sulfurhold.bound", *map(str, words)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("first, second", [(1.31, 1.36), (1.36, 1.31)])
def test_worst_of_two_logs_is_judged_in_both_orders(tmp_path, first, second):
    a = write(tmp_path, "a.log", f"device x: vds\nhand_max_v = {first}\n")
    b = write(tmp_path, "b.log", f"hand_max_v = {second}\n")
    result = run_cli(a, b, "--max", "hand_max_v=1.35", "--expect", 2)
    assert result.returncode == 1
    assert "worst 1.36 in" in result.stdout
    assert "missed" in result.stdout


def test_bounds_held_pass(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.30\nbp_bn_mismatch_pct = 0.4\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--max", "bp_bn_mismatch_pct=1")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("met") == 2


def test_value_at_the_limit_is_met_and_just_past_is_missed(tmp_path):
    at = write(tmp_path, "at.log", "x = 1.35\n")
    past = write(tmp_path, "past.log", "x = 1.3501\n")
    assert run_cli(at, "--max", "x=1.35").returncode == 0
    assert run_cli(past, "--max", "x=1.35").returncode == 1


def test_minimum_takes_the_lowest(tmp_path):
    a = write(tmp_path, "a.log", "efficiency = 0.93\n")
    b = write(tmp_path, "b.log", "efficiency = 0.89\n")
    result = run_cli(a, b, "--min", "efficiency=0.9", "--expect", 2)
    assert result.returncode == 1
    assert "worst 0.89" in result.stdout


def test_missing_figure_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.2\n")
    b = write(tmp_path, "b.log", "max_stress_v = 1.2\n")
    result = run_cli(a, b, "--max", "hand_max_v=1.35", "--expect", 2)
    assert result.returncode == 2
    assert "no figure hand_max_v" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_cli(tmp_path / "none.log", "--max", "x=1")
    assert result.returncode == 2
    assert "no such log" in result.stderr


def test_garbled_value_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.2x5\n")
    result = run_cli(a, "--max", "hand_max_v=1.35")
    assert result.returncode == 2
    assert "not a number" in result.stderr


def test_bound_without_value_is_refused():
    with pytest.raises(Exception):
        bound.bound("hand_max_v")


def test_fewer_logs_than_expected_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.2\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--expect", 4)
    assert result.returncode == 2
    assert "4 expected" in result.stderr


def test_missed_bound_listed_as_pending_is_open(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.38\n")
    pending = write(tmp_path, "pending", "top:goals:hand_max_v  unmet, see the failure log\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--pending", pending, "--key", "top:goals:hand_max_v")
    assert result.returncode == 0
    assert "missed" in result.stdout
    assert "is open in" in result.stdout


def test_missed_bound_not_listed_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.38\n")
    pending = write(tmp_path, "pending", "top:goals:other  reason\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--pending", pending, "--key", "top:goals:hand_max_v")
    assert result.returncode == 1


def test_met_bound_still_listed_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.30\n")
    pending = write(tmp_path, "pending", "top:goals:hand_max_v  reason\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--pending", pending, "--key", "top:goals:hand_max_v")
    assert result.returncode == 1
    assert "still stands" in result.stdout


def test_missing_pending_list_fails(tmp_path):
    a = write(tmp_path, "a.log", "hand_max_v = 1.38\n")
    result = run_cli(a, "--max", "hand_max_v=1.35", "--pending", tmp_path / "none", "--key", "k")
    assert result.returncode == 2
