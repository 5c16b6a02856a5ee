import pathlib

import pytest

from sulfurhold import logic

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_log_gives_its_counts():
    found = logic.read_figures(read("logic_bench_clean.log"), ["failures", "checks"], "th_ctrl_tb:")
    assert found == {"failures": 0, "checks": 502}


@pytest.mark.parametrize("name, words", [
    ("logic_bench_truncated.log", "did not finish"),
    ("logic_bench_twice.log", "printed twice"),
    ("logic_bench_garbled.log", "not a count"),
])
def test_bad_logs_are_refused(name, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.read_figures(read(name), ["failures", "checks"], "th_ctrl_tb:")


def test_missing_figure_is_refused():
    with pytest.raises(logic.LogicError, match="prints no reset_unknowns"):
        logic.read_figures(read("logic_bench_clean.log"), ["reset_unknowns"], "th_ctrl_tb:")


def test_unexpected_figure_is_refused():
    with pytest.raises(logic.LogicError, match="unexpected figures checks"):
        logic.read_figures(read("logic_bench_clean.log"), ["failures"], "th_ctrl_tb:")


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logic.main(["--out", str(tmp_path)]) == 1
    assert "missing tool iverilog" in capsys.readouterr().err


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert logic.main(["--out", str(tmp_path)]) == 1
    assert "missing kit model" in capsys.readouterr().err


def test_failed_compile_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "RTL", "tests/cases/logic_broken_rtl.sv")
    assert logic.main(["--out", str(tmp_path), "--episodes", "0"]) == 1
    printed = capsys.readouterr()
    assert "iverilog exited" in printed.err
    assert "failures =" not in printed.out
