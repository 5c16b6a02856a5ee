"""The kit's PCells are generated with a temporary folder of their own in each layout run.

The kit's pcell library writes its preprocessed modules under fixed names in the temporary folder
and removes them after loading; two KLayout runs on one folder fail now and then (8 of 90 starts,
six at a time, on this machine). Here KLayout is replaced by a stand-in that records the
environment it was given and writes the requested cells.
"""

import json
import pathlib
import sys
import tempfile

import gdstk
import pytest

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402


def stand_in(seen):
    def run(argv, env, check):
        folder = pathlib.Path(env["PCELL_FOLDER"])
        seen.append(env["TMPDIR"])
        assert pathlib.Path(env["TMPDIR"]).is_dir()
        for request in json.loads((folder / "request.json").read_text()):
            library = gdstk.Library()
            library.new_cell(request["name"]).add(gdstk.rectangle((0, 0), (1, 1)))
            library.write_gds(str(folder / f"{request['name']}.gds"))
    return run


def test_each_run_has_its_own_temporary_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "PCELLS", tmp_path / "pcells")
    seen = []
    monkeypatch.setattr(kit.subprocess, "run", stand_in(seen))
    variants = [kit.mos_variant("sg13_lv_nmos", {"w": "1u", "l": "0.13u"})]
    first = kit.generate_pcells(variants)
    kit.generate_pcells(variants)
    assert list(first) == ["nmos_w1_l0p13_ng1"]
    assert len(seen) == 2 and seen[0] != seen[1]
    shared = pathlib.Path(tempfile.gettempdir()).resolve()
    assert all(pathlib.Path(folder).resolve() != shared for folder in seen)
    assert not any(pathlib.Path(folder).exists() for folder in seen)


def test_a_cell_that_klayout_did_not_write_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "PCELLS", tmp_path / "pcells")
    monkeypatch.setattr(kit.subprocess, "run", lambda argv, env, check: None)
    with pytest.raises(SystemExit, match="klayout wrote no"):
        kit.generate_pcells([kit.mos_variant("sg13_lv_pmos", {"w": "2u", "l": "0.13u"})])
