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


def test_log_with_no_checks_is_refused():
    with pytest.raises(logic.LogicError, match="made no check"):
        logic.read_figures(read("logic_bench_no_checks.log"), ["failures", "checks"], "th_ctrl_tb:")


PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def test_gate_view_binds_pins_by_name():
    text = (".subckt th_ctrl clk pd clk_run pd_force wake_short wake_short_b wake_tie ready vdd vss\n"
            "x1 mid clk vdd vss sg13g2_inv_1\n"
            "x2 ready mid pd vdd vss sg13g2_nand2_1\n"
            "cw_mid mid vss 1f\n"
            ".ends\n")
    verilog = logic.gate_view(text, PINS)
    assert "sg13g2_inv_1 x1 (.Y(mid), .A(clk));" in verilog
    assert "sg13g2_nand2_1 x2 (.Y(ready), .A(mid), .B(pd));" in verilog
    assert "wire mid;" in verilog
    assert "output ready;" in verilog and "input clk;" in verilog
    assert "VDD" not in verilog


@pytest.mark.parametrize("body, words", [
    ("x1 mid clk vdd vss sg13g2_nor9_1\n", "not a kit cell"),
    ("x1 mid vdd vss sg13g2_nand2_1\n", "has 3 nodes"),
    ("r1 mid clk 1k\n", "not a cell or a wire load"),
    ("", "holds no cell"),
])
def test_gate_view_refuses_a_bad_netlist(body, words):
    text = ".subckt th_ctrl clk pd ready vdd vss\n" + body + ".ends\n"
    with pytest.raises(logic.LogicError, match=words):
        logic.gate_view(text, PINS)


def test_routed_view_is_the_committed_netlist(tmp_path):
    verilog = logic.routed_view(tmp_path).read_text()
    committed = (logic.ROOT / logic.ROUTED).read_text()
    assert verilog.count("  sg13g2_") == sum(1 for line in committed.splitlines() if line.startswith("x"))
