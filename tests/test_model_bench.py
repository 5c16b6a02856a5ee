import pathlib

import pytest

from sulfurhold import model_bench, tight_record

ROOT = pathlib.Path(__file__).parent.parent


def deck_lines(folder, options):
    deck = model_bench.write_deck(model_bench.SFDR_DECK, folder, "/h/header.spice",
                                  "/h/cells.spice", options=options)
    return deck.read_text().splitlines()


def test_record_options_override_the_deck(tmp_path):
    lines = deck_lines(tmp_path, "trtol=0.1 reltol=1e-4")
    own = [n for n, line in enumerate(lines) if line.startswith(".options reltol=1e-3")]
    added = [n for n, line in enumerate(lines) if line == ".options trtol=0.1 reltol=1e-4"]
    control = lines.index(".control")
    assert len(own) == 1 and len(added) == 1
    # ngspice keeps the last value of an option, so the added line must follow the deck's own
    assert own[0] < added[0] < control
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"


def test_includes_are_made_absolute(tmp_path):
    lines = deck_lines(tmp_path, None)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert f"{ROOT}/benches/sampling_network.sp" in includes
    assert not any(line.startswith(".options trtol") for line in lines)


def test_deck_without_control_or_end_is_refused(tmp_path, monkeypatch):
    source = tmp_path / "bare.sp"
    source.write_text("* bare\nr1 a 0 1k\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError, match="no .control or .end"):
        model_bench.write_deck("bare.sp", tmp_path, "/h/header.spice", "/h/cells.spice",
                               options="trtol=0.1")


def test_tight_record_takes_every_option_line_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 method=gear reltol=1e-5 trtol=0.7\n.temp 27\n"
                      ".OPTIONS abstol=1e-13\n")
    assert tight_record.header_options(header) == "seed=1 method=gear reltol=1e-5 trtol=0.7 abstol=1e-13"


def test_tight_record_refuses_a_header_without_options(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(model_bench.BenchError, match="no .option line"):
        tight_record.header_options(header)


def test_tight_record_options_follow_the_decks_reltol(tmp_path):
    lines = deck_lines(tmp_path, "seed=1 method=gear reltol=1e-5")
    assert lines.index(".options reltol=1e-3") < lines.index(".options seed=1 method=gear reltol=1e-5")
